* clamp FET

.subckt clamp VDD GATE VSS

* 16 devices of ten 10 um fingers, 1600 um in all
* 0.75 A at Vgs = Vds = 4.5 V at ss_hot needs 1100 um, the rest covers a GATE below the rail
* one 160-finger device makes its PSP gate node too stiff for the transient solver
xm1 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xm2 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xm3 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xm4 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xm5 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xm6 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xm7 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xm8 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xm9 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xm10 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xm11 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xm12 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xm13 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xm14 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xm15 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xm16 VDD GATE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10

.ends clamp
