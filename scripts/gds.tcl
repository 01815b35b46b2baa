# GDSII reader

namespace eval gds {
    variable names {
        0 HEADER 1 BGNLIB 2 LIBNAME 3 UNITS 4 ENDLIB 5 BGNSTR 6 STRNAME 7 ENDSTR
        8 BOUNDARY 9 PATH 10 SREF 11 AREF 12 TEXT 13 LAYER 14 DATATYPE 15 WIDTH
        16 XY 17 ENDEL 18 SNAME 19 COLROW 21 NODE 22 TEXTTYPE 23 PRESENTATION
        25 STRING 26 STRANS 27 MAG 28 ANGLE 33 PATHTYPE 45 BOX 46 BOXTYPE
        48 BGNEXTN 49 ENDEXTN
    }
}

# Decode an eight-byte GDSII real (excess-64, base 16)
proc gds::real8 {bytes} {
    binary scan $bytes cu8 octets
    set first [lindex $octets 0]
    set mantissa 0
    foreach octet [lrange $octets 1 end] {
        set mantissa [expr {$mantissa * 256 + $octet}]
    }
    set value [expr {double($mantissa) / 2.0**56 * 16.0**(($first & 0x7f) - 64)}]
    if {$first & 0x80} {set value [expr {-$value}]}
    return $value
}

# Read a file into a library dictionary, keeping shapes on the given layers
# (each "layer/datatype"). Errors name the byte where the file went wrong.
proc gds::read {path layers} {
    variable names
    variable flat
    array unset flat
    if {![file isfile $path]} {error "no such file"}
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {error "file is empty"}

    set cells [dict create]
    set units {}
    set cell ""
    set element {}
    set ended 0
    set position 0
    set first 1
    while {$position < $size} {
        if {$position + 4 > $size} {error "record header cut off at byte $position"}
        binary scan $data "@${position}Sucucu" length type kind
        if {$length == 0 && $ended} break
        if {$length < 4 || $length % 2 != 0 || $position + $length > $size} {
            error "bad record length $length at byte $position"
        }
        if {![dict exists $names $type]} {
            # Records this checker does not use are skipped by length.
            set name OTHER
        } else {
            set name [dict get $names $type]
        }
        if {$first && $name ne "HEADER"} {error "not a GDSII stream (first record is type $type)"}
        set first 0
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]

        # Decode the body by its data type
        switch -- $kind {
            1 - 2 {binary scan $body S* values}
            3 {binary scan $body I* values}
            5 {
                set values {}
                for {set offset 0} {$offset + 8 <= [string length $body]} {incr offset 8} {
                    lappend values [real8 [string range $body $offset [expr {$offset + 7}]]]
                }
            }
            6 {set values [string trimright $body \0]}
            default {set values {}}
        }

        switch -- $name {
            UNITS {
                if {[llength $values] != 2} {error "bad UNITS record at byte $position"}
                set units $values
            }
            BGNSTR {
                if {$cell ne ""} {error "structure inside a structure at byte $position"}
                set cell "\0pending"
            }
            STRNAME {
                if {$cell ne "\0pending"} {error "STRNAME outside a structure at byte $position"}
                set cell $values
                if {[dict exists $cells $cell]} {error "cell $cell defined twice"}
                dict set cells $cell [dict create shapes {} refs {}]
            }
            ENDSTR {
                if {$cell eq "" || $cell eq "\0pending"} {error "ENDSTR without a named structure at byte $position"}
                set cell ""
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                if {$cell eq "" || $cell eq "\0pending"} {error "$name outside a structure at byte $position"}
                if {[llength $element]} {error "$name inside another element at byte $position"}
                set element [dict create kind $name layer "" datatype 0 width 0 pathtype 0 \
                    begin 0 end 0 strans 0 mag 1.0 angle 0.0]
            }
            LAYER - DATATYPE - WIDTH - PATHTYPE - BGNEXTN - ENDEXTN - STRANS {
                if {![llength $element]} {error "$name outside an element at byte $position"}
                set key [dict get {LAYER layer DATATYPE datatype WIDTH width PATHTYPE pathtype
                    BGNEXTN begin ENDEXTN end STRANS strans} $name]
                dict set element $key [lindex $values 0]
            }
            MAG - ANGLE {
                if {![llength $element]} {error "$name outside an element at byte $position"}
                dict set element [string tolower $name] [lindex $values 0]
            }
            XY {
                if {![llength $element]} {error "XY outside an element at byte $position"}
                if {[llength $values] % 2 != 0} {error "odd XY count at byte $position"}
                dict set element xy $values
            }
            SNAME {
                if {![llength $element]} {error "SNAME outside an element at byte $position"}
                dict set element sname $values
            }
            COLROW {
                if {![llength $element]} {error "COLROW outside an element at byte $position"}
                dict set element colrow $values
            }
            ENDEL {
                if {![llength $element]} {error "ENDEL without an element at byte $position"}
                set cells [store $cells $cell $element $layers $position]
                set element {}
            }
            ENDLIB {
                if {$cell ne ""} {error "ENDLIB inside a structure"}
                set ended 1
            }
        }
        incr position $length
        if {$ended} break
    }
    if {!$ended} {error "no ENDLIB record (file cut off)"}
    if {[llength $units] != 2} {error "no UNITS record"}

    # Every referenced cell must exist
    dict for {name record} $cells {
        foreach ref [dict get $record refs] {
            if {![dict exists $cells [dict get $ref sname]]} {
                error "cell $name places undefined cell [dict get $ref sname]"
            }
        }
    }
    dict create dbu [expr {[lindex $units 1] * 1e6}] cells $cells
}

