# Figure script tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts figures.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] figures_test_[pid]]
file mkdir $scratch
unset -nocomplain env(SIGNOFF_DIR)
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

# Run the script and return its exit code, stdout and stderr
proc run {arguments} {
    set out [file join $::scratch out.txt]
    set err [file join $::scratch err.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$arguments > $out 2> $err} message options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {error $message}
        set code $status
    }
    set result [list $code]
    foreach file [list $out $err] {
        set channel [open $file]
        lappend result [read $channel]
        close $channel
    }
    return $result
}

proc case_file {name} {
    if {[file pathtype $name] eq "absolute"} {return $name}
    file join $::cases $name
}

# Compare printed figures with expected ones. stderr must match every pattern
# in notes and none in absent.
proc expect {name bench file wanted {notes {}} {absent {}}} {
    set arguments [list $bench]
    if {$file ne ""} {lappend arguments [case_file $file]}
    lassign [run $arguments] code out err
    if {$code != 0} {return [report $name "exit code $code: [string trim $err]"]}
    set got [dict create]
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$} $line -> figure value]} {
            return [report $name "line '$line' is not 'name = number'"]
        }
        dict set got $figure $value
    }
    if {[lsort [dict keys $got]] ne [lsort [dict keys $wanted]]} {
        return [report $name "printed [dict keys $got], wanted [dict keys $wanted]"]
    }
    dict for {figure value} $wanted {
        set measured [dict get $got $figure]
        if {abs($measured - $value) > 1e-4 * abs($value) + 1e-9} {
            return [report $name "$figure = $measured, wanted $value"]
        }
    }
    foreach pattern $notes {
        if {![regexp $pattern $err]} {return [report $name "stderr lacks '$pattern': [string trim $err]"]}
    }
    foreach pattern $absent {
        if {[regexp $pattern $err]} {return [report $name "stderr has '$pattern': [string trim $err]"]}
    }
    report $name ""
}

# Require a non-zero exit with a message and no figures
proc refuse {name arguments {pattern .}} {
    if {[llength $arguments] > 1} {lset arguments 1 [case_file [lindex $arguments 1]]}
    lassign [run $arguments] code out err
    if {$code == 0} {return [report $name "exit code 0, printed '[string trim $out]'"]}
    if {[string trim $out] ne ""} {return [report $name "printed '[string trim $out]' before failing"]}
    if {![regexp $pattern $err]} {return [report $name "stderr lacks '$pattern': [string trim $err]"]}
    report $name ""
}

# Copy a case with some cells changed, each given as time, column and value
proc variant {source name changes} {
    set channel [open [case_file $source]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        foreach {time column value} $changes {
            if {[lindex $fields 0] eq $time} {lset fields [lsearch $header $column] $value}
        }
        lappend rows [join $fields "  "]
    }
    set target [file join $::scratch $name.dat]
    set channel [open $target w]
    puts $channel [join [list [join $header "  "] {*}$rows] \n]
    close $channel
    return $target
}

# Trigger
expect trigger_first_high trigger trigger_first_high.dat {vtrig_v 4.25}
expect trigger_first_low trigger trigger_first_low.dat {vtrig_v 3.8}
expect trigger_touch trigger trigger_touch.dat {vtrig_v 4.3}
expect trigger_none_early trigger trigger_none_early.dat {vtrig_v 5.3} {{iclamp never reached 10 mA}}
expect trigger_none_late trigger trigger_none_late.dat {vtrig_v 5.4} {{iclamp never reached 10 mA}}

# Detector string current
expect string_basic trigger trigger_string.dat {vtrig_v 4.36 istring_33_na 130 istring_trig_na 600}
expect string_dip trigger trigger_string_dip.dat {vtrig_v 4.08 istring_33_na 80 istring_trig_na 340}
expect string_touch trigger trigger_string_touch.dat {vtrig_v 4.3 istring_33_na 110 istring_trig_na 450}
expect string_no_trigger trigger trigger_string_none.dat {vtrig_v 5.2 istring_33_na 150} \
    {{iclamp never reached 10 mA} {istring_trig_na is left out}} {{\w+ = }}
