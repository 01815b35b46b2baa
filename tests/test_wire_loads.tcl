# Wire load tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts wire_loads.tcl]
set folder [file join $root build wire_cases]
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

# Write a netlist file
proc netlist {name text} {
    set path [file join $::folder $name]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# Run the script and return its exit code and the figures it printed
proc run {top leaves {nets {DET GATE}}} {
    set code 0
    if {[catch {exec [info nameofexecutable] $::script --nets $nets --top $top {*}$leaves 2>@1} out]} {
        set code 1
    }
    set figures [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    list $code $figures $out
}

proc near {figures name value} {
    expr {[dict exists $figures $name] && abs([dict get $figures $name] - $value) < 0.01}
}

# write a top with 30 fF to VDD, 20 fF to VSS and a 16 fF junction on DET, and leaves holding 25 fF of it
set top [netlist top.spice ".subckt top VDD VSS\nC0 det VDD 30f\nC1 VSS DET 20e-15\nCwell0 det VSS 16f\nC2 gate VSS 100f\nC3 a b 5f\n.ends top\n"]
set detector [netlist detector.spice ".subckt detector VDD DET VSS\nCw0 DET VDD 25f\n.ends detector\n"]
set thyristor [netlist thyristor.spice ".subckt thyristor VDD DET GATE VSS\nCw0 GATE VSS 60f\nCw1 DET GATE 1f\n.ends thyristor\n"]

# test the totals and the wiring part, leaves in both orders
foreach {order leaves} [list ab [list $detector $thyristor] ba [list $thyristor $detector]] {
    lassign [run $top $leaves] code figures out
    set problem ""
    if {$code != 0} {
        set problem "exit $code: $out"
    } elseif {![near $figures det_ff 66] || ![near $figures det_wire_ff 24] || ![near $figures gate_ff 100] || ![near $figures gate_wire_ff 39]} {
        set problem $out
    }
    report "DET holds 66 fF with 24 fF of wiring, GATE 100 fF with 39 fF ($order)" $problem
}

# test that 20 fF more on DET shows in both figures
set more [netlist more.spice ".subckt top VDD VSS\nC0 det VDD 30f\nC1 VSS DET 20e-15\nCwell0 det VSS 16f\nC2 gate VSS 100f\nC9 det VSS 20f\n.ends top\n"]
lassign [run $more [list $detector $thyristor]] code figures out
report "20 fF more on DET reads 86 fF and 44 fF of wiring" \
    [expr {$code == 0 && [near $figures det_ff 86] && [near $figures det_wire_ff 44] ? "" : $out}]

# test that a capacitor from a net to itself counts for nothing
set self [netlist self.spice ".subckt top VDD VSS\nC0 det det 30f\nC1 det VSS 10f\nC2 gate VSS 1f\n.ends top\n"]
lassign [run $self [list $detector]] code figures out
report "a capacitor from DET to DET is left out" [expr {$code == 0 && [near $figures det_ff 10] ? "" : $out}]

# test that missing or garbled inputs fail
lassign [run [file join $folder missing.spice] [list $detector]] code figures out
report "a missing top netlist fails" [expr {$code != 0 ? "" : "it passed"}]
lassign [run $top [list [file join $folder missing.spice]]] code figures out
report "a missing leaf netlist fails" [expr {$code != 0 ? "" : "it passed"}]
lassign [run [netlist garbled.spice ".subckt top VDD VSS\nC0 det VDD lots\n.ends top\n"] [list $detector]] code figures out
report "a garbled value fails" [expr {$code != 0 ? "" : "it passed"}]
lassign [run [netlist short.spice ".subckt top VDD VSS\nC0 det VDD\n.ends top\n"] [list $detector]] code figures out
report "a capacitor line without a value fails" [expr {$code != 0 ? "" : "it passed"}]
lassign [run [netlist nosubckt.spice "C0 det VDD 30f\n"] [list $detector]] code figures out
report "a netlist without .subckt fails" [expr {$code != 0 ? "" : "it passed"}]
lassign [run $top [list $detector] {DET OPEN}] code figures out
report "a net with no capacitance fails" [expr {$code != 0 ? "" : "it passed"}]

puts "test_wire_loads: $passed passed, $failed failed"
exit [expr {$failed > 0}]
