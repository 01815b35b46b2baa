* bilevel_clamp wiring

.include detector.sp
.include thyristor.sp
.include clamp.sp
.include flag.sp

.subckt bilevel_clamp_wiring VDD VSS VDDL EOS_FLAG DET CUT CUTB MID GATE
xdet VDD DET CUT CUTB MID VSS detector
xthy VDD DET CUT CUTB GATE VSS thyristor
xclamp VDD GATE VSS clamp
xflag GATE VDDL EOS_FLAG VSS flag
.ends bilevel_clamp_wiring
