* trigger voltage bench

.include ../spice/bilevel_clamp.sp

* rail ramp at 1 V/ms from a 0.1 ohm source
* behind 10 ohm the rail snaps down as the pair regenerates, before the clamp passes 10 mA, and reads up to 0.12 V under the DC trigger
vsrc src 0 pwl(0 0 5.5m 5.5)
rsrc src vdd 0.1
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
* cap the step at 0.2 us and tie floating nodes through 100 Gohm, because the solver otherwise stops on the regeneration of the pair
option rshunt=1e11

* save the drain current of every clamp device
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  save @n.xdut.xclamp.xm{$k}.nsg13_hv_nmos[ids]
end

* save the detector string current at the top diode
save @n.xdut.xdet.xp1.nsg13_hv_pmos[ids]

* stop past the first 10 mA, because a latched clamp would cycle for the rest of the ramp
* one device at 1 mA puts the sum of the 16 well past 10 mA
stop when @n.xdut.xclamp.xm1.nsg13_hv_nmos[ids] > 1m
tran 1u 5.5m 0 0.2u

* write waveforms for figures.tcl
let vrail = v(vdd)
let iclamp = 0 * v(vdd)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let iclamp = iclamp + @n.xdut.xclamp.xm{$k}.nsg13_hv_nmos[ids]
end
let istring = abs(@n.xdut.xdet.xp1.nsg13_hv_pmos[ids])
set wr_singlescale
set wr_vecnames
wrdata trigger.dat vrail iclamp istring
.endc

.end
