# Bench figures from wrdata output

proc fail {message} {
    puts stderr "figures.tcl: $message"
    exit 1
}

proc figure {name value} {
    lappend ::figures $name $value
}

# Data file

proc load {path needed} {
    if {![file isfile $path]} {fail "no data file $path"}
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header eq ""} {fail "$path is empty"}
    if {[lindex $header 0] ne "time"} {fail "$path starts with column [lindex $header 0], not time"}
    foreach name $needed {
        if {$name ni $header} {fail "$path has no column $name"}
    }
    if {[llength $lines] < 3} {fail "$path holds fewer than two samples"}

    # Parse every row
    set columns [dict create]
    set number 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            fail "$path line $number has [llength $fields] fields, not [llength $header]"
        }
        set values {}
        foreach field $fields {
            # Tcl reads 010 as octal and accepts nan, so the format is checked before the conversion.
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $field]} {
                fail "$path line $number: $field is not a number"
            }
            lappend values [scan $field %g]
        }
        set time [lindex $values 0]
        if {$time <= $previous} {fail "$path line $number: time $time does not increase"}
        set previous $time
        foreach name $header value $values {
            dict lappend columns $name $value
        }
    }
    set ::times [dict get $columns time]
    set ::columns $columns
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
        fail [format "the data span %g s to %g s and do not reach %g s" [run_start] [run_end] $time]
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

# Benches

proc trigger {} {
    set rail [column vrail]
    set time [crossing [column iclamp] 10e-3 rise first [run_start] [run_end]]
    if {$time eq ""} {
        puts stderr "note: iclamp never reached 10 mA, so vtrig_v is the highest rail voltage of the run"
        figure vtrig_v [maximum $rail [run_start] [run_end]]
    } else {
        figure vtrig_v [value_at $rail $time]
    }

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

proc hold {} {
    set rail [column vrail]
    set current [column iclamp]
    if {[maximum $current [run_start] [run_end]] < 10e-3} {fail "iclamp never reached 10 mA, so the pair never fired"}

    # Report the last sample while the pair still holds
    if {[lindex $current end] >= 10e-3} {
        figure vhold_v [lindex $rail end]
        return
    }

    set peak [peak_time $rail]
    set time [crossing $current 10e-3 fall last $peak [run_end]]
    if {$time eq ""} {fail "iclamp fell below 10 mA before the rail peak at $peak s"}
    figure vhold_v [value_at $rail $time]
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

proc release {} {
    set start 5e-6
    figure iclamp_1us_ua [expr {[value_at [column iclamp] [expr {$start + 120e-9 + 1e-6}]] * 1e6}]
    figure live_50ns_v [value_at [column vrail] [expr {$start + 50e-9}]]
    figure live_peak_v [maximum [column vrail] $start [expr {$start + 130e-9}]]
}

proc quiet {top {gate ""}} {
    set current [column iclamp]
    figure ipeak_ma [expr {[maximum $current [run_start] [run_end]] * 1e3}]
    set early [value_at $current [expr {$top + 2e-6}]]
    set late [value_at $current [expr {$top + 20e-6}]]
    figure settle_na [expr {($early - $late) * 1e9}]
    if {$gate ne ""} {figure gate_peak_v [maximum [column vgate] [run_start] [run_end]]}
}

proc leak {} {
    figure irail_ua [expr {[mean [column irail] [expr {[run_end] - 10e-6}] [run_end]] * 1e6}]
}

proc function {} {
    set start 2e-6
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
        [list 6 "vflag 1 us after the pulse" [value_at $flag $after] > [expr {0.1 * $core}] V]]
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

proc dc_release {} {
    set current [column iclamp]
    set phases {
        1 0     10.1e-6 iclamp_36_ua
        2 20e-6 30.1e-6 iclamp_33_ua
        3 40e-6 50.1e-6 iclamp_30_ua
    }

    # Sample iclamp 1 us after each return
    set samples {}
    foreach {phase from to name} $phases {
        lappend samples $name [expr {[value_at $current [expr {$to + 1e-6}]] * 1e6}]
    }

    # Count the phases that reach 10 mA
    set fired 0
    foreach {phase from to name} $phases {
        set peak [maximum $current $from $to]
        if {$peak >= 10e-3} {
            incr fired
        } else {
            puts stderr [format "note: phase %d did not fire, iclamp peaked at %.4g mA between %g us and %g us" \
                $phase [expr {$peak * 1e3}] [expr {$from * 1e6}] [expr {$to * 1e6}]]
        }
    }

    figure fired $fired
    foreach {name value} $samples {
        figure $name $value
    }
}

# Needed columns and figure command of each bench

set benches {
    trigger    {{vrail iclamp}            trigger}
    hold       {{vrail iclamp}            hold}
    hbm        {{vrail vgate iclamp}      hbm}
    release    {{vrail iclamp}            release}
    ramp_fast  {{vrail vgate iclamp}      {quiet 10e-9}}
    ramp_slow  {{vrail vgate iclamp}      {quiet 100e-6}}
    overshoot  {{vrail vgate iclamp}      {quiet 10e-9 gate}}
    leak       {{irail}                   leak}
    function   {{vrail iclamp vflag vcore} function}
    dc_release {{vrail iclamp}            dc_release}
}

lassign $argv bench path
if {[llength $argv] ni {1 2} || ![dict exists $benches $bench]} {
    fail "usage: tclsh scripts/figures.tcl BENCH \[DATA_FILE\] with BENCH one of [dict keys $benches]"
}
if {$path eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {fail "SIGNOFF_DIR is not set and no data file was given"}
    set path [file join $env(SIGNOFF_DIR) $bench.dat]
}

lassign [dict get $benches $bench] needed command
load $path $needed
set figures {}
{*}$command
foreach {name value} $figures {
    puts "$name = [format %.6g $value]"
}
