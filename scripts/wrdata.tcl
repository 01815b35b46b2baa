# ngspice wrdata tables

# Read a table whose first column is the time or the sweep, check every field, and
# return its columns as a dict, with the first column also under x
# first names the column that must come first, or is empty for any.
proc read_wrdata {path needed {first ""}} {
    if {![file isfile $path]} {error "no data file $path"}
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header eq ""} {error "$path is empty"}
    if {$first ne "" && [lindex $header 0] ne $first} {
        error "$path starts with column [lindex $header 0], not $first"
    }
    foreach name $needed {
        if {$name ni $header} {error "$path has no column $name"}
    }
    if {[llength $lines] < 3} {error "$path holds fewer than two samples"}

    # Parse every row
    set columns [dict create]
    set number 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path line $number has [llength $fields] fields, not [llength $header]"
        }
        foreach name $header field $fields {
            # Check the form first, because Tcl reads nan and octal 010 as numbers
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $field]} {
                error "$path line $number: $field is not a number"
            }
            dict lappend columns $name [scan $field %g]
        }
        set value [lindex [dict get $columns [lindex $header 0]] end]
        if {$value <= $previous} {error "$path line $number: [lindex $header 0] $value does not increase"}
        set previous $value
    }
    dict set columns x [dict get $columns [lindex $header 0]]
    return $columns
}
