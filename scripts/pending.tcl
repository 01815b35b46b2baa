# Pending list and missed rows

# Read the keys of a pending list, the first word of each row
proc pending_keys {path} {
    if {[catch {open $path} stream]} {
        error "cannot read $path"
    }
    set keys {}
    foreach line [split [read $stream] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend keys [lindex [regexp -inline {^\S+} $line] 0]
    }
    close $stream
    return $keys
}

# Return the listed key that covers NAME:CHECK:ITEM, or an empty string
# A listed NAME:CHECK covers every item of that check, and * in a listed key matches any text.
proc pending_key {keys key} {
    lassign [split $key :] name check item
    foreach listed $keys {
        set pattern [string map {\\ \\\\ \[ \\\[ \] \\\] ? \\?} $listed]
        if {[string match $pattern $key] || [string match $pattern $name:$check]} {
            return $listed
        }
    }
    return ""
}

# Judge what signoff sim printed for one bench
# Returns a dict: notes, the lines to print, and problems, each a reason to fail the bench.
proc judge_rows {output status config keys stretch} {
    set notes {}
    set problems {}
    set listed 0
    set rows 0
    foreach line [split $output \n] {
        if {[regexp {^\S.*: (\d+) of (\d+) runs failed} $line -> broken runs]} {
            lappend problems "$broken of $runs runs failed"
        }
        if {![regexp {^row ([\w.+-]+), (met|missed|measured|not measured)( on the schematic)?: (.*)$} $line -> row word where text]} {
            continue
        }
        incr rows
        switch -- $word {
            met - measured {}
            {not measured} {
                lappend problems "row $row not measured"
            }
            missed {
                set key $config:spec:$row
                set found [pending_key $keys $key]
                if {$row in $stretch} {
                    lappend notes "row $row missed, a stretch row, which gates nothing"
                } elseif {$found ne ""} {
                    lappend notes "row $row missed, listed in signoff/pending as $found"
                    incr listed
                } else {
                    lappend notes "row $row missed, not listed in signoff/pending (no key $key)"
                    lappend problems "row $row missed"
                }
            }
        }
    }

    # A failed exit with nothing that accounts for it means the bench did not run
    if {$status != 0 && [llength $problems] == 0 && $listed == 0} {
        lappend problems [expr {$rows ? "exit $status with no missed row" : "exit $status with no row printed"}]
    }
    set unique {}
    foreach problem $problems {
        if {$problem ni $unique} {lappend unique $problem}
    }
    dict create notes $notes problems $unique
}
