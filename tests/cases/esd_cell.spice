* pad_cell, extracted by Magic
.subckt pad_cell VDD PAD VSS
X0 PAD G VSS VSS sg13_hv_nmos w=1u l=0.45u
C0 PAD VSS 12f
.ends pad_cell
