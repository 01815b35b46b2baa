* bilevel_clamp top

.include detector.sp
.include thyristor.sp
.include clamp.sp
.include flag.sp

.subckt bilevel_clamp VDD VSS VDDL EOS_FLAG

xdet VDD DET TAP VSS detector
xthy VDD DET TAP GATE VSS thyristor
xclamp VDD GATE VSS clamp
xflag GATE VDDL EOS_FLAG VSS flag

* wire estimates
* DET runs short and over VDD metal, GATE spans the finger array
cdet_up VDD DET 2f
cdet_dn DET VSS 1f
ctap TAP VSS 1f
cgate GATE VSS 40f

.ends bilevel_clamp
