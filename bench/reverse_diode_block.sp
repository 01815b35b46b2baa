* reverse diode bench

.include ../spice/reverse_diode.sp
.include ../spice/clamp.sp

* 0.67 A drawn out of the unpowered rail, as by a 1 kV zap of VSS against VDD through 1.5 kohm
iesd vdd 0 0.67
crail vdd 0 100p

* the clamp beside it, its gate held at VSS through RG
xclamp vdd gate 0 clamp
rgate gate 0 5.2k

* sense the diode's own share
vsense vdd vdd_diode 0
xdut vdd_diode 0 reverse_diode

* a second diode at the corner supply for its leakage
vleak leak 0 {vdd}
xleak leak 0 reverse_diode

.control
op

* forward drop and the diode's share of the current
let vf_v = -v(vdd)
let idiode_a = -i(vsense)
let leak_na = -1e9 * i(vleak)
print vf_v idiode_a leak_na
.endc

.end
