*------------------------------------------------------------------
* supplies.inc   Bench supplies, reference current and load
*------------------------------------------------------------------
Vdda  vdda 0 {vdd}
Vccd  vccd 0 {vccd}

* reference current, 10 MOhm source impedance
Iref  vdda iref 10u
Riref vdda iref 10meg

* load: 5 pF parallel 10 kOhm to mid-supply
Vmid  mid  0 {vdd/2}
Rload out  mid 10k
Cload out  0   5p
