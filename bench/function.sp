* powered EOS sequence bench

.include ../spice/bilevel_clamp.sp

* both supplies up in 10 ns
vsrc src 0 pwl(0 0 10n {vdd})
rsrc src vdd 10
crail vdd 0 100p
vcore core 0 pwl(0 0 10n {vddl})
rcore core vddl 10
ccore vddl 0 100p

* HBM pulse at 2 us
vesd esd 0 pwl(0 0 2u 0 2.01u 1000 2.11u 1000 2.12u 0)
resd esd vdd 1.5k

* flag load
* sense the supply current of the IP
vsense vdd vdd_pin 0
xdut vdd_pin 0 vddl flag bilevel_clamp
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.save v(vdd) v(flag) v(vddl)

.control
* save the supply current
save i(vsense)

tran 1n 4u

* write waveforms for figures.tcl
let vrail = v(vdd)
let iclamp = i(vsense)
let vflag = v(flag)
let vcore = v(vddl)
set wr_singlescale
set wr_vecnames
wrdata function.dat vrail iclamp vflag vcore
.endc

.end
