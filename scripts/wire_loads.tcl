# Wire loads of the drawn top

proc fail {message} {
    puts stderr "wire_loads: $message"
    exit 1
}

# Read a number with an optional SPICE scale letter
proc parameter_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number unit] && [string is double -strict $number]} {
        return [expr {$number * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
    }
    error "cannot read the value $text"
}

# Capacitance on each net in farads: {total junction}, where junction is the part in Cwell lines
proc net_loads {path nets} {
    if {[catch {open $path} stream]} {error "cannot read $path"}
    set text [read $stream]
    close $stream
    if {![regexp -nocase -line {^\.subckt\s} $text]} {error "$path holds no .subckt line"}
    set loads {}
    foreach net $nets {dict set loads $net {0.0 0.0}}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} continue
        if {[llength $words] < 4} {error "$path: cannot read the capacitor line: $line"}
        if {[catch {parameter_value [lindex $words 3]} value]} {error "$path: $value"}
        set junction [string match -nocase cwell* [lindex $words 0]]
        foreach net $nets {
            set ends [lmap node [lrange $words 1 2] {string equal -nocase $node $net}]
            if {[lsearch $ends 1] < 0} continue
            if {[lindex $ends 0] && [lindex $ends 1]} continue
            lassign [dict get $loads $net] total part
            dict set loads $net [list [expr {$total + $value}] [expr {$part + ($junction ? $value : 0.0)}]]
        }
    }
    return $loads
}

set nets {}
set leaves {}
set top ""
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        --nets {set nets [lindex $argv [incr index]]}
        --top {set top [lindex $argv [incr index]]}
        default {lappend leaves $word}
    }
}
if {$top eq "" && [info exists env(SIGNOFF_NETLIST)]} {
    set top $env(SIGNOFF_NETLIST)
}
if {$top eq "" || ![llength $nets] || ![llength $leaves]} {
    fail "usage: tclsh scripts/wire_loads.tcl --nets 'NET ...' \[--top TOP.spice\] LEAF.spice ..."
}

# Sum each net over the top and over the leaves
if {[catch {net_loads $top $nets} drawn]} {fail $drawn}
set own {}
foreach net $nets {dict set own $net 0.0}
foreach leaf $leaves {
    if {[catch {net_loads $leaf $nets} loads]} {fail $loads}
    foreach net $nets {
        dict set own $net [expr {[dict get $own $net] + [lindex [dict get $loads $net] 0]}]
    }
}

# Print the figures in fF
# The wiring part leaves out the leaves' own load and the n-well junctions (Cwell) that
# scripts/well_junctions.tcl adds, so it is what the wires between the leaves add.
foreach net $nets {
    lassign [dict get $drawn $net] total junction
    if {$total <= 0.0} {fail "$top holds no capacitance on $net"}
    set name [string tolower $net]
    set wire [expr {$total - $junction - [dict get $own $net]}]
    puts [format "%s_ff = %.3f" $name [expr {$total * 1e15}]]
    puts [format "%s_wire_ff = %.3f" $name [expr {$wire * 1e15}]]
}
