* release bench

.include ../spice/bilevel_clamp.sp

* live rail at 3.6 V through 10 ohm
vsrc src 0 pwl(0 0 1u 3.6)
rsrc src vdd 10
crail vdd 0 100p

* HBM pulse at 5 us
vesd esd 0 pwl(0 0 5u 0 5.01u 1000 5.11u 1000 5.12u 0)
resd esd vdd 1.5k

* core supply with its rail capacitance, and the flag load
vcore core 0 {vddl}
rcore core vddl 10
ccore vddl 0 100p
xdut vdd 0 vddl flag bilevel_clamp
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.save v(vdd)

.control
* save the drain current of every clamp device
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  save @n.xdut.xclamp.xm{$k}.nsg13_hv_nmos[ids]
end

tran 1n 7u

* write waveforms for figures.tcl
let vrail = v(vdd)
let iclamp = 0 * v(vdd)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let iclamp = iclamp + @n.xdut.xclamp.xm{$k}.nsg13_hv_nmos[ids]
end
set wr_singlescale
set wr_vecnames
wrdata release.dat vrail iclamp
.endc

.end
