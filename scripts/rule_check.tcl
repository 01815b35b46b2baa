# Latch-up tie distance and wide-metal spacing

source [file join [file dirname [file normalize [info script]]] gds.tcl]

# layer map of the kit (klayout/tech/sg13g2.map)
set layers {
    Activ 1/0 pSD 14/0 NWell 31/0
    Metal1 8/0 Metal2 10/0 Metal3 30/0 Metal4 50/0 Metal5 67/0 TopMetal2 134/0
}

# largest distance from N+ to a substrate tie, um
set tie_limit 20.0

# name, layer, space, width above which a line is wide, parallel run above which the rule applies (um)
set spacing_rules {
    M1.e Metal1 0.22 0.3 1.0
    M1.f Metal1 0.6 10.0 10.0
    M2.e Metal2 0.24 0.39 1.0
    M2.f Metal2 0.6 10.0 10.0
    M3.e Metal3 0.24 0.39 1.0
    M3.f Metal3 0.6 10.0 10.0
    M4.e Metal4 0.24 0.39 1.0
    M4.f Metal4 0.6 10.0 10.0
    M5.e Metal5 0.24 0.39 1.0
    M5.f Metal5 0.6 10.0 10.0
    TM2.bR TopMetal2 5.0 5.0 50.0
}

# Region operations on lists of rectangles {x1 y1 x2 y2}, in integer
# database units. Results are disjoint rectangles.

# Merge a list of {low high} intervals
proc merge_intervals {intervals} {
    set result {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval low high
        if {[llength $result] && $low <= [lindex $result end 1]} {
            lset result end 1 [expr {max($high, [lindex $result end 1])}]
        } else {
            lappend result $interval
        }
    }
    return $result
}

# Combine two merged interval lists by or, and or not (first less second)
proc combine_intervals {operation first second} {
    set points {}
    foreach interval [concat $first $second] {lappend points {*}$interval}
    set points [lsort -integer -unique $points]
    set result {}
    set one 0
    set two 0
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        while {$one < [llength $first] && [lindex $first $one 1] <= $low} {incr one}
        while {$two < [llength $second] && [lindex $second $two 1] <= $low} {incr two}
        set in_first [expr {$one < [llength $first] && [lindex $first $one 0] <= $low}]
        set in_second [expr {$two < [llength $second] && [lindex $second $two 0] <= $low}]
        switch -- $operation {
            or {set inside [expr {$in_first || $in_second}]}
            and {set inside [expr {$in_first && $in_second}]}
            not {set inside [expr {$in_first && !$in_second}]}
        }
        if {!$inside} continue
        if {[llength $result] && [lindex $result end 1] == $low} {
            lset result end 1 $high
        } else {
            lappend result [list $low $high]
        }
    }
    return $result
}

# Sweep vertical slabs and keep each result interval open while it lasts
proc region {operation first second} {
    set xs {}
    foreach rect [concat $first $second] {lappend xs [lindex $rect 0] [lindex $rect 2]}
    set xs [lsort -integer -unique $xs]
    set sets [list [lsort -integer -index 0 $first] [lsort -integer -index 0 $second]]
    set next {0 0}
    set active {{} {}}
    set open [dict create]
    set result {}
    foreach x [lrange $xs 0 end-1] {
        set spans {}
        foreach which {0 1} {
            set rects [lindex $sets $which]
            set kept [lmap rect [lindex $active $which] {
                if {[lindex $rect 2] > $x} {set rect} else continue
            }]
            set index [lindex $next $which]
            while {$index < [llength $rects] && [lindex $rects $index 0] <= $x} {
                set rect [lindex $rects $index]
                if {[lindex $rect 2] > $x} {lappend kept $rect}
                incr index
            }
            lset next $which $index
            lset active $which $kept
            lappend spans [merge_intervals [lmap rect $kept {list [lindex $rect 1] [lindex $rect 3]}]]
        }
        set now [dict create]
        foreach interval [combine_intervals $operation {*}$spans] {
            set start [expr {[dict exists $open $interval] ? [dict get $open $interval] : $x}]
            dict set now $interval $start
        }
        dict for {interval start} $open {
            if {![dict exists $now $interval]} {
                lappend result [list $start [lindex $interval 0] $x [lindex $interval 1]]
            }
        }
        set open $now
    }
    dict for {interval start} $open {
        lappend result [list $start [lindex $interval 0] [lindex $xs end] [lindex $interval 1]]
    }
    return $result
}

