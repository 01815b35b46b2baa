# Extracted netlist with resistor bodies

# Magic leaves the capacitance of each rhigh or rppd body on a node of its own, which signoff
# ties off with 1e15 ohm. Each such capacitor is moved here to the two ends of the resistor
# that the body belongs to, half to each, as in a pi model of the line.

proc fail {message} {
    puts stderr "pex_netlist: $message"
    exit 1
}

# Read a number with an optional SPICE scale letter
proc parameter_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number unit]} {
        return [expr {$number * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
    }
    fail "cannot read the value $text"
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/pex_netlist.tcl EXTRACTED.spice OUT.spice"
}
lassign $argv source target
if {[catch {open $source} stream]} {
    fail "cannot read $source"
}
set lines [split [read $stream] \n]
close $stream

# Collect the floating body nodes, the resistors and the capacitors
set floating {}
set resistors {}
set capacitors {}
set kept {}
set ports {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set cell [lindex $words 1]
        set ports [lrange $words 2 end]
    }
    if {[string match rfloat* $first]} {
        dict set floating [lindex $words 1] 1
        continue
    }
    if {[string match x* $first] && [lindex $words 3] ne "" && [lsearch -regexp $words {^(rhigh|rppd|rsil)$}] == 4} {
        lappend resistors [lrange $words 1 2]
    }
    if {[string match c* $first] && [llength $words] == 4} {
        lappend capacitors [list {*}[lrange $words 1 2] [parameter_value [lindex $words 3]]]
        continue
    }
    lappend kept $line
}
if {[llength $ports] == 0} {
    fail "$source holds no .subckt line"
}

# Group series segments into chains through their inner straps
set degree {}
foreach pair $resistors {
    foreach node $pair {
        dict incr degree $node
    }
}
proc inner {node} {
    expr {[dict get $::degree $node] == 2 && $node ni $::ports}
}
set group {}
for {set index 0} {$index < [llength $resistors]} {incr index} {
    dict set group $index $index
}
proc root {index} {
    while {[dict get $::group $index] != $index} {
        set index [dict get $::group $index]
    }
    return $index
}
set strap {}
foreach pair $resistors index [lsearch -all $resistors *] {
    foreach node $pair {
        if {![inner $node]} continue
        if {[dict exists $strap $node]} {
            dict set group [root $index] [root [dict get $strap $node]]
        } else {
            dict set strap $node $index
        }
    }
}

# Find each chain's two ends and the chain of each node
set ends {}
set owners {}
set chain_of {}
foreach pair $resistors index [lsearch -all $resistors *] {
    set chain [root $index]
    foreach node $pair {
        if {[inner $node]} {
            dict set chain_of $node $chain
        } else {
            dict lappend ends $chain $node
            dict lappend owners $node $chain
        }
    }
}
foreach node [dict keys $owners] {
    if {[llength [lsort -unique [dict get $owners $node]]] == 1} {
        dict set chain_of $node [lindex [dict get $owners $node] 0]
    }
}

# Give each body node the chain it couples to most
set weight {}
foreach cap $capacitors {
    lassign $cap a b value
    foreach {body other} [list $a $b $b $a] {
        if {![dict exists $floating $body] || ![dict exists $chain_of $other]} continue
        set chain [dict get $chain_of $other]
        set sum [expr {[dict exists $weight $body $chain] ? [dict get $weight $body $chain] : 0.0}]
        dict set weight $body $chain [expr {$sum + $value}]
    }
}
set body_chain {}
foreach body [dict keys $floating] {
    if {![dict exists $weight $body]} {
        fail "body node $body couples to no resistor"
    }
    set best ""
    dict for {chain value} [dict get $weight $body] {
        if {$best eq "" || $value > [dict get $weight $body $best]} {
            set best $chain
        }
    }
    dict set body_chain $body [lsort -unique [dict get $ends $best]]
}

