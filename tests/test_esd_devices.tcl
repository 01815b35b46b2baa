# ESD device script tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts esd_devices.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] esd_devices_test_[pid]]
file mkdir $scratch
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

# Run the script and return its exit code and output
proc run {arguments} {
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$arguments 2>@1} out options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {error $out}
        set code $status
    }
    list $code $out
}

proc lines_of {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    split [string trimright $text \n] \n
}

proc case {name} {
    file join $::cases $name
}

# Add a cell's devices to its own netlist and compare every line
proc expect_add {name schematic netlist wanted} {
    set target [file join $::scratch $name.spice]
    file delete $target
    lassign [run [list add [case $schematic] [case $netlist] $target]] code out
    if {$code != 0} {return [report $name "exit $code: $out"]}
    set got [lines_of $target]
    if {$got ne [lrange $wanted 0 end]} {return [report $name "wrote\n[join $got \n]"]}
    report $name ""
}

# Require a failure with a message and no output file
proc refuse {name arguments pattern {target ""}} {
    if {$target ne ""} {file delete $target}
    lassign [run $arguments] code out
    if {$code == 0} {return [report $name "exit code 0: $out"]}
    if {![regexp $pattern $out]} {return [report $name "output lacks '$pattern': $out"]}
    if {$target ne "" && [file exists $target]} {return [report $name "wrote $target"]}
    report $name ""
}

# Put both diodes back into the cell's own netlist, names and parameters kept
expect_add add_cell esd_cell.sp esd_cell.spice {
    {* pad_cell, extracted by Magic}
    {.subckt pad_cell VDD PAD VSS}
    {X0 PAD G VSS VSS sg13_hv_nmos w=1u l=0.45u}
    {C0 PAD VSS 12f}
    {* kit ESD devices of pad_cell, added by scripts/esd_devices.tcl}
    {xup VDD PAD VSS diodevdd_4kv}
    {XDN VDD PAD VSS diodevss_2kv m=2}
    {.ends pad_cell}
}

# Put them into a top cell, on its nets of the same names
expect_add add_top esd_cell.sp esd_top.spice {
    {* top, extracted by Magic}
    {.subckt top vdd VSS PAD_IN}
    {X0 PAD PAD_IN VSS VSS sg13_hv_nmos w=1u l=0.45u}
    {C0 PAD VSS 5f}
    {* kit ESD devices of pad_cell, added by scripts/esd_devices.tcl}
    {xpad_cell_up vdd PAD VSS diodevdd_4kv}
    {xpad_cell_DN vdd PAD VSS diodevss_2kv m=2}
    {.ends top}
}

# Rewrite a netlist in place
set target [file join $scratch in_place.spice]
file copy -force [case esd_cell.spice] $target
lassign [run [list add [case esd_cell.sp] $target $target]] code out
set got [lines_of $target]
if {$code != 0} {
    report add_in_place "exit $code: $out"
} elseif {[llength $got] != 8 || [lindex $got 6] ne "XDN VDD PAD VSS diodevss_2kv m=2"} {
    report add_in_place "wrote\n[join $got \n]"
} else {
    report add_in_place ""
}

# Refuse what cannot be mapped or read
set target [file join $scratch refused.spice]
refuse add_no_net [list add [case esd_cell.sp] [case esd_top_no_pad.spice] $target] {has no net PAD} $target
refuse add_inner_node [list add [case esd_inner.sp] [case esd_cell.spice] $target] {node MID of xup is no port} $target
refuse add_no_esd [list add [case esd_none.sp] [case esd_cell.spice] $target] {holds no kit ESD device} $target
refuse add_clash [list add [case esd_cell.sp] [case esd_top_clash.spice] $target] {already holds an element xpad_cell_up} $target
refuse add_open [list add [case esd_cell.sp] [case esd_top_open.spice] $target] {no complete subcircuit} $target
refuse add_missing_schematic [list add [case no_such.sp] [case esd_cell.spice] $target] {no file} $target
refuse add_missing_netlist [list add [case esd_cell.sp] [case no_such.spice] $target] {no file} $target
refuse add_arguments [list add [case esd_cell.sp] [case esd_cell.spice]] {usage}

# Strip both diodes, in either case, and leave the other file and comments alone
set folder [file join $scratch stripped]
lassign [run [list strip [case esd_strip] $folder]] code out
set problem ""
if {$code != 0} {
    set problem "exit $code: $out"
} elseif {[lines_of [file join $folder plain.sp]] ne [lines_of [case esd_strip/plain.sp]]} {
    set problem "plain.sp changed"
} else {
    set kept [lines_of [file join $folder cell.sp]]
    set wanted [lsearch -all -inline -not -regexp [lines_of [case esd_strip/cell.sp]] {^xd}]
    if {$kept ne $wanted} {set problem "cell.sp reads\n[join $kept \n]"}
    if {![regexp {cell.sp: left out xd1, xd2} $out]} {set problem "output lacks the two names: $out"}
}
report strip $problem

refuse strip_continued [list strip [case esd_continued] [file join $scratch continued]] {continues on the next line}
refuse strip_empty [list strip [file join $scratch no_such] [file join $scratch empty]] {no .sp file}
refuse strip_arguments [list strip [case esd_strip]] {usage}
refuse no_command {} {usage}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