proc grow {rects amount} {
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]
    }
}

# Erode by an amount: remove everything within that distance of free space
proc shrink {rects amount} {
    if {![llength $rects]} {return {}}
    set x1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
    set frame [grow [list [list $x1 $y1 $x2 $y2]] [expr {2 * $amount + 2}]]
    set outside [region not $frame $rects]
    region not $rects [region or [grow $outside $amount] {}]
}

# Parts of a region wider than twice the amount
proc wide_parts {rects amount} {
    region or [grow [shrink $rects $amount] $amount] {}
}

# Latch-up: the point of the N+ area farthest from every tie, found by
# splitting boxes until none can beat the best point by more than the tolerance

proc tie_distance {x y ties} {
    set best Inf
    foreach tie $ties {
        lassign $tie x1 y1 x2 y2
        set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0.0)}]
        set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0.0)}]
        set distance [expr {hypot($dx, $dy)}]
        if {$distance < $best} {set best $distance}
    }
    return $best
}

proc farthest_point {areas ties tolerance} {
    set best -1.0
    set place {}
    set boxes {}
    foreach area $areas {
        lassign $area x1 y1 x2 y2
        foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            set distance [tie_distance $x $y $ties]
            if {$distance > $best} {set best $distance; set place [list $x $y]}
        }
        lappend boxes [list {*}$area]
    }
    while {[llength $boxes]} {
        set box [lindex $boxes end]
        set boxes [lrange $boxes 0 end-1]
        lassign $box x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set distance [tie_distance $x $y $ties]
        if {$distance > $best} {set best $distance; set place [list $x $y]}
        if {$distance + hypot($x2 - $x1, $y2 - $y1) / 2.0 <= $best + $tolerance} continue
        if {$x2 - $x1 >= $y2 - $y1} {
            lappend boxes [list $x1 $y1 $x $y2] [list $x $y1 $x2 $y2]
        } else {
            lappend boxes [list $x1 $y1 $x2 $y] [list $x1 $y $x2 $y2]
        }
    }
    list $best $place
}

# Wide-metal spacing, looking in the +x direction: each edge of a wide part
# that faces free space is paired with the nearest metal in front of it, and
# pieces at the same gap that join up make one parallel run.

proc facing_runs {metal wide window} {
    # wide edges facing +x with free space in front
    set probes [lmap rect $wide {
        lassign $rect x1 y1 x2 y2
        list $x2 $y1 [expr {$x2 + 1}] $y2
    }]
    set edges [region not $probes $metal]

    # metal binned by its left side
    set bins [dict create]
    foreach rect $metal {
        dict lappend bins [expr {[lindex $rect 0] / $window}] $rect
    }

    set runs {}
    foreach edge $edges {
        lassign $edge x0 low - high
        set candidates {}
        set bin [expr {$x0 / $window}]
        foreach index [list $bin [expr {$bin + 1}]] {
            if {![dict exists $bins $index]} continue
            foreach rect [dict get $bins $index] {
                lassign $rect x1 y1 - y2
                if {$x1 > $x0 && $x1 - $x0 <= $window && $y1 < $high && $y2 > $low} {
                    lappend candidates $rect
                }
            }
        }

        # nearest metal first, each height taken once
        set open [list [list $low $high]]
        set pieces {}
        foreach rect [lsort -integer -index 0 $candidates] {
            lassign $rect x1 y1 - y2
            set covered [combine_intervals and $open [list [list $y1 $y2]]]
            foreach interval $covered {lappend pieces [list {*}$interval [expr {$x1 - $x0}]]}
            set open [combine_intervals not $open [list [list $y1 $y2]]]
            if {![llength $open]} break
        }

        # join touching pieces at the same gap
        set joined {}
        foreach piece [lsort -integer -index 0 $pieces] {
            lassign $piece from to gap
            if {[llength $joined] && [lindex $joined end 1] == $from && [lindex $joined end 2] == $gap} {
                lset joined end 1 $to
            } else {
                lappend joined $piece
            }
        }
        foreach piece $joined {
            lassign $piece from to gap
            lappend runs [list $gap $x0 $from $to]
        }
    }
    return $runs
}

proc mirror {rects} {
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }
}

proc transpose {rects} {
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list $y1 $x1 $y2 $x2
    }
}

