# Extracted netlist tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts pex_netlist.tcl]
set folder [file join $root build pex_cases]
file mkdir $folder
set passed 0
set failed 0

proc report {name problem} {
    if {$problem eq ""} {
        puts "ok $name"
        incr ::passed
    } else {
        puts "FAIL $name: $problem"
        incr ::failed
    }
}

# Write a netlist and run the script on it, returning the exit code and the output lines
proc run {name text} {
    set source [file join $::folder $name.spice]
    set target [file join $::folder $name.out.spice]
    file delete $target
    if {$text ne ""} {
        set stream [open $source w]
        puts -nonewline $stream $text
        close $stream
    }
    set code 0
    if {[catch {exec [info nameofexecutable] $::script $source $target 2>@1} out options]} {
        set code 1
    }
    set lines {}
    if {[file exists $target]} {
        set stream [open $target]
        set lines [split [read $stream] \n]
        close $stream
    }
    list $code $lines
}

# Find the words of the first line that starts with a prefix
proc line_of {lines prefix} {
    foreach line $lines {
        if {[string match $prefix* $line]} {
            return [regexp -all -inline {\S+} $line]
        }
    }
    return {}
}

proc parameter {words name} {
    foreach word $words {
        if {[string match $name=* $word]} {
            return [string range $word [string length $name=] end]
        }
    }
    return ""
}

# Check three fingers, one written the other way round, against their merged device
set fingers {* fingers
.subckt cell A G B
X0 A G B B sg13_hv_nmos ad=1p pd=2u as=3p ps=6u w=10u l=0.45u pre_layout=0
X1 B G A B sg13_hv_nmos ad=5p pd=10u as=1p ps=2u w=10u l=0.45u pre_layout=0
X2 A G B B sg13_hv_nmos ad=1p pd=2u as=3p ps=6u w=10u l=0.45u pre_layout=0
X3 A G B B sg13_hv_nmos ad=1p pd=2u as=3p ps=6u w=5u l=0.45u pre_layout=0
C0 A B 2f
.ends cell
}
lassign [run fingers $fingers] code lines
set device [line_of $lines "Xm0 "]
set problem ""
if {$code != 0} {
    set problem "exit $code"
} elseif {[lrange $device 1 4] ne {A G B B} || [parameter $device m] ne "3" || [parameter $device w] ne "10u"} {
    set problem "merged device reads '$device'"
} elseif {abs([parameter $device ad] - 1e-12) > 1e-15 || abs([parameter $device as] - (11e-12 / 3)) > 1e-15} {
    set problem "drain and source areas [parameter $device ad] and [parameter $device as], expected 1e-12 and 3.667e-12"
} elseif {abs([parameter $device ps] - (22e-6 / 3)) > 1e-9} {
    set problem "source perimeter [parameter $device ps], expected 7.333e-06"
} elseif {[parameter [line_of $lines "Xm1 "] m] ne "1"} {
    set problem "the 5 um finger was merged with the 10 um ones"
}
report "three fingers merge into m=3 with their mean areas" $problem

# Check that eleven fingers make two devices of at most ten
set many "* eleven\n.subckt cell A G B\n"
for {set index 0} {$index < 11} {incr index} {
    append many "X$index A G B B sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=0.45u\n"
}
append many ".ends cell\n"
lassign [run many $many] code lines
set counts [list [parameter [line_of $lines "Xm0 "] m] [parameter [line_of $lines "Xm1 "] m]]
report "eleven fingers make devices of 10 and 1" [expr {$code == 0 && $counts eq {10 1} ? "" : "exit $code, m of $counts"}]

# Check that a body capacitor moves half to each end of its resistor
set body {* body
.subckt cell A B
X0 A B VDD rhigh l=30u w=0.5u
C0 BODY VSS 10f
C1 BODY A 1f
Rfloat BODY 0 1e15
.ends cell
}
lassign [run body $body] code lines
set to_a 0.0
set to_b 0.0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {![string match Cb* [lindex $words 0]]} continue
    set pair [lsort [lrange $words 1 2]]
    if {$pair eq {A VSS}} {set to_a [lindex $words 3]}
    if {$pair eq {B VSS}} {set to_b [lindex $words 3]}
}
report "a body capacitor of 10 fF puts 5 fF on each end" \
    [expr {$code == 0 && abs($to_a - 5e-15) < 1e-18 && abs($to_b - 5e-15) < 1e-18 ? "" : "exit $code, $to_a and $to_b"}]

# Check that a missing file and a garbled one fail
file delete [file join $folder missing.spice]
lassign [run missing ""] code lines
report "a missing netlist fails" [expr {$code != 0 ? "" : "it passed"}]
lassign [run garbled ".subckt cell A G B\nX0 A G B B sg13_hv_nmos ad=lots w=10u l=1u\n.ends cell\n"] code lines
report "a garbled netlist fails" [expr {$code != 0 ? "" : "it passed"}]

puts "test_pex_netlist: $passed passed, $failed failed"
exit [expr {$failed > 0}]
