*------------------------------------------------------------------
* grid.inc   Common-mode points of the model's block runs
*------------------------------------------------------------------
* Points 0, 4 and 8 are the loop points of the comparison with the
* transistors; points 1 and 7 are the P and N trim points.
.csparam vcm_0 = 0.1
.csparam vcm_1 = 0.3
.csparam vcm_2 = 0.7
.csparam vcm_3 = 1.1
.csparam vcm_4 = {vdd/2}
.csparam vcm_5 = {vdd-1.1}
.csparam vcm_6 = {vdd-0.7}
.csparam vcm_7 = {vdd-0.3}
.csparam vcm_8 = {vdd-0.1}
