* live-rail pulse and release bench

.include ../spice/bilevel_clamp.sp

* live rail at 3.6 V through 10 ohm
vsrc src 0 pwl(0 0 0.5u 3.6)
rsrc src vdd 10
crail vdd 0 100p

* ESD pulse at 1 us from a source of the run's level through 1.5 kohm
.param level=1000 core=1
vesd esd 0 pwl(0 0 1u 0 1.01u {level} 1.11u {level} 1.12u 0)
resd esd vdd 1.5k

* core supply up or off, with its rail capacitance, and the flag load
vcore core 0 {vddl * core}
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

* pulses of 250 V to 1 kV with the core up, and 1 kV with it off
set names = ( "250" "400" "600" "800" "1000" "1000_core_off" )
set levels = ( 250 400 600 800 1000 1000 )
set cores = ( 1 1 1 1 1 0 )
let run = 1
foreach name $names
  set level = $levels[$&run]
  set core = $cores[$&run]
  echo "release: run $name"
  alterparam level = $level
  alterparam core = $core
  reset
  save v(vdd)
  save i(vsense)
  * cap the step at 0.5 ns, because the clamp's gate node otherwise stops the solver on the pulse edge in some samples
  tran 1n 2.2u 0 0.5n

  * write waveforms for figures.tcl
  let vrail = v(vdd)
  let iclamp = i(vsense)
  set file = release_{$name}.dat
  wrdata $file vrail iclamp
  let run = run + 1
end
.endc

.end
