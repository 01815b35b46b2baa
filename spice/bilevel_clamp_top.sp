* bilevel_clamp drawn top

* The drawn top holds the four leaves and their wires and nothing else, so its
* extracted netlist brings its own wire loads and scripts/well_junctions.tcl adds
* the string wells' junctions.
.include bilevel_clamp_wiring.sp

.subckt bilevel_clamp VDD VSS VDDL EOS_FLAG
xwiring VDD VSS VDDL EOS_FLAG DET CUT MID GATE bilevel_clamp_wiring
.ends bilevel_clamp
