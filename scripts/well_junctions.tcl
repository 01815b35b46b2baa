# String well junctions

source [file join [file dirname [file normalize [info script]]] gds.tcl]

namespace eval wells {
    # layer map of the kit (klayout/tech/sg13g2.map)
    variable layers {NWell 31/0 Activ 1/0 GatPoly 5/0}

    # Neither the PSP model nor Magic's extraction of this kit carries an n-well's junction to the
    # substrate, so it is taken from the kit's ddnwpsub diode (ngspice diodes library) with xd = 0:
    # area cj, mj, vj; perimeter cjsw, mjsw, php; a fixed 14.4 um of corner with its own cjsw, mjsw, php
    variable area {70.13e-18 0.3874 0.3357}
    variable edge {471.3008e-18 0.2842892 0.6372219}
    variable corner {14.4 389.8354e-18 0.3029153 0.51}
}

# Junction capacitance in farads of a well with area in um2 and perimeter in um, at a reverse bias in V
proc wells::capacitance {area_um2 perimeter_um bias} {
    variable area
    variable edge
    variable corner
    if {$area_um2 <= 0 || $perimeter_um <= 0} {error "well area $area_um2 um2 and perimeter $perimeter_um um must be positive"}
    if {$bias < 0} {error "reverse bias $bias V is negative"}
    lassign $area cj mj vj
    lassign $edge cjsw mjsw php
    lassign $corner length cjc mjc phc
    expr {$area_um2 * $cj / pow(1.0 + $bias / $vj, $mj)
        + $perimeter_um * $cjsw / pow(1.0 + $bias / $php, $mjsw)
        + $length * $cjc / pow(1.0 + $bias / $phc, $mjc)}
}

# Root of one rectangle's group
proc wells::find {parent index} {
    while {[lindex $parent $index] != $index} {set index [lindex $parent $index]}
    return $index
}

# Group rectangles that overlap or touch into connected regions
proc wells::regions {rects} {
    set count [llength $rects]
    set parent {}
    for {set index 0} {$index < $count} {incr index} {lappend parent $index}
    for {set one 0} {$one < $count} {incr one} {
        lassign [lindex $rects $one] ax1 ay1 ax2 ay2
        for {set two [expr {$one + 1}]} {$two < $count} {incr two} {
            lassign [lindex $rects $two] bx1 by1 bx2 by2
            if {$bx1 > $ax2 || $bx2 < $ax1 || $by1 > $ay2 || $by2 < $ay1} continue
            lset parent [find $parent $two] [find $parent $one]
        }
    }
    set groups {}
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [find $parent $index] [lindex $rects $index]
    }
    dict values $groups
}

# Area and perimeter of a union of rectangles, on the grid of their own edges
proc wells::measure {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set filled {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                    dict set filled $i,$j 1
                    break
                }
            }
        }
    }
    set area 0.0
    set perimeter 0.0
    foreach key [dict keys $filled] {
        lassign [split $key ,] i j
        set width [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        set height [expr {[lindex $ys $j+1] - [lindex $ys $j]}]
        set area [expr {$area + double($width) * $height}]
        foreach {di dj length} [list -1 0 $height 1 0 $height 0 -1 $width 0 1 $width] {
            if {![dict exists $filled [expr {$i + $di}],[expr {$j + $dj}]]} {
                set perimeter [expr {$perimeter + $length}]
            }
        }
    }
    list $area $perimeter
}

# Every well of a flattened cell: {area_um2 perimeter_um gates}, each gate as its sorted sides in um
proc wells::wells_of {shapes dbu} {
    variable layers
    foreach {name key} $layers {
        set $name [expr {[dict exists $shapes $key] ? [dict get $shapes $key] : {}}]
    }
    set result {}
    foreach region [regions $NWell] {
        lassign [measure $region] area perimeter
        set left [tcl::mathfunc::min {*}[lmap rect $region {lindex $rect 0}]]
        set bottom [tcl::mathfunc::min {*}[lmap rect $region {lindex $rect 1}]]
        set right [tcl::mathfunc::max {*}[lmap rect $region {lindex $rect 2}]]
        set top [tcl::mathfunc::max {*}[lmap rect $region {lindex $rect 3}]]
        set polys [lmap rect $GatPoly {
            lassign $rect x1 y1 x2 y2
            if {$x2 <= $left || $x1 >= $right || $y2 <= $bottom || $y1 >= $top} continue
            set rect
        }]
        set actives [lmap rect $Activ {
            lassign $rect x1 y1 x2 y2
            if {$x2 <= $left || $x1 >= $right || $y2 <= $bottom || $y1 >= $top} continue
            set rect
        }]
        set gates {}
        foreach poly $polys {
            lassign $poly px1 py1 px2 py2
            foreach active $actives {
                lassign $active ax1 ay1 ax2 ay2
                set x1 [expr {max($px1, $ax1)}]
                set y1 [expr {max($py1, $ay1)}]
                set x2 [expr {min($px2, $ax2)}]
                set y2 [expr {min($py2, $ay2)}]
                if {$x2 <= $x1 || $y2 <= $y1} continue
                set inside 0
                foreach rect $region {
                    lassign $rect wx1 wy1 wx2 wy2
                    if {$x1 >= $wx1 && $x2 <= $wx2 && $y1 >= $wy1 && $y2 <= $wy2} {set inside 1; break}
                }
                if {!$inside} continue
                lappend gates [lsort -real [list [expr {($x2 - $x1) * $dbu}] [expr {($y2 - $y1) * $dbu}]]]
            }
        }
        lappend result [list [expr {$area * $dbu * $dbu}] [expr {$perimeter * $dbu}] $gates]
    }
    return $result
}

