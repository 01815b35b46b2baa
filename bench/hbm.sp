* HBM bench

.include ../spice/bilevel_clamp.sp

* 1 kV generator through 1.5 kohm into the unpowered rail
vesd esd 0 pwl(0 0 10n 1000 110n 1000 120n 0)
resd esd vdd 1.5k
crail vdd 0 100p

* core supply off with its rail capacitance, flag loaded
rcore vddl 0 10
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

tran 0.1n 300n

* write waveforms for figures.tcl
let vrail = v(vdd)
let vgate = v(xdut.gate)
let iclamp = 0 * v(vdd)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let iclamp = iclamp + @n.xdut.xclamp.xm{$k}.nsg13_hv_nmos[ids]
end
set wr_singlescale
set wr_vecnames
wrdata hbm.dat vrail vgate iclamp
.endc

.end
