# Bench figures from wrdata output

proc fail {message} {
    puts stderr "figures.tcl: $message"
    exit 1
}

proc figure {name value} {
    lappend ::figures $name $value
}

# Data files

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

proc load {path needed} {
    if {[catch {read_wrdata $path $needed time} columns]} {fail $columns}
    dict create path $path times [dict get $columns time] columns $columns
}

# Make one loaded file the current one
proc use {tag} {
    set record [dict get $::data $tag]
    set ::path [dict get $record path]
    set ::times [dict get $record times]
    set ::columns [dict get $record columns]
}

proc file_name {tag} {
    file tail [dict get $::data $tag path]
}

proc column {name} {
    dict get $::columns $name
}

proc run_start {} {
    lindex $::times 0
}

proc run_end {} {
    lindex $::times end
}

# Figure kinds

# Keep a time inside the run. Sums such as 100 us + 20 us can land a rounding
# error past a run that ends exactly there, so a slack of 1e-9 of the run is allowed.
proc clamp {time} {
    set slack [expr {1e-9 * ([run_end] - [run_start])}]
    if {$time < [run_start] - $slack || $time > [run_end] + $slack} {
        fail [format "the data of %s span %g s to %g s and do not reach %g s" \
            [file tail $::path] [run_start] [run_end] $time]
    }
    expr {min(max($time, [run_start]), [run_end])}
}

