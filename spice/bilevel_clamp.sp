* bilevel_clamp top

.include bilevel_clamp_wiring.sp

.subckt bilevel_clamp VDD VSS VDDL EOS_FLAG

xwiring VDD VSS VDDL EOS_FLAG DET CUT CUTB MID GATE bilevel_clamp_wiring

* wire estimates
* DET runs short and over VDD metal, GATE spans the finger array
* CUT runs 51 um on Metal4 from the detector to MFB's source, 3.4 fF in the drawn top
xwdet_up VDD DET cparasitic c=2f
xwdet_dn DET VSS cparasitic c=1f
xwcut CUT VSS cparasitic c=3.5f
xwcutb CUTB VSS cparasitic c=3.5f
xwgate GATE VSS cparasitic c=40f

* string well junctions to the substrate, about 15 fF each
* the kit's n-well junction gives 15 to 16 fF for each drawn 13.9 um x 3.2 um string well (its guard ring included) at 1.8 to 2.7 V
* neither the MOS model nor Magic's extraction carries it
xwell_det DET VSS cparasitic c=15f
xwell_mid MID VSS cparasitic c=15f

.ends bilevel_clamp
