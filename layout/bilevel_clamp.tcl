# bilevel_clamp top

# draw one box on one layer, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# drop a 0.2 um cut with 0.4 um pads on both metals, centred at x, y
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# label a port on a metal box
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# name a net on a metal box without making it a port
proc name {net layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
}

# read the leaves as drawn
# Read-only cells keep the resistor layers that scripts/resistor_layers.py added to each GDS.
gds readonly true
foreach leaf {detector thyristor clamp flag reverse_diode} {
    if {![file exists build/gds/$leaf.gds]} {
        puts stderr "bilevel_clamp: build/gds/$leaf.gds is missing, run make layout first"
        exit 1
    }
    gds read build/gds/$leaf.gds
}

load bilevel_clamp -silent
box values 0 0 0 0

# set the leaf origins
# The detector sits under the thyristor with its DET column below the thyristor's DET track
# and its CUT strip end below MFB's source, so DET and CUT rise straight on Metal4.
set detector {13.845 23.5}
set thyristor {26.145 58.6}
set clamp {97.515 13.8}
set flag {78.0 15.0}
set reverse_diode {155.6 0.0}

# place the leaves
puts "bilevel_clamp: placing leaves"
foreach leaf {detector thyristor clamp flag reverse_diode} {
    lassign [set $leaf] x y
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $leaf child 0 0 parent ${x}um ${y}um
}
lassign $detector dx dy
lassign $thyristor tx ty
lassign $clamp cx cy
lassign $flag fx fy
lassign $reverse_diode rx ry

# set the rails and the clamp's bus bars
set width 193.65
set vss_top 6.0
set vdd_bottom 76.2
set vdd_top 82.2
set bar_left [expr {$cx - 4.5}]
set bar_right [expr {$cx + 54.0}]
set vdd_bar_bottom [expr {$cy + 52.8}]

# draw VSS along the bottom, over the clamp's VSS bar for its whole length
# The bar is only 4 um tall, so the rail takes the current along all of it rather than at one end.
puts "bilevel_clamp: drawing rails"
pin VSS metal5 0 0 $width $vss_top

# draw VDD along the top and down over the clamp's VDD bar for its whole length
pin VDD metal5 0 $vdd_bottom $width $vdd_top
rect metal5 $bar_left $vdd_bar_bottom $bar_right $vdd_bottom

# lay the reverse diode's VSS bar on the rail and raise its VDD bar to the VDD rail
# Two 18 um straps carry the 0.67 A, which needs 27 um at 25 mA/um, because Metal5 over 30 um
# wide needs slits (Slt.c.M5). The 1 um gap keeps the wide-metal spacing (M5.f).
foreach {x1 x2} {0 18.0 19.05 37.05} {
    rect metal5 [expr {$rx + $x1}] [expr {$ry + 14.11}] [expr {$rx + $x2}] $vdd_bottom
}

# tie the thyristor's VSS plate to the rail
rect metal5 60.0 $vss_top 64.0 [expr {$ty - 16.0}]

# tie the detector's VSS strip down to the rail
set x [expr {$dx + 32.0}]
rect metal3 [expr {$x - 0.2}] [expr {$dy - 15.585}] [expr {$x + 0.2}] [expr {$dy - 15.085}]
rect via3 [expr {$x - 0.1}] [expr {$dy - 15.385}] [expr {$x + 0.1}] [expr {$dy - 15.185}]
rect metal4 [expr {$x - 0.2}] 2.5 [expr {$x + 0.2}] [expr {$dy - 15.085}]
rect via4 [expr {$x - 0.1}] 3.0 [expr {$x + 0.1}] 3.2

# raise the detector's and the thyristor's VDD to the rail on Metal4
set detector_vdd [expr {$dx + 18.41}]
set thyristor_vdd [expr {$tx + 14.0}]
via via3 metal3 metal4 $thyristor_vdd [expr {$ty + 3.0}]
foreach {x bottom} [list $detector_vdd [expr {$dy + 11.555}] $thyristor_vdd [expr {$ty + 2.8}]] {
    rect metal4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$vdd_bottom + 3.1}]
    rect via4 [expr {$x - 0.1}] [expr {$vdd_bottom + 2.8}] [expr {$x + 0.1}] [expr {$vdd_bottom + 3.0}]
}

# run DET straight up from the CDET stack to the thyristor's DET track
# DET is kept 10 um from GATE and crosses no other wire, because its load sets how far a fast supply edge pulls it.
puts "bilevel_clamp: drawing DET, CUT, CUTB and GATE"
set x [expr {$dx + 30.6}]
rect metal4 [expr {$x - 0.2}] [expr {$dy + 11.555}] [expr {$x + 0.2}] [expr {$ty - 2.8}]
rect via3 [expr {$x - 0.1}] [expr {$ty - 3.1}] [expr {$x + 0.1}] [expr {$ty - 2.9}]
rect metal3 [expr {$x - 0.2}] [expr {$ty - 3.2}] [expr {$x + 0.2}] [expr {$ty - 2.8}]
name DET metal4 [expr {$x - 0.2}] [expr {$dy + 20.0}] [expr {$x + 0.2}] [expr {$dy + 20.4}]