proc value_at {values time} {
    set time [clamp $time]
    set index [lsearch -bisect -real $::times $time]
    if {$index == [llength $::times] - 1} {return [lindex $values end]}
    lassign [lrange $::times $index $index+1] t0 t1
    lassign [lrange $values $index $index+1] v0 v1
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Cut a column to a time window, with interpolated ends
proc window {values from to} {
    set from [clamp $from]
    set to [clamp $to]
    set first [expr {[lsearch -bisect -real $::times $from] + 1}]
    set last [lsearch -bisect -real $::times $to]
    list [list $from {*}[lrange $::times $first $last] $to] \
        [list [value_at $values $from] {*}[lrange $values $first $last] [value_at $values $to]]
}

proc maximum {values from to} {
    tcl::mathfunc::max {*}[lindex [window $values $from $to] 1]
}

proc minimum {values from to} {
    tcl::mathfunc::min {*}[lindex [window $values $from $to] 1]
}

# Average over a window by the trapezoidal rule
proc mean {values from to} {
    lassign [window $values $from $to] times samples
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $samples 0 end-1] v1 [lrange $samples 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    expr {$area / ($to - $from)}
}

# Return the first or last time a column passes a level, or nothing. A rise
# goes from below the level to at or above it, a fall the other way.
proc crossing {values level edge which from to} {
    lassign [window $values $from $to] times samples
    set found {}
    set ta [lindex $times 0]
    set a [lindex $samples 0]
    foreach tb [lrange $times 1 end] b [lrange $samples 1 end] {
        if {$edge eq "rise" ? $a < $level && $level <= $b : $a >= $level && $level > $b} {
            set found [expr {$ta + ($level - $a) * ($tb - $ta) / ($b - $a)}]
            if {$which eq "first"} {return $found}
        }
        set ta $tb
        set a $b
    }
    return $found
}

# Find when a column first reaches its maximum
proc peak_time {values} {
    lindex $::times [lsearch -exact -real $values [tcl::mathfunc::max {*}$values]]
}

# Report the largest of one figure over several files, given as a dict from
# tag to value, and name the file that set it. With magnitude, the largest size
# wins and its sign is kept.
proc largest {name values {measure value}} {
    set best ""
    dict for {tag value} $values {
        set size [expr {$measure eq "magnitude" ? abs($value) : $value}]
        if {$best eq "" || $size > $best} {
            set best $size
            set worst $tag
        }
    }
    puts stderr "note: [file_name $worst] sets $name"
    figure $name [dict get $values $worst]
}

# Read the leakage of a reference ramp, 0 to 3.6 V in 1 us, at 3 us
proc reference_leakage {tag} {
    use $tag
    value_at [column iclamp] 3e-6
}

# Benches

proc trigger_time {} {
    crossing [column iclamp] 10e-3 rise first [run_start] [run_end]
}

proc trigger_voltage {name time} {
    if {$time ne ""} {return [value_at [column vrail] $time]}
    puts stderr "note: iclamp never reached 10 mA in [file tail $::path], so $name is the highest rail voltage of the run"
    maximum [column vrail] [run_start] [run_end]
}

proc trigger {} {
    set rail [column vrail]
    set time [trigger_time]
    figure vtrig_v [trigger_voltage vtrig_v $time]

    # Sample the string current at 3.3 V and at the trigger
    if {![dict exists $::columns istring]} return
    set string [column istring]
    set nominal [crossing $rail 3.3 rise first [run_start] [run_end]]
    if {$nominal eq ""} {fail "vrail never rose through 3.3 V"}
    figure istring_33_na [expr {[value_at $string $nominal] * 1e9}]
    if {$time eq ""} {
        puts stderr "note: iclamp never reached 10 mA, so istring_trig_na is left out"
    } else {
        figure istring_trig_na [expr {[value_at $string $time] * 1e9}]
    }
}

proc trigger_temp {} {
    foreach corner {cold hot} {
        use trigger_temp_$corner
        set trip($corner) [trigger_voltage vtrig_${corner}_v [trigger_time]]
        figure vtrig_${corner}_v $trip($corner)
    }
    figure dvtrig_v [expr {$trip(hot) - $trip(cold)}]
}

proc hold_voltage {} {
    set rail [column vrail]
    set current [column iclamp]
    set name [file tail $::path]
    if {[maximum $current [run_start] [run_end]] < 10e-3} {
        fail "iclamp never reached 10 mA in $name, so the pair never fired"
    }

    # Report the last sample while the pair still holds
    if {[lindex $current end] >= 10e-3} {return [lindex $rail end]}

    set peak [peak_time $rail]
    set time [crossing $current 10e-3 fall last $peak [run_end]]
    if {$time eq ""} {fail "iclamp fell below 10 mA in $name before the rail peak at $peak s"}
    value_at $rail $time
}

proc hold {} {
    foreach {tag name} {hold vhold_v hold_supply vhold_supply_v} {
        use $tag
        figure $name [hold_voltage]
    }
}

proc hbm {} {
    set rail [column vrail]
    set current [column iclamp]
    set drop [lmap drain $rail gate [column vgate] {expr {$drain - $gate}}]
    figure vrail_50ns_v [value_at $rail 50e-9]
    figure vrail_peak_v [maximum $rail 0 130e-9]

    # Time the clamp from 10 mA to 0.3 A
    set on [crossing $current 10e-3 rise first 0 [run_end]]
    set full [crossing $current 0.3 rise first 0 [run_end]]
    if {$on eq "" || $full eq ""} {
        puts stderr "note: iclamp did not rise through both 10 mA and 0.3 A, so fire_ns is left out"
    } else {
        figure fire_ns [expr {($full - $on) * 1e9}]
    }

    figure vdg_peak_v [maximum $drop 0 130e-9]
    figure ripple_v [expr {[maximum $rail 50e-9 100e-9] - [minimum $rail 50e-9 100e-9]}]
}

# VSS is the bench's ground, so vgate is GATE less VSS
proc hbm_negative {} {
    set rail [column vrail]
    set gate [column vgate]
    set det [lmap node [column vdet] supply $rail {expr {$node - $supply}}]
    figure vrail_50ns_v [value_at $rail 50e-9]

    # Take the extremes over the whole run, which must outlast the pulse
    clamp 130e-9
    figure vrail_min_v [minimum $rail [run_start] [run_end]]
    figure det_vdd_max_v [maximum $det [run_start] [run_end]]
    figure det_vdd_min_v [minimum $det [run_start] [run_end]]
    figure gate_vss_max_v [maximum $gate [run_start] [run_end]]
    figure gate_vss_min_v [minimum $gate [run_start] [run_end]]
}

proc release {} {
    set start 1e-6
    set live [expr {$start + 50e-9}]
    set after [expr {$start + 120e-9 + 1e-6}]
    set tail_end [expr {$start + 130e-9}]

    # Sample every file and keep the worst of each figure
    foreach tag [dict keys $::data] {
        use $tag
        dict set currents $tag [expr {[value_at [column iclamp] $after] * 1e6}]
        dict set lives $tag [value_at [column vrail] $live]
        dict set peaks $tag [maximum [column vrail] $start $tail_end]
    }
    largest iclamp_1us_ua $currents
    largest live_50ns_v $lives
    largest live_peak_v $peaks

    # Keep the 1 kV pulse on its own as well
    figure live_1kv_50ns_v [dict get $lives release_1000]
}

# The 1 kV pulse alone, for its mismatch, read at the same point as in release
proc live_hbm {} {
    figure live_1kv_50ns_v [value_at [column vrail] [expr {1e-6 + 50e-9}]]
}

# Settle against the leakage of a slow reference ramp. A clamp that stays on
# reads its full current this way, where two samples of one run would cancel.
proc quiet {bench top {gate ""}} {
    set reference [reference_leakage ${bench}_ref]
    use $bench
    set current [column iclamp]
    figure ipeak_ma [expr {[maximum $current [run_start] [run_end]] * 1e3}]
    figure settle_na [expr {([value_at $current [expr {$top + 2e-6}]] - $reference) * 1e9}]
    if {$gate ne ""} {figure gate_peak_v [maximum [column vgate] [run_start] [run_end]]}
}

proc edges {} {
    set reference [reference_leakage edges_ref]

    # Measure each edge from its top
    foreach {tag top} {edges_1ns 1e-9 edges_2ns 2e-9 edges_3ns 3e-9 edges_5ns 5e-9 edges_over1ns 1e-9} {
        use $tag
        set current [column iclamp]
        dict set peaks $tag [expr {[maximum $current [run_start] [run_end]] * 1e3}]
        dict set settles $tag [expr {([value_at $current [expr {$top + 2e-6}]] - $reference) * 1e9}]
        set core [lindex [column vcore] end]
        if {$core <= 0} {fail "vcore ends at $core V in [file tail $::path], so flag_ratio has no scale"}
        dict set ratios $tag [expr {[maximum [column vflag] [run_start] [run_end]] / $core}]
    }

    largest ipeak_ma $peaks
    largest settle_na $settles magnitude
    largest flag_ratio $ratios
}

proc step {} {
    set start 2e-6
    figure vstep_v [value_at [column vset] $start]
    set fire [crossing [column iclamp] 10e-3 rise first $start [run_end]]
    if {$fire eq ""} {
        puts stderr "note: iclamp never rose through 10 mA after the step, so fire_ns runs to the end of the data"
        set fire [run_end]
    }
    figure fire_ns [expr {($fire - $start) * 1e9}]
}

proc leak {} {
    figure irail_ua [expr {[mean [column irail] [expr {[run_end] - 10e-6}] [run_end]] * 1e6}]
}

proc function {} {
    set start 2e-6
    set rail [column vrail]
    set current [column iclamp]
    set flag [column vflag]
    set core [value_at [column vcore] $start]
    set live [expr {$start + 50e-9}]
    set after [expr {$start + 120e-9 + 1e-6}]

    # Count the failed steps
    set steps [list \
        [list 1 "peak iclamp up to the pulse" [maximum $current 0 $start] >= 5e-3 A] \
        [list 2 "peak vflag from power-up to the pulse" [maximum $flag 0 $start] > [expr {0.1 * $core}] V] \
        [list 3 "iclamp 50 ns into the pulse" [value_at $current $live] < 0.33 A] \
        [list 4 "vflag 50 ns into the pulse" [value_at $flag $live] < [expr {0.9 * $core}] V] \
        [list 5 "iclamp 1 us after the pulse" [value_at $current $after] >= 100e-6 A] \
        [list 6 "vflag 1 us after the pulse" [value_at $flag $after] > [expr {0.1 * $core}] V] \
        [list 7 "vrail 50 ns into the pulse" [value_at $rail $live] > 5.0 V]]
    set words {>= {not below} > above < below}
    set fails 0
    foreach step $steps {
        lassign $step number what value operator limit unit
        if {[tcl::mathop::$operator $value $limit]} {
            incr fails
            puts stderr [format "step %d fails: %s is %.4g %s, %s %.4g %s" \
                $number $what $value $unit [dict get $words $operator] $limit $unit]
        }
    }
    figure fails $fails

    # Time the flag from the clamp current
    set on [crossing $current 10e-3 rise first $start [run_end]]
    set raised [crossing $flag [expr {0.5 * $core}] rise first $start [run_end]]
    if {$on eq ""} {
        puts stderr "note: iclamp never rose through 10 mA in the pulse, so flag_delay_ns is left out"
    } elseif {$raised eq ""} {
        puts stderr "note: vflag never rose through half of vddl, so flag_delay_ns only runs to the end of the data"
        figure flag_delay_ns [expr {([run_end] - $on) * 1e9}]
    } else {
        figure flag_delay_ns [expr {($raised - $on) * 1e9}]
    }
}

# Return number, level, target, start, end of hold and end of return of every
# phase in a table of level, return time and target. A phase rises from the
# last target in 1 us, holds 10 us, returns and dwells 4 us at its target.
proc schedule {phases} {
    set start 0.0
    set number 0
    set result {}
    foreach {level fall target} $phases {
        set held [expr {$start + 11e-6}]
        set returned [expr {$held + $fall}]
        lappend result [incr number] $level $target $start $held $returned
        set start [expr {$returned + 4e-6}]
    }
    return $result
}

# Count the phases that fire and report the largest clamp current 1 us after
# a return, one figure per target
proc supply_phases {phases names} {
    set current [column iclamp]
    set fired 0
    set samples [dict create]
    foreach {number level target start held returned} [schedule $phases] {
        set peak [maximum $current $start $held]
        if {$peak >= 10e-3} {
            incr fired
        } else {
            puts stderr [format "note: phase %d (%g V) of %s did not fire, iclamp peaked at %.4g mA between %g us and %g us" \
                $number $level [file tail $::path] [expr {$peak * 1e3}] [expr {$start * 1e6}] [expr {$held * 1e6}]]
        }
        set sample [expr {[value_at $current [expr {$returned + 1e-6}]] * 1e6}]
        dict lappend samples [dict get $names $target] $sample

        # Report a phase named by its number on its own too
        if {[dict exists $names phase$number]} {
            dict lappend samples [dict get $names phase$number] $sample
        }
    }
    list $fired [dict map {name values} $samples {tcl::mathfunc::max {*}$values}]
}

proc dc_release {} {
    use dc_release
    lassign [supply_phases {
        4.4 0.1e-6 3.6
        4.7 0.1e-6 3.6
        5.0 0.1e-6 3.6
        5.5 0.1e-6 3.6
        4.4 10e-6  3.6
        4.7 10e-6  3.6
        5.0 10e-6  3.6
        5.5 10e-6  3.6
        5.5 0.1e-6 3.3
        5.5 0.1e-6 3.0
    } {3.6 iclamp_36_ua 3.3 iclamp_33_ua 3.0 iclamp_30_ua phase4 iclamp_55_36_ua}] fired samples
    figure fired $fired
    foreach {name value} $samples {
        figure $name $value
    }

    # Repeat the short returns through 50 ohm
    use dc_release_50ohm
    set samples [lindex [supply_phases {
        4.4 0.1e-6 3.6
        4.7 0.1e-6 3.6
        5.0 0.1e-6 3.6
        5.5 0.1e-6 3.6
    } {3.6 iclamp_50ohm_ua}] 1]
    figure iclamp_50ohm_ua [dict get $samples iclamp_50ohm_ua]
}

# Data files, needed columns and figure command of each bench. Files are named
# by tag and read from SIGNOFF_DIR as tag.dat unless given in this order.

proc bench {name files command} {
    dict set ::benches $name [list $files $command]
}

bench trigger      {trigger {vrail iclamp}} trigger
bench trigger_temp {trigger_temp_cold {vrail iclamp} trigger_temp_hot {vrail iclamp}} trigger_temp
bench hold         {hold {vrail iclamp} hold_supply {vrail iclamp}} hold
bench hbm          {hbm {vrail vgate iclamp}} hbm
bench hbm_negative {hbm_negative {vrail vdet vgate}} hbm_negative
bench release {
    release_250           {vrail iclamp}
    release_400           {vrail iclamp}
    release_600           {vrail iclamp}
    release_800           {vrail iclamp}
    release_1000          {vrail iclamp}
    release_1000_core_off {vrail iclamp}
} release
bench ramp_fast    {ramp_fast {vrail vgate iclamp} ramp_fast_ref {vrail iclamp}} {quiet ramp_fast 10e-9}
bench ramp_slow    {ramp_slow {vrail vgate iclamp} ramp_slow_ref {vrail iclamp}} {quiet ramp_slow 100e-6}
bench overshoot    {overshoot {vrail vgate iclamp} overshoot_ref {vrail iclamp}} {quiet overshoot 10e-9 gate}
bench edges {
    edges_ref     {vrail iclamp vflag vcore}
    edges_1ns     {vrail iclamp vflag vcore}
    edges_2ns     {vrail iclamp vflag vcore}
    edges_3ns     {vrail iclamp vflag vcore}
    edges_5ns     {vrail iclamp vflag vcore}
    edges_over1ns {vrail iclamp vflag vcore}
} edges
bench live_hbm     {live_hbm {vrail iclamp}} live_hbm
bench step         {step {vrail iclamp vset}} step
bench leak         {leak {irail}} leak
bench function     {function {vrail iclamp vflag vcore}} function
bench dc_release   {dc_release {vrail iclamp} dc_release_50ohm {vrail iclamp}} dc_release

# Check the arguments
set bench [lindex $argv 0]
if {[llength $argv] < 1 || ![dict exists $benches $bench]} {
    fail "usage: tclsh scripts/figures.tcl BENCH \[DATA_FILE ...\] with BENCH one of [dict keys $benches]"
}
lassign [dict get $benches $bench] files command
set tags [dict keys $files]
set paths [lrange $argv 1 end]
if {$paths eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {fail "SIGNOFF_DIR is not set and no data file was given"}
    set paths [lmap tag $tags {file join $env(SIGNOFF_DIR) $tag.dat}]
} elseif {[llength $paths] != [llength $tags]} {
    fail "usage: tclsh scripts/figures.tcl $bench \[[join [lmap tag $tags {string cat $tag .dat}]]\],\
        [llength $tags] files in this order, not [llength $paths]"
}

# Load every file before the first figure
set data [dict create]
foreach tag $tags path $paths {
    dict set data $tag [load $path [dict get $files $tag]]
}
use [lindex $tags 0]

set figures {}
{*}$command
foreach {name value} $figures {
    puts "$name = [format %.6g $value]"
}
