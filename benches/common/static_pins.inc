*------------------------------------------------------------------
* static_pins.inc   Logic pins held through 1 kOhm, mid-scale codes
*------------------------------------------------------------------
Rtest test 0    1k
Rpark park 0    1k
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
