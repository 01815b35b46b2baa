* clamp FET

.subckt clamp VDD GATE VSS

* 160 fingers of 10 um
* 0.75 A at Vgs = Vds = 4.5 V at ss_hot needs 1100 um, the rest covers a GATE below the rail
xm1 VDD GATE VSS VSS sg13_hv_nmos w=1600u l=0.45u ng=160

.ends clamp
