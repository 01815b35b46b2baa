# Model testbench tests

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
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

set known {
    TRIGGER_V 4.5 HOLD_V 4.0 ON_OHM 0.5 FULL_V 1.0 FULL_OHM 2.5 LEAK_REF_V 3.3
    LEAK_COLD_C -40 LEAK_ROOM_C 27 LEAK_HOT_C 125 LEAK_COLD_A 1e-7 LEAK_ROOM_A 2e-7 LEAK_HOT_A 8e-7
    EFOLD_COLD_V 0.6 EFOLD_ROOM_V 0.4 EFOLD_HOT_V 0.3 FLAG_RISE_NS 0.5 FLAG_FALL_NS 5.0 TEMPERATURE_C 27
}

# Build and run the testbench with one parameter set, and return its exit code and output
proc run {name parameters} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder bilevel_clamp_fit.svh] w]
    foreach {key value} $parameters {
        puts $channel "localparam real FIT_$key = $value;"
    }
    close $channel
    set sources [list [file join $::root model bilevel_clamp.sv] [file join $::root model bilevel_clamp_tb.sv]]
    if {[catch {exec iverilog -g2012 -I $folder -o [file join $folder model.vvp] {*}$sources 2>@1} message]} {
        return [list build $message]
    }
    set code [catch {exec vvp -n [file join $folder model.vvp] 2>@1} output]
    list $code $output
}

proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {return ""}
    return $value
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts "FAIL $tool is not installed"
        puts "0 passed, 1 failed"
        exit 1
    }
}

# Known parameters give back their trigger and hold
puts "test: model with known parameters"
lassign [run known $known] code output
if {$code ne "0" || ![regexp -line {^model_tb: PASS$} $output]} {
    report known_pass "exit $code: $output"
} else {
    report known_pass ""
    set trigger [printed $output model_trigger_v]
    report trigger [expr {$trigger ne "" && abs($trigger - 4.5) <= 2e-4 ? "" : "model_trigger_v = '$trigger', wanted 4.5"}]
    # The hold is read at 10 mA, 5 mV above 4.0 V through 0.5 ohm
    set hold [printed $output model_hold_v]
    report hold [expr {$hold ne "" && abs($hold - 4.005) <= 2e-4 ? "" : "model_hold_v = '$hold', wanted 4.005"}]
    # 0.667 A through 0.5 ohm above the hold
    set rail [printed $output model_hbm_50ns_v]
    report hbm_rail [expr {$rail ne "" && abs($rail - 4.3333) <= 5e-3 ? "" : "model_hbm_50ns_v = '$rail', wanted 4.333"}]
    set up [printed $output model_flag_up_ns]
    set down [printed $output model_flag_down_ns]
    report flag_order [expr {$up ne "" && $down ne "" && $up < 110 && $down > 120 ? "" : "flag up at '$up' ns and down at '$down' ns"}]
}

# A hold above the trigger never lets go, which the testbench must refuse
puts "test: model that never lets go"
set stuck $known
dict set stuck HOLD_V 1.5
dict set stuck FULL_V 1.4
lassign [run stuck $stuck] code output
report stuck_fails [expr {$code ne "0" && [regexp {FAIL} $output] ? "" : "exit $code: $output"}]

# A missing parameter must stop the build
puts "test: missing parameter"
set missing [dict remove $known TRIGGER_V]
lassign [run missing $missing] code output
report missing_parameter [expr {$code eq "build" ? "" : "built without FIT_TRIGGER_V: $output"}]

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
