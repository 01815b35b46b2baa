* level path speed bench

.include ../spice/bilevel_clamp.sp

* trigger ramp at 1 V/ms, then a stiff rail stepped from 3.6 V to the trigger plus 0.3 V
.param vset=0 ramp=1
vsrc src 0 pwl(0 0 1u {3.6 * (1 - ramp)} 2u {3.6 * (1 - ramp)} 2.001u {vset * (1 - ramp)} 5.5m {5.5 * ramp})
rsrc src vdd 1
crail vdd 0 100p

* core supply with its rail capacitance, and the flag load
* bring it up in the first microsecond, as the trigger bench does, because the operating point with VDDL up went to nan at ss_cold
vcore core 0 pwl(0 0 1u {vddl})
rcore core vddl 10
ccore vddl 0 100p
* sense the supply current of the IP
vsense vdd vdd_pin 0
xdut vdd_pin 0 vddl flag bilevel_clamp
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames

* find the trigger on the slow ramp, stopping past 10 mA
option reltol=1e-4 rshunt=1e11 abstol=1e-10 vntol=1e-5
save v(vdd)
save i(vsense)
stop when i(vsense) > 16m
tran 1u 5.5m 0 0.2u
let iclamp = i(vsense)
let vtrig = 0
meas tran vtrig find v(vdd) when iclamp=10m rise=1

* stop here if the ramp never reached 10 mA, because the step level would be meaningless
if vtrig < 1
  echo "step: no trigger found on the ramp"
  quit 1
end
let level = vtrig + 0.3
set level = $&level
echo "step: trigger $&vtrig V, stepping to $level V"

* step the rail
alterparam vset = $level
alterparam ramp = 0
reset
save v(vdd)
save i(vsense)
tran 0.1n 2.5u

* write waveforms for figures.tcl
let vrail = v(vdd)
let vset = 0 * v(vdd) + $level
let iclamp = i(vsense)
wrdata step.dat vrail iclamp vset
.endc

.end
