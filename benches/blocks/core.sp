Fanrail core block bench, follower with stand-in output stage
*------------------------------------------------------------------
* core.sp   Core and bias in a follower, gm and sense sweeps
*------------------------------------------------------------------

.include build/hdr/tt.spice
.include design/fanrail_bias.spice
.include design/fanrail_core.spice

*------------------------------------------------------------------
* Supplies and reference
*------------------------------------------------------------------

VDD     VDDA   0      {vdd}
VMID    VHALF  0      {vdd/2}
IREF    VDDA   IREF   10u
RREF    VDDA   IREF   10meg
XBIAS   VDDA   0      IREF   NBIAS  PBIAS  NCAS   PCAS   fanrail_bias
VCM     VIN    0      1.65

* bias contract: unit devices on NBIAS and PBIAS
VCKN    VHALF  CKN    0
XCKN    CKN    NBIAS  0      0      sky130_fd_pr__nfet_g5v0d10v5  W=4   L=2  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
VCKP    CKP    VHALF  0
XCKP    CKP    PBIAS  VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5  W=12  L=2  nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58

*------------------------------------------------------------------
* Follower
*------------------------------------------------------------------

RSRC    VIN    INP    1k  noisy=0
XCORE   VDDA   0      INP    INN    GP     GN     FOLDL  FOLDR  ISP    ISN
+       NBIAS  PBIAS  NCAS   PCAS   VDDA   fanrail_core

* loop break for AC, closed at DC
LBRK    OUT    INN    1T
CBRK    INN    VTEST  1T
VTEST   VTEST  0      0  ac 1

* trim DAC inputs and their common-mode sink, mid code
VISP    ISP    ISPD   0
XDP     ISPD   ISPD   0      0      sky130_fd_pr__nfet_g5v0d10v5  W=4  L=2  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
VISN    ISN    ISND   0
XDN     ISND   ISND   0      0      sky130_fd_pr__nfet_g5v0d10v5  W=4  L=2  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
FDLP    FOLDL  0      VISP   0.25
FDLN    FOLDL  0      VISN   0.25
FDRP    FOLDR  0      VISP   0.25
FDRN    FOLDR  0      VISN   0.25

* stand-in output stage: floating pair, translinear stacks, push-pull
XFP     GN     ABP    GP     VDDA   sky130_fd_pr__pfet_g5v0d10v5  W=30  L=1    nf=1  ad=8.7   as=8.7   pd=60.58   ps=60.58
XFN     GP     ABN    GN     0      sky130_fd_pr__nfet_g5v0d10v5  W=10  L=1    nf=1  ad=2.9   as=2.9   pd=20.58   ps=20.58
IABN    VDDA   ABN    10u
XAN1    ABN    ABN    ABNX   0      sky130_fd_pr__nfet_g5v0d10v5  W=10  L=1    nf=1  ad=2.9   as=2.9   pd=20.58   ps=20.58
XAN2    ABNX   ABNX   0      0      sky130_fd_pr__nfet_g5v0d10v5  W=5   L=0.5  nf=1  ad=1.45  as=1.45  pd=10.58   ps=10.58
IABP    ABP    0      10u
XAP1    ABP    ABP    ABPX   VDDA   sky130_fd_pr__pfet_g5v0d10v5  W=30  L=1    nf=1  ad=8.7   as=8.7   pd=60.58   ps=60.58
XAP2    ABPX   ABPX   VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5  W=12.5 L=0.5 nf=1  ad=3.625 as=3.625 pd=25.58   ps=25.58
XON     OUT    GN     0      0      sky130_fd_pr__nfet_g5v0d10v5  W=200 L=0.5  nf=20 ad=58    as=58    pd=400.58  ps=400.58
XOP     OUT    GP     VDDA   VDDA   sky130_fd_pr__pfet_g5v0d10v5  W=500 L=0.5  nf=50 ad=145   as=145   pd=1000.58 ps=1000.58
RZP     OUT    MZP    400
CCP     MZP    GP     1.85p
RZN     OUT    MZN    400
CCN     MZN    GN     1.85p

