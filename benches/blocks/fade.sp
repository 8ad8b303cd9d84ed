Fanrail fade of the N correction at the P trim point
*------------------------------------------------------------------
* fade.sp   Follower offset at 0.3 V, N code 0 against 63
*------------------------------------------------------------------
.include build/hdr/tt.spice
.include design/fanrail_bias.spice
.include design/fanrail_core.spice
.include design/fanrail_out.spice
.include design/fanrail_trimdac.spice
.include design/fanrail_lvl.spice
.include design/fanrail.spice
.include benches/common/supplies.inc

*------------------------------------------------------------------
* Logic pins
*------------------------------------------------------------------
* test mode off, P code at mid-scale, N code from VCODEN
Rtest   test    0       1k
Rpark   park    0       1k
Rtp0    tp0     0       1k
Rtp1    tp1     0       1k
Rtp2    tp2     0       1k
Rtp3    tp3     0       1k
Rtp4    tp4     0       1k
Rtp5    tp5     vccd    1k
VCODEN  coden   0       0
Rtn0    tn0     coden   1k
Rtn1    tn1     coden   1k
Rtn2    tn2     coden   1k
Rtn3    tn3     coden   1k
Rtn4    tn4     coden   1k
Rtn5    tn5     coden   1k

*------------------------------------------------------------------
* Follower at the P trim point
*------------------------------------------------------------------
Vin     in_src  0       0.3
Rin     in_src  inp     1k
Xdut vdda 0 vccd inp out out iref test park tp0 tp1 tp2 tp3 tp4 tp5
+    tn0 tn1 tn2 tn3 tn4 tn5 cmp fanrail

.control
set num_threads=1
set failures = 0
let vccd_value = @vccd[dc]
save v(out) v(inp)

* Each code gets its own transient from its own operating point, because
* the N DAC's tails carry only nanoamperes here and would take microseconds
* to follow a code step within one run.

*------------------------------------------------------------------
* N code 0
*------------------------------------------------------------------
alter VCODEN dc = 0
tran 10n 6u
let err = v(out) - v(inp)
let e_code0 = 1e9
meas tran e_code0 avg err from=5u to=6u
if e_code0 gt 1
  set failures = 1
end
set offset_code0 = "$&e_code0"

*------------------------------------------------------------------
* N code 63
*------------------------------------------------------------------
alter VCODEN dc = $&vccd_value
tran 10n 6u
let err = v(out) - v(inp)
let e_code63 = 1e9
meas tran e_code63 avg err from=5u to=6u
if e_code63 gt 1
  set failures = 1
end

let offset_code0_mv = 1000*$offset_code0
let offset_code63_mv = 1000*e_code63
let fade_shift_mv = offset_code63_mv - offset_code0_mv
echo "offset_code0_mv = $&offset_code0_mv"
echo "offset_code63_mv = $&offset_code63_mv"
echo "fade_shift_mv = $&fade_shift_mv"
echo "failures = $failures"
.endc
.end
