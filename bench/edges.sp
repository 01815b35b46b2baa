* supply edge bench

.include ../spice/bilevel_clamp.sp

* rail edge through the supply resistor, 1 us at the top, then 3.6 V
.param rise=1u top=3.6
vsrc src 0 pwl(0 0 {rise} {top} {rise + 1u} {top} {rise + 1.01u} 3.6)
rsrc src vdd 10
crail vdd 0 100p

* core supply up from the start, and the flag load
vcore core 0 {vddl}
rcore core vddl 10
ccore vddl 0 100p
* sense the supply current of the IP
vsense vdd vdd_pin 0
xdut vdd_pin 0 vddl flag bilevel_clamp
* an unfired copy of the clamp cell follows the rail
* its junction charge and leakage are taken off the supply current, so that a fast edge reads only conduction
eref ref_rail 0 vdd 0 1
vref ref_rail ref_pin 0
xref ref_pin 0 0 clamp
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames

* reference ramp of 1 us, four edges to 3.6 V and a 1 ns overshoot to 3.9 V
set names = ( ref "1ns" "2ns" "3ns" "5ns" over1ns )
set rises = ( 1u 1n 2n 3n 5n 1n )
set tops = ( 3.6 3.6 3.6 3.6 3.6 3.9 )
let run = 1
foreach name $names
  set rise = $rises[$&run]
  set top = $tops[$&run]
  echo "edges: run $name, rise $rise, top $top"
  alterparam rise = $rise
  alterparam top = $top
  reset

  * save the rail, the flag and the supply current
  save v(vdd) v(flag) v(vddl)
  save i(vsense) i(vref)
  tran 0.2n 3.5u

  * write waveforms for figures.tcl
  let vrail = v(vdd)
  let vflag = v(flag)
  let vcore = v(vddl)
  let iclamp = i(vsense) - i(vref)
  set file = edges_{$name}.dat
  wrdata $file vrail iclamp vflag vcore
  let run = run + 1
end
.endc

.end