expect string_missing trigger trigger_no_string.dat {vtrig_v 4.36} {} {istring}
expect string_missing_no_trigger trigger trigger_none_early.dat {vtrig_v 5.3} {} {istring}
refuse string_low_rail {trigger trigger_string_low.dat} {never rose through 3.3 V}
refuse string_garbled {trigger trigger_string_garbled.dat} {1.6e-7.5 is not a number}
set file [variant trigger_string.dat string_suffix {3e-3 istring 400n}]
refuse string_suffix [list trigger $file] {400n is not a number}

# Hold
expect hold_one_fall hold hold_one_fall.dat {vhold_v 2.25}
expect hold_last_low hold hold_last_low.dat {vhold_v 3.0}
expect hold_last_high hold hold_last_high.dat {vhold_v 3.4}
expect hold_still_on hold hold_still_on.dat {vhold_v 1.8}
expect hold_touch hold hold_touch.dat {vhold_v 3}
refuse hold_never {hold hold_never.dat} {never reached 10 mA}
refuse hold_fell_early {hold hold_fell_early.dat} {before the rail peak}

# HBM
expect hbm_early_peak hbm hbm_early_peak.dat \
    {vrail_50ns_v 4.7 vrail_peak_v 6.2 fire_ns 5 vdg_peak_v 5.0 ripple_v 0.3}
expect hbm_late_peak hbm hbm_late_peak.dat \
    {vrail_50ns_v 5.1 vrail_peak_v 6.4 fire_ns 7.5 vdg_peak_v 5.4 ripple_v 0.5}
expect hbm_no_fire hbm hbm_no_fire.dat \
    {vrail_50ns_v 4.5 vrail_peak_v 5 vdg_peak_v 4 ripple_v 0.1} {fire_ns}
refuse hbm_short {hbm hbm_short.dat} {do not reach}

# Release
expect release_early_peak release release_early_peak.dat {iclamp_1us_ua 80.8 live_50ns_v 4.4 live_peak_v 5.5}
expect release_late_peak release release_late_peak.dat {iclamp_1us_ua 132 live_50ns_v 4.5 live_peak_v 5.6}
refuse release_short {release release_short.dat} {do not reach}

# Supply edges
expect ramp_fast ramp_fast ramp_fast.dat {ipeak_ma 2 settle_na 500}
expect ramp_slow ramp_slow ramp_slow.dat {ipeak_ma 4 settle_na -100}
expect overshoot_early overshoot overshoot_early.dat {ipeak_ma 3 settle_na 500 gate_peak_v 0.8}
expect overshoot_late overshoot overshoot_late.dat {ipeak_ma 2.5 settle_na 300 gate_peak_v 0.9}
refuse ramp_slow_short {ramp_slow ramp_slow_short.dat} {do not reach}

# Leakage
expect leak leak leak.dat {irail_ua 0.32}
refuse leak_short {leak leak_short.dat} {do not reach}

# Function
expect function_pass function function_pass.dat {fails 0 flag_delay_ns 12.5} {} {step}
expect function_two function function_two.dat {fails 2 flag_delay_ns 11.5} {{step 2 } {step 5 }} {{step [1346] }}

# Fail each step alone, just past its limit
foreach {step time column value} {
    1 1e-6 iclamp 5.5e-3
    2 1e-6 vflag 0.13
    3 2.05e-6 iclamp 0.31
    4 2.05e-6 vflag 1.05
    5 3.12e-6 iclamp 110e-6
    6 3.12e-6 vflag 0.13
} {
    set file [variant function_pass.dat function_step_$step [list $time $column $value]]
    expect function_step_$step function $file {fails 1 flag_delay_ns 12.5} [list "step $step "] [list "step \[^$step\] "]
}

# Fail step 2 on a flag glitch during power-up
set file [variant function_pass.dat function_power_up {1e-8 vflag 0.3}]
expect function_power_up function $file {fails 1 flag_delay_ns 12.5} {{step 2 }}

