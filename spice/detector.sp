* detector

.subckt detector VDD DET TAP VSS

* sense resistor, 2.7 Mohm drawn over an n-well tied to VDD
* about 0.4 uA through it opens MP, and the well puts its capacitance on VDD
xrdet VDD DET VDD rhigh w=0.5u l=1000u b=0

* string, each device in its own n-well
* W/L of 0.125 keeps the devices near their ZTC current at the trigger
xp1 n1 n1 DET DET sg13_hv_pmos w=0.5u l=4u ng=1
xp2 n2 n2 n1 n1 sg13_hv_pmos w=0.5u l=4u ng=1
xp3 TAP TAP n2 n2 sg13_hv_pmos w=0.5u l=4u ng=1

* tail segment, 1.1 Mohm matched to RDET
* 0.44 V at the trigger current keeps the hold cut device shut in standby
xrtail TAP VSS VSS rhigh w=0.5u l=400u b=0

.ends detector
