* detector

.subckt detector VDD DET CUT MID VSS

* sense resistor, about 2.3 Mohm, drawn over an n-well tied to VDD
* about 0.33 uA through it opens MP, and the well puts its capacitance on VDD
xrdet VDD DET VDD rhigh w=0.5u l=720u b=0

* string, each device in its own n-well
* MID is a port only so that the top level can carry its well junction
* two devices at about twice their ZTC current
* their positive coefficient cancels the negative one of MP and MTAIL, so the trigger moves under 0.1 V from -40 to 125 C
xp1 MID MID DET DET sg13_hv_pmos w=0.5u l=11u ng=1
xp2 TAP TAP MID MID sg13_hv_pmos w=0.5u l=11u ng=1

* mirror input at the foot of the string
* a diode adds only tens of mV per decade of string current, which keeps the detector steep
xmtail TAP TAP VSS VSS sg13_hv_nmos w=2u l=1u ng=1

* cut device, six MTAIL units, drawn with MTAIL as one common-centroid mirror
* MFB and MFBB in the thyristor return through it
* the pair lets go once the mirrored string current falls, so the ratio sets the hold, 3.68 V at 8 times and 3.80 V at 6 times at ff_hot
xmcut CUT TAP VSS VSS sg13_hv_nmos w=12u l=1u ng=6

* DET bootstrap to VDD, about 60 fF
* swamps the well junctions, so DET follows a 10 ns supply edge within a few hundred mV
xcdet VDD DET cap_cmim w=6.3u l=6.3u

.ends detector
