* pad cell

.subckt pad_cell VDD PAD VSS
* primary diodes
xup VDD PAD VSS diodevdd_4kv
XDN VDD PAD VSS diodevss_2kv m=2
xm1 PAD G VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends pad_cell
