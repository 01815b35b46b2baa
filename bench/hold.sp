* hold voltage bench

.include ../spice/bilevel_clamp.sp

* stiff rail: fire the pair at 5.2 V, then ramp down at 1 V/ms
vsrc vdd 0 pwl(0 0 100u 5.2 120u 5.2 3.32m 2.0)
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
* tighten the solver and tie floating nodes through 100 Gohm, because it otherwise stops on the release of the pair
option reltol=1e-4 rshunt=1e11

* save the drain current of every clamp device
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  save @n.xdut.xclamp.xm{$k}.nsg13_hv_nmos[ids]
end

tran 1u 3.32m 0 0.5u

* write waveforms for figures.tcl
let vrail = v(vdd)
let iclamp = 0 * v(vdd)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let iclamp = iclamp + @n.xdut.xclamp.xm{$k}.nsg13_hv_nmos[ids]
end
set wr_singlescale
set wr_vecnames
wrdata hold.dat vrail iclamp
.endc

.end
