# reverse ESD diode

# draw one box on one layer, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# stack one bar from Metal2 to Metal5 across the cell
# Each cut box sits 0.1 um inside its metals, which Magic's contact rules ask for at the corners.
proc bar {width y1 y2} {
    foreach metal {metal2 metal3 metal4 metal5} {
        rect $metal 0 $y1 $width $y2
    }
    foreach cut {via2 via3 via4} {
        rect $cut 0.1 [expr {$y1 + 0.1}] [expr {$width - 0.1}] [expr {$y2 - 0.1}]
    }
}

# label a port on a metal box
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# make the kit's diodevss_4kv
# In batch mode gencell_makecell leaves a fixed cell's wrapper empty, so the kit's own
# generator draws the cell and getcell places it.
puts "reverse_diode: placing diodevss_4kv"
load reverse_diode -silent
sg13g2::diodevss_4kv_generate
load reverse_diode -silent
box values 0 0 0 0

# turn it clockwise, so the cathode comb (PAD) leaves on top and the anode comb (VSS) below
# Placed so, the n-well guard ring spans y 1.14 to 15.46 um, with its 1.35 um Metal1 on top
# under the cathode comb, which ends at 17.77 um. The anode comb spans y 0 to 3.64 um.
set width 37.05
set ring_bottom 1.14
set ring_top 15.46
set ring 1.35
set cathode_top 17.77
set anode_top 3.64
getcell diodevss_4kv 90 child 0 0 parent 0 ${ring_top}um

# mark the cell for the kit's LVS deck
# Magic's copy of the cell lacks Recog.esd (99/30), without which the deck finds no ESD device.
box values 0um ${ring_bottom}um ${width}um ${ring_top}um
property MASKHINTS_ESDID [box values]

# join the guard ring to the cathode comb, both on VDD
# Both bars span the whole 37 um, so 0.67 A stays under 25 mA/um on every metal.
puts "reverse_diode: drawing the VDD and VSS bars"
set vdd_bottom [expr {$ring_top - $ring}]
rect metal1 0 $vdd_bottom $width $ring_top
rect via1 0.1 [expr {$vdd_bottom + 0.1}] [expr {$width - 0.1}] [expr {$ring_top - 0.1}]

# stack the VDD bar over the ring and the cathode comb, and the VSS bar over the anode comb
bar $width $vdd_bottom $cathode_top
bar $width 0 $anode_top

# label the ports on Metal5
puts "reverse_diode: labelling ports"
pin VDD metal5 0 $vdd_bottom $width $cathode_top
pin VSS metal5 0 0 $width $anode_top

# check and write
drc check
drc catchup
puts "reverse_diode: Magic DRC count [drc list count total]"
file mkdir build/gds
gds write build/gds/reverse_diode.gds
puts "reverse_diode: wrote build/gds/reverse_diode.gds"
quit -noprompt
