* overshoot bench

.include ../spice/bilevel_clamp.sp

* rail edge through the supply resistor, 1 us at the top, then 3.6 V
.param rise=1u top=3.6
vsrc src 0 pwl(0 0 {rise} {top} {rise + 1u} {top} {rise + 1.01u} 3.6)
rsrc src vdd 10
crail vdd 0 100p

* core supply with its rail capacitance, and the flag load
vcore core 0 {vddl}
rcore core vddl 10
ccore vddl 0 100p
* sense the supply current of the IP
vsense vdd vdd_pin 0
xdut vdd_pin 0 vddl flag bilevel_clamp
* an unfired copy of the clamp cell follows the rail
* its junction charge and leakage are taken off the supply current, so that a fast edge reads only conduction
eref ref_rail 0 vdd 0 1
vref ref_rail ref_pin 0
xref ref_pin 0 0 clamp
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.save v(vdd) v(xdut.gate)

.control
set wr_singlescale
set wr_vecnames

* save the supply current
save i(vsense) i(vref)

* reference run, 0 to 3.6 V in 1 us, for the unfired leakage
tran 1n 3.5u
let vrail = v(vdd)
let iclamp = i(vsense) - i(vref)
wrdata overshoot_ref.dat vrail iclamp

* overshoot run, 0 to 3.9 V in 10 ns
alterparam rise=10n
alterparam top=3.9
reset
save v(vdd) v(xdut.gate)
save i(vsense) i(vref)
tran 1n 2.5u
let vrail = v(vdd)
let vgate = v(xdut.gate)
let iclamp = i(vsense) - i(vref)
wrdata overshoot.dat vrail vgate iclamp
.endc

.end
