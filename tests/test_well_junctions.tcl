# Well junction tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts well_junctions.tcl]
set folder [file join $root build well_cases]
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

# Take the GDSII writer of the rule check cases, which also writes those cases into the folder
set argv [list $folder]
source [file join $root tests cases make_rule_cases.tcl]
set here $folder

# Load the measurement procedures without running the script
source $script

# Write a netlist file
proc netlist {name text} {
    set path [file join $::folder $name]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# Run the script and return its exit code, its output and the Cwell lines it wrote
proc run {layout source {options {}}} {
    set target [file join $::folder out.spice]
    file delete $target
    set code 0
    if {[catch {exec [info nameofexecutable] $::script $layout $source $target {*}$options 2>@1} out]} {
        set code 1
    }
    set junctions {}
    if {[file exists $target]} {
        set stream [open $target]
        foreach line [split [read $stream] \n] {
            if {[string match Cwell* $line]} {lappend junctions [regexp -all -inline {\S+} $line]}
        }
        close $stream
    }
    list $code $out $junctions
}

# A well with a ring of n-well around one PMOS gate, lower left corner at x, y
proc well {x y width height gate_w gate_l} {
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$y + $height / 2.0}]
    list [box 31 0 $x $y [expr {$x + $width}] [expr {$y + $height}]] \
        [box 1 0 [expr {$cx - $gate_l / 2.0 - 0.5}] [expr {$cy - $gate_w / 2.0}] [expr {$cx + $gate_l / 2.0 + 0.5}] [expr {$cy + $gate_w / 2.0}]] \
        [box 5 0 [expr {$cx - $gate_l / 2.0}] [expr {$cy - $gate_w / 2.0 - 0.2}] [expr {$cx + $gate_l / 2.0}] [expr {$cy + $gate_w / 2.0 + 0.2}]]
}

# test the kit's junction at zero bias, the sum of its three terms
set zero [expr {[wells::capacitance 44.48 34.2 0.0] * 1e15}]
report "a 13.9 um x 3.2 um well holds 24.85 fF at 0 V" [expr {abs($zero - 24.85) < 0.1 ? "" : "$zero fF"}]

# test it at 1.8 and 2.7 V, where the design notes give 15 to 16 fF
set low [expr {[wells::capacitance 44.48 34.2 1.8] * 1e15}]
set high [expr {[wells::capacitance 44.48 34.2 2.7] * 1e15}]
report "the same well holds 16.09 fF at 1.8 V" [expr {abs($low - 16.09) < 0.1 ? "" : "$low fF"}]
report "the same well holds 14.61 fF at 2.7 V" [expr {abs($high - 14.61) < 0.1 ? "" : "$high fF"}]

# test that area and perimeter each count
set area [expr {[wells::capacitance 88.96 34.2 1.8] * 1e15 - $low}]
set edge [expr {[wells::capacitance 44.48 68.4 1.8] * 1e15 - $low}]
report "doubling the area adds 1.52 fF" [expr {abs($area - 1.523) < 0.02 ? "" : "$area fF"}]
report "doubling the perimeter adds 11.01 fF" [expr {abs($edge - 11.01) < 0.05 ? "" : "$edge fF"}]

# test that a negative bias or an empty well fails
report "a forward bias fails" [expr {[catch {wells::capacitance 44.48 34.2 -0.5}] ? "" : "it passed"}]
report "a well without area fails" [expr {[catch {wells::capacitance 0 34.2 1.8}] ? "" : "it passed"}]

# test the union of two overlapping boxes, 18 um x 3 um
lassign [wells::measure {{0 0 10000 3000} {8000 0 18000 3000}}] area perimeter
report "two overlapping boxes measure 54 um2 and 42 um" \
    [expr {abs($area - 54e6) < 1 && abs($perimeter - 42000) < 1 ? "" : "$area and $perimeter in nm"}]

# test an L of two touching boxes, 6 um2 and 14 um around
lassign [wells::measure {{0 0 2000 1000} {0 1000 1000 5000}}] area perimeter
report "an L of two boxes measures 6 um2 and 14 um" \
    [expr {abs($area - 6e6) < 1 && abs($perimeter - 14000) < 1 ? "" : "$area and $perimeter in nm"}]

# write a cell with two string wells and a supply well of other sizes
set string_a [well 0 0 13.9 3.2 0.5 11]
set string_b [well 0 10 13.9 3.2 0.5 11]
set supply [well 20 0 20 6 10 0.45]
write wells_two.gds [library [list [structure top [concat $string_a $string_b $supply]]]]
set layout [file join $folder wells_two.gds]
set two [netlist two.spice ".subckt top VDD VSS\nX0 det mid mid det sg13_hv_pmos w=0.5u l=11u\nX1 tap tap mid mid sg13_hv_pmos w=0.5u l=11u\nX2 VDD det g VDD sg13_hv_pmos w=10u l=0.45u\n.ends top\n"]

