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
xdut vdd 0 vddl flag bilevel_clamp
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.save v(vdd) v(xdut.gate)

.control
set wr_singlescale
set wr_vecnames

* save the drain current of every clamp device
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  save @n.xdut.xclamp.xm{$k}.nsg13_hv_nmos[ids]
end

* reference run, 0 to 3.6 V in 1 us, for the unfired leakage
tran 1n 3.5u
let vrail = v(vdd)
let iclamp = 0 * v(vdd)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let iclamp = iclamp + @n.xdut.xclamp.xm{$k}.nsg13_hv_nmos[ids]
end
wrdata overshoot_ref.dat vrail iclamp

* overshoot run, 0 to 3.9 V in 10 ns
alterparam rise=10n
alterparam top=3.9
reset
save v(vdd) v(xdut.gate)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  save @n.xdut.xclamp.xm{$k}.nsg13_hv_nmos[ids]
end
tran 1n 2.5u
let vrail = v(vdd)
let vgate = v(xdut.gate)
let iclamp = 0 * v(vdd)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let iclamp = iclamp + @n.xdut.xclamp.xm{$k}.nsg13_hv_nmos[ids]
end
wrdata overshoot.dat vrail vgate iclamp
.endc

.end
