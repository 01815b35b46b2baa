* thyristor delay stage

.subckt thyristor VDD DET TAP GATE VSS

* pull-up, four 10 um fingers
* holds GATE near the rail against RG with a few hundred mV of overdrive
xmp GATE DET VDD VDD sg13_hv_pmos w=10u l=0.45u ng=1

* gate resistor, about 2.6 kohm
* RG times the clamp Cgd sits near 0.6 ns to fire on HBM edges only
xrg GATE VSS VSS rppd w=1u l=20u b=0

* feedback pull-down of DET, long channel to keep GATE coupling from starting it
xmfb DET GATE CUT VSS sg13_hv_nmos w=2u l=1u ng=1

* hold cut device
* conducts only while the string current drops enough across the tail segment
xmcut CUT TAP VSS VSS sg13_hv_nmos w=2u l=1u ng=1

.ends thyristor
