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

# The fit script on block tables with a known answer
puts "test: model_fit.tcl on known tables"
set fit [file join $root scripts model_fit.tcl]
set folder [file join $scratch known]
file mkdir $folder

proc write_table {name header rows} {
    set channel [open [file join $::scratch known $name.dat] w]
    puts $channel $header
    foreach row $rows {puts $channel $row}
    close $channel
}

# Detector: VSG is a fifth of the rail through 2 Mohm, so DET = 0.8 V per 1e-7 A
set rows {}
for {set k 0} {$k <= 550} {incr k} {
    set v [expr {$k * 0.01}]
    lappend rows [list $v [expr {0.2 * $v}] [expr {0.2 * $v / 2e6}] [expr {0.8 * $v}]]
}
write_table detector_sweep "v-sweep vsg istring vdet" $rows

# Thyristor fire: 2 Mohm up to a knee at 0.5 uA and 1.0 V, 10 mA passed ten samples later
set rows {}
for {set k 0} {$k <= 600} {incr k} {
    set i [expr {1e-7 + $k * 1e-9}]
    set vsg [expr {$k <= 400 ? 2e6 * $i : 1.0 + 40e6 * ($i - 5e-7)}]
    lappend rows [list [expr {$k * 1e-6}] $vsg $i [expr {$k < 410 ? 0.0 : 0.02}]]
}
write_table thyristor_fire "time vsg istr iclamp" $rows

# Thyristor hold: 1 A down to nothing as the string current falls from 0.2 to 0.1 uA, VSG 1.2 V plus 0.5 V per A
set rows {}
for {set k 0} {$k <= 300} {incr k} {
    set i [expr {3e-7 - $k * 1e-9}]
    set clamp_current [expr {min(1.0, max(0.0, ($i - 1e-7) / 1e-7))}]
    lappend rows [list [expr {$k * 1e-6}] [expr {1.2 + 0.5 * $clamp_current}] $i $clamp_current]
}
write_table thyristor_hold "time vsg istr iclamp" $rows

# Clamp with GATE at the rail: 2 ohm above 1 V
set rows {}
for {set k 0} {$k <= 600} {incr k} {
    set v [expr {$k * 0.01}]
    lappend rows [list $v [expr {max(0.0, ($v - 1.0) / 2.0)}]]
}
write_table clamp_on "v-sweep iclamp" $rows

# Flag: GATE up 1 to 2 ns and down 22 to 23 ns, EOS_FLAG up 3 to 3.2 ns and down 28 to 28.2 ns
set rows {}
for {set k 0} {$k <= 500} {incr k} {
    set time [expr {$k * 1e-10}]
    set ns [expr {$k * 0.1}]
    set gate [expr {3.3 * min(1.0, max(0.0, min($ns - 1.0, 23.0 - $ns)))}]
    set flag [expr {1.2 * min(1.0, max(0.0, min(($ns - 3.0) / 0.2, (28.2 - $ns) / 0.2)))}]
    lappend rows [list $time $gate $flag 1.2]
}
write_table flag_delay "time vgate vflag vcore" $rows

# Leakage: 0.1, 0.2 and 1 uA at 3.3 V, one e-fold in 0.5, 0.4 and 0.3 V
foreach {end amps efold} {cold 1e-7 0.5 room 2e-7 0.4 hot 1e-6 0.3} {
    set rows {}
    for {set k 0} {$k <= 100} {incr k} {
        set v [expr {2.8 + $k * 0.01}]
        lappend rows [list $v [expr {$amps * exp(($v - 3.3) / $efold)}]]
    }
    write_table leak_$end "v-sweep irail" $rows
}

if {[catch {exec tclsh $fit $folder 27 [file join $folder fit.svh] 2>@1} printed]} {
    report fit_known "error: $printed"
} else {
    set got [dict create]
    foreach line [split [string trim $printed] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set got $name $value}
    }
    foreach {name wanted} {
        istring_fire_na 509.5 sense_mohm 2.0 vsg_fire_v 1.0 fit_trigger_v 5.0
        istring_hold_na 101.0 vsg_hold_v 1.205 fit_hold_v 2.013 on_ohm 1.3 full_v 1.0 full_ohm 2.0
        leak_cold_ua 0.1 leak_room_ua 0.2 leak_hot_ua 1.0 efold_cold_mv 500 efold_room_mv 400 efold_hot_mv 300
        flag_rise_ns 1.79697 flag_fall_ns 5.40303
    } {
        if {![dict exists $got $name]} {
            report fit_known_$name "not printed"
        } elseif {abs([dict get $got $name] - $wanted) > 1e-4 * abs($wanted)} {
            report fit_known_$name "[dict get $got $name], wanted $wanted"
        } else {
            report fit_known_$name ""
        }
    }
    set channel [open [file join $folder fit.svh]]
    set header [read $channel]
    close $channel
    report fit_known_svh [expr {[regexp {localparam real FIT_TRIGGER_V = 5;} $header] ? "" : "no FIT_TRIGGER_V = 5 in fit.svh"}]
}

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
