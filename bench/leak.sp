* leakage bench

.include ../spice/bilevel_clamp.sp

* rail to the corner supply, then 100 us to settle
vsrc src 0 pwl(0 0 10u {vdd})
rsrc src vdd 10
crail vdd 0 100p

* core supply with its rail capacitance, and the flag load
vcore core 0 {vddl}
rcore core vddl 10
ccore vddl 0 100p
xdut vdd 0 vddl flag bilevel_clamp
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.save i(vsrc)

.control
tran 100n 110u

* write waveforms for figures.tcl
let irail = -i(vsrc)
set wr_singlescale
set wr_vecnames
wrdata leak.dat irail
.endc

.end
