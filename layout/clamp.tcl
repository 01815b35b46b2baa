# clamp FET array

set columns 4
set rows 4

# The VSS stripes run between columns, so the array needs two columns at least.
if {$columns < 2} {error "clamp: at least two columns are needed"}

# set the pitches in um
# A 15 um row pitch gives each Metal3 strap 6.9 um, so four rows carry 27.6 um
# of each rail, enough for 0.67 A at 25 mA/um. The 16.5 um column pitch leaves
# room for 27.6 um of VSS landing stripes and 27.3 um of VDD stripes on Metal4.
set pitch_x 16.5
set pitch_y 15.0
set strap_gap 0.6

# draw one box on one layer, corners in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# label a port on a metal box
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# substrate tie strip with contacts and Metal1
proc tie {x1 y1 x2 y2} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect hvpsc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

load clamp -silent
box values 0 0 0 0

# make the 10-finger HV NMOS
# Source and drain vias cover 97% of the finger, because at full length the
# generator leaves its strip Metal2 0.15 um from its own gate strap (M2.b).
set params [dict merge [sg13g2::sg13_hv_nmos_defaults] {
    w 10 l 0.45 nf 10 m 1 guard 0 conn_gates 1 doports 0
    viasrc 97 viadrn 97
}]
set params [sg13g2::sg13_hv_nmos_check $params]
set device [magic::gencell_makecell sg13g2::sg13_hv_nmos {*}$params]
load clamp -silent

# take the finger geometry of the generated device, relative to its centre
set finger_pitch 0.83
set strip_half 4.15
set strip_top 4.82
set gate_y 5.22
set fingers 10

# place the array
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box ${x}um ${y}um ${x}um ${y}um
        getcell $device child 0 0 parent ${x}um ${y}um
    }
}

set left -4.5
set right [expr {($columns - 1) * $pitch_x + 4.5}]
set top_row [expr {($rows - 1) * $pitch_y}]

# bridge the gate straps between devices and out to the spine
set spine_left -5.7
set spine_right -4.9
for {set row 0} {$row < $rows} {incr row} {
    foreach side {1 -1} {
        set y [expr {$row * $pitch_y + $side * $gate_y}]
        rect metal2 $spine_left [expr {$y - 0.1}] [expr {$right - 4.5 + $strip_half}] [expr {$y + 0.1}]
        rect metal1 [expr {$strip_half - 0.15}] [expr {$y - 0.105}] [expr {$right - 4.5 - $strip_half + 0.15}] [expr {$y + 0.105}]
    }
}

# draw the gate spine
rect metal2 $spine_left [expr {-$gate_y - 0.1}] $spine_right [expr {$top_row + $gate_y + 0.1}]
pin GATE metal2 $spine_left [expr {-$gate_y - 0.1}] $spine_right [expr {$top_row + $gate_y + 0.1}]

# tie the substrate below every row and above the top row, and close the ring
set ring_left -6.6
set ring_right [expr {$right + 0.8}]
set tie_offset -6.8
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {$row * $pitch_y + $tie_offset}]
    tie $ring_left [expr {$y - 0.2}] $ring_right [expr {$y + 0.2}]
}
set ring_bottom [expr {$tie_offset - 0.2}]
set ring_top [expr {$rows * $pitch_y + $tie_offset + 0.2}]
tie $ring_left $ring_bottom [expr {$ring_left + 0.4}] $ring_top
tie [expr {$ring_right - 0.4}] $ring_bottom $ring_right $ring_top

# lift every tie under a row to its source strap
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y + $tie_offset}]
    rect metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    rect via1 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
    rect via2 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
}

