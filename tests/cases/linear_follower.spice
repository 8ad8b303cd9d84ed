*------------------------------------------------------------------
* linear_follower.spice   Linear stand-in for fanrail with known loop
*------------------------------------------------------------------
.subckt fanrail vdda vssa vccd inp inn out iref test park
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5
+ trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 cmp

* gain stage and output
Gin   vssa  gain  inp  inn   1m
Rgain gain  vssa  1meg
Cgain gain  vssa  4p
Ebuf  drive vssa  gain vssa  1
Rout  drive out   200

* driven side of the break
* Cinn is large so that the current-injection ratio stays near 3 at the UGF.
* A wrong sign on that ratio then moves the measured phase margin by tens of
* degrees instead of hiding in the interpolation error.
Cinn  inn   vssa  10p

* unused pins
Rvdda   vdda   vssa 100k
Rvccd   vccd   vssa 100k
Riref   iref   vssa 100k
Rtest   test   vssa 100k
Rpark   park   vssa 100k
Rtrimp0 trimp0 vssa 100k
Rtrimp1 trimp1 vssa 100k
Rtrimp2 trimp2 vssa 100k
Rtrimp3 trimp3 vssa 100k
Rtrimp4 trimp4 vssa 100k
Rtrimp5 trimp5 vssa 100k
Rtrimn0 trimn0 vssa 100k
Rtrimn1 trimn1 vssa 100k
Rtrimn2 trimn2 vssa 100k
Rtrimn3 trimn3 vssa 100k
Rtrimn4 trimn4 vssa 100k
Rtrimn5 trimn5 vssa 100k
Rcmp    cmp    vssa 100k
.ends fanrail
