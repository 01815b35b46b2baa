# Model fit from the block benches

source [file join [file dirname [file normalize [info script]]] model_measure.tcl]

proc fail {message} {
    puts stderr "model_fit: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh scripts/model_fit.tcl RUN_DIR TEMP_C OUT.svh"
}
lassign $argv folder temperature output
if {![string is double -strict $temperature]} {fail "temperature '$temperature' is not a number"}

# The pair is read at 10 mA of clamp current, as the whole-circuit benches read it
set fired 10e-3

proc table {name needed} {
    read_table [file join $::folder $name.dat] $needed
}

if {[catch {
    set detector [table detector_sweep {vsg istring vdet}]
    set fire [table thyristor_fire {vsg istr iclamp}]
    set hold [table thyristor_hold {vsg istr iclamp}]
    set clamp [table clamp_on {iclamp}]
    set flag [table flag_delay {vgate vflag vcore}]
    foreach end {cold room hot} {
        set leak($end) [table leak_$end {irail}]
    }
} message]} {fail $message}

proc column {table name} {
    dict get $table $name
}

# Return DET at a given string current, from the detector sweep
proc string_level {current} {
    set rail [crossing [column $::detector x] [column $::detector istring] $current rise]
    if {$rail eq ""} {error "the detector never carries [format %.4g $current] A"}
    value_at [column $::detector x] [column $::detector vdet] $rail
}

if {[catch {
    # Read the string current at which the pair fires
    set time [crossing [column $fire x] [column $fire iclamp] $fired rise]
    if {$time eq ""} {error "the thyristor bench never reaches 10 mA of clamp current"}
    set istring_fire [value_at [column $fire x] [column $fire istr] $time]

    # Take the MP source-gate voltage where DET's impedance has risen fourfold
    # The pair runs away within a few mV of this point on a 1 V/ms ramp, while the 10 mA point lies past the runaway.
    set currents [column $fire istr]
    set levels [column $fire vsg]
    set early_currents {}
    set early_levels {}
    foreach i $currents vsg $levels {
        if {$i > 0.5 * $istring_fire} break
        lappend early_currents $i
        lappend early_levels $vsg
    }
    lassign [line_fit $early_currents $early_levels] sense_ohm
    set point [knee $currents $levels 4.0 $sense_ohm [expr {0.5 * $istring_fire}]]
    if {$point eq ""} {error "the thyristor bench shows no knee before it fires"}
    lassign $point knee_current vsg_fire

    # Read the rail at which the detector gives that voltage
    set trigger_v [crossing [column $detector x] [column $detector vsg] $vsg_fire rise]
    if {$trigger_v eq ""} {error "the detector never reaches $vsg_fire V across its sense resistor"}

    # Read the string current and MP source-gate voltage where the pair lets go
    set peak [lindex [column $hold x] [lsearch -exact -real [column $hold iclamp] [tcl::mathfunc::max {*}[column $hold iclamp]]]]
    if {[tcl::mathfunc::max {*}[column $hold iclamp]] < $fired} {error "the hold bench never fires the pair"}
    set time [crossing [column $hold x] [column $hold iclamp] $fired fall $peak]
    if {$time eq ""} {error "the pair never lets go in the hold bench"}
    set istring_hold [value_at [column $hold x] [column $hold istr] $time]
    set vsg_hold [value_at [column $hold x] [column $hold vsg] $time]
    set hold_v [expr {[string_level $istring_hold] + $vsg_hold}]

    # Fit the on branch on the rail that the detector and the held pair give together
    # Only the samples between 10 and 90 % of the held current serve, because on the plateau the bench's own rail sets the current.
    set plateau [tcl::mathfunc::max {*}[column $hold iclamp]]
    set rails {}
    set currents {}
    foreach t [column $hold x] i [column $hold istr] vsg [column $hold vsg] clamp_current [column $hold iclamp] {
        if {$t <= $peak || $clamp_current < 0.1 * $plateau || $clamp_current > 0.9 * $plateau} continue
        lappend rails [expr {[string_level $i] + $vsg}]
        lappend currents $clamp_current
    }
    if {[llength $rails] < 5} {error "the held pair passes 10 to 90 % of its current in only [llength $rails] samples"}
    lassign [line_fit $rails $currents] siemens
    if {$siemens <= 0} {error "the held pair's current falls with the rail"}
    set on_ohm [expr {1.0 / $siemens}]

    # Fit the clamp with GATE at the rail, which bounds the on branch
    lassign [points_between [column $clamp x] [column $clamp iclamp] 0.1 1.0] rails currents
    lassign [line_fit $rails $currents] siemens intercept
    if {$siemens <= 0} {error "the clamp current does not rise with the rail"}
    set full_ohm [expr {1.0 / $siemens}]
    set full_v [expr {-$intercept / $siemens}]

    # Fit the leakage over the supply range at each temperature
    foreach end {cold room hot} {
        lassign [exponential_fit [column $leak($end) x] [column $leak($end) irail] 3.0 3.6 3.3] leak_a($end) efold_v($end)
    }

    # Time the flag from GATE at 1.0 V to half of VDDL, both ways
    set times [column $flag x]
    set half [expr {0.5 * [lindex [column $flag vcore] end]}]
    set flag_rise_ns [expr {1e9 * [delay $times [column $flag vgate] 1.0 [column $flag vflag] $half rise]}]
    set flag_fall_ns [expr {1e9 * [delay $times [column $flag vgate] 1.0 [column $flag vflag] $half fall]}]
} message]} {fail $message}

# Write the parameters for the testbench
set parameters [list \
    trigger_v $trigger_v \
    hold_v $hold_v \
    on_ohm $on_ohm \
    full_v $full_v \
    full_ohm $full_ohm \
    leak_ref_v 3.3 \
    leak_cold_c -40.0 \
    leak_room_c 27.0 \
    leak_hot_c 125.0 \
    leak_cold_a $leak_a(cold) \
    leak_room_a $leak_a(room) \
    leak_hot_a $leak_a(hot) \
    efold_cold_v $efold_v(cold) \
    efold_room_v $efold_v(room) \
    efold_hot_v $efold_v(hot) \
    flag_rise_ns $flag_rise_ns \
    flag_fall_ns $flag_fall_ns \
    temperature_c $temperature]
set channel [open $output w]
puts $channel "// bilevel_clamp model parameters, written by scripts/model_fit.tcl from the block benches in $folder"
foreach {name value} $parameters {
    puts $channel [format "localparam real FIT_%s = %.6g;" [string toupper $name] $value]
}
close $channel

# Print the fit
foreach {name value} [list \
    istring_fire_na [expr {$istring_fire * 1e9}] \
    sense_mohm [expr {$sense_ohm * 1e-6}] \
    vsg_fire_v $vsg_fire \
    istring_hold_na [expr {$istring_hold * 1e9}] \
    vsg_hold_v $vsg_hold \
    fit_trigger_v $trigger_v \
    fit_hold_v $hold_v \
    on_ohm $on_ohm \
    full_v $full_v \
    full_ohm $full_ohm \
    leak_cold_ua [expr {$leak_a(cold) * 1e6}] \
    leak_room_ua [expr {$leak_a(room) * 1e6}] \
    leak_hot_ua [expr {$leak_a(hot) * 1e6}] \
    efold_cold_mv [expr {$efold_v(cold) * 1e3}] \
    efold_room_mv [expr {$efold_v(room) * 1e3}] \
    efold_hot_mv [expr {$efold_v(hot) * 1e3}] \
    flag_rise_ns $flag_rise_ns \
    flag_fall_ns $flag_fall_ns] {
    puts "$name = [format %.6g $value]"
}
