* 1 kV pulse on the live rail, for the mismatch of the rail at 50 ns

.include ../spice/bilevel_clamp.sp

* the release bench's 1 kV run with the core up, ended once the 50 ns point is past,
* because a mismatch sample needs that point alone and the release bench's six pulses to 2.2 us
* took a quarter of the whole clamp's sign-off run
vsrc src 0 pwl(0 0 0.5u 3.6)
rsrc src vdd 10
crail vdd 0 100p

* ESD pulse at 1 us from 1 kV through 1.5 kohm, 10 ns rise
vesd esd 0 pwl(0 0 1u 0 1.01u 1000 1.11u 1000 1.12u 0)
resd esd vdd 1.5k

* core supply up, with its rail capacitance, and the flag load
vcore core 0 {vddl}
rcore core vddl 10
ccore vddl 0 100p
* sense the supply current of the IP
vsense vdd vdd_pin 0
xdut vdd_pin 0 vddl flag bilevel_clamp
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(vdd)
save i(vsense)

* the release bench's step cap of 0.5 ns, to 20 ns past the 50 ns point
tran 1n 1.07u 0 0.5n

* write waveforms for figures.tcl
let vrail = v(vdd)
let iclamp = i(vsense)
wrdata live_hbm.dat vrail iclamp
.endc

.end
