* cell with ESD devices

.subckt cell VDD VSS
xd1 VDD VDD VSS diodevss_4kv
xd2 VDD VDD VSS Diodevss_2KV
xm1 VDD VSS VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends cell