# Read a SPICE length such as 0.5u into um
proc wells::length_um {text} {
    set scale {u 1.0 n 1e-3 m 1e3 p 1e-6}
    if {[regexp {^([-+0-9.eE]+)([unmp]?)$} $text -> number unit]} {
        if {$unit eq ""} {return [expr {$number * 1e6}]}
        return [expr {$number * [dict get $scale $unit]}]
    }
    error "cannot read the length $text"
}

# PMOS devices whose bulk is an inner net: a list of {net sides}
# Wells on a port are left out, because the supply that drives the port carries them.
proc wells::inner_pmos {lines} {
    set ports {}
    set found 0
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set ports [lrange $words 2 end]
            set found 1
            continue
        }
        if {![string match -nocase x* [lindex $words 0]] || ![regexp {^sg13_(hv|lv)_pmos$} [lindex $words 5]]} continue
        set bulk [lindex $words 4]
        if {$bulk in $ports} continue
        set w ""
        set l ""
        foreach word [lrange $words 6 end] {
            lassign [split $word =] name value
            if {$name eq "w"} {set w [length_um $value]}
            if {$name eq "l"} {set l [length_um $value]}
        }
        if {$w eq "" || $l eq ""} {error "PMOS without w or l: $line"}
        lappend devices [list $bulk [lsort -real [list $w $l]]]
    }
    if {!$found} {error "no .subckt line"}
    return $devices
}

# Pick the well that holds one gate of the given sides; every such well must measure the same
proc wells::well_for {wells sides} {
    set matches {}
    foreach well $wells {
        lassign $well area perimeter gates
        if {[llength $gates] != 1} continue
        lassign [lindex $gates 0] a b
        lassign $sides c d
        if {abs($a - $c) < 0.005 && abs($b - $d) < 0.005} {lappend matches $well}
    }
    if {![llength $matches]} {error "no drawn n-well holds one gate of [join $sides { um x }] um"}
    lassign [lindex $matches 0] area perimeter
    foreach well $matches {
        if {abs([lindex $well 0] - $area) > 0.01 * $area || abs([lindex $well 1] - $perimeter) > 0.01 * $perimeter} {
            error "the n-wells around [join $sides { um x }] um gates differ in size, so the one on each net cannot be told"
        }
    }
    list $area $perimeter
}

proc wells::main {argv} {
    set bias 1.8
    set substrate VSS
    set positional {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            --bias {set bias [lindex $argv [incr index]]}
            --substrate {set substrate [lindex $argv [incr index]]}
            default {lappend positional $word}
        }
    }
    if {[llength $positional] != 3 || ![string is double -strict $bias]} {
        error "usage: tclsh scripts/well_junctions.tcl CELL.gds NETLIST.spice OUT.spice \[--bias V\] \[--substrate NET\]"
    }
    lassign $positional layout source target

    # measure the wells
    variable layers
    set library [gds::read $layout [dict values $layers]]
    set tops [gds::tops $library]
    if {[llength $tops] != 1} {error "$layout holds [llength $tops] top cells"}
    set wells [wells_of [gds::flatten $library [lindex $tops 0]] [dict get $library dbu]]
    puts "well_junctions: [llength $wells] n-wells in [lindex $tops 0]"

    # read the netlist
    if {[catch {open $source} stream]} {error "cannot read $source"}
    set lines [split [read $stream] \n]
    close $stream
    set end [lsearch -regexp $lines {^\.(ends|ENDS)}]
    if {$end < 0} {error "$source holds no .ends line"}
    set devices [inner_pmos $lines]
    if {![llength $devices]} {error "$source holds no PMOS on an inner net"}

    # add one junction for each device's well
    set added {}
    foreach device $devices {
        lassign $device net sides
        lassign [well_for $wells $sides] area perimeter
        set farads [capacitance $area $perimeter $bias]
        lappend added "Cwell[llength $added] $net $substrate [format %.6g $farads]"
        puts [format "well_junctions: %s: well of %.1f um2 and %.1f um around a %s um gate, %.2f fF at %.2f V" \
            $net $area $perimeter [join $sides " x "] [expr {$farads * 1e15}] $bias]
    }
    set lines [linsert $lines $end "* n-well junctions to the substrate, added by scripts/well_junctions.tcl" {*}$added]

    # write the netlist
    file mkdir [file dirname $target]
    set out [open $target w]
    puts -nonewline $out [join $lines \n]
    close $out
    puts "well_junctions: wrote $target"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wells::main $argv} message]} {
        puts stderr "well_junctions: $message"
        exit 1
    }
}
