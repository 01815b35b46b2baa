* clamp on-slope bench

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELL

* rail swept from 0 to 6 V with GATE driven to the rail, as the fired pair leaves it
vsup vdd 0 0
vsense vdd vdd_pin 0
xclamp vdd_pin vdd 0 clamp

* flag as the gate load, on the core supply
vcore vddl 0 {vddl}
xflag vdd vddl flag 0 flag
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.control
dc vsup 0 6 0.01

let iclamp = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata clamp_on.dat iclamp
.endc

.end
