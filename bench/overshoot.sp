* overshoot bench

.include ../spice/bilevel_clamp.sp

* 0 to 3.9 V in 10 ns, 1 us at 3.9 V, 10 ns down to 3.6 V
vsrc src 0 pwl(0 0 10n 3.9 1.01u 3.9 1.02u 3.6)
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
* save the drain current of every clamp device
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  save @n.xdut.xclamp.xm{$k}.nsg13_hv_nmos[ids]
end

tran 1n 21u

* write waveforms for figures.tcl
let vrail = v(vdd)
let vgate = v(xdut.gate)
let iclamp = 0 * v(vdd)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let iclamp = iclamp + @n.xdut.xclamp.xm{$k}.nsg13_hv_nmos[ids]
end
set wr_singlescale
set wr_vecnames
wrdata overshoot.dat vrail vgate iclamp
.endc

.end
