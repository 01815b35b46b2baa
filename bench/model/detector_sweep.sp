* detector sweep bench

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* rail swept from 0 to 5.5 V, the detector's own supply current sensed
vsup vdd 0 0
vsense vdd vdd_det 0
xdut vdd_det det cut cutb mid 0 detector

* thyristor stage as the load on DET, CUT and CUTB, its GATE held at VSS as in the off state
xthy vdd det cut cutb gate 0 thyristor
vgate gate 0 0

* wire and well loads of the top cell
xwdet_up vdd det cparasitic c=2f
xwdet_dn det 0 cparasitic c=1f
xwcut cut 0 cparasitic c=1f
xwcutb cutb 0 cparasitic c=1f
xwell_det det 0 cparasitic c=15f
xwell_mid mid 0 cparasitic c=15f

.control
option rshunt=1e11
dc vsup 0 5.5 0.005

let vrail = v(vdd)
let vsg = v(vdd) - v(det)
let istring = i(vsense)
let vdet = v(det)
set wr_singlescale
set wr_vecnames
wrdata detector_sweep.dat vsg istring vdet
.endc

.end
