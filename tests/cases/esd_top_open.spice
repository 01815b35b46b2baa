* top, extracted by Magic
.subckt top vdd VSS PAD_IN
C0 PAD VSS 5f
