#!/usr/bin/env tclsh
# results table

package require csv

set usage "usage: tclsh scripts/results.tcl VALUES_CSV LIMITS_TOML... \[--readme README.md --run TEXT --netlists TEXT\]"
set corners {tt ss_cold ss_hot ff_cold ff_hot}

# parse arguments
set csvFile ""
set tomlFiles {}
set readme ""
set runText ""
set netlistText ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    switch -- $arg {
        --readme { set readme [lindex $argv [incr i]] }
        --run { set runText [lindex $argv [incr i]] }
        --netlists { set netlistText [lindex $argv [incr i]] }
        default {
            if {$csvFile eq ""} { set csvFile $arg } else { lappend tomlFiles $arg }
        }
    }
}
if {$csvFile eq "" || ![llength $tomlFiles]} { puts stderr $usage; exit 2 }

# read row order, limits and descriptions from the configuration
set rows {}
foreach toml $tomlFiles {
    set handle [open $toml]
    set row ""
    set inSpec 0
    foreach line [split [read $handle] "\n"] {
        if {[string match {\[*} [string trim $line]]} {
            set inSpec [expr {[string trim $line] eq {[[spec]]}}]
            set row ""
            continue
        }
        if {$inSpec && [regexp {^(name|min|max|about|unit|stretch)\s*=\s*(.*)$} $line -> key value]} {
            set value [string trim [string trim $value] {"}]
            if {$key eq "name"} {
                set row $value
                lappend rows $row
                set spec($row,min) ""
                set spec($row,max) ""
                set spec($row,stretch) ""
                set spec($row,unit) ""
            } elseif {$row ne ""} {
                set spec($row,$key) $value
            }
        }
    }
    close $handle
}

# collect values by row and corner
set handle [open $csvFile]
gets $handle header
if {$header ne "row,where,value,unit,netlist"} {
    puts stderr "results: unexpected header in $csvFile: $header"
    exit 1
}
while {[gets $handle line] >= 0} {
    if {[string trim $line] eq ""} continue
    lassign [csv::split $line] row where figure unit netlist
    if {![string is double -strict $figure]} {
        puts stderr "results: not a number in $csvFile: $line"
        exit 1
    }
    set corner [lindex [split $where ","] 0]
    lappend values($row,$corner) $figure
    set source($netlist) 1
}
close $handle

proc show {number} {
    if {abs($number) >= 0.01 || $number == 0} { return [format %.3g $number] }
    return [format %.2e $number]
}

# format the table
set lines {}
lappend lines "| row | limit | [join $corners { | }] |"
lappend lines "|---|---|[string repeat ---| [llength $corners]]"
foreach row $rows {
    set limit {}
    if {$spec($row,min) ne ""} { lappend limit "min $spec($row,min)" }
    if {$spec($row,max) ne ""} { lappend limit "max $spec($row,max)" }
    set limit "[join $limit {, }] $spec($row,unit)"
    if {$spec($row,stretch) eq "true"} { append limit " (stretch)" }
    set cells {}
    foreach corner $corners {
        if {![info exists values($row,$corner)]} { lappend cells "" ; continue }
        set sorted [lsort -real $values($row,$corner)]
        if {[llength $sorted] > 1} {
            lappend cells "[show [lindex $sorted 0]] to [show [lindex $sorted end]]"
        } else {
            lappend cells [show [lindex $sorted 0]]
        }
    }
    lappend lines "| $row | [string trim $limit] | [join $cells { | }] |"
}
set table [join $lines "\n"]

# print or update the README section
if {$readme eq ""} { puts $table; exit 0 }
set begin "<!-- results begin: written by scripts/results.tcl -->"
set end "<!-- results end -->"
set handle [open $readme]
set text [read $handle]
close $handle
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    puts stderr "results: $readme has no results markers"
    exit 1
}
# name the netlists in the caller's words where signoff's label covers only its least drawn cell
# signoff marks a row "schematic" when any cell of its run is, and the benches' load inverter always is
if {$netlistText eq ""} {
    set netlistText "the [join [lsort [array names source]] { and }] netlists"
}
set note "Figures from $runText, on $netlistText."
set body "$begin\n$note\n\n$table\n"
set text "[string range $text 0 [expr {$first - 1}]]$body[string range $text $last end]"
set handle [open $readme w]
puts -nonewline $handle $text
close $handle
puts "results: updated $readme"
