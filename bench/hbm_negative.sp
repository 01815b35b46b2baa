* negative HBM bench

.include ../spice/bilevel_clamp.sp

* 1 kV generator through 1.5 kohm, driving the unpowered rail below VSS
vesd esd 0 pwl(0 0 10n -1000 110n -1000 120n 0)
resd esd vdd 1.5k
crail vdd 0 100p

* core supply off with its rail capacitance, flag loaded
rcore vddl 0 10
ccore vddl 0 100p
xdut vdd 0 vddl flag bilevel_clamp
* the reverse diode of the drawn top, which the whole-clamp benches leave out
xrev vdd 0 reverse_diode
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.save v(vdd) v(xdut.det) v(xdut.gate)

.control
tran 0.1n 300n

* write waveforms for figures.tcl
let vrail = v(vdd)
let vdet = v(xdut.det)
let vgate = v(xdut.gate)
set wr_singlescale
set wr_vecnames
wrdata hbm_negative.dat vrail vdet vgate
.endc

.end
