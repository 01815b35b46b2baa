* cell without ESD devices

.subckt plain A B
xm1 A A B B sg13_hv_nmos w=1u l=0.45u
.ends plain