# run CUT from the end of the detector's CUT strip up to MFB's source
set x [expr {$dx + 33.545}]
rect metal3 [expr {$x - 0.2}] [expr {$dy - 14.835}] [expr {$x + 0.2}] [expr {$dy - 14.335}]
rect via3 [expr {$x - 0.1}] [expr {$dy - 14.735}] [expr {$x + 0.1}] [expr {$dy - 14.535}]
rect metal4 [expr {$x - 0.2}] [expr {$dy - 14.835}] [expr {$x + 0.2}] [expr {$ty + 1.2}]
rect via2 [expr {$x - 0.1}] [expr {$ty + 0.9}] [expr {$x + 0.1}] [expr {$ty + 1.1}]
rect metal3 [expr {$x - 0.2}] [expr {$ty + 0.8}] [expr {$x + 0.2}] [expr {$ty + 1.2}]
rect via3 [expr {$x - 0.1}] [expr {$ty + 0.9}] [expr {$x + 0.1}] [expr {$ty + 1.1}]
name CUT metal4 [expr {$x - 0.2}] [expr {$dy + 20.0}] [expr {$x + 0.2}] [expr {$dy + 20.4}]

# run CUTB from the end of the detector's CUTB strip under the CUT riser, then up to the thyristor's CUTB run
set x [expr {$tx + 24.3}]
set y [expr {$dy - 13.835}]
rect metal3 [expr {$dx + 33.4}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$ty - 17.1}]
name CUTB metal4 [expr {$x - 0.2}] [expr {$dy + 20.0}] [expr {$x + 0.2}] [expr {$dy + 20.4}]

# run GATE from the CG top plate on TopMetal1 and drop it onto the clamp's spine
# GATE leaves through the plate itself, which extracts 5 fF lighter than a Metal4 run under the plate.
set spine [expr {$cx - 5.3}]
set y [expr {$ty + 2.0}]
rect metal6 [expr {$tx + 60.6}] [expr {$y - 0.82}] [expr {$spine + 0.82}] [expr {$y + 0.82}]
rect metal5 [expr {$spine - 0.31}] [expr {$y - 0.31}] [expr {$spine + 0.31}] [expr {$y + 0.31}]
rect via5 [expr {$spine - 0.31}] [expr {$y - 0.31}] [expr {$spine + 0.31}] [expr {$y + 0.31}]
via via4 metal4 metal5 $spine $y
via via3 metal3 metal4 $spine $y
rect via2 [expr {$spine - 0.1}] [expr {$y - 0.1}] [expr {$spine + 0.1}] [expr {$y + 0.1}]
name GATE metal6 [expr {$spine - 3.0}] [expr {$y - 0.2}] [expr {$spine - 2.6}] [expr {$y + 0.2}]

# feed the flag's GATE on Metal3 from the bottom of the spine
set y [expr {$fy - 1.6}]
rect metal3 [expr {$fx - 0.2}] [expr {$y - 0.2}] [expr {$spine + 0.2}] [expr {$y + 0.2}]
foreach x [list $fx $spine] {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stack the flag's VSS pad down to the rail
puts "bilevel_clamp: wiring the flag"
set x [expr {$fx + 4.25}]
set y [expr {$fy - 0.5}]
rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
via via3 metal3 metal4 $x $y
rect metal4 [expr {$x - 0.2}] 2.5 [expr {$x + 0.2}] $y
rect via4 [expr {$x - 0.1}] 3.0 [expr {$x + 0.1}] 3.2

# bring EOS_FLAG and VDDL down to the bottom edge on Metal4, under the VSS rail
set x [expr {$fx + 8.13}]
set y [expr {$fy + 3.0}]
rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
via via3 metal3 metal4 $x $y
set edge 88.8
rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
rect metal4 [expr {$edge - 0.4}] 0 $edge [expr {$y + 0.2}]
pin EOS_FLAG metal4 [expr {$edge - 0.4}] 0 $edge 1.0

set x [expr {$fx - 1.32}]
set y [expr {$fy + 6.5}]
rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
via via3 metal3 metal4 $x $y
set edge 74.0
rect metal4 $edge [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect metal4 $edge 0 [expr {$edge + 0.4}] [expr {$y + 0.2}]
pin VDDL metal4 $edge 0 [expr {$edge + 0.4}] 1.0

# check and write
drc check
drc catchup
puts "bilevel_clamp: Magic DRC count [drc list count total]"
file mkdir build/gds
gds write build/gds/bilevel_clamp.gds
puts "bilevel_clamp: wrote build/gds/bilevel_clamp.gds"
quit -noprompt
