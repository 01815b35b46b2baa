* detector

.subckt detector VDD DET TAP VSS

* sense resistor, drawn over an n-well tied to VDD
* 2.7 Mohm puts u_t = I_t * RDET at the MP threshold with I_t near 0.4 uA
xrdet VDD DET VDD rhigh w=0.5u l=1000u b=0

* string, each device in its own n-well
* W/L of 0.125 puts the ZTC current near the 0.4 uA trigger current
xp1 n1 n1 DET DET sg13_hv_pmos w=0.5u l=4u ng=1
xp2 n2 n2 n1 n1 sg13_hv_pmos w=0.5u l=4u ng=1
xp3 TAP TAP n2 n2 sg13_hv_pmos w=0.5u l=4u ng=1

* tail segment, matched to RDET
* 0.65 V at the trigger current opens the hold cut device in the thyristor
xrtail TAP VSS VSS rhigh w=0.5u l=400u b=0

.ends detector
