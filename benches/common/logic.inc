*------------------------------------------------------------------
* logic.inc   Trim logic in d_cosim behind kit standard cells
*------------------------------------------------------------------
* Every logic pin that reaches the IP goes through a sky130_fd_sc_hd buffer on
* VCCD, so no ideal element drives an analog pin. Bridges sit on the digital side.

* clock through 1 kOhm straight into the bridge
* The clock reaches only the logic, never an analog pin, so it gets no kit
* buffer, whose fast inner edges, 20 a microsecond, held the time step down for
* most of the run.
* A sine clock, rising through VCCD/2 at 30 ns and every 100 ns after: a pulse
* source's four breakpoints a period restart the time step and held it near
* 5 ns over the whole run. The clock reaches only the bridge, whose threshold
* gives the logic the same edges.
Vclk   clk_src   0 sin({vccd/2} {vccd/2} 10meg 0 0 -108)
Rclk   clk_src   clk_pad   1k

* reset and start through 1 kOhm into input buffers
Rrst   rstn_src  rstn_pad  1k
Rstart start_src start_pad 1k
xbrst  rstn_pad  0 0 vccd vccd rstn_in  sky130_fd_sc_hd__buf_2
xbst   start_pad 0 0 vccd vccd start_in sky130_fd_sc_hd__buf_2
xbcmp  cmp       0 0 vccd vccd cmp_in   sky130_fd_sc_hd__buf_2

* fuse codes: mid-scale, as an unblown part reads them after the fuse decoder
Vfuse1 fuse_one  0 {vccd}
Vfuse0 fuse_zero 0 0

aadc [clk_pad rstn_in start_in cmp_in
+     fuse_one fuse_zero fuse_zero fuse_zero fuse_zero fuse_zero
+     fuse_one fuse_zero fuse_zero fuse_zero fuse_zero fuse_zero]
+    [d_clk d_rstn d_start d_cmp dfp5 dfp4 dfp3 dfp2 dfp1 dfp0 dfn5 dfn4 dfn3 dfn2 dfn1 dfn0] to_digital
.model to_digital adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=1p fall_delay=1p

atrim [d_clk d_rstn d_start d_cmp dfp5 dfp4 dfp3 dfp2 dfp1 dfp0 dfn5 dfn4 dfn3 dfn2 dfn1 dfn0]
+     [d_test d_park d_cmhi dtp5 dtp4 dtp3 dtp2 dtp1 dtp0 dtn5 dtn4 dtn3 dtn2 dtn1 dtn0 d_done] trim_logic

adac [d_test d_park d_cmhi dtp5 dtp4 dtp3 dtp2 dtp1 dtp0 dtn5 dtn4 dtn3 dtn2 dtn1 dtn0 d_done]
+    [l_test l_park l_cmhi ltp5 ltp4 ltp3 ltp2 ltp1 ltp0 ltn5 ltn4 ltn3 ltn2 ltn1 ltn0 l_done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vccd} t_rise=0.5n t_fall=0.5n

* output buffers to the IP's pins
xbtest  l_test  0 0 vccd vccd test  sky130_fd_sc_hd__buf_2
xbpark  l_park  0 0 vccd vccd park  sky130_fd_sc_hd__buf_2
xbcmhi  l_cmhi  0 0 vccd vccd cm_hi sky130_fd_sc_hd__buf_2
xbdone  l_done  0 0 vccd vccd done  sky130_fd_sc_hd__buf_2
xbtp0   ltp0    0 0 vccd vccd tp0   sky130_fd_sc_hd__buf_2
xbtp1   ltp1    0 0 vccd vccd tp1   sky130_fd_sc_hd__buf_2
xbtp2   ltp2    0 0 vccd vccd tp2   sky130_fd_sc_hd__buf_2
xbtp3   ltp3    0 0 vccd vccd tp3   sky130_fd_sc_hd__buf_2
xbtp4   ltp4    0 0 vccd vccd tp4   sky130_fd_sc_hd__buf_2
xbtp5   ltp5    0 0 vccd vccd tp5   sky130_fd_sc_hd__buf_2
xbtn0   ltn0    0 0 vccd vccd tn0   sky130_fd_sc_hd__buf_2
xbtn1   ltn1    0 0 vccd vccd tn1   sky130_fd_sc_hd__buf_2
xbtn2   ltn2    0 0 vccd vccd tn2   sky130_fd_sc_hd__buf_2
xbtn3   ltn3    0 0 vccd vccd tn3   sky130_fd_sc_hd__buf_2
xbtn4   ltn4    0 0 vccd vccd tn4   sky130_fd_sc_hd__buf_2
xbtn5   ltn5    0 0 vccd vccd tn5   sky130_fd_sc_hd__buf_2
