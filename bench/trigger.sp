* trigger voltage bench

.include ../spice/bilevel_clamp.sp

* rail ramp at 1 V/ms through the supply resistor
vsrc src 0 pwl(0 0 5.5m 5.5)
rsrc src vdd 10
crail vdd 0 100p

* core supply and flag load
vcore core 0 {vddl}
rcore core vddl 10
xdut vdd 0 vddl flag bilevel_clamp
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.save v(vdd) @n.xdut.xclamp.xm1.nsg13_hv_nmos[ids]

.control
* stop at the first 10 mA, because a latched clamp would cycle for the rest of the ramp
stop when @n.xdut.xclamp.xm1.nsg13_hv_nmos[ids] > 10m
tran 1u 5.5m

* write waveforms for figures.tcl
let vrail = v(vdd)
let iclamp = @n.xdut.xclamp.xm1.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata trigger.dat vrail iclamp
.endc

.end