# Keep one finished element in its cell
proc gds::store {cells cell element layers position} {
    set kind [dict get $element kind]
    if {$kind in {SREF AREF}} {
        foreach key {sname xy} {
            if {![dict exists $element $key]} {error "$kind without [string toupper $key] before byte $position"}
        }
        set points [expr {[llength [dict get $element xy]] / 2}]
        if {$kind eq "SREF" && $points != 1} {error "SREF with $points points before byte $position"}
        if {$kind eq "AREF"} {
            if {$points != 3 || ![dict exists $element colrow]} {error "AREF without COLROW or three points before byte $position"}
            lassign [dict get $element colrow] columns rows
            if {$columns < 1 || $rows < 1} {error "AREF with $columns x $rows places before byte $position"}
        }
        dict with cells $cell {lappend refs $element}
        return $cells
    }
    if {$kind ni {BOUNDARY PATH}} {return $cells}
    if {[dict get $element layer] eq ""} {error "$kind without LAYER before byte $position"}
    set key [dict get $element layer]/[dict get $element datatype]
    if {$key ni $layers} {return $cells}
    if {![dict exists $element xy]} {error "$kind without XY before byte $position"}
    set xy [dict get $element xy]
    if {$kind eq "BOUNDARY"} {
        if {[llength $xy] < 8} {error "BOUNDARY with fewer than four points before byte $position"}
        set rects [polygon_rects $xy]
    } else {
        set rects [path_rects $element]
    }
    if {[catch {dict get $cells $cell shapes $key} old]} {set old {}}
    dict set cells $cell shapes $key [concat $old $rects]
    return $cells
}

# Split a Manhattan polygon into rectangles by vertical slabs (even-odd rule)
proc gds::polygon_rects {xy} {
    set points {}
    foreach {x y} $xy {lappend points [list $x $y]}
    if {[lindex $points 0] ne [lindex $points end]} {lappend points [lindex $points 0]}
    set edges {}
    set xs {}
    for {set index 0} {$index < [llength $points] - 1} {incr index} {
        lassign [lindex $points $index] x1 y1
        lassign [lindex $points $index+1] x2 y2
        if {$x1 != $x2 && $y1 != $y2} {error "non-Manhattan polygon edge ($x1,$y1)-($x2,$y2)"}
        if {$y1 == $y2 && $x1 != $x2} {
            lappend edges [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $y1]
        }
        lappend xs $x1
    }
    set xs [lsort -integer -unique $xs]
    set rects {}
    for {set index 0} {$index < [llength $xs] - 1} {incr index} {
        set left [lindex $xs $index]
        set right [lindex $xs $index+1]
        set ys {}
        foreach edge $edges {
            lassign $edge from to y
            if {$from <= $left && $to >= $right} {lappend ys $y}
        }
        foreach {bottom top} [lsort -integer $ys] {
            if {$top ne "" && $top > $bottom} {lappend rects [list $left $bottom $right $top]}
        }
    }
    return $rects
}