* load
CL      OUT    0      5p
RL      OUT    VHALF  10k

*------------------------------------------------------------------
* Open-loop copies for gm, GP and GN held
*------------------------------------------------------------------

VDPA    INPA   VIN    0.5m
VDNA    INNA   VIN    -0.5m
XCA     VDDA   0      INPA   INNA   GPA    GNA    FLA    FRA    ISPA   ISNA
+       NBIAS  PBIAS  NCAS   PCAS   VDDA   fanrail_core
VGPA    GPA    0      {vdd-0.95}
VGNA    GNA    0      0.9
XDPA    ISPA   ISPA   0      0      sky130_fd_pr__nfet_g5v0d10v5  W=4  L=2  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XDNA    ISNA   ISNA   0      0      sky130_fd_pr__nfet_g5v0d10v5  W=4  L=2  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

VDPB    INPB   VIN    -0.5m
VDNB    INNB   VIN    0.5m
XCB     VDDA   0      INPB   INNB   GPB    GNB    FLB    FRB    ISPB   ISNB
+       NBIAS  PBIAS  NCAS   PCAS   VDDA   fanrail_core
VGPB    GPB    0      {vdd-0.95}
VGNB    GNB    0      0.9
XDPB    ISPB   ISPB   0      0      sky130_fd_pr__nfet_g5v0d10v5  W=4  L=2  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XDNB    ISNB   ISNB   0      0      sky130_fd_pr__nfet_g5v0d10v5  W=4  L=2  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

.control
set num_threads=1
set noaskquit
set bench_fail = 0
save all @m.xcore.xmpt.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xmnt.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xcore.xmpcr.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xmpcl.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xcore.xmnl.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xon.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xop.msky130_fd_pr__pfet_g5v0d10v5[id]

*------------------------------------------------------------------
* Operating points
*------------------------------------------------------------------

foreach vc 0.1 0.3 1.65 3.0 3.2
  alter VCM dc = $vc
  op
  echo "op: vcm = $vc"
  print v(out) v(xcore.csp) v(xcore.csn) v(xcore.tn) v(xcore.sensep) v(xcore.sensen) v(xcore.ptail) v(xcore.ntail)
  print v(foldl) v(foldr) v(gp) v(gn) v(xcore.nmir) v(xcore.fbl) v(xcore.fbr) v(ispd) v(isnd)
  print @m.xcore.xmpt.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xmnt.msky130_fd_pr__nfet_g5v0d10v5[id] i(visp) i(visn)
  print @m.xcore.xmpcr.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xmpcl.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xmnl.msky130_fd_pr__nfet_g5v0d10v5[id]
  print @m.xon.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xop.msky130_fd_pr__pfet_g5v0d10v5[id] i(vdd)
end
let vsupply = v(vdda)
set vsup = "$&vsupply"
print v(nbias) v(pbias) v(ncas) v(pcas) v(iref) i(vckn) i(vckp)

* headroom terms with both pairs on
alter VCM dc = 1.65
op
let vgs_n = 1.65 - v(xcore.csn)
let vgs_lvt = v(xcore.csn) - v(xcore.tn)
let vsg_p = v(xcore.csp) - 1.65
echo "vgs_n = $&vgs_n"
echo "vgs_lvt = $&vgs_lvt"
echo "vsg_p = $&vsg_p"

*------------------------------------------------------------------
* Common-mode sweep
*------------------------------------------------------------------

