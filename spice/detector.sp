* detector

.subckt detector VDD DET TAP VSS

* sense resistor, about 3 Mohm, drawn over an n-well tied to VDD
* about 0.25 uA through it opens MP, and the well puts its capacitance on VDD
xrdet VDD DET VDD rhigh w=0.5u l=1000u b=0

* string, each device in its own n-well
* W/L of 0.14 centres the trigger near 4.6 V, with the devices a little under their ZTC current
xp1 n1 n1 DET DET sg13_hv_pmos w=0.5u l=3.5u ng=1
xp2 n2 n2 n1 n1 sg13_hv_pmos w=0.5u l=3.5u ng=1
xp3 TAP TAP n2 n2 sg13_hv_pmos w=0.5u l=3.5u ng=1

* mirror input at the foot of the string
* a diode adds only tens of mV per decade of string current, which keeps the detector steep
xmtail TAP TAP VSS VSS sg13_hv_nmos w=2u l=1u ng=1

* string well junctions to the substrate, 10 fF each
* the kit's n-well junction for a 2.3 um x 5.9 um well, which neither the MOS model nor the extraction carries
xwell1 DET VSS cparasitic c=10f
xwell2 n1 VSS cparasitic c=10f
xwell3 n2 VSS cparasitic c=10f

* DET bootstrap to VDD, about 60 fF
* swamps the well junctions, so DET follows a 10 ns supply edge within a few hundred mV
xcdet VDD DET cap_cmim w=6.3u l=6.3u

.ends detector
