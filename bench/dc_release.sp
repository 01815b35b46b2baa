* release after a DC overvoltage

.include ../spice/bilevel_clamp.sp

* fire the pair three times from 5.5 V, returning to 3.6, 3.3 and 3.0 V through the supply resistor
vsrc src 0 pwl(0 0 5u 5.5 10u 5.5 10.1u 3.6 20u 3.6 25u 5.5 30u 5.5 30.1u 3.3 40u 3.3 45u 5.5 50u 5.5 50.1u 3.0 60u 3.0)
rsrc src vdd 10
crail vdd 0 100p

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

tran 10n 60u 0 0.5u

* write waveforms for figures.tcl
let vrail = v(vdd)
let iclamp = 0 * v(vdd)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let iclamp = iclamp + @n.xdut.xclamp.xm{$k}.nsg13_hv_nmos[ids]
end
set wr_singlescale
set wr_vecnames
wrdata dc_release.dat vrail iclamp
.endc

.end
