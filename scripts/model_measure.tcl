# Model fit measurements

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

# Read a wrdata table whose first column is the time or the sweep, and check every field
proc read_table {path needed} {
    read_wrdata $path $needed
}

# Return the first x where ys passes level on the given edge, or nothing
proc crossing {xs ys level edge {from -Inf}} {
    if {$edge ni {rise fall}} {error "edge must be rise or fall, not $edge"}
    set xa [lindex $xs 0]
    set a [lindex $ys 0]
    foreach xb [lrange $xs 1 end] b [lrange $ys 1 end] {
        if {$xb > $from && ($edge eq "rise" ? $a < $level && $level <= $b : $a >= $level && $level > $b)} {
            return [expr {$xa + double($level - $a) * ($xb - $xa) / ($b - $a)}]
        }
        set xa $xb
        set a $b
    }
    return ""
}

# Interpolate ys at x, with xs increasing
proc value_at {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    set index [lsearch -bisect -real $xs $x]
    if {$index == [llength $xs] - 1} {return [lindex $ys end]}
    lassign [lrange $xs $index $index+1] x0 x1
    lassign [lrange $ys $index $index+1] y0 y1
    expr {$y0 + double($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# Least-squares line through the points, as slope and intercept
proc line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {error "a line needs two or more points, not $count"}
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {error "the points share one x, so they have no slope"}
    set slope [expr {$sxy / $sxx}]
    list $slope [expr {$my - $slope * $mx}]
}

# Keep the points whose y lies within low and high
proc points_between {xs ys low high} {
    set kept_x {}
    set kept_y {}
    foreach x $xs y $ys {
        if {$y >= $low && $y <= $high} {
            lappend kept_x $x
            lappend kept_y $y
        }
    }
    list $kept_x $kept_y
}

# Return the first point past from where the secant slope exceeds factor times
# the reference slope, as x and y at the start of that secant, or nothing
proc knee {xs ys factor reference {from -Inf}} {
    if {$reference <= 0} {error "the reference slope $reference is not positive"}
    set xa [lindex $xs 0]
    set a [lindex $ys 0]
    foreach xb [lrange $xs 1 end] b [lrange $ys 1 end] {
        if {$xa >= $from && $xb > $xa && double($b - $a) / ($xb - $xa) > $factor * $reference} {
            return [list $xa $a]
        }
        set xa $xb
        set a $b
    }
    return ""
}

# Fit ln(current) against voltage within low and high, and return the current
# at the reference voltage and the voltage of one e-fold
proc exponential_fit {volts amps low high reference} {
    set xs {}
    set ys {}
    foreach v $volts i $amps {
        if {$v < $low || $v > $high} continue
        if {$i <= 0} {error "current $i at $v V is not positive, so it has no logarithm"}
        lappend xs $v
        lappend ys [expr {log($i)}]
    }
    lassign [line_fit $xs $ys] slope intercept
    if {$slope <= 0} {error "the current does not rise with the voltage (slope $slope per V)"}
    list [expr {exp($intercept + $slope * $reference)}] [expr {1.0 / $slope}]
}

# Time from the input passing its level to the output passing its level after it
proc delay {times input input_level output output_level edge {output_edge ""}} {
    if {$output_edge eq ""} {set output_edge $edge}
    set start [crossing $times $input $input_level $edge]
    if {$start eq ""} {error "the input never passes $input_level on a $edge"}
    set end [crossing $times $output $output_level $output_edge $start]
    if {$end eq ""} {error "the output never passes $output_level on a $output_edge after the input"}
    expr {$end - $start}
}