# test the junction on each inner net and none on the supply
lassign [run $layout $two] code out junctions
set values [dict create]
foreach line $junctions {dict set values [lindex $line 1] [lindex $line 3]}
set problem ""
if {$code != 0} {
    set problem "exit $code: $out"
} elseif {[lsort [dict keys $values]] ne {det mid}} {
    set problem "junctions on [dict keys $values]"
} else {
    foreach net {det mid} {
        set value [expr {[dict get $values $net] * 1e15}]
        if {abs($value - 16.1) > 0.2} {set problem "$net has $value fF"}
    }
}
report "each string well gets 16.1 fF to VSS, the supply well none" $problem

# test that the bias option moves the value
lassign [run $layout $two {--bias 2.7}] code out junctions
set value [expr {[lindex $junctions 0 3] * 1e15}]
report "the string wells hold 14.6 fF at 2.7 V" [expr {$code == 0 && abs($value - 14.61) < 0.1 ? "" : "exit $code, $value fF"}]

# write wells of two sizes around two gate sizes, and list the devices in both orders
set small [well 0 0 13.9 3.2 0.5 11]
set large [well 0 10 20 3.2 1 5]
write wells_sizes.gds [library [list [structure top [concat $small $large]]]]
set layout [file join $folder wells_sizes.gds]
foreach {order text} {
    ab "X0 a g1 d1 a sg13_hv_pmos w=0.5u l=11u\nX1 b g2 d2 b sg13_hv_pmos w=1u l=5u\n"
    ba "X1 b g2 d2 b sg13_hv_pmos w=1u l=5u\nX0 a g1 d1 a sg13_hv_pmos w=0.5u l=11u\n"
} {
    lassign [run $layout [netlist sizes_$order.spice ".subckt top VDD VSS\n$text.ends top\n"]] code out junctions
    set values [dict create]
    foreach line $junctions {dict set values [lindex $line 1] [expr {[lindex $line 3] * 1e15}]}
    set expected_b [expr {[wells::capacitance 64.0 46.4 1.8] * 1e15}]
    set problem ""
    if {$code != 0} {
        set problem "exit $code: $out"
    } elseif {![dict exists $values a] || ![dict exists $values b]} {
        set problem "junctions on [dict keys $values]"
    } elseif {abs([dict get $values a] - 16.09) > 0.2 || abs([dict get $values b] - $expected_b) > 0.2} {
        set problem "a has [dict get $values a] fF, b has [dict get $values b] fF"
    }
    report "each net gets the well around its own gate size ($order)" $problem
}

# test that a device with no well of its size fails
set lone [netlist lone.spice ".subckt top VDD VSS\nX0 a g d a sg13_hv_pmos w=2u l=2u\n.ends top\n"]
lassign [run $layout $lone] code out
report "a PMOS with no well of its gate size fails" [expr {$code != 0 ? "" : "it passed"}]

# test that equal gates in wells of two sizes fail
write wells_unequal.gds [library [list [structure top [concat [well 0 0 13.9 3.2 0.5 11] [well 0 10 16 3.2 0.5 11]]]]]
lassign [run [file join $folder wells_unequal.gds] $two] code out
report "equal gates in unequal wells fail" [expr {$code != 0 ? "" : "it passed"}]

# test that missing or garbled inputs fail
set layout [file join $folder wells_two.gds]
lassign [run [file join $folder missing.gds] $two] code out
report "a missing GDS fails" [expr {$code != 0 ? "" : "it passed"}]
set stream [open [file join $folder wells_two.gds] rb]
set whole [read $stream]
close $stream
write wells_garbled.gds [string range $whole 0 [expr {[string length $whole] / 2}]]
lassign [run [file join $folder wells_garbled.gds] $two] code out
report "a cut-off GDS fails" [expr {$code != 0 ? "" : "it passed"}]
lassign [run $layout [file join $folder missing.spice]] code out
report "a missing netlist fails" [expr {$code != 0 ? "" : "it passed"}]
lassign [run $layout [netlist nosubckt.spice "X0 det mid mid det sg13_hv_pmos w=0.5u l=11u\n.ends top\n"]] code out
report "a netlist without .subckt fails" [expr {$code != 0 ? "" : "it passed"}]
lassign [run $layout [netlist nolength.spice ".subckt top VDD VSS\nX0 det mid mid det sg13_hv_pmos w=0.5u l=lots\n.ends top\n"]] code out
report "a garbled length fails" [expr {$code != 0 ? "" : "it passed"}]
lassign [run $layout [netlist nopmos.spice ".subckt top VDD VSS\nX0 VDD g s VDD sg13_hv_pmos w=0.5u l=11u\n.ends top\n"]] code out
report "a netlist with no PMOS on an inner net fails" [expr {$code != 0 ? "" : "it passed"}]

puts "test_well_junctions: $passed passed, $failed failed"
exit [expr {$failed > 0}]
