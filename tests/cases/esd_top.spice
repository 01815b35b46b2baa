* top, extracted by Magic
.subckt top vdd VSS PAD_IN
X0 PAD PAD_IN VSS VSS sg13_hv_nmos w=1u l=0.45u
C0 PAD VSS 5f
.ends top
