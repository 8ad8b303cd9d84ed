* fanrail_out block bench: park and release in test mode
*------------------------------------------------------------------
* out_park.sp   Gate park from either rail with the loop open
*------------------------------------------------------------------
.include build/hdr/tt.spice
.include design/fanrail_out.spice

.param ibranch = 45u
.param gm1     = 0.8m
.param rcore   = 5Meg

*------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------
VDD    VDDA    0      {vdd}
VSS    VSSA    0      0
VMID   MID     0      {vdd/2}

IREFN  VDDA    NBIAS  10u
XBN    NBIAS   NBIAS  0      0    sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
IREFP  PBIAS   0      10u
XBP    PBIAS   PBIAS  VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

*------------------------------------------------------------------
* Test and park controls
*------------------------------------------------------------------
* TESTH stays high. PARKH is high from 4 to 5 us and from 14 to 15 us,
* with 5 ns edges.
VTH    TESTH   0      {vdd}
VTHB   TESTHB  0      0
VPK    PARKH   0      PWL(0 0 4u 0 4.005u {vdd} 5u {vdd} 5.005u 0 14u 0 14.005u {vdd} 15u {vdd} 15.005u 0)
VPKB   PARKHB  0      PWL(0 {vdd} 4u {vdd} 4.005u 0 5u 0 5.005u {vdd} 14u {vdd} 14.005u 0 15u 0 15.005u {vdd})

*------------------------------------------------------------------
* Folded-cascode stand-in, loop open
*------------------------------------------------------------------
* The residual is +2 mV first so that OUT starts at the top rail, then
* -0.1 mV and +0.1 mV for the two parked decisions.
VRES   RES     0      PWL(0 2m 4u 2m 4.001u -0.1m 14u -0.1m 14.001u 0.1m)
ERES   INP     MID    RES    0     1
ITOP   VDDA    GP     {ibranch}
RTOP   GP      VDDA   {rcore}
IBOT   GN      0      {ibranch}
RBOT   GN      0      {rcore}
GINP   GP      0      INP    MID   {gm1/2}
GINN   GN      0      INP    MID   {gm1/2}

RLOAD  OUT     MID    10k
CLOAD  OUT     0      5p

XDUT   VDDA VSSA GP GN OUT TESTH TESTHB PARKH PARKHB NBIAS PBIAS fanrail_out

.option method=gear
.csparam vddc = {vdd}

.control
set num_threads=1
set noaskquit
set fail = 0
save v(out) v(gp) v(gn) v(xdut.gpr) v(xdut.gnr)
tran 2n 24u 0 10n

let dgp = v(gp) - v(xdut.gpr)
let dgn = v(gn) - v(xdut.gnr)
let vmid = vddc/2
let out_start = 0
let out_park1 = 0
let out_dec1 = 0
let out_park2 = 0
let out_dec2 = 0
let t_gp1 = 0
let t_gn1 = 0
meas tran out_start find v(out) at=3.99u
meas tran dgp_park1 find dgp at=4.99u
meas tran dgn_park1 find dgn at=4.99u
meas tran out_park1 find v(out) at=4.99u
meas tran out_dec1 find v(out) at=13.99u
meas tran dgp_park2 find dgp at=14.99u
meas tran dgn_park2 find dgn at=14.99u
meas tran out_park2 find v(out) at=14.99u
meas tran out_dec2 find v(out) at=23.99u
let adgp = abs(dgp)
let adgn = abs(dgn)
meas tran t_gp1 when adgp=5m fall=1 from=4u
meas tran t_gn1 when adgn=5m fall=1 from=4u
if (out_start = 0) or (out_park1 = 0) or (out_dec1 = 0) or (out_park2 = 0) or (out_dec2 = 0) or (t_gp1 = 0) or (t_gn1 = 0)
  set fail = 1
end
let settle_gp1 = t_gp1 - 4u
let settle_gn1 = t_gn1 - 4u

* the first decision must fall below mid-supply, the second rise above it
if (out_dec1 lt vmid) and (out_dec2 gt vmid)
  set decisions = ok
else
  set decisions = wrong
end
echo "out_start = $&out_start"
echo "dgp_park1 = $&dgp_park1"
echo "dgn_park1 = $&dgn_park1"
echo "out_park1 = $&out_park1"
echo "settle_gp1 = $&settle_gp1"
echo "settle_gn1 = $&settle_gn1"
echo "out_dec1 = $&out_dec1"
echo "dgp_park2 = $&dgp_park2"
echo "dgn_park2 = $&dgn_park2"
echo "out_park2 = $&out_park2"
echo "out_dec2 = $&out_dec2"
echo "decisions = $decisions"
echo "fail = $fail"
.endc
.end