# Move every body capacitor to the ends of its chain
set written {}
set moved 0.0
set dropped 0.0
set total 0.0
foreach cap $capacitors {
    lassign $cap a b value
    set total [expr {$total + $value}]
    set a_body [dict exists $floating $a]
    set b_body [dict exists $floating $b]
    if {!$a_body && !$b_body} {
        lappend written [list $a $b $value]
        continue
    }
    set from [expr {$a_body ? [dict get $body_chain $a] : [list $a]}]
    set to [expr {$b_body ? [dict get $body_chain $b] : [list $b]}]
    set share [expr {$value / ([llength $from] * [llength $to])}]
    set any 0
    foreach x $from {
        foreach y $to {
            if {$x ne $y} {
                lappend written [list $x $y $share]
                set any 1
            } else {
                set dropped [expr {$dropped + $share}]
            }
        }
    }
    set moved [expr {$moved + $value}]
}

# Merge capacitors on the same pair of nets
set merged {}
foreach cap $written {
    lassign $cap a b value
    set key [lsort [list $a $b]]
    set sum [expr {[dict exists $merged $key] ? [dict get $merged $key] : 0.0}]
    dict set merged $key [expr {$sum + $value}]
}
set written [lmap {key value} $merged {list {*}$key $value}]

# Merge parallel fingers into devices of at most ten
# Magic writes every finger as a device of its own, and 160 of them in the clamp make a millisecond
# ramp five times slower. A merged device keeps each finger's area and perimeter as the mean of its
# group, and the kit's mismatch scales with the square root of m, so nothing but the run time changes.
set groups {}
set order {}
set others {}
foreach line $kept {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]] || ![regexp {^sg13_(hv|lv)_(n|p)mos$} [lindex $words 5]]} {
        lappend others $line
        continue
    }
    lassign [lrange $words 1 5] drain gate source bulk model
    set geometry {}
    set fixed {}
    foreach word [lrange $words 6 end] {
        lassign [split $word =] name value
        if {$name in {ad as pd ps}} {
            dict set geometry $name [parameter_value $value]
        } else {
            lappend fixed $word
        }
    }
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        lassign [list [dict get $geometry as] [dict get $geometry ad] [dict get $geometry ps] [dict get $geometry pd]] ad as pd ps
        set geometry [dict create ad $ad as $as pd $pd ps $ps]
    }
    set key [list $drain $gate $source $bulk $model {*}$fixed]
    if {![dict exists $groups $key]} {
        lappend order $key
    }
    dict lappend groups $key $geometry
}
set merged_lines {}
set fingers 0
foreach key $order {
    set members [dict get $groups $key]
    incr fingers [llength $members]
    for {set first 0} {$first < [llength $members]} {incr first 10} {
        set chunk [lrange $members $first [expr {$first + 9}]]
        set count [llength $chunk]
        set line "Xm[llength $merged_lines] [join [lrange $key 0 4]]"
        foreach name {ad as pd ps} {
            set sum 0.0
            foreach geometry $chunk {
                set sum [expr {$sum + [dict get $geometry $name]}]
            }
            append line [format " %s=%.6g" $name [expr {$sum / $count}]]
        }
        append line " [join [lrange $key 5 end]] m=$count"
        lappend merged_lines $line
    }
}
set end [lsearch -regexp $others {^\.(ends|ENDS)}]
if {$end < 0} {
    fail "$source holds no .ends line"
}
set kept [linsert $others $end {*}$merged_lines]

# Write the netlist
file mkdir [file dirname $target]
set out [open $target w]
puts $out "* $cell, extracted by Magic, resistor body capacitance moved to the resistor ends by scripts/pex_netlist.tcl"
set count 0
foreach line $kept {
    if {[string tolower [lindex [regexp -all -inline {\S+} $line] 0]] eq ".ends"} {
        foreach cap $written {
            puts $out "Cb$count [lindex $cap 0] [lindex $cap 1] [format %.6g [lindex $cap 2]]"
            incr count
        }
    }
    puts $out $line
}
close $out
puts [format "pex_netlist: %s: %d fingers merged into %d devices" $target $fingers [llength $merged_lines]]
puts [format "pex_netlist: %s: %d body nodes on %d resistors, %.1f fF of %.1f fF moved to the resistor ends, of which %.1f fF lands on one net and drops out" \
    $target [dict size $floating] [dict size $ends] [expr {$moved * 1e15}] [expr {$total * 1e15}] [expr {$dropped * 1e15}]]
