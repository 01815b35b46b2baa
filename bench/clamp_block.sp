* clamp on-resistance bench

.include ../spice/clamp.sp
.include ../spice/flag.sp

* gate held at the 3.3 V rail with its wire, drain forced to 1 V
vgate gate 0 3.3
cgate gate 0 40f
vdrain vdd 0 1.0
crail vdd 0 100p

* flag as the gate load, on the core supply
vcore vddl 0 {vddl}
xflag gate vddl flag 0 flag
cflag flag 0 20f

xdut vdd gate 0 clamp

.control
* on resistance at 1 V
op
let ron_ohm = -1 / i(vdrain)
print ron_ohm

* leakage with the gate off at the highest supply
alter vgate dc = 0
alter vdrain dc = 3.6
op
let leak_na = -1e9 * i(vdrain)
print leak_na
.endc

.end
