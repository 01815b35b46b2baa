* hold voltage bench

.include ../spice/bilevel_clamp.sp

* fire the pair at 5.2 V, then ramp down at 1 V/ms to 3.0 V
* a pair still on at 3.0 V reads a hold of 3.0 V, which fails the rows hold and hold_supply (at least 3.75 V), so the ramp stops there
* the run ends earlier, once the rails fall and both clamps are under 1 mA, a tenth of the 10 mA that figures.tcl reads
* one clamp on a 0.1 ohm source, one through 10 ohm, each rail with 100 pF
* the 0.1 ohm bounds the current as the pair regenerates, which otherwise stops the solver in a few mismatch samples
vstiff stiff_src 0 pwl(0 0 100u 5.2 120u 5.2 2.32m 3.0)
vsrc src 0 pwl(0 0 100u 5.2 120u 5.2 2.32m 3.0)
rstiff stiff_src stiff 0.1
cstiff stiff 0 100p
rsrc src vdd 10
crail vdd 0 100p
* marks the falling ramp, so the stop below cannot fire on the rise before the pair fires
vfall fall 0 pwl(0 0 150u 0 151u 1)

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

* tie floating nodes through 100 Gohm, allow 200 iterations a time point and integrate with gear at reltol 1e-4, as the trigger ramp does
* with the flag's 1 um MSHIFT both this and the trapezoidal rule stopped 7 to 10% of the runs as the pair let go, and with the 8 um MSHIFT
* the trapezoidal rule still stopped 3 of the first 92 as the pair fired on the 0.1 ohm rail (doc/design_notes.md, Solver stops at the pair's switching)
option rshunt=1e11 itl4=200 method=gear reltol=1e-4

* save the rails and the supply currents
save v(stiff) v(vdd) v(fall)
save i(vsense) i(vsense_sup)

* stop once both clamps have let go on the falling ramp
stop when v(fall) > 0.5 when i(vsense) < 1m when i(vsense_sup) < 1m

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