# Turn a Manhattan path into one rectangle per segment. Round ends (type 1)
# are drawn square, which can only make the shapes larger.
proc gds::path_rects {element} {
    set xy [dict get $element xy]
    set half [expr {abs([dict get $element width]) / 2}]
    set type [dict get $element pathtype]
    set rects {}
    set count [expr {[llength $xy] / 2}]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lrange $xy [expr {2 * $index}] [expr {2 * $index + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {error "non-Manhattan path segment ($x1,$y1)-($x2,$y2)"}
        set start [expr {$index == 0 ? 1 : 0}]
        set finish [expr {$index == $count - 2 ? 1 : 0}]
        switch -- $type {
            0 {set before 0; set after 0}
            4 {set before [dict get $element begin]; set after [dict get $element end]}
            default {set before $half; set after $half}
        }
        # Inner joints get half a width so that segments meet
        set before [expr {$start ? $before : $half}]
        set after [expr {$finish ? $after : $half}]
        if {$x1 == $x2} {
            set sign [expr {$y2 >= $y1 ? 1 : -1}]
            set from [expr {$y1 - $sign * $before}]
            set to [expr {$y2 + $sign * $after}]
            lappend rects [list [expr {$x1 - $half}] [expr {min($from, $to)}] [expr {$x1 + $half}] [expr {max($from, $to)}]]
        } else {
            set sign [expr {$x2 >= $x1 ? 1 : -1}]
            set from [expr {$x1 - $sign * $before}]
            set to [expr {$x2 + $sign * $after}]
            lappend rects [list [expr {min($from, $to)}] [expr {$y1 - $half}] [expr {max($from, $to)}] [expr {$y1 + $half}]]
        }
    }
    return $rects
}

# Cells that no other cell places
proc gds::tops {library} {
    set cells [dict get $library cells]
    set placed {}
    dict for {name record} $cells {
        foreach ref [dict get $record refs] {lappend placed [dict get $ref sname]}
    }
    set result {}
    foreach name [lsort [dict keys $cells]] {
        if {$name ni $placed} {lappend result $name}
    }
    return $result
}

# Map one rectangle through a placement: reflect about x, magnify, rotate, move
proc gds::place {rect strans mag angle dx dy} {
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {error "placement at $angle degrees is not Manhattan"}
    set quarter [expr {(($quarter % 4) + 4) % 4}]
    set corners {}
    lassign $rect x1 y1 x2 y2
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        if {$strans & 0x8000} {set y [expr {-$y}]}
        set x [expr {$x * $mag}]
        set y [expr {$y * $mag}]
        switch -- $quarter {
            1 {lassign [list [expr {-$y}] $x] x y}
            2 {lassign [list [expr {-$x}] [expr {-$y}]] x y}
            3 {lassign [list $y [expr {-$x}]] x y}
        }
        lappend corners [expr {round($x + $dx)}] [expr {round($y + $dy)}]
    }
    lassign $corners ax ay bx by
    list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}

# Flatten a cell: a dictionary of layer to rectangles in database units
proc gds::flatten {library name {trail {}}} {
    variable flat
    if {[info exists flat($name)]} {return $flat($name)}
    if {$name in $trail} {error "cell $name places itself"}
    set record [dict get $library cells $name]
    set result [dict get $record shapes]
    foreach ref [dict get $record refs] {
        set child [flatten $library [dict get $ref sname] [concat $trail [list $name]]]
        set strans [dict get $ref strans]
        set mag [dict get $ref mag]
        set angle [dict get $ref angle]
        set xy [dict get $ref xy]
        set origins {}
        if {[dict get $ref kind] eq "SREF"} {
            lappend origins [lrange $xy 0 1]
        } else {
            lassign [dict get $ref colrow] columns rows
            lassign $xy x0 y0 xc yc xr yr
            set column_step [list [expr {($xc - $x0) / double($columns)}] [expr {($yc - $y0) / double($columns)}]]
            set row_step [list [expr {($xr - $x0) / double($rows)}] [expr {($yr - $y0) / double($rows)}]]
            for {set row 0} {$row < $rows} {incr row} {
                for {set column 0} {$column < $columns} {incr column} {
                    lappend origins [list \
                        [expr {$x0 + $column * [lindex $column_step 0] + $row * [lindex $row_step 0]}] \
                        [expr {$y0 + $column * [lindex $column_step 1] + $row * [lindex $row_step 1]}]]
                }
            }
        }
        dict for {layer rects} $child {
            set placed {}
            foreach origin $origins {
                lassign $origin dx dy
                foreach rect $rects {
                    lappend placed [place $rect $strans $mag $angle $dx $dy]
                }
            }
            if {[catch {dict get $result $layer} old]} {set old {}}
            dict set result $layer [concat $old $placed]
        }
    }
    set flat($name) $result
    return $result
}
