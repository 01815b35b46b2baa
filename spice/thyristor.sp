* thyristor delay stage

.subckt thyristor VDD DET TAP GATE VSS

* pull-up, one 10 um finger
* wider leaks past 10 uA at ff_hot, because DET sits only 0.45 V below VDD at 3.6 V
xmp GATE DET VDD VDD sg13_hv_pmos w=10u l=0.45u ng=1

* gate resistor, about 5.2 kohm
* 0.15 mA from MP brings GATE to the clamp threshold
xrg GATE VSS VSS rppd w=1u l=20u b=0

* feedback pull-down of DET, long channel
* stays off at the 0.5 V that supply edges couple onto GATE
xmfb DET GATE CUT VSS sg13_hv_nmos w=2u l=1u ng=1

* hold cut device, gate on the tail segment
* conducts only while the string carries more than about 0.55 uA
xmcut CUT TAP VSS VSS sg13_hv_nmos w=2u l=1u ng=1

.ends thyristor
