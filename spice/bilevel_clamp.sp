* bilevel_clamp top

.include detector.sp
.include thyristor.sp
.include clamp.sp
.include flag.sp

.subckt bilevel_clamp VDD VSS VDDL EOS_FLAG

xdet VDD DET CUT VSS detector
xthy VDD DET CUT GATE VSS thyristor
xclamp VDD GATE VSS clamp
xflag GATE VDDL EOS_FLAG VSS flag

* wire estimates
* DET runs short and over VDD metal, GATE spans the finger array
xwdet_up VDD DET cparasitic c=2f
xwdet_dn DET VSS cparasitic c=1f
xwcut CUT VSS cparasitic c=1f
xwgate GATE VSS cparasitic c=40f

.ends bilevel_clamp
