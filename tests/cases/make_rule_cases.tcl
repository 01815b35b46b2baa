# Rule check cases

# write into the folder given, by default build/rule_cases
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set here [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build rule_cases]}]
file mkdir $here

# GDSII records

proc record {type kind {payload ""}} {
    binary format Scc [expr {4 + [string length $payload]}] $type $kind
}

proc text {type value} {
    if {[string length $value] % 2} {append value \0}
    return "[record $type 6 $value]$value"
}

proc int2 {type args} {
    set payload [binary format S* $args]
    return "[record $type 2 $payload]$payload"
}

proc int4 {type args} {
    set payload [binary format I* $args]
    return "[record $type 3 $payload]$payload"
}

# Encode an eight-byte GDSII real (excess-64, base 16)
proc real8 {value} {
    if {$value == 0} {return [binary format x8]}
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs(double($value))}]
    set exponent 0
    while {$value >= 1.0} {set value [expr {$value / 16.0}]; incr exponent}
    while {$value < 1.0 / 16.0} {set value [expr {$value * 16.0}]; incr exponent -1}
    set mantissa [expr {entier($value * 2.0**56 + 0.5)}]
    set bytes [list [expr {$sign | ($exponent + 64)}]]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        lappend bytes [expr {($mantissa >> $shift) & 0xff}]
    }
    binary format c8 $bytes
}

proc reals {type args} {
    set payload ""
    foreach value $args {append payload [real8 $value]}
    return "[record $type 5 $payload]$payload"
}

# Elements, coordinates in um on a 1 nm grid

proc nm {um} {expr {round($um * 1000)}}

proc box {layer datatype x1 y1 x2 y2} {
    set points [list [nm $x1] [nm $y1] [nm $x2] [nm $y1] [nm $x2] [nm $y2] [nm $x1] [nm $y2] [nm $x1] [nm $y1]]
    return "[record 8 0][int2 13 $layer][int2 14 $datatype][int4 16 {*}$points][record 17 0]"
}

proc sref {name x y {reflect 0} {angle 0}} {
    set element "[record 10 0][text 18 $name]"
    if {$reflect || $angle} {
        set flags [binary format S [expr {$reflect ? 0x8000 : 0}]]
        append element "[record 26 1 $flags]$flags"
        if {$angle} {append element [reals 28 $angle]}
    }
    append element "[int4 16 [nm $x] [nm $y]][record 17 0]"
}

proc aref {name columns rows x y column_pitch row_pitch} {
    set points [list [nm $x] [nm $y] \
        [nm [expr {$x + $columns * $column_pitch}]] [nm $y] \
        [nm $x] [nm [expr {$y + $rows * $row_pitch}]]]
    return "[record 11 0][text 18 $name][int2 19 $columns $rows][int4 16 {*}$points][record 17 0]"
}

proc structure {name elements} {
    set date [list 2024 1 1 0 0 0 2024 1 1 0 0 0]
    return "[int2 5 {*}$date][text 6 $name][join $elements {}][record 7 0]"
}

proc library {structures} {
    set date [list 2024 1 1 0 0 0 2024 1 1 0 0 0]
    return "[int2 0 600][int2 1 {*}$date][text 2 cases][reals 3 0.001 1e-9][join $structures {}][record 4 0]"
}

proc write {name data} {
    set channel [open [file join $::here $name] wb]
    puts -nonewline $channel $data
    close $channel
    puts "make_rule_cases: wrote $name"
}

# N+ strip 1 um tall whose far end lies a given distance from a 1 um tie
proc latchup {distance {x 0} {y 0}} {
    set tie_right [expr {$x + 1}]
    list [box 1 0 $x $y $tie_right [expr {$y + 1}]] \
        [box 14 0 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$tie_right + 0.3}] [expr {$y + 1.3}]] \
        [box 1 0 [expr {$tie_right + 5}] $y [expr {$tie_right + $distance}] [expr {$y + 1}]]
}

# write LU.b on each side of the bound
foreach distance {19 21} {
    write rule_lub_$distance.gds [library [list [structure top [latchup $distance]]]]
}

# write two LU.b violations in both orders
set worse [latchup 21.5 0 0]
set milder [latchup 20.5 0 40]
write rule_lub_two_ab.gds [library [list [structure top [concat $worse $milder]]]]
write rule_lub_two_ba.gds [library [list [structure top [concat $milder $worse]]]]

# write LU.b with its N+ strip in a cell placed mirrored and turned by 90 degrees
set strip [box 1 0 10 2 20 3]
set tie [list [box 1 0 2 0 3 1] [box 14 0 1.7 -0.3 3.3 1.3]]
write rule_lub_placed.gds [library [list \
    [structure strip [list $strip]] \
    [structure top [concat $tie [list [sref strip 0 0 1 90]]]]]]

# A wide line and a narrow neighbour with a run 5 um past the rule's
proc spacing {layer space width run} {
    set wide [expr {$width + 0.5}]
    set length [expr {$run + 5}]
    list [box $layer 0 0 0 $wide $length] \
        [box $layer 0 [expr {$wide + $space}] 0 [expr {$wide + $space + 0.3}] $length]
}

# write every spacing rule 10 nm under and over its limit
set rules {
    m1e 8 0.22 0.3 1.0
    m1f 8 0.6 10.0 10.0
    m2e 10 0.24 0.39 1.0
    m2f 10 0.6 10.0 10.0
    m3e 30 0.24 0.39 1.0
    m3f 30 0.6 10.0 10.0
    m4e 50 0.24 0.39 1.0
    m4f 50 0.6 10.0 10.0
    m5e 67 0.24 0.39 1.0
    m5f 67 0.6 10.0 10.0
    tm2br 134 5.0 5.0 50.0
}
foreach {name layer space width run} $rules {
    set under [expr {$space - 0.01}]
    set over [expr {$space + 0.01}]
    write rule_${name}_under.gds [library [list [structure top [spacing $layer $under $width $run]]]]
    write rule_${name}_over.gds [library [list [structure top [spacing $layer $over $width $run]]]]
}

# write a close neighbour whose run is too short, and two lines too narrow to be wide
write rule_m2_short_run.gds [library [list [structure top [list \
    [box 10 0 0 0 1 5] [box 10 0 1.2 2 1.5 2.9]]]]]
write rule_m2_narrow.gds [library [list [structure top [list \
    [box 10 0 0 0 0.39 5] [box 10 0 0.61 0 1.0 5]]]]]

# write two Metal2 violations in both orders
set worse [spacing 10 0.20 0.39 1.0]
set milder [list [box 10 0 0 20 0.89 26] [box 10 0 1.11 20 1.41 26]]
write rule_m2_two_ab.gds [library [list [structure top [concat $worse $milder]]]]
write rule_m2_two_ba.gds [library [list [structure top [concat $milder $worse]]]]

# write a Metal3 array of wide bars 0.2 um apart, placed as three columns and two rows
write rule_m3_array.gds [library [list \
    [structure bar [list [box 30 0 0 0 1 5]]] \
    [structure top [list [aref bar 3 2 0 0 1.2 20]]]]]

# write an empty file and one cut off inside a record
write rule_empty.gds ""
set whole [library [list [structure top [latchup 19]]]]
write rule_garbled.gds [string range $whole 0 [expr {[string length $whole] / 2 + 1}]]
