* thyristor drive bench

.include ../spice/thyristor.sp

* detector as its 720 um sense resistor and a string current of 1 uA, three times the 0.33 uA that opens MP
vdd vdd 0 {vdd}
xrdet vdd det vdd rhigh w=0.5u l=720u b=0
idet det 0 pwl(0 0 10n 0 11n 1u)

* both cut devices held fully on
vcut cut 0 0
vcutb cutb 0 0

* clamp gate load, the sixteen devices of the clamp
xm1 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
xm2 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
xm3 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
xm4 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
xm5 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
xm6 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
xm7 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
xm8 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
xm9 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
xm10 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
xm11 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
xm12 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
xm13 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
xm14 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
xm15 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
xm16 vdd gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
cwire gate 0 40f

xdut vdd det cut cutb gate 0 thyristor

.control
save v(gate)
tran 0.1n 300n

* GATE level 290 ns after the string current starts
meas tran gate_v find v(gate) at=300n
print gate_v
.endc

.end
