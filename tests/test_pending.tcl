# Pending list tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts pending.tcl]
set cases [file join $root tests cases]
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

proc case {name} {
    set stream [open [file join $::cases $name]]
    set text [read $stream]
    close $stream
    return $text
}

# Judge a case and compare its problems and listed rows with the expected ones
proc expect {name file status problems listed {stretch {hbm_peak}}} {
    set verdict [judge_rows [case $file] $status bilevel_clamp $::keys $stretch]
    set found {}
    foreach note [dict get $verdict notes] {
        if {[regexp {^row (\S+) missed, listed} $note -> row]} {lappend found $row}
    }
    if {[dict get $verdict problems] ne $problems} {
        return [report $name "problems '[dict get $verdict problems]', expected '$problems'"]
    }
    if {$found ne $listed} {
        return [report $name "listed rows '$found', expected '$listed'"]
    }
    report $name ""
}

# read the keys
set keys [pending_keys [file join $cases pending_list.txt]]
report "five keys read" [expr {[llength $keys] == 5 ? "" : "read $keys"}]
report "a missing list fails" [expr {[catch {pending_keys [file join $cases no_such_list.txt]}] ? "" : "it read"}]

# match keys exactly, by check and with a wildcard, and never by the start of a name
foreach {key wanted} {
    bilevel_clamp:spec:level_speed bilevel_clamp:spec:level_speed
    bilevel_clamp:spec:live_pulse_clamp bilevel_clamp:spec:live_*
    bilevel_clamp_top:spec:hbm_clamp bilevel_clamp_top:spec
    bilevel_clamp:spec:level ""
    bilevel_clamp:spec:trigger ""
    bilevel_clamp:spec:hbm_peak ""
    detector:spec:live_pulse_clamp ""
} {
    set got [pending_key $keys $key]
    report "key $key" [expr {$got eq $wanted ? "" : "matched '$got', expected '$wanted'"}]
}

# judge the rows that signoff sim printed
expect "a listed miss passes" sim_listed.log 1 {} {live_pulse_clamp}
expect "an unlisted miss fails beside a listed one" sim_unlisted.log 1 {{row trigger missed}} {level_speed}
expect "a row that was not measured fails though it is listed" sim_not_measured.log 1 {{1 of 30 runs failed} {row hold_mismatch not measured}} {}
expect "a missed stretch row passes" sim_stretch.log 0 {} {}
expect "a missed row fails once it is no stretch row" sim_stretch.log 1 {{row hbm_peak missed}} {} {}
expect "met rows pass" sim_met.log 0 {} {}

# a failed exit with nothing to account for it means that the bench did not run
expect "a failed exit with met rows fails" sim_met.log 1 {{exit 1 with no missed row}} {}
expect "a failed exit with no output fails" empty.dat 2 {{exit 2 with no row printed}} {}
expect "a failed exit with garbled output fails" garbled.dat 1 {{exit 1 with no row printed}} {}

puts "test_pending: $passed passed, $failed failed"
exit [expr {$failed > 0}]
