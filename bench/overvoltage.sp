* steady overvoltage bench

.include ../spice/bilevel_clamp.sp

* supply at 3.6 V, then 30 us at 5.0 V through 10 ohm, back to 3.6 V
.param rsupply=10
vsrc src 0 pwl(0 0 1u 3.6 10u 3.6 11u 5 41u 5 42u 3.6 60u 3.6)
rsrc src vdd {rsupply}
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
option rshunt=1e11 itl4=200
save v(vdd) i(vsense) v(flag)

* cap the step at 20 ns so that a relaxation of the pair shows
tran 2n 60u 0 20n

* rail level and ripple over the last 15 us at 5.0 V, while the pair holds it
meas tran vlow min v(vdd) from=25u to=40u
meas tran vhigh max v(vdd) from=25u to=40u
meas tran flag_low min v(flag) from=25u to=40u
meas tran irelease avg i(vsense) from=59u to=60u
let vclamp_v = (vlow + vhigh) / 2
let ripple_v = vhigh - vlow
let flag_low_v = flag_low
let irelease_ua = irelease * 1e6
echo "vclamp_v = $&vclamp_v"
echo "ripple_v = $&ripple_v"
echo "flag_low_v = $&flag_low_v"
echo "irelease_ua = $&irelease_ua"
.endc

.end
