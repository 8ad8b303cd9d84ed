Fanrail in-loop trim, then follower error at five input levels
*------------------------------------------------------------------
* trim.sp   Trim search with the logic in the loop, then follow
*------------------------------------------------------------------
.include design/fanrail.spice
.include benches/common/supplies.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/common/logic.inc
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fanrail_trim.vvp"] delay=1p

.include benches/common/dut.inc
.include benches/common/trim_run.inc
.end
