# detector layout

# Set the origin that rect and via boxes are drawn from
proc origin {x y} {
    set ::origin [list $x $y]
}

# Paint one layer over a box in um from the origin
proc rect {layer x1 y1 x2 y2} {
    lassign $::origin x y
    set corners [list [expr {$x + min($x1, $x2)}] [expr {$y + min($y1, $y2)}] [expr {$x + max($x1, $x2)}] [expr {$y + max($y1, $y2)}]]
    box values {*}[lmap value $corners {format %.3fum $value}]
    paint $layer
}

# Paint a via 0.4 um square centred at x y
proc via {layers x y} {
    foreach layer $layers {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Place a kit device with its centre at x y
proc device {type params x y {orientation ""}} {
    set values [dict merge [sg13g2::${type}_defaults] $params]
    set values [sg13g2::${type}_check $values]
    set cell [magic::gencell_makecell sg13g2::$type {*}$values]
    getcell $cell {*}$orientation child 0 0 parent ${x}um ${y}um
    puts "detector: placed $type at $x $y"
}

# Label a port on a metal box
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

load detector

# Share one axis between the string, the mirror and CDET
set column 24.0
set rows {dummy_top 5.395 xp1 0.375 xp2 -4.645 dummy_bottom -9.665}
set mirror_y -14.485
set cap_y 11.755
set top_y [dict get $rows dummy_top]
set bottom_y [dict get $rows dummy_bottom]
set y1 [dict get $rows xp1]
set y2 [dict get $rows xp2]

# Place RDET, 24 segments of 30 um over a VDD n-well
device rhigh {w 0.5 l 30 nx 24 m 1 bar 0 guard 1 n_guard 1 vias 0} 0 0

# Place the string, each device in its own n-well
foreach {name y} $rows {
    set flip [expr {$name eq "xp2" ? "h" : ""}]
    device sg13_hv_pmos {w 0.5 l 11 nf 1 m 1 guard 1} $column $y $flip
}

# Place the mirror, D C B T B C D in one p+ ring
device sg13_hv_nmos {w 2 l 2 nf 7 m 1 guard 1 doverlap 0} $column $mirror_y

# Place CDET
device cap_cmim {w 6.3 l 6.3} $column $cap_y

# Strap RDET segments in series in metal1
# Segment 0 starts at VDD on top and segment 23 ends at DET on top.
origin 0 0
set pitch 0.98
set first -11.27
for {set index 0} {$index < 23} {incr index} {
    set left [expr {$first + $index * $pitch - 0.23}]
    set right [expr {$first + ($index + 1) * $pitch + 0.23}]
    if {$index % 2 == 0} {
        rect metal1 $left -15.36 $right -15.2
    } else {
        rect metal1 $left 15.2 $right 15.36
    }
}

# Tie the VDD end to the well ring
rect metal1 -11.5 15.2 -11.04 16.115

# Take DET from the last segment across the ring in metal2
set tail [expr {$first + 23 * $pitch}]
rect metal1 [expr {$tail - 0.23}] 14.9 [expr {$tail + 0.23}] 15.36
via via1 $tail 15.13
rect metal2 [expr {$tail - 0.2}] 14.93 [expr {$column + 6.8}] 15.33

# Tap VDD from the right side of the ring
rect metal1 12.1 [expr {$top_y - 0.25}] 12.6 [expr {$top_y + 0.25}]
via via1 12.35 $top_y
rect metal2 12.15 [expr {$top_y - 0.2}] [expr {$column - 5.79}] [expr {$top_y + 0.2}]

# Tie each string well to its source, and each gate to its drain
# xp2 is flipped, so its source and drain change sides.
foreach {name y} $rows {
    origin $column $y
    set side [expr {$name eq "xp2" ? -1 : 1}]
    rect metal1 [expr {$side * 5.54}] -0.18 [expr {$side * 6.28}] 0.18
    rect metal2 [expr {-$side * 5.79}] -0.615 [expr {-$side * 5.39}] 0.615
    if {[string match dummy* $name]} {
        rect metal2 5.39 -0.615 5.79 0.615
        via via2 -5.59 0
    }
}

# Join n1 from the drain of xp1 to the source of xp2
origin $column 0
rect metal2 -6.6 [expr {$y2 - 0.22}] -6.4 [expr {$y1 + 0.22}]
rect metal2 -6.6 [expr {$y1 - 0.22}] -5.79 [expr {$y1 + 0.22}]
rect metal2 -6.6 [expr {$y2 - 0.22}] -5.59 [expr {$y2 + 0.22}]

# Run DET from the source of xp1 up to RDET and the bottom plate of CDET
rect metal2 5.59 [expr {$y1 - 0.22}] 6.8 [expr {$y1 + 0.22}]
via via2 6.6 $y1
rect metal3 6.4 [expr {$y1 - 0.2}] 6.8 15.33
via via2 6.6 15.13
rect metal5 3.7 [expr {$cap_y - 0.3}] 6.8 [expr {$cap_y + 0.3}]
via {via3 via4} 6.6 $cap_y

# Run TAP from the drain of xp2 down to the mirror gates
# The jog to x = 4 keeps the gate bar off the right dummy's gate, which is tied to VSS.
set bar_low [expr {$mirror_y + 1.185}]
set bar_high [expr {$mirror_y + 1.445}]
set jog_low [expr {$mirror_y + 1.7}]
set jog_high [expr {$mirror_y + 2.1}]
rect metal2 5.79 [expr {$y2 - 0.22}] 6.8 [expr {$y2 + 0.22}]
via via2 6.6 $y2
rect metal3 6.4 $jog_low 6.8 [expr {$y2 + 0.2}]
rect metal3 3.8 $jog_low 6.8 $jog_high
rect metal3 3.8 $bar_low 4.2 $jog_high
rect metal2 -6.67 $bar_low 6.67 $bar_high
rect via2 3.9 [expr {$bar_low + 0.03}] 4.1 [expr {$bar_high - 0.03}]

# Run VDD through the string dummies up to the top plate of CDET
rect metal3 -5.79 [expr {$bottom_y - 0.2}] -5.39 [expr {$cap_y + 0.2}]
via {via3 via4} -5.59 $cap_y
rect metal5 -5.9 [expr {$cap_y - 0.31}] -5.28 [expr {$cap_y + 0.31}]
rect via5 -5.9 [expr {$cap_y - 0.31}] -5.28 [expr {$cap_y + 0.31}]
rect metal6 -6.3 [expr {$cap_y - 0.82}] -2.5 [expr {$cap_y + 0.82}]

# Tie the drain of MTAIL to TAP
origin $column $mirror_y
rect via2 -1.29 0.3 -1.09 0.5
rect metal3 -1.39 0.24 -0.99 1.475
rect via2 -1.29 1.215 -1.09 1.415

# Collect the mirror sources on VSS and the MCUT drains on CUT
rect metal3 -9.96 -0.9 10.0 -0.6
rect metal3 -4.69 -0.35 10.0 -0.05
foreach strip {-9.86 -7.48 -6.97 -1.7 1.19 1.7 6.97 7.48 9.86} {
    rect via2 [expr {$strip - 0.1}] -0.85 [expr {$strip + 0.1}] -0.65
}
foreach strip {-4.59 4.59} {
    rect via2 [expr {$strip - 0.1}] -0.3 [expr {$strip + 0.1}] -0.1
}

# Collect the MCUTB drains on CUTB, over the TAP strap in metal4
foreach strip {-4.08 4.08} {
    rect via2 [expr {$strip - 0.1}] 0.55 [expr {$strip + 0.1}] 0.75
    rect metal3 [expr {$strip - 0.2}] 0.45 [expr {$strip + 0.2}] 0.85
    rect via3 [expr {$strip - 0.1}] 0.55 [expr {$strip + 0.1}] 0.75
}
rect metal4 -4.28 0.45 4.28 0.85
rect metal3 3.88 0.45 10.0 0.85

# Tie the mirror dummies and the ring to VSS in metal1
rect metal1 -10.45 -0.2 -9.71 0.2
rect metal1 9.71 -0.2 10.45 0.2
rect metal1 -8.91 -1.67 -8.43 -1.115
rect metal1 8.43 -1.67 8.91 -1.115

# Label the ports
pin CUT metal3 9.4 -0.35 10.0 -0.05
pin CUTB metal3 9.4 0.45 10.0 0.85
pin VSS metal3 9.4 -0.9 10.0 -0.6
origin $column 0
pin VDD metal3 -5.79 [expr {$top_y + 0.8}] -5.39 [expr {$top_y + 1.2}]
pin DET metal3 6.4 [expr {$y1 + 0.8}] 6.8 [expr {$y1 + 1.2}]
pin MID metal2 -6.6 [expr {$y2 + 1.0}] -6.4 [expr {$y1 - 1.0}]

# Write the GDS
file mkdir build/gds
gds write build/gds/detector.gds
puts "detector: wrote build/gds/detector.gds"

# Add the resistor implants that Magic leaves out
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
if {[catch {exec $python scripts/resistor_layers.py build/gds/detector.gds >@ stdout 2>@ stderr}]} {
    puts stderr "detector: resistor_layers.py failed"
    exit 1
}
quit -noprompt
