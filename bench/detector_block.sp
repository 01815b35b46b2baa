* detector block bench

* hold VDD at 3.3 V and sense the detector's own supply current
vsup vdd 0 3.3
vsense vdd vdd_det 0
xdut vdd_det det cut cutb mid 0 detector

* load DET, CUT and CUTB with the thyristor stage, drawn here as kit devices
* MP takes its gate from DET, MFB returns through CUT and MFBB through CUTB
xmp gate det vdd vdd sg13_hv_pmos w=10u l=0.45u ng=1
xrg gate 0 0 rppd w=1u l=20u b=0
xcg gate 0 cap_cmim w=32u l=32u
xmfb det gate cut 0 sg13_hv_nmos w=8u l=1u ng=1
xmboost gate boost vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4
xrboost vdd boost vdd rhigh w=0.5u l=350u b=0
xmfbb boost gate cutb 0 sg13_hv_nmos w=8u l=1u ng=1

.control
op

* print the string current in nA
let istring = i(vsense) * 1e9
echo "istring_33_na = $&istring"
.endc

.end
