# Bench runs at one process point

source [file join [file dirname [file normalize [info script]]] pending.tcl]

proc fail {message} {
    puts stderr "sim: $message"
    exit 2
}

proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Read the entries of a TOML file and of every file it includes
proc read_config {path} {
    if {[catch {open $path} stream]} {
        fail "cannot read $path"
    }
    set text [read $stream]
    close $stream

    set entries {}
    set entry [dict create table ""]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]} $line -> table] || [regexp {^\[\s*([\w.-]+)\s*\]} $line -> table]} {
            lappend entries $entry
            set entry [dict create table $table]
            continue
        }
        if {![regexp {^([\w.-]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {[regexp {^"([^"]*)"} $value -> word]} {
            set value $word
        } elseif {[string index $value 0] eq "\["} {
            set value [lmap {all word} [regexp -all -inline {"([^"]*)"} $value] {set word}]
        } else {
            regexp {^([^\s#]*)} $value -> value
        }
        dict set entry $key $value
    }
    lappend entries $entry

    set all {}
    foreach entry $entries {
        lappend all $entry
        if {[dict get $entry table] eq "" && [dict exists $entry include]} {
            foreach included [dict get $entry include] {
                lappend all {*}[read_config $included]
            }
        }
    }
    return $all
}

proc entries_of {entries table} {
    lmap entry $entries {
        if {[dict get $entry table] ne $table} continue
        set entry
    }
}

# Tell whether a deck's circuit refers to {vdd} outside its control block
proc uses_vdd {deck} {
    if {[catch {open $deck} stream]} {
        return 1
    }
    set text [read $stream]
    close $stream
    regsub -all -nocase -lineanchor {^\.control\M.*?^\.endc\M} $text "" circuit
    regsub -all -nocase {\m[vi]\([^)]*\)} $circuit "" circuit
    regexp -nocase {[\{'][^\}'\n]*\mvdd\M} $circuit
}

# Parse the arguments
set config signoff/bilevel_clamp.toml
set process tt
set temp 27
set vdd 3.3
set only ""
set extra {}
foreach {option value} $argv {
    switch -- $option {
        --config {set config $value}
        --corner {set process $value}
        --temp {set temp $value}
        --vdd {set vdd $value}
        --bench {set only $value}
        --samples {lappend extra --samples $value}
        --define {lappend extra -D $value}
        --schematic {if {$value} {lappend extra --schematic}}
        default {fail "unknown option $option (use --corner, --temp, --vdd, --bench, --config, --samples, --schematic, --define)"}
    }
}
if {[llength $argv] % 2} {
    fail "option [lindex $argv end] needs a value"
}

# Check the requested point
if {$process ni {tt ss ff}} {
    fail "unknown CORNER '$process': use tt, ss or ff"
}
if {![is_number $temp]} {
    fail "TEMP '$temp' is not a number"
}
if {![is_number $vdd]} {
    fail "VDD '$vdd' is not a number"
}
if {$temp < -40 || $temp > 125} {
    fail "TEMP $temp is outside -40..125 C"
}
if {$vdd < 3.0 || $vdd > 3.6} {
    fail "VDD $vdd is outside the supply range 3.0..3.6 V"
}

cd [file dirname [file dirname [file normalize [info script]]]]
set entries [read_config $config]

# Pick the configured corner
if {$process eq "tt"} {
    set corner tt
} elseif {$temp <= 27} {
    set corner ${process}_cold
} else {
    set corner ${process}_hot
}
set found ""
foreach entry [entries_of $entries corner] {
    if {[dict exists $entry name] && [dict get $entry name] eq $corner} {
        set found $entry
    }
}
if {$found eq "" || ![dict exists $found temp] || ![dict exists $found vdd]} {
    fail "corner $corner is not configured in $config"
}
set own_temp [dict get $found temp]
set own_vdd [dict get $found vdd]

# List the benches
set benches {}
foreach entry [entries_of $entries bench] {
    if {[dict exists $entry name]} {
        dict set benches [dict get $entry name] [expr {[dict exists $entry deck] ? [dict get $entry deck] : ""}]
    }
}
if {$only ne ""} {
    if {![dict exists $benches $only]} {
        fail "there is no bench '$only' in $config; there are: [join [dict keys $benches] {, }]"
    }
    set benches [dict create $only [dict get $benches $only]]
}
if {[dict size $benches] == 0} {
    fail "$config lists no bench"
}

# Read the pending list and the stretch rows
set name [file rootname [file tail $config]]
foreach entry [entries_of $entries ""] {
    if {[dict exists $entry name]} {
        set name [dict get $entry name]
    }
}
set stretch {}
foreach entry [entries_of $entries spec] {
    if {[dict exists $entry name] && [dict exists $entry stretch] && [dict get $entry stretch] eq "true"} {
        lappend stretch [dict get $entry name]
    }
}
set pending signoff/pending
if {[catch {pending_keys $pending} keys]} {
    puts "sim: note: $keys, so every missed row fails its bench"
    set keys {}
}

# Run each bench
set failed {}
set listed {}
set count 0
dict for {bench deck} $benches {
    incr count
    set point {}
    set note ""
    if {$temp != $own_temp} {
        lappend point --at temp=$temp
    }
    if {$vdd != $own_vdd} {
        # Leave VDD out for a bench that drives its own rail, because signoff refuses an unused override.
        if {$deck ne "" && ![uses_vdd $deck]} {
            set note "sim: note: bench $bench drives its own rail, so VDD=$vdd is not applied"
        } else {
            lappend point --at vdd=$vdd
        }
    }

    set shown $corner
    if {[llength $point]} {
        append shown " ([join [lmap {flag setting} $point {set setting}] {, }])"
    }
    puts "sim: bench $bench ($count of [dict size $benches]) at corner $shown"
    if {$note ne ""} {
        puts $note
    }
    flush stdout

    # Print what signoff prints as it comes, and keep it
    if {[catch {open |[list signoff sim $config $bench --corner $corner {*}$point {*}$extra 2>@1] r} pipe]} {
        puts "sim: bench $bench could not run: $pipe"
        lappend failed "$bench (could not run)"
        continue
    }
    set output ""
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        append output $line \n
    }
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            puts "sim: bench $bench could not run: $message"
            lappend failed "$bench (could not run)"
            continue
        }
    }

    # Tell each missed row from a listed one
    set verdict [judge_rows $output $status $name $keys $stretch]
    foreach note [dict get $verdict notes] {
        puts "sim: $note"
        if {[string match "* listed in signoff/pending as *" $note]} {
            lappend listed "$bench [lindex $note 1]"
        }
    }
    set problems [dict get $verdict problems]
    if {[llength $problems]} {
        puts "sim: bench $bench failed: [join $problems {, }]"
        lappend failed "$bench ([join $problems {, }])"
    } elseif {$status != 0} {
        puts "sim: bench $bench missed only rows listed in signoff/pending"
    }
}

# Report the outcome
if {[llength $listed]} {
    puts "sim: [llength $listed] rows missed at $corner are listed in signoff/pending: [join $listed {, }]"
}
if {[llength $failed]} {
    puts "sim: [llength $failed] of $count benches failed at $corner: [join $failed {; }]"
    exit 1
}
puts "sim: $count of $count benches ran at $corner with no miss outside signoff/pending"
