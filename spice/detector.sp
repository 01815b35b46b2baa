* detector

.subckt detector VDD DET CUT CUTB MID VSS

* sense resistor, about 2.3 Mohm, drawn over an n-well tied to VDD
* about 0.33 uA through it opens MP, and the well puts its capacitance on VDD
xrdet VDD DET VDD rhigh w=0.5u l=720u b=0

* string, each device in its own n-well
* MID is a port only so that the top level can carry its well junction
* two devices at about twice their ZTC current
* their positive coefficient cancels the negative one of MP and MTAIL, so the trigger moves under 0.1 V from -40 to 125 C
xp1 MID MID DET DET sg13_hv_pmos w=0.5u l=11u ng=1
xp2 TAP TAP MID MID sg13_hv_pmos w=0.5u l=11u ng=1

* mirror input at the foot of the string, 2 um / 2 um
* a diode adds only tens of mV per decade of string current, which keeps the detector steep
* the 2 um length halves the mirror offset, which moves the 1 kV live-rail clamp by about 1 V per 10 mV at ss_cold
xmtail TAP TAP VSS VSS sg13_hv_nmos w=2u l=2u ng=1

* cut of MFB, twice the string current
* the pair lets go once the mirrored string current falls, so this ratio sets the hold
* twice holds 3.77 V at fast MOS, 125 C with typical rhigh, where the former six times shared with MFBB held 3.55 V
xmcut CUT TAP VSS VSS sg13_hv_nmos w=4u l=2u ng=2

* cut of MFBB, also twice the string current
* resets CKICK between events, and costs the hold only 17 mV against once the string current
* MCUT, MTAIL and MCUTB are drawn as one common-centroid row
xmcutb CUTB TAP VSS VSS sg13_hv_nmos w=4u l=2u ng=2

* DET bootstrap to VDD, about 60 fF
* swamps the well junctions, so DET follows a 10 ns supply edge within a few hundred mV
xcdet VDD DET cap_cmim w=6.3u l=6.3u

.ends detector
