* off-state leakage bench

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELL

* rail swept over the supply range, each block on its own sensed supply
vsup vdd 0 0
vsense_det vdd vdd_det 0
vsense_thy vdd vdd_thy 0
vsense_clamp vdd vdd_clamp 0

* blocks wired as in the top cell, with its wire and well loads
xdet vdd_det det cut cutb mid 0 detector
xthy vdd_thy det cut cutb gate 0 thyristor
xclamp vdd_clamp gate 0 clamp
vcore vddl 0 {vddl}
xflag gate vddl flag 0 flag
xload flag_b flag vddl 0 sg13g2_inv_1
cflag flag 0 20f
xwdet_up vdd det cparasitic c=2f
xwdet_dn det 0 cparasitic c=1f
xwcut cut 0 cparasitic c=1f
xwcutb cutb 0 cparasitic c=1f
xwgate gate 0 cparasitic c=40f
xwell_det det 0 cparasitic c=15f
xwell_mid mid 0 cparasitic c=15f

.control
option rshunt=1e11
set wr_singlescale
set wr_vecnames

* sweep the supply range at both ends of the temperature range and at 27 C
option temp=-40
dc vsup 2.8 3.8 0.01
let irail = i(vsense_det) + i(vsense_thy) + i(vsense_clamp)
wrdata leak_cold.dat irail

option temp=27
dc vsup 2.8 3.8 0.01
let irail = i(vsense_det) + i(vsense_thy) + i(vsense_clamp)
wrdata leak_room.dat irail

option temp=125
dc vsup 2.8 3.8 0.01
let irail = i(vsense_det) + i(vsense_thy) + i(vsense_clamp)
wrdata leak_hot.dat irail
.endc

.end