# strap sources and drains on Metal3, one pair per row
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect metal3 $left [expr {$y - $pitch_y / 2.0 + $strap_gap / 2.0}] $right [expr {$y - $strap_gap / 2.0}]
    rect metal3 $left [expr {$y + $strap_gap / 2.0}] $right [expr {$y + $pitch_y / 2.0 - $strap_gap / 2.0}]
    for {set column 0} {$column < $columns} {incr column} {
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set x [expr {$column * $pitch_x - $strip_half + $strip * $finger_pitch}]
            if {$strip % 2 == 0} {
                rect via2 [expr {$x - 0.1}] [expr {$y + 0.4}] [expr {$x + 0.1}] [expr {$y + $strip_top - 0.07}]
            } else {
                rect via2 [expr {$x - 0.1}] [expr {$y - $strip_top + 0.07}] [expr {$x + 0.1}] [expr {$y - 0.4}]
            }
        }
    }
}

# split Metal4 into VSS stripes over the column gaps and VDD stripes between them
set vss_half 4.6
set vdd_edges [list $left]
for {set gap 0} {$gap < $columns - 1} {incr gap} {
    set x [expr {$gap * $pitch_x + $pitch_x / 2.0}]
    lappend vdd_edges [expr {$x - $vss_half - $strap_gap}] [expr {$x + $vss_half + $strap_gap}]
}
lappend vdd_edges $right

set array_bottom [expr {-$pitch_y / 2.0 + $strap_gap / 2.0}]
set source_top [expr {$top_row - $strap_gap / 2.0}]
set drain_top [expr {$top_row + $pitch_y / 2.0 - $strap_gap / 2.0}]
set bus_height 4.0

# drop the VDD stripes onto the drain straps and join them in the top bus
foreach {x1 x2} $vdd_edges {
    rect metal4 $x1 [expr {$strap_gap / 2.0}] $x2 $drain_top
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        rect via3 $x1 [expr {$y + $strap_gap / 2.0}] $x2 [expr {$y + $pitch_y / 2.0 - $strap_gap / 2.0}]
    }
}
set vdd_bus_bottom [expr {$drain_top + $strap_gap}]
rect metal4 $left $drain_top $right [expr {$vdd_bus_bottom + $bus_height}]

# repeat the VDD bus on Metal5, so that both rails can be reached from above
rect metal5 $left $vdd_bus_bottom $right [expr {$vdd_bus_bottom + $bus_height}]
rect via4 $left $vdd_bus_bottom $right [expr {$vdd_bus_bottom + $bus_height}]
pin VDD metal5 $left $vdd_bus_bottom $right [expr {$vdd_bus_bottom + $bus_height}]

# lift the source straps through the VSS stripes to Metal5
for {set gap 0} {$gap < $columns - 1} {incr gap} {
    set x [expr {$gap * $pitch_x + $pitch_x / 2.0}]
    set x1 [expr {$x - $vss_half}]
    set x2 [expr {$x + $vss_half}]
    rect metal4 $x1 $array_bottom $x2 $source_top
    rect via4 $x1 $array_bottom $x2 $source_top
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        rect via3 $x1 [expr {$y - $pitch_y / 2.0 + $strap_gap / 2.0}] $x2 [expr {$y - $strap_gap / 2.0}]
    }
}

# cover each VSS stripe with Metal5 and join them in the bottom bus
set vss_bus_top [expr {$array_bottom - $strap_gap}]
set plate_gap 1.0
for {set gap 0} {$gap < $columns - 1} {incr gap} {
    set x1 [expr {$gap == 0 ? $left : $gap * $pitch_x + $plate_gap / 2.0}]
    set x2 [expr {$gap == $columns - 2 ? $right : ($gap + 1) * $pitch_x - $plate_gap / 2.0}]
    rect metal5 $x1 $vss_bus_top $x2 $source_top
}
rect metal5 $left [expr {$vss_bus_top - $bus_height}] $right $vss_bus_top
pin VSS metal5 $left [expr {$vss_bus_top - $bus_height}] $right $vss_bus_top

# write the GDS
file mkdir build/gds
gds write build/gds/clamp.gds
quit -noprompt
