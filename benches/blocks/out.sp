* fanrail_out block bench: follower loop, gain, phase margin, swing
*------------------------------------------------------------------
* out.sp   Output stage in a follower with a core stand-in
*------------------------------------------------------------------
.include build/hdr/tt.spice
.include design/fanrail_out.spice

.param ibranch = 45u
.param gm1     = 0.8m
* gm1 is one pair at tt; use 0.64m at ss_hot and 2.26m at ff_cold (both
* pairs, about 105 MHz).
.param rcore   = 5Meg

*------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------
VDD    VDD     0      {vdd}
VMDD   VDD     VDDA   0
VSS    VSSA    0      0
VMID   MID     0      {vdd/2}

IREFN  VDD     NBIAS  10u
XBN    NBIAS   NBIAS  0      0    sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
IREFP  PBIAS   0      10u
XBP    PBIAS   PBIAS  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

VTH    TESTH   0      0
VTHB   TESTHB  0      {vdd}
VPK    PARKH   0      0
VPKB   PARKHB  0      {vdd}

*------------------------------------------------------------------
* Folded-cascode stand-in
*------------------------------------------------------------------
* The input signal pulls current out of both gates, as the top cascode
* current falls and the bottom one rises in the real core.
ITOP   VDD     GP     {ibranch}
RTOP   GP      VDD    {rcore}
IBOT   GN      0      {ibranch}
RBOT   GN      0      {rcore}
GINP   GP      0      INP    INN   {gm1/2}
GINN   GN      0      INP    INN   {gm1/2}

*------------------------------------------------------------------
* Follower loop, broken for AC
*------------------------------------------------------------------
VINP   INP     0      {vdd/2} AC 1
LBRK   OUT     INN    1G
CBRK   INN     0      1

RLOAD  OUT     MID    10k
CLOAD  OUT     0      5p

XDUT   VDDA VSSA GP GN OUT TESTH TESTHB PARKH PARKHB NBIAS PBIAS fanrail_out

*------------------------------------------------------------------
* Miller branch probe
*------------------------------------------------------------------
* A second copy has its OUT driven and its gates held at the copies of
* the first one's gates, so the AC current at GP2 gives Cgp-out.
EGP2   GP2S    0      GP     0     1
VMGP2  GP2S    GP2    0
EGN2   GN2     0      GN     0     1
VOUT2  OUT2    0      {vdd/2} AC 0
XDUT2  VDD VSSA GP2 GN2 OUT2 TESTH TESTHB PARKH PARKHB NBIAS PBIAS fanrail_out

.csparam vddc = {vdd}

.control
set num_threads=1
set noaskquit
set fail = 0

* operating point at mid-supply
op
let iq     = @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmp3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmp4.msky130_fd_pr__pfet_g5v0d10v5[id]
let iabp   = @m.xdut.xmabp.msky130_fd_pr__pfet_g5v0d10v5[id]
let iabn   = @m.xdut.xmabn.msky130_fd_pr__nfet_g5v0d10v5[id]
let istack = i(vmdd) - iq
let gm_out = @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xdut.xmp3.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xdut.xmp4.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let c1     = @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xdut.xmp3.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xdut.xmp4.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[cgg]
print v(gp) v(gn) v(xdut.gpr) v(xdut.gnr) v(xdut.abp) v(xdut.abn) v(out)
set r_iq = "$&iq"
set r_istack = "$&istack"
set r_iabp = "$&iabp"
set r_iabn = "$&iabn"
set r_gm_out = "$&gm_out"
set r_c1 = "$&c1"
let vtop = vddc - 0.1
let vmid = vddc/2
set vtop = "$&vtop"
set vmid = "$&vmid"
set vddc = "$&vddc"

* Miller branch capacitance
alter vinp acmag = 0
alter vout2 acmag = 1
ac lin 1 1meg 1meg
let cmiller = abs(imag(i(vmgp2)))/(2*pi*1e6)
set r_cmiller = "$&cmiller"

* loop gain at mid-supply
alter vinp acmag = 1
alter vout2 acmag = 0
ac dec 20 1 1g
let phdeg = 180/pi*cph(v(out)/v(inp))
let a0 = 0
let ugf = 0
let phu = 0
meas ac a0 find vdb(out) at=1
meas ac ugf when vdb(out)=0 fall=1
meas ac phu find phdeg when vdb(out)=0 fall=1
if (a0 = 0) or (ugf = 0) or (phu = 0)
  set fail = 1
end
let pm = 180 + phu
set r_a0 = "$&a0"
set r_ugf = "$&ugf"
set r_pm = "$&pm"

* swing and second-stage gain near each rail
alter vinp dc = $vtop
op
let err_top = v(out) - $vtop
let vdsat_p = @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let ip_top  = @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmp3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmp4.msky130_fd_pr__pfet_g5v0d10v5[id]
let in_top  = @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
set r_err_top = "$&err_top"
set r_vdsat_p = "$&vdsat_p"
set r_ip_top = "$&ip_top"
set r_in_top = "$&in_top"
ac lin 1 10 10
let a2_top = abs(v(out)/v(gp))
let a_top  = db(v(out)/v(inp))
set r_a2_top = "$&a2_top"
set r_a_top = "$&a_top"

alter vinp dc = 0.1
op
let err_bot = v(out) - 0.1
let vdsat_n = @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let in_bot  = @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
let ip_bot  = @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmp3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmp4.msky130_fd_pr__pfet_g5v0d10v5[id]
set r_err_bot = "$&err_bot"
set r_vdsat_n = "$&vdsat_n"
set r_in_bot = "$&in_bot"
set r_ip_bot = "$&ip_bot"
ac lin 1 10 10
let a2_bot = abs(v(out)/v(gn))
let a_bot  = db(v(out)/v(inp))
set r_a2_bot = "$&a2_bot"
set r_a_bot = "$&a_bot"

* test mode opens both branches
alter vinp dc = $vmid
alter vth dc = $vddc
alter vthb dc = 0
alter vinp acmag = 0
alter vout2 acmag = 1
op
ac lin 1 1meg 1meg
let ctest = abs(imag(i(vmgp2)))/(2*pi*1e6)
set r_ctest = "$&ctest"

echo "iq = $r_iq"
echo "istack = $r_istack"
echo "iabp = $r_iabp"
echo "iabn = $r_iabn"
echo "gm_out = $r_gm_out"
echo "c1 = $r_c1"
echo "a0_db = $r_a0"
echo "ugf = $r_ugf"
echo "pm = $r_pm"
echo "err_top = $r_err_top"
echo "vdsat_top = $r_vdsat_p"
echo "ip_top = $r_ip_top"
echo "in_top = $r_in_top"
echo "a2_top = $r_a2_top"
echo "a_top_db = $r_a_top"
echo "err_bot = $r_err_bot"
echo "vdsat_bot = $r_vdsat_n"
echo "in_bot = $r_in_bot"
echo "ip_bot = $r_ip_bot"
echo "a2_bot = $r_a2_bot"
echo "a_bot_db = $r_a_bot"
echo "cmiller = $r_cmiller"
echo "ctest = $r_ctest"
echo "fail = $fail"
.endc
.end
