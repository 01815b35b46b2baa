* thyristor delay stage

.subckt thyristor VDD DET CUT CUTB GATE VSS

* pull-up, one 10 um finger
* wider leaks more at ff_hot, where DET sits about 0.5 V below VDD at 3.6 V
xmp GATE DET VDD VDD sg13_hv_pmos w=10u l=0.45u ng=1

* gate resistor, about 5.2 kohm
* 0.15 mA from MP brings GATE to the clamp threshold
xrg GATE VSS VSS rppd w=1u l=20u b=0

* gate capacitor, about 1.5 pF
* the clamp's own Cgd lifts GATE by about 0.6 V on a 1 ns supply edge at ff_hot, and this divides it to under 0.4 V
xcg GATE VSS cap_cmim w=32u l=32u

* feedback pull-down of DET, 1 um channel
* stays off at the 0.5 V that supply edges couple onto GATE
xmfb DET GATE CUT VSS sg13_hv_nmos w=8u l=1u ng=1

* boost pull-up, four 10 um fingers
* its gate rests exactly at VDD, so it adds no standby leakage
* 350 um of rhigh, because the kick pulls BOOST down under an HBM pulse and a shorter RBOOST raises the hold
xmboost GATE BOOST VDD VDD sg13_hv_pmos w=40u l=0.45u ng=4
xrboost VDD BOOST VDD rhigh w=0.5u l=350u b=0

* boost pull-down into its own cut
xmfbb BOOST GATE CUTB VSS sg13_hv_nmos w=8u l=1u ng=1

* boost kick, about 0.6 pF behind about 270 kohm
* CKICK takes MFBB's current for a few hundred ns after firing, so MBOOST holds GATE near VDD through an HBM pulse
* the kick then ends and the DC cut alone sets the hold, so a weaker mirror releases on a live supply
* RKICK damps the kick: straight onto CUT the pair relaxed at about 60 kHz on a supply above the trigger
* MKD arms the kick only once CUTB passes its threshold, because a 1 ns edge to 3.9 V leaves DET 0.9 V low
* for 200 ns and the kick then fired the clamp to 208 mA at fast MOS, 125 C with typical rhigh
xmkd CUTB CUTB KD VSS sg13_hv_nmos w=2u l=1u ng=1
xrkick KD KICK VSS rhigh w=0.5u l=100u b=0
xckick KICK VSS cap_cmim w=20u l=20u

.ends thyristor
