* top, extracted by Magic
.subckt top vdd VSS PAD_IN
X0 PAD_IN PAD_IN VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends top