let vhi = $vsup - 0.1
dc VCM 0.1 $&vhi 0.05
let gmtot = (i(vgpb) + i(vgnb) - i(vgpa) - i(vgna)) / 2m
let itailp = @m.xcore.xmpt.msky130_fd_pr__pfet_g5v0d10v5[id]
let itailn = @m.xcore.xmnt.msky130_fd_pr__nfet_g5v0d10v5[id]
let ibranch = @m.xcore.xmpcr.msky130_fd_pr__pfet_g5v0d10v5[id]
let isp = i(visp)
let isn = i(visn)
let offset = v(out) - v(vin)
let core_offset = (i(vgpa) + i(vgna) + i(vgpb) + i(vgnb)) / 2 / gmtot
wrdata build/fanrail_core/sweep.txt gmtot isp isn itailp itailn ibranch offset core_offset
let gmtot_min = vecmin(gmtot)
let gmtot_max = vecmax(gmtot)
let isp_max = vecmax(isp)
let isn_max = vecmax(isn)
let isp_bottom = isp[0]
let isn_top = isn[length(isn) - 1]
let ibranch_min = vecmin(ibranch)
let ibranch_max = vecmax(ibranch)
let offset_max = vecmax(abs(offset))
let core_offset_max = vecmax(abs(core_offset))

* headroom: VCM where the N tail carries 90 % of its current at 0.3 V across
* it, and the highest VCM at which the P pair, on its full tail current as at
* VCM 0.3 V, would leave 0.3 V across its tail. The P side is taken from the
* pair's own VSG because the overlap steal turns the P tail off well before
* the tail runs out of headroom, so no P-side crossing exists in the sweep.
let vtn = v(xcore.tn)
let vcm_non = -1
let in_ref = -1
meas dc in_ref find itailn when vtn = 0.3 rise = 1
let nrel = itailn / in_ref - 0.9
meas dc vcm_non when nrel = 0 rise = 1
let vcm_axis = v(vin)
let vsg_p_full = v(xcore.csp)[4] - vcm_axis[4]
let vcm_psat = $vsup - 0.3 - vsg_p_full
if in_ref < 0 | vcm_non < 0 | vcm_psat < 0
  set bench_fail = 1
  echo "error: headroom crossing not found"
end
let headroom_sum = vcm_non + $vsup - vcm_psat

echo "gm_total_min = $&gmtot_min"
echo "gm_total_max = $&gmtot_max"
echo "isp_max = $&isp_max"
echo "isp_at_0p1 = $&isp_bottom"
echo "isn_max = $&isn_max"
echo "isn_at_vdd_minus_0p1 = $&isn_top"
echo "branch_current_min = $&ibranch_min"
echo "branch_current_max = $&ibranch_max"
echo "follower_offset_max = $&offset_max"
echo "core_offset_max = $&core_offset_max"
echo "vcm_n_on = $&vcm_non"
echo "vcm_p_sat = $&vcm_psat"
echo "headroom_sum = $&headroom_sum"

*------------------------------------------------------------------
* Loop gain at mid-supply
*------------------------------------------------------------------

alter VCM dc = 1.65
ac dec 20 1 1g
let tdb = vdb(out) - vdb(inn)
let tph = 180 * cph(-v(out) / v(inn)) / pi
let ugf = -1
meas ac ugf when tdb = 0
meas ac pm find tph at = ugf
meas ac dcgain find tdb at = 1
if ugf < 0
  set bench_fail = 1
  echo "error: no unity crossing"
end
let pm = 180 + pm
set loop_gain_db = "$&dcgain"
set ugf = "$&ugf"
set phase_margin = "$&pm"

*------------------------------------------------------------------
* Input noise at 100 kHz
*------------------------------------------------------------------

alter VTEST ac = 0
alter VCM ac = 1
foreach vc 0.3 1.65 3.0
  alter VCM dc = $vc
  noise v(out) VCM dec 10 10k 1meg
  setplot previous
  let vn = inoise_spectrum[10]
  let f10 = frequency[10]
  echo "noise_100k_at_$vc = $&vn (at $&f10 Hz)"
end

echo "loop_gain_db = $loop_gain_db"
echo "ugf = $ugf"
echo "phase_margin = $phase_margin"
echo "bench_fail = $bench_fail"
.endc
.end