# Smallest gap beside a wide line over a run longer than the minimum, in all
# four directions: {gap x y} in database units, or {} where none qualifies
proc worst_space {metal width run window} {
    set wide [wide_parts $metal [expr {$width / 2}]]
    if {![llength $wide]} {return {}}
    set worst {}
    foreach steps {{} {mirror} {transpose} {transpose mirror}} {
        set shapes $metal
        set parts $wide
        foreach step $steps {
            set shapes [$step $shapes]
            set parts [$step $parts]
        }
        foreach found [facing_runs $shapes $parts $window] {
            lassign $found gap x0 from to
            if {$to - $from <= $run} continue
            if {[llength $worst] && $gap >= [lindex $worst 0]} continue
            set x [expr {$x0 + $gap / 2.0}]
            set y [expr {($from + $to) / 2.0}]
            foreach step [lreverse $steps] {
                if {$step eq "mirror"} {set x [expr {-$x}]} else {lassign [list $y $x] x y}
            }
            set worst [list $gap $x $y]
        }
    }
    return $worst
}

# Check one cell, print a line per rule and return its violations
proc check_cell {name shapes dbu} {
    global layers tie_limit spacing_rules
    set violations 0
    foreach {layer key} $layers {
        set $layer [expr {[dict exists $shapes $key] ? [dict get $shapes $key] : {}}]
    }

    # LU.b
    set nplus [region not $Activ [concat $pSD $NWell]]
    set ties [region not [region and $Activ $pSD] $NWell]
    if {![llength $nplus]} {
        puts "$name LU.b none (no N+ area outside an n-well)"
    } elseif {![llength $ties]} {
        lassign [lindex $nplus 0] x y
        puts [format "%s LU.b no substrate tie for the N+ area at (%.3f, %.3f) VIOLATION" \
            $name [expr {$x * $dbu}] [expr {$y * $dbu}]]
        incr violations
    } else {
        lassign [farthest_point $nplus $ties [expr {0.005 / $dbu}]] distance place
        set worst [expr {$distance * $dbu}]
        set margin [expr {$tie_limit - $worst}]
        set status [expr {$margin < 0 ? "VIOLATION" : "ok"}]
        if {$margin < 0} {incr violations}
        puts [format "%s LU.b worst %.3f um at (%.3f, %.3f) limit %.3f um margin %.3f um %s" \
            $name $worst [expr {[lindex $place 0] * $dbu}] [expr {[lindex $place 1] * $dbu}] \
            $tie_limit $margin $status]
    }

    # wide-metal spacing
    set merged [dict create]
    foreach {rule layer space width run} $spacing_rules {
        if {![dict exists $merged $layer]} {dict set merged $layer [region or [set $layer] {}]}
        set window [expr {round((2 * $space + 1.0) / $dbu)}]
        set found [worst_space [dict get $merged $layer] [expr {round($width / $dbu)}] \
            [expr {round($run / $dbu)}] $window]
        if {![llength $found]} {
            puts [format "%s %s none (no line over %.2f um wide faces metal within %.2f um over %.2f um)" \
                $name $rule $width [expr {$window * $dbu}] $run]
            continue
        }
        lassign $found gap x y
        set worst [expr {$gap * $dbu}]
        set margin [expr {$worst - $space}]
        # Compare in database units, so that a space exactly at the limit passes.
        set status [expr {$gap < round($space / $dbu) ? "VIOLATION" : "ok"}]
        if {$status ne "ok"} {incr violations}
        puts [format "%s %s worst %.3f um at (%.3f, %.3f) limit %.3f um margin %.3f um %s" \
            $name $rule $worst [expr {$x * $dbu}] [expr {$y * $dbu}] $space $margin $status]
    }
    return $violations
}

if {![llength $argv]} {
    puts stderr "usage: tclsh scripts/rule_check.tcl FILE.gds ..."
    exit 1
}

# Check every top cell of every file
set cells 0
set violations 0
set unreadable 0
foreach path $argv {
    if {[catch {
        set library [gds::read $path [dict values $layers]]
        set tops [gds::tops $library]
        if {![llength $tops]} {error "no cell"}
        set flat {}
        foreach top $tops {lappend flat $top [gds::flatten $library $top]}
    } message]} {
        puts "rule_check: $path: cannot read: $message"
        incr unreadable
        continue
    }
    puts "rule_check: $path"
    foreach {top shapes} $flat {
        incr cells
        incr violations [check_cell $top $shapes [dict get $library dbu]]
    }
}
puts "rule_check: $cells cells, $violations violations"
exit [expr {$violations || $unreadable ? 1 : 0}]
