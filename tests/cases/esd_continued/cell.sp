* cell with a continued ESD line

.subckt cell VDD VSS
xd1 VDD VDD VSS diodevss_4kv
+ m=2
.ends cell
