Fanrail in-loop trim with the P null just below a code boundary
*------------------------------------------------------------------
* boundary.sp   Trim search against a planted input offset
*------------------------------------------------------------------
.include design/fanrail.spice
.include benches/common/supplies.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/common/logic.inc
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fanrail_trim.vvp"] delay=1p

* planted input offset in series with INN
* At tt with nominal devices the P null sits at code 31.15 and a code moves the
* 0.3 V offset by about 0.30 mV, so -2.90 mV puts the null near code 40.8,
* where a search that only keeps or drops each bit would end on 40, 0.8 of a
* step away.
.param vos_plant=-2.90m
Vplant inn_dut inn dc {vos_plant}
Xdut vdda 0 vccd inp inn_dut out iref test park tp0 tp1 tp2 tp3 tp4 tp5
+    tn0 tn1 tn2 tn3 tn4 tn5 cmp fanrail

.include benches/common/trim_run.inc
.end
