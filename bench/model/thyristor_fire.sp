* thyristor fire bench

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELL

* rail at 4.5 V from a 0.1 ohm source, the middle of the trigger window
vsrc src 0 4.5
rsrc src vdd 0.1
crail vdd 0 100p
vsense vdd vdd_pin 0

* detector as its 720 um sense resistor, a string current and the MTAIL mirror into MCUT and MCUTB
* the string current rises at 0.25 nA/us, which moves DET at the rate of a 1 V/ms rail ramp
xrdet vdd_pin det vdd_pin rhigh w=0.5u l=720u b=0
istring det string pwl(0 0.1u 3.6m 1.0u)
vstring string tap 0
xmtail tap tap 0 0 sg13_hv_nmos w=2u l=2u ng=1
xmcut cut tap 0 0 sg13_hv_nmos w=4u l=2u ng=2
xmcutb cutb tap 0 0 sg13_hv_nmos w=4u l=2u ng=2

* pair, clamp and flag as in the top cell
xthy vdd_pin det cut cutb gate 0 thyristor
xclamp vdd_pin gate 0 clamp
cgate gate 0 40f
vcore core 0 {vddl}
rcore core vddl 10
ccore vddl 0 100p
xflag gate vddl flag 0 flag
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f

.control
option rshunt=1e11
save v(vdd_pin) v(det) v(gate) i(vsense) i(vstring)

* stop past the first 10 mA, as the trigger bench does
stop when i(vsense) > 16m
tran 1u 3.6m 0 0.2u

let vsg = v(vdd_pin) - v(det)
let iclamp = i(vsense)
let istr = i(vstring)
let vgate = v(gate)
set wr_singlescale
set wr_vecnames
wrdata thyristor_fire.dat vsg istr iclamp vgate
.endc

.end
