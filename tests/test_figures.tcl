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
proc expect {name bench files wanted {notes {}} {absent {}}} {
    set arguments [list $bench {*}[lmap file $files {case_file $file}]]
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
    set arguments [list {*}[lrange $arguments 0 0] {*}[lmap file [lrange $arguments 1 end] {case_file $file}]]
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

# Trigger over temperature
expect trigger_temp trigger_temp {trigger_first_high.dat trigger_first_low.dat} \
    {vtrig_cold_v 4.25 vtrig_hot_v 3.8 dvtrig_v -0.45} {} {note}
expect trigger_temp_swapped trigger_temp {trigger_first_low.dat trigger_first_high.dat} \
    {vtrig_cold_v 3.8 vtrig_hot_v 4.25 dvtrig_v 0.45}
expect trigger_temp_hot_none trigger_temp {trigger_first_high.dat trigger_none_early.dat} \
    {vtrig_cold_v 4.25 vtrig_hot_v 5.3 dvtrig_v 1.05} {{never reached 10 mA in trigger_none_early.dat}}
refuse trigger_temp_missing {trigger_temp trigger_first_high.dat no_such.dat} {no data file}
refuse trigger_temp_garbled {trigger_temp garbled.dat trigger_first_low.dat} {abc is not a number}
refuse trigger_temp_one_file {trigger_temp trigger_first_high.dat} {usage}

# Hold
expect hold_one_fall hold {hold_one_fall.dat hold_supply.dat} {vhold_v 2.25 vhold_supply_v 3.2}
expect hold_last_low hold {hold_last_low.dat hold_supply.dat} {vhold_v 3.0 vhold_supply_v 3.2}
expect hold_last_high hold {hold_last_high.dat hold_supply.dat} {vhold_v 3.4 vhold_supply_v 3.2}
expect hold_still_on hold {hold_still_on.dat hold_supply.dat} {vhold_v 1.8 vhold_supply_v 3.2}
expect hold_touch hold {hold_touch.dat hold_supply.dat} {vhold_v 3 vhold_supply_v 3.2}
expect hold_supply_first hold {hold_supply.dat hold_one_fall.dat} {vhold_v 3.2 vhold_supply_v 2.25}
refuse hold_never {hold hold_never.dat hold_supply.dat} {never reached 10 mA in hold_never.dat}
refuse hold_supply_never {hold hold_one_fall.dat hold_never.dat} {never reached 10 mA in hold_never.dat}
refuse hold_fell_early {hold hold_fell_early.dat hold_supply.dat} {before the rail peak}
refuse hold_supply_missing {hold hold_one_fall.dat no_such.dat} {no data file}
refuse hold_supply_garbled {hold hold_one_fall.dat garbled.dat} {abc is not a number}
refuse hold_one_file {hold hold_one_fall.dat} {usage}

# HBM
expect hbm_early_peak hbm hbm_early_peak.dat \
    {vrail_50ns_v 4.7 vrail_peak_v 6.2 fire_ns 5 vdg_peak_v 5.0 ripple_v 0.3}
expect hbm_late_peak hbm hbm_late_peak.dat \
    {vrail_50ns_v 5.1 vrail_peak_v 6.4 fire_ns 7.5 vdg_peak_v 5.4 ripple_v 0.5}
expect hbm_no_fire hbm hbm_no_fire.dat \
    {vrail_50ns_v 4.5 vrail_peak_v 5 vdg_peak_v 4 ripple_v 0.1} {fire_ns}
refuse hbm_short {hbm hbm_short.dat} {do not reach}

# Negative HBM, with each extreme early in one case and late in the other
expect hbm_negative_early hbm_negative hbm_negative_early.dat \
    {vrail_50ns_v -0.8 vrail_min_v -1.2 det_vdd_max_v 0.6 det_vdd_min_v -0.2 gate_vss_max_v 0.05 gate_vss_min_v -0.3}
expect hbm_negative_late hbm_negative hbm_negative_late.dat \
    {vrail_50ns_v -0.9 vrail_min_v -1.4 det_vdd_max_v 0.8 det_vdd_min_v -0.1 gate_vss_max_v 0.08 gate_vss_min_v -0.4}
refuse hbm_negative_short {hbm_negative hbm_negative_short.dat} {do not reach 1.3e-07 s}
refuse hbm_negative_no_vdet {hbm_negative hbm_early_peak.dat} {no column vdet}
refuse hbm_negative_missing {hbm_negative no_such.dat} {no data file}
set file [variant hbm_negative_early.dat hbm_negative_garbled {60e-9 vdet -0.5.1}]
refuse hbm_negative_garbled [list hbm_negative $file] {-0.5.1 is not a number}
refuse hbm_negative_two_files {hbm_negative hbm_negative_early.dat hbm_negative_late.dat} {usage}

# Release
set early release_early_peak.dat
set late release_late_peak.dat
expect release_early_peak release [lrepeat 6 $early] {iclamp_1us_ua 80.8 live_50ns_v 4.4 live_peak_v 5.5 live_1kv_50ns_v 4.4}
expect release_late_peak release [lrepeat 6 $late] {iclamp_1us_ua 132 live_50ns_v 4.5 live_peak_v 5.6 live_1kv_50ns_v 4.5}
set late_notes {{late_peak.dat sets iclamp_1us_ua} {late_peak.dat sets live_50ns_v} {late_peak.dat sets live_peak_v}}
expect release_worst_first release [list $late {*}[lrepeat 5 $early]] \
    {iclamp_1us_ua 132 live_50ns_v 4.5 live_peak_v 5.6 live_1kv_50ns_v 4.4} $late_notes {early_peak}
expect release_worst_last release [list {*}[lrepeat 5 $early] $late] \
    {iclamp_1us_ua 132 live_50ns_v 4.5 live_peak_v 5.6 live_1kv_50ns_v 4.4} $late_notes {early_peak}

# Read the 1 kV pulse from the fifth file alone
expect release_1kv_fifth release [list {*}[lrepeat 4 $early] $late $early] \
    {iclamp_1us_ua 132 live_50ns_v 4.5 live_peak_v 5.6 live_1kv_50ns_v 4.5}

# Take each release figure from a different file
set file [variant $early release_slow_release {2e-6 iclamp 400e-6}]
expect release_mixed release [list $early $early $file $late $early $early] \
    {iclamp_1us_ua 308.8 live_50ns_v 4.5 live_peak_v 5.6 live_1kv_50ns_v 4.4} \
    {{release_slow_release.dat sets iclamp_1us_ua} {late_peak.dat sets live_50ns_v} {late_peak.dat sets live_peak_v}}
refuse release_short [list release {*}[lrepeat 5 $early] release_short.dat] {release_short.dat span .* do not reach}
refuse release_missing [list release {*}[lrepeat 5 $early] no_such.dat] {no data file}
refuse release_garbled [list release garbled.dat {*}[lrepeat 5 $early]] {abc is not a number}
refuse release_five_files [list release {*}[lrepeat 5 $early]] {usage}

# The 1 kV pulse alone, read at 50 ns into the pulse, between two samples, not at its peak
expect live_hbm_early live_hbm [list $early] {live_1kv_50ns_v 4.4}
expect live_hbm_late live_hbm [list $late] {live_1kv_50ns_v 4.5}
refuse live_hbm_short {live_hbm live_hbm_short.dat} {live_hbm_short.dat span .* do not reach}
refuse live_hbm_missing {live_hbm no_such.dat} {no data file}
refuse live_hbm_garbled {live_hbm garbled.dat} {abc is not a number}
refuse live_hbm_two_files [list live_hbm $early $late] {usage}

# Supply edges
expect ramp_fast ramp_fast {ramp_fast.dat quiet_ref.dat} {ipeak_ma 2 settle_na 450}
expect ramp_slow ramp_slow {ramp_slow.dat quiet_ref_high.dat} {ipeak_ma 4 settle_na -100}
expect overshoot_early overshoot {overshoot_early.dat quiet_ref.dat} {ipeak_ma 3 settle_na 450 gate_peak_v 0.8}
expect overshoot_late overshoot {overshoot_late.dat quiet_ref.dat} {ipeak_ma 2.5 settle_na 550 gate_peak_v 0.9}
expect stuck_clamp ramp_fast {stuck_clamp.dat stuck_clamp_ref.dat} {ipeak_ma 4.3 settle_na 4.299999e6}
refuse ramp_slow_short {ramp_slow ramp_slow_short.dat quiet_ref.dat} {ramp_slow_short.dat span .* do not reach}
refuse quiet_ref_short {ramp_fast ramp_fast.dat quiet_ref_short.dat} {quiet_ref_short.dat span .* do not reach}
refuse quiet_ref_missing {overshoot overshoot_early.dat no_such.dat} {no data file}
set file [variant quiet_ref.dat quiet_ref_garbled {3e-6 iclamp 150e-9e}]
refuse quiet_ref_garbled [list ramp_fast ramp_fast.dat $file] {150e-9e is not a number}
refuse quiet_one_file {ramp_fast ramp_fast.dat} {usage}

# Edge rates
set base edges_base.dat
expect edges_quiet edges [list edges_ref.dat {*}[lrepeat 5 $base]] \
    {ipeak_ma 2 settle_na 299 flag_ratio 0.0833333} {{edges_base.dat sets settle_na}}
set loud [variant $base edges_loud {1e-9 iclamp 6e-3 1e-9 vflag 0.6 2.5e-6 iclamp 2e-6}]
set loud_notes {{edges_loud.dat sets ipeak_ma} {edges_loud.dat sets settle_na} {edges_loud.dat sets flag_ratio}}
expect edges_worst_first edges [list edges_ref.dat $loud {*}[lrepeat 4 $base]] \
    {ipeak_ma 6 settle_na 1301 flag_ratio 0.5} $loud_notes {edges_base}
expect edges_worst_last edges [list edges_ref.dat {*}[lrepeat 4 $base] $loud] \
    {ipeak_ma 6 settle_na 1301 flag_ratio 0.5} $loud_notes {edges_base}

# Take each edge figure from a different file, the settle from a sinking current
set peak [variant $base edges_peak {1e-9 iclamp 7e-3}]
set sink [variant $base edges_sink {2.5e-6 iclamp -5e-6}]
set flag [variant $base edges_flag {1e-9 vflag 0.5 4e-6 vcore 0.8}]
expect edges_mixed edges [list edges_ref.dat $base $peak $sink $loud $flag] \
    {ipeak_ma 7 settle_na -2218 flag_ratio 0.625} \
    {{edges_peak.dat sets ipeak_ma} {edges_sink.dat sets settle_na} {edges_flag.dat sets flag_ratio}}
set file [variant $base edges_no_core {4e-6 vcore 0}]
refuse edges_no_core [list edges edges_ref.dat {*}[lrepeat 4 $base] $file] {vcore ends at 0}
refuse edges_missing [list edges edges_ref.dat {*}[lrepeat 3 $base] no_such.dat $base] {no data file}
refuse edges_ref_missing [list edges no_such.dat {*}[lrepeat 5 $base]] {no data file}
set file [variant $base edges_garbled {1.5e-6 iclamp 1e--6}]
refuse edges_garbled [list edges edges_ref.dat $file {*}[lrepeat 4 $base]] {1e--6 is not a number}
refuse edges_five_files [list edges {*}[lrepeat 5 $base]] {usage}

# Level step
expect step step step.dat {vstep_v 4.6 fire_ns 7} {} {note}
set file [variant step.dat step_no_fire {2.01e-6 iclamp 8e-3 2.02e-6 iclamp 9e-3}]
expect step_no_fire step [list $file] {vstep_v 4.6 fire_ns 1000} {{never rose through 10 mA after the step}}
refuse step_short {step step_short.dat} {do not reach}
refuse step_no_vset {step release_early_peak.dat} {no column vset}
refuse step_missing {step no_such.dat} {no data file}
set file [variant step.dat step_garbled {2.006e-6 iclamp 6e-3x}]
refuse step_garbled [list step $file] {6e-3x is not a number}

# Leakage
expect leak leak leak.dat {irail_ua 0.32}
refuse leak_short {leak leak_short.dat} {do not reach}

# Function
expect function_pass function function_pass.dat {fails 0 flag_delay_ns 12.5} {} {step}
expect function_two function function_two.dat {fails 2 flag_delay_ns 11.5} {{step 2 } {step 5 }} {{step [13467] }}

# Fail each step alone, just past its limit
foreach {step time column value} {
    1 1e-6 iclamp 5.5e-3
    2 1e-6 vflag 0.13
    3 2.05e-6 iclamp 0.31
    4 2.05e-6 vflag 1.05
    5 3.12e-6 iclamp 110e-6
    6 3.12e-6 vflag 0.13
    7 2.05e-6 vrail 5.05
} {
    set file [variant function_pass.dat function_step_$step [list $time $column $value]]
    expect function_step_$step function [list $file] {fails 1 flag_delay_ns 12.5} [list "step $step "] [list "step \[^$step\] "]
}

# Fail step 2 on a flag glitch during power-up
set file [variant function_pass.dat function_power_up {1e-8 vflag 0.3}]
expect function_power_up function [list $file] {fails 1 flag_delay_ns 12.5} {{step 2 }}

# Fail steps 1 and 5 exactly at their limits, and pass step 7 at its own
set file [variant function_pass.dat function_edge_1 {1e-6 iclamp 5e-3}]
expect function_edge_1 function [list $file] {fails 1 flag_delay_ns 12.5} {{step 1 }}
set file [variant function_pass.dat function_edge_5 {3.1e-6 iclamp 100e-6 3.12e-6 iclamp 100e-6 3.14e-6 iclamp 100e-6}]
expect function_edge_5 function [list $file] {fails 1 flag_delay_ns 12.5} {{step 5 }}
set file [variant function_pass.dat function_edge_7 {2.04e-6 vrail 5.0 2.05e-6 vrail 5.0 2.06e-6 vrail 5.0}]
expect function_edge_7 function [list $file] {fails 0 flag_delay_ns 12.5} {} {step}

# Hold the flag low after the pulse start
set changes {}
foreach time {2.005e-6 2.01e-6 2.02e-6 2.04e-6 2.05e-6 2.06e-6 2.12e-6 2.5e-6} {
    lappend changes $time vflag 0.4
}
set file [variant function_pass.dat function_no_flag $changes]
expect function_no_flag function [list $file] {fails 1 flag_delay_ns 1997.5} {{step 4 } {vflag never rose}}

# Keep the clamp current below 10 mA in the pulse
set changes {}
foreach time {2.005e-6 2.01e-6 2.02e-6 2.04e-6 2.05e-6 2.06e-6 2.12e-6} {
    lappend changes $time iclamp 5e-3
}
set file [variant function_pass.dat function_no_clamp $changes]
expect function_no_clamp function [list $file] {fails 1} {{step 3 } {iclamp never rose}}
refuse function_short {function function_short.dat} {do not reach}

# DC release
set all dc_release_all.dat
set weak dc_release_50ohm.dat
expect dc_release_all dc_release [list $all $weak] \
    {fired 10 iclamp_36_ua 250 iclamp_33_ua 15 iclamp_30_ua 0.6 iclamp_50ohm_ua 35 iclamp_55_36_ua 250} {} {phase}
expect dc_release_middle dc_release [list dc_release_middle.dat $weak] \
    {fired 7 iclamp_36_ua 110 iclamp_33_ua 15 iclamp_30_ua 0.6 iclamp_50ohm_ua 35 iclamp_55_36_ua 70} \
    {{phase 1 } {phase 5 } {phase 10 }} {{phase [2-46-9] } {\w+ = }}
refuse dc_release_short [list dc_release dc_release_short.dat $weak] {do not reach}

# Put the largest 3.6 V current in the first phase, then in the last
set file [variant $all dc_release_first {12.1e-6 iclamp 300e-6}]
expect dc_release_first dc_release [list $file $weak] \
    {fired 10 iclamp_36_ua 300 iclamp_33_ua 15 iclamp_30_ua 0.6 iclamp_50ohm_ua 35 iclamp_55_36_ua 250}
set file [variant $all dc_release_last {157.4e-6 iclamp 320e-6}]
expect dc_release_last dc_release [list $file $weak] \
    {fired 10 iclamp_36_ua 320 iclamp_33_ua 15 iclamp_30_ua 0.6 iclamp_50ohm_ua 35 iclamp_55_36_ua 250}

# Take the 5.5 V phase alone, with a larger current in the phase before it
set file [variant $all dc_release_phase_3 {42.3e-6 iclamp 400e-6}]
expect dc_release_phase_3 dc_release [list $file $weak] \
    {fired 10 iclamp_36_ua 400 iclamp_33_ua 15 iclamp_30_ua 0.6 iclamp_50ohm_ua 35 iclamp_55_36_ua 250}
set file [variant $all dc_release_phase_4 {57.4e-6 iclamp 450e-6}]
expect dc_release_phase_4 dc_release [list $file $weak] \
    {fired 10 iclamp_36_ua 450 iclamp_33_ua 15 iclamp_30_ua 0.6 iclamp_50ohm_ua 35 iclamp_55_36_ua 450}

# Peak phase 1 exactly at 10 mA, then just below it
set file [variant $all dc_release_touch {1e-6 iclamp 5e-3 5e-6 iclamp 10e-3 11e-6 iclamp 8e-3}]
expect dc_release_touch dc_release [list $file $weak] \
    {fired 10 iclamp_36_ua 250 iclamp_33_ua 15 iclamp_30_ua 0.6 iclamp_50ohm_ua 35 iclamp_55_36_ua 250} {} {phase}
set file [variant $all dc_release_below {1e-6 iclamp 5e-3 5e-6 iclamp 9.99e-3 11e-6 iclamp 8e-3}]
expect dc_release_below dc_release [list $file $weak] \
    {fired 9 iclamp_36_ua 250 iclamp_33_ua 15 iclamp_30_ua 0.6 iclamp_50ohm_ua 35 iclamp_55_36_ua 250} {{phase 1 }} {{phase [2-9] }}

# Through 50 ohm, with the largest current first, then last, and a phase that does not fire
set file [variant $weak dc_release_50ohm_first {12.1e-6 iclamp 50e-6}]
expect dc_release_50ohm_first dc_release [list $all $file] \
    {fired 10 iclamp_36_ua 250 iclamp_33_ua 15 iclamp_30_ua 0.6 iclamp_50ohm_ua 50 iclamp_55_36_ua 250}
set file [variant $weak dc_release_50ohm_last {57.4e-6 iclamp 60e-6}]
expect dc_release_50ohm_last dc_release [list $all $file] \
    {fired 10 iclamp_36_ua 250 iclamp_33_ua 15 iclamp_30_ua 0.6 iclamp_50ohm_ua 60 iclamp_55_36_ua 250}
set file [variant $weak dc_release_50ohm_cold {1e-6 iclamp 2e-3 5e-6 iclamp 3e-3 11e-6 iclamp 2e-3}]
expect dc_release_50ohm_cold dc_release [list $all $file] \
    {fired 10 iclamp_36_ua 250 iclamp_33_ua 15 iclamp_30_ua 0.6 iclamp_50ohm_ua 35 iclamp_55_36_ua 250} \
    {{phase 1 \(4.4 V\) of dc_release_50ohm_cold.dat did not fire}} {{phase [2-9] }}
refuse dc_release_50ohm_missing [list dc_release $all no_such.dat] {no data file}
set file [variant $weak dc_release_50ohm_garbled {27.2e-6 iclamp 35u}]
refuse dc_release_50ohm_garbled [list dc_release $all $file] {35u is not a number}
refuse dc_release_one_file [list dc_release $all] {usage}

# Run folder from SIGNOFF_DIR
file copy -force [file join $cases leak.dat] [file join $scratch leak.dat]
foreach tag {release_250 release_400 release_600 release_800 release_1000 release_1000_core_off} {
    file copy -force [file join $cases release_early_peak.dat] [file join $scratch $tag.dat]
}
set env(SIGNOFF_DIR) $scratch
expect signoff_dir leak "" {irail_ua 0.32}
expect signoff_dir_files release "" {iclamp_1us_ua 80.8 live_50ns_v 4.4 live_peak_v 5.5 live_1kv_50ns_v 4.4} {{release_250.dat sets}}
file delete [file join $scratch release_600.dat]
refuse signoff_dir_file_missing {release} {no data file .*release_600.dat}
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