# Fail steps 1 and 5 exactly at their limits
set file [variant function_pass.dat function_edge_1 {1e-6 iclamp 5e-3}]
expect function_edge_1 function $file {fails 1 flag_delay_ns 12.5} {{step 1 }}
set file [variant function_pass.dat function_edge_5 {3.1e-6 iclamp 100e-6 3.12e-6 iclamp 100e-6 3.14e-6 iclamp 100e-6}]
expect function_edge_5 function $file {fails 1 flag_delay_ns 12.5} {{step 5 }}

# Hold the flag low after the pulse start
set changes {}
foreach time {2.005e-6 2.01e-6 2.02e-6 2.04e-6 2.05e-6 2.06e-6 2.12e-6 2.5e-6} {
    lappend changes $time vflag 0.4
}
set file [variant function_pass.dat function_no_flag $changes]
expect function_no_flag function $file {fails 1 flag_delay_ns 1997.5} {{step 4 } {vflag never rose}}

# Keep the clamp current below 10 mA in the pulse
set changes {}
foreach time {2.005e-6 2.01e-6 2.02e-6 2.04e-6 2.05e-6 2.06e-6 2.12e-6} {
    lappend changes $time iclamp 5e-3
}
set file [variant function_pass.dat function_no_clamp $changes]
expect function_no_clamp function $file {fails 1} {{step 3 } {iclamp never rose}}
refuse function_short {function function_short.dat} {do not reach}

# DC release
expect dc_release_all dc_release dc_release_all.dat \
    {fired 3 iclamp_36_ua 250 iclamp_33_ua 15 iclamp_30_ua 0.6} {} {phase}
expect dc_release_middle dc_release dc_release_middle.dat \
    {fired 1 iclamp_36_ua 30 iclamp_33_ua 15 iclamp_30_ua 0.6} {{phase 1 } {phase 3 }} {{phase 2 } {\w+ = }}
refuse dc_release_short {dc_release dc_release_short.dat} {do not reach}

# Peak phase 1 exactly at 10 mA, then just below it
set file [variant dc_release_all.dat dc_release_touch {5e-6 iclamp 10e-3 10e-6 iclamp 8e-3 10.1e-6 iclamp 5e-3}]
expect dc_release_touch dc_release $file {fired 3 iclamp_36_ua 250 iclamp_33_ua 15 iclamp_30_ua 0.6} {} {phase}
set file [variant dc_release_all.dat dc_release_below {5e-6 iclamp 9.99e-3 10e-6 iclamp 8e-3 10.1e-6 iclamp 5e-3}]
expect dc_release_below dc_release $file {fired 2 iclamp_36_ua 250 iclamp_33_ua 15 iclamp_30_ua 0.6} {{phase 1 }} {{phase [23] }}

# Run folder from SIGNOFF_DIR
file copy -force [file join $cases leak.dat] [file join $scratch leak.dat]
set env(SIGNOFF_DIR) $scratch
expect signoff_dir leak "" {irail_ua 0.32}
unset env(SIGNOFF_DIR)
refuse signoff_dir_unset {leak} {SIGNOFF_DIR}

# Bad input
refuse missing_file {trigger no_such.dat} {no data file}
refuse empty_file {trigger empty.dat} {empty}
refuse header_only {trigger header_only.dat} {fewer than two}
refuse missing_column {trigger no_iclamp.dat} {no column iclamp}
refuse time_not_first {trigger time_not_first.dat} {not time}
refuse garbled_line {trigger garbled.dat} {abc is not a number}
refuse nan_value {trigger nan_value.dat} {nan is not a number}
refuse short_row {trigger short_row.dat} {2 fields, not 3}
refuse long_row {trigger long_row.dat} {4 fields, not 3}
refuse time_back {trigger time_back.dat} {does not increase}
refuse time_repeat {trigger time_repeat.dat} {does not increase}
refuse unknown_bench {noise leak.dat} {usage}
refuse no_arguments {} {usage}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
