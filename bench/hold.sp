* hold voltage bench

.include ../spice/bilevel_clamp.sp

* stiff rail: fire the pair at 5.2 V, then ramp down at 1 V/ms
vsrc vdd 0 pwl(0 0 100u 5.2 120u 5.2 3.32m 2.0)
crail vdd 0 100p

* core supply and flag load
vcore core 0 {vddl}
rcore core vddl 10
xdut vdd 0 vddl flag bilevel_clamp
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.save v(vdd) @n.xdut.xclamp.xm1.nsg13_hv_nmos[ids]

.control
tran 1u 3.32m

* write waveforms for figures.tcl
let vrail = v(vdd)
let iclamp = @n.xdut.xclamp.xm1.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata hold.dat vrail iclamp
.endc

.end
