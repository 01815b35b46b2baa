* release after a DC overvoltage

.include ../spice/bilevel_clamp.sp

* ten overvoltage phases: up in 1 us, 10 us at the level, back to the supply
* 4.4, 4.7, 5.0 and 5.5 V returned to 3.6 V in 0.1 us, the same returned in 10 us,
* then 5.5 V returned to 3.3 V and to 3.0 V in 0.1 us; 4 us at the supply after each
.param rsupply=10
vsrc src 0 pwl(0 0 1u 4.4 11u 4.4 11.1u 3.6
+ 15.1u 3.6 16.1u 4.7 26.1u 4.7 26.2u 3.6
+ 30.2u 3.6 31.2u 5 41.2u 5 41.3u 3.6
+ 45.3u 3.6 46.3u 5.5 56.3u 5.5 56.4u 3.6
+ 60.4u 3.6 61.4u 4.4 71.4u 4.4 81.4u 3.6
+ 85.4u 3.6 86.4u 4.7 96.4u 4.7 106.4u 3.6
+ 110.4u 3.6 111.4u 5 121.4u 5 131.4u 3.6
+ 135.4u 3.6 136.4u 5.5 146.4u 5.5 156.4u 3.6
+ 160.4u 3.6 161.4u 5.5 171.4u 5.5 171.5u 3.3
+ 175.5u 3.3 176.5u 5.5 186.5u 5.5 186.6u 3
+ 190.6u 3)
rsrc src vdd {rsupply}
crail vdd 0 100p

* core supply with its rail capacitance, and the flag load
vcore core 0 {vddl}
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

* every phase through 10 ohm, then the first four through 50 ohm
set names = ( dc_release dc_release_50ohm )
set supplies = ( 10 50 )
set ends = ( 190.6u 60.4u )
let run = 1
foreach name $names
  set rsupply = $supplies[$&run]
  set end = $ends[$&run]
  echo "dc_release: run $name"
  alterparam rsupply = $rsupply
  reset
  save v(vdd)
  save i(vsense)
  * cap the step at 50 ns, because the solver otherwise stops on the release after some phases
  tran 10n $end 0 0.05u

  * write waveforms for figures.tcl
  let vrail = v(vdd)
  let iclamp = i(vsense)
  set file = {$name}.dat
  wrdata $file vrail iclamp
  let run = run + 1
end
.endc

.end
