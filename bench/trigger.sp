* trigger voltage bench

.include ../spice/bilevel_clamp.sp

* rail ramp at 1 V/ms from a 0.1 ohm source
* behind 10 ohm the rail snaps down as the pair regenerates, before the clamp passes 10 mA, and reads up to 0.12 V under the DC trigger
vsrc src 0 pwl(0 0 5.5m 5.5)
rsrc src vdd 0.1
crail vdd 0 100p

* core supply with its rail capacitance, and the flag load
* bring the core supply up in the first microsecond, so the operating point has every node at 0 V
* With the core supply already up, the reverse diode's first guess at its junction sent that
* operating point to nan at ss_cold.
vcore core 0 pwl(0 0 1u {vddl})
rcore core vddl 10
ccore vddl 0 100p
* sense the supply current of the IP
vsense vdd vdd_pin 0
xdut vdd_pin 0 vddl flag bilevel_clamp
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.save v(vdd)

.control
* tie floating nodes through 100 Gohm, allow 200 iterations a time point, tighten reltol to 1e-4 and cap the step at 0.05 us
* at reltol 1e-3 the ramp stopped the solver in 1 of 155 runs of the clean-clone sign-off (ff_hot, sample 28) as the pair began
* to regenerate, and with a 0.1 us cap the nominal run at ss_cold stopped once MSHIFT was 8 um
option rshunt=1e11 itl4=200 reltol=1e-4

* save the supply current
save i(vsense)

* stop past the first 10 mA, because a latched clamp would cycle for the rest of the ramp
* 16 mA is well past the 10 mA that figures.tcl reads
stop when i(vsense) > 16m
tran 1u 5.5m 0 0.05u

* write waveforms for figures.tcl
let vrail = v(vdd)
let iclamp = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata trigger.dat vrail iclamp
.endc

.end
