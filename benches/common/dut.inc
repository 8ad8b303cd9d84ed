*------------------------------------------------------------------
* dut.inc   Fanrail instance on the bench nets
*------------------------------------------------------------------
Xdut vdda 0 vccd inp inn out iref test park tp0 tp1 tp2 tp3 tp4 tp5
+    tn0 tn1 tn2 tn3 tn4 tn5 cmp fanrail
