# Model fit tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_fit_test_[pid]]
file mkdir $scratch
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

# Compare a result with a known answer
proc expect {name script wanted {tolerance 1e-9}} {
    if {[catch {uplevel 1 $script} got]} {return [report $name "error: $got"]}
    if {$wanted eq "none"} {
        return [report $name [expr {$got eq "" ? "" : "got $got, wanted nothing"}]]
    }
    if {[llength $got] != [llength $wanted]} {return [report $name "got $got, wanted $wanted"]}
    foreach value $got answer $wanted {
        if {$value eq "" || abs($value - $answer) > $tolerance * max(1.0, abs($answer))} {
            return [report $name "got $got, wanted $wanted"]
        }
    }
    report $name ""
}

# Require an error whose message matches the pattern
proc refuse {name script pattern} {
    if {![catch {uplevel 1 $script} message]} {return [report $name "no error, got '$message'"]}
    if {![regexp $pattern $message]} {return [report $name "error '$message' lacks '$pattern'"]}
    report $name ""
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Tables
puts "test: read_table"
set good [write_case good.dat " v-sweep vsg istring\n 0 0 0\n 1 0.5 1e-7\n 2 1.5 3e-7\n"]
expect table_sweep {dict get [read_table $good {vsg istring}] istring} {0 1e-7 3e-7}
expect table_first_column {dict get [read_table $good {vsg}] x} {0 1 2}
refuse table_missing {read_table [file join $scratch none.dat] {vsg}} {no data file}
refuse table_empty {read_table [write_case empty.dat ""] {vsg}} {empty}
refuse table_column {read_table $good {vdet}} {no column vdet}
refuse table_short {read_table [write_case short.dat "time vsg\n0 1\n"] {vsg}} {fewer than two}
refuse table_garbled {read_table [write_case garbled.dat "time vsg\n0 1\n1 x2\n"] {vsg}} {x2 is not a number}
refuse table_nan {read_table [write_case nan.dat "time vsg\n0 1\n1 nan\n"] {vsg}} {nan is not a number}
refuse table_fields {read_table [write_case fields.dat "time vsg\n0 1\n1\n"] {vsg}} {1 fields, not 2}
refuse table_order {read_table [write_case order.dat "time vsg\n0 1\n2 1\n1 1\n"] {vsg}} {does not increase}

# Crossings
puts "test: crossing"
set xs {0 1 2 3 4 5}
expect rise_interpolated {crossing $xs {0 2 4 6 8 10} 5 rise} 2.5
expect fall_interpolated {crossing $xs {10 8 6 4 2 0} 5 fall} 2.5
expect rise_not_fall {crossing $xs {10 8 6 4 2 0} 5 rise} none
expect fall_not_rise {crossing $xs {0 2 4 6 8 10} 5 fall} none
expect first_of_two_low_then_high {crossing $xs {0 4 0 8 0 0} 2 rise} 0.5
expect first_of_two_high_then_low {crossing $xs {0 8 0 4 0 0} 2 rise} 0.25
expect rise_from {crossing $xs {0 4 0 8 0 0} 2 rise 1.5} 2.25
expect never {crossing $xs {0 1 1 1 1 1} 2 rise} none
refuse edge_word {crossing $xs {0 1 2 3 4 5} 2 up} {rise or fall}
expect value_inside {value_at {0 1 2} {0 10 30} 1.5} 20
refuse value_outside {value_at {0 1 2} {0 10 30} 2.5} {outside}

# Line fits
puts "test: line_fit"
expect line_exact {line_fit {1 2 3 4} {3 5 7 9}} {2 1}
expect line_negative {line_fit {1 2 3 4} {9 7 5 3}} {-2 11}
expect line_noisy {line_fit {0 1 2 3} {0.1 0.9 2.1 2.9}} {0.96 0.06}
refuse line_one_point {line_fit {1} {3}} {two or more}
refuse line_one_x {line_fit {1 1 1} {1 2 3}} {no slope}
expect between_kept {concat {*}[points_between {1 2 3 4} {0.05 0.2 0.9 1.5} 0.1 1.0]} {2 3 0.2 0.9}

# Knee of the DET impedance
puts "test: knee"
set currents {0 1 2 3 4 5 6 7}
set levels {0 2 4 6 8 13 20 60}
expect knee_fourfold {knee $currents $levels 4.0 2.0} {6 20}
expect knee_twofold {knee $currents $levels 2.0 2.0} {4 8}
expect knee_from {knee {0 1 2 3 4 5} {0 9 10 12 14 30} 4.0 2.0 1} {4 14}
expect knee_none {knee $currents {0 2 4 6 8 10 12 14} 4.0 2.0} none
refuse knee_reference {knee $currents $levels 4.0 -2.0} {not positive}

# Leakage fit
puts "test: exponential_fit"
set volts {2.8 3.0 3.3 3.6 3.8}
set amps [lmap v $volts {expr {2e-7 * exp(($v - 3.3) / 0.4)}}]
expect leak_known {exponential_fit $volts $amps 3.0 3.6 3.3} {2e-7 0.4} 1e-6
expect leak_other_reference {exponential_fit $volts $amps 3.0 3.6 3.6} [list [expr {2e-7 * exp(0.75)}] 0.4] 1e-6
refuse leak_negative {exponential_fit $volts {1e-7 -1e-7 2e-7 3e-7 4e-7} 3.0 3.6 3.3} {not positive}
refuse leak_falling {exponential_fit $volts [lreverse $amps] 3.0 3.6 3.3} {does not rise}
refuse leak_window {exponential_fit $volts $amps 4.0 5.0 3.3} {two or more}

# Delays
puts "test: delay"
set times {0 1 2 3 4 5 6 7 8 9}
set gate {0 0 2 2 2 2 0 0 0 0}
set flag {0 0 0 1 1 1 1 1 0 0}
expect delay_rise {delay $times $gate 1.0 $flag 0.5 rise} 1.0
expect delay_fall {delay $times $gate 1.0 $flag 0.5 fall} 2.0
refuse delay_no_input {delay $times {0 0 0 0 0 0 0 0 0 0} 1.0 $flag 0.5 rise} {input never}
refuse delay_no_output {delay $times $gate 1.0 {0 0 0 0 0 0 0 0 0 0} 0.5 rise} {output never}
refuse delay_output_first {delay $times {0 0 0 0 0 0 0 2 2 2} 1.0 $flag 0.5 rise} {output never}

# The fit script on a missing and a garbled table
puts "test: model_fit.tcl"
set fit [file join $root scripts model_fit.tcl]
set folder [file join $scratch run]
file mkdir $folder
if {[catch {exec tclsh $fit $folder 27 [file join $folder fit.svh] 2>@1} message] && [regexp {no data file} $message]} {
    report fit_missing ""
} else {
    report fit_missing "no refusal for an empty folder: $message"
}
foreach name {detector_sweep thyristor_fire thyristor_hold clamp_on flag_delay leak_cold leak_room leak_hot} {
    write_case run/$name.dat "time vsg\n0 1\n1 oops\n"
}
if {[catch {exec tclsh $fit $folder 27 [file join $folder fit.svh] 2>@1} message] && [regexp {not a number|no column} $message]} {
    report fit_garbled ""
} else {
    report fit_garbled "no refusal for garbled tables: $message"
}
if {[catch {exec tclsh $fit $folder warm [file join $folder fit.svh] 2>@1} message] && [regexp {not a number} $message]} {
    report fit_temperature ""
} else {
    report fit_temperature "no refusal for a temperature of 'warm': $message"
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
