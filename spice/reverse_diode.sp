* reverse ESD diode

.subckt reverse_diode VDD VSS

* one diodevss_4kv, anode on VSS, cathode (PAD) and guard ring on VDD
* drops 0.75 to 0.93 V at 0.67 A from 125 C to -40 C, so a zap of VSS against VDD leaves the rail about -0.9 V
* leaks 7 pA at 27 C and 6 nA at 125 C at 3.6 V, against the 0.2 uA and 10 uA leakage bounds
* adds about 0.1 pF to the rail, inside its 100 pF
* the kit's subcircuit takes VDD PAD VSS and sets its size by local parameters, so it is instanced bare
xd1 VDD VDD VSS diodevss_4kv

.ends reverse_diode
