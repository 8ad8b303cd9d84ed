Fanrail parked decision: 0.1 mV residual from either rail
*------------------------------------------------------------------
* resolve.sp   One trim decision against a 0.1 mV residual
*------------------------------------------------------------------
* Four test-mode amplifiers share the bench, two at each trim point. Each is
* first driven to one rail, then given a residual of 0.1 mV toward the other
* rail from its null, parked for 1 us and left for 9 us, the rest of a decision.
.include design/fanrail.spice
.include benches/common/supplies.inc

* logic pins: test mode, mid-scale codes, park pulse
Rtest test vccd 1k
Vpark park_src 0 pwl(0 0 5u 0 5.002u {vccd} 6u {vccd} 6.002u 0)
Rpark park_src park 1k
Rtp0  tp0  0    1k
Rtp1  tp1  0    1k
Rtp2  tp2  0    1k
Rtp3  tp3  0    1k
Rtp4  tp4  0    1k
Rtp5  tp5  vccd 1k
Rtn0  tn0  0    1k
Rtn1  tn1  0    1k
Rtn2  tn2  0    1k
Rtn3  tn3  0    1k
Rtn4  tn4  0    1k
Rtn5  tn5  vccd 1k

* one reference current for each amplifier
Irefa vdda irefa 10u
Rrefa vdda irefa 10meg
Irefb vdda irefb 10u
Rrefb vdda irefb 10meg
Iref1 vdda iref1 10u
Rref1 vdda iref1 10meg
Iref2 vdda iref2 10u
Rref2 vdda iref2 10meg
Iref3 vdda iref3 10u
Rref3 vdda iref3 10meg
Iref4 vdda iref4 10u
Rref4 vdda iref4 10meg

* trim-point common modes
Vclo  cmlo 0 0.3
Vchi  cmhi 0 {vdd-0.3}

* rail drive for the first 4.9 us, then the residual
Vrail rail 0 pwl(0 20m 4.9u 20m 4.902u 0)
Vnlo  nulllo 0 0
Vnhi  nullhi 0 0
Vres  res 0 0.1m

* nulls: copies A at 0.3 V and B at VDD-0.3 V, a servo holds OUT at mid-supply
Ea    pa_src cmlo mid outa 1
Eb    pb_src cmhi mid outb 1
Rpa   pa_src pa 1k
Rna   cmlo   na 1k
Rpb   pb_src pb 1k
Rnb   cmhi   nb 1k
Ca    outa 0 5p
Rla   outa mid 10k
Cb    outb 0 5p
Rlb   outb mid 10k
Xa vdda 0 vccd pa na outa irefa test park tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 cmpa fanrail
Xb vdda 0 vccd pb nb outb irefb test park tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 cmpb fanrail

* decisions: 1 from the low rail with +0.1 mV, 2 from the high rail with -0.1 mV
E1   p1_src cmlo vol=' v(nulllo) - v(rail) + v(res) '
E2   p2_src cmlo vol=' v(nulllo) + v(rail) - v(res) '
E3   p3_src cmhi vol=' v(nullhi) - v(rail) + v(res) '
E4   p4_src cmhi vol=' v(nullhi) + v(rail) - v(res) '
Rp1  p1_src p1 1k
Rp2  p2_src p2 1k
Rp3  p3_src p3 1k
Rp4  p4_src p4 1k
Rn1  cmlo n1 1k
Rn2  cmlo n2 1k
Rn3  cmhi n3 1k
Rn4  cmhi n4 1k
C1   out1 0 5p
R1   out1 mid 10k
C2   out2 0 5p
R2   out2 mid 10k
C3   out3 0 5p
R3   out3 mid 10k
C4   out4 0 5p
R4   out4 mid 10k
X1 vdda 0 vccd p1 n1 out1 iref1 test park tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 cmp1 fanrail
X2 vdda 0 vccd p2 n2 out2 iref2 test park tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 cmp2 fanrail
X3 vdda 0 vccd p3 n3 out3 iref3 test park tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 cmp3 fanrail
X4 vdda 0 vccd p4 n4 out4 iref4 test park tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 cmp4 fanrail

.csparam vccd_half={vccd/2}

.control
set num_threads=1
let xa = 0
let xb = 0

* nulls with OUT at mid-supply
op
let xa = v(pa) - v(na)
let xb = v(pb) - v(nb)
alter Vnlo dc = $&xa
alter Vnhi dc = $&xb

* servo copies cut before the transient
* Their loop through Ea and Eb has no compensation in test mode, so it rings
* for the whole transient and held the time step down for most of the run.
* The copies serve only the nulls above.
alter Ea gain = 0
alter Eb gain = 0

* one decision: rail until 4.9 us, park from 5 us to 6 us, sample at 15 us
save v(out1) v(out2) v(out3) v(out4) v(cmp1) v(cmp2) v(cmp3) v(cmp4)
tran 10n 15u
meas tran c1 find v(cmp1) at=15u
meas tran c2 find v(cmp2) at=15u
meas tran c3 find v(cmp3) at=15u
meas tran c4 find v(cmp4) at=15u
meas tran o1 find v(out1) at=4.8u
meas tran o2 find v(out2) at=4.8u
let wrong = (c1 lt vccd_half) + (c2 gt vccd_half) + (c3 lt vccd_half) + (c4 gt vccd_half)
let null_lo_mv = 1000*xa
let null_hi_mv = 1000*xb
let rail_lo_v = o1
let rail_hi_v = o2
echo "wrong_decisions = $&wrong"
echo "null_lo_mv = $&null_lo_mv"
echo "null_hi_mv = $&null_hi_mv"
echo "start_lo_v = $&rail_lo_v"
echo "start_hi_v = $&rail_hi_v"
.endc
.end
