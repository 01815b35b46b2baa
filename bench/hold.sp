* hold voltage bench

.include ../spice/bilevel_clamp.sp

* fire the pair at 5.2 V, then ramp down at 1 V/ms to 3.0 V
* a pair still on at 3.0 V reads a hold of 3.0 V, which fails the rows hold and hold_supply (at least 3.75 V), so the ramp stops there
* one clamp on a 0.1 ohm source, one through 10 ohm, each rail with 100 pF
* the 0.1 ohm bounds the current as the pair regenerates, which otherwise stops the solver in a few mismatch samples
vstiff stiff_src 0 pwl(0 0 100u 5.2 120u 5.2 2.32m 3.0)
vsrc src 0 pwl(0 0 100u 5.2 120u 5.2 2.32m 3.0)
rstiff stiff_src stiff 0.1
cstiff stiff 0 100p
rsrc src vdd 10
crail vdd 0 100p

* core supplies with their rail capacitance, and the flag loads
* give each clamp its own core supply, because a shared VDDL couples one flag stage's release into the other and stops the solver
* bring both up in the first microsecond, as the trigger bench does
vcore core 0 pwl(0 0 1u {vddl})
rcore core vddl 10
ccore vddl 0 100p
vcore_sup core_sup 0 pwl(0 0 1u {vddl})
rcore_sup core_sup vddl_sup 10
ccore_sup vddl_sup 0 100p
* sense the supply current of the IP
vsense stiff stiff_pin 0
xdut stiff_pin 0 vddl flag_stiff bilevel_clamp
xload_stiff flag_stiff_b flag_stiff vddl 0 sg13g2_inv_1
cflag_stiff flag_stiff 0 20f
* sense the supply current of the IP
vsense_sup vdd vdd_pin 0
xsup vdd_pin 0 vddl_sup flag bilevel_clamp
xload flag_b flag vddl_sup 0 sg13g2_inv_1
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames

* tie floating nodes through 100 Gohm and allow 200 iterations a time point
* with a 0.2 us step cap the solver stopped in 4 to 6 of 150 mismatch samples on the drawn leaves, and at one corner of the drawn top, as the pair let go
* integrate with the trapezoidal rule, because gear stopped 4 of 30 samples at tt on the reverse diode's junction as the pair fired
option rshunt=1e11 itl4=200 method=trap

* save the rails and the supply currents
save v(stiff) v(vdd)
save i(vsense) i(vsense_sup)

* cap the step at 0.1 us
tran 1u 2.32m 0 0.1u

* write waveforms for figures.tcl
let vrail = v(stiff)
let iclamp = i(vsense)
wrdata hold.dat vrail iclamp
let vrail = v(vdd)
let iclamp = i(vsense_sup)
wrdata hold_supply.dat vrail iclamp
.endc

.end
