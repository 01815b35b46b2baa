* plain cell

.include cell.sp
.subckt plain A B
xm1 A A B B sg13_hv_nmos w=1u l=0.45u
* diodevss_4kv in a comment stays
.ends plain
