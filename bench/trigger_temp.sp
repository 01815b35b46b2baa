* trigger temperature bench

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
* sense the supply current of the IP
vsense vdd vdd_pin 0
xdut vdd_pin 0 vddl flag bilevel_clamp
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.control
set wr_singlescale
set wr_vecnames

* tie floating nodes through 100 Gohm, allow 200 iterations a time point, tighten reltol to 1e-4 and cap the step at 0.05 us, as in the trigger bench
option rshunt=1e11 itl4=200 reltol=1e-4

* ramp at both ends of the temperature range, at this corner's process and passives
set names = ( trigger_temp_cold trigger_temp_hot )
set temps = ( -40 125 )
let run = 1
foreach name $names
  set celsius = $temps[$&run]
  echo "trigger_temp: run $name at $celsius C"
  reset
  option temp = $celsius
  save v(vdd)
  save i(vsense)

  * stop past the first 10 mA, because a latched clamp would cycle for the rest of the ramp
  stop when i(vsense) > 16m
  tran 1u 5.5m 0 0.05u

  * write waveforms for figures.tcl
  let vrail = v(vdd)
  let iclamp = i(vsense)
  set file = {$name}.dat
  wrdata $file vrail iclamp
  let run = run + 1
end
.endc

.end
