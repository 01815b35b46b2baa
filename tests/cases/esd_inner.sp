* pad cell with an inner node

.subckt pad_cell VDD PAD VSS
xup VDD MID VSS diodevdd_4kv
rsec MID PAD 200
.ends pad_cell
