* bilevel_clamp drawn top

* no wire estimates or junctions here, because LVS refuses ideal capacitors
* the extracted netlist brings the wires, and scripts/well_junctions.tcl adds the junctions
.include bilevel_clamp_wiring.sp
.include reverse_diode.sp

.subckt bilevel_clamp VDD VSS VDDL EOS_FLAG
xwiring VDD VSS VDDL EOS_FLAG DET CUT CUTB MID GATE bilevel_clamp_wiring
xrev VDD VSS reverse_diode
.ends bilevel_clamp
