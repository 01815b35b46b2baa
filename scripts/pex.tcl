# Extracted against schematic figures

proc fail {message} {
    puts stderr "pex: $message"
    exit 2
}

# Read "BENCH CORNER: name=value, ..." lines into a dict of figures
proc figures_of {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^([a-z_]+) [a-z_]+[^:]*: (.*)$} $line -> bench list]} {
            continue
        }
        if {[string match "*mismatch*" $line]} {
            continue
        }
        foreach pair [split $list ,] {
            if {[regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $pair -> name value]} {
                dict set figures $bench.$name $value
            }
        }
    }
    return $figures
}

# Run sim.tcl on one netlist and keep what it printed
# Every configuration takes its drawn leaves by default, so only the schematic run needs an option.
proc run_sim {arguments schematic} {
    set command [list tclsh scripts/sim.tcl {*}$arguments --samples 0 --schematic $schematic]
    if {[catch {exec {*}$command 2>@1} output]} {
        lappend ::failures [join $command { }]
    }
    foreach line [split $output \n] {
        if {[regexp {^(row .*(missed|not measured)|sim: .*failed.*)} $line]} {
            puts "  $line"
        }
    }
    return $output
}

cd [file dirname [file dirname [file normalize [info script]]]]

# Split off the cells; the rest goes to sim.tcl
set cells {}
set top {}
set arguments {}
set bench {}
foreach {option value} $argv {
    switch -- $option {
        --cells {set cells $value}
        --top {set top $value}
        --bench {set bench [list --bench $value]}
        default {lappend arguments $option $value}
    }
}
if {[llength $cells] == 0} {
    fail "no cell given (use --cells)"
}

# Run each cell's benches on both netlists and print the figures side by side
set missing 0
set count 0
set failures {}
set runs {}
foreach cell $cells {
    lappend runs $cell signoff/$cell.toml {}
}
lappend runs bilevel_clamp signoff/bilevel_clamp.toml $bench
foreach cell $top {
    lappend runs "$cell top" signoff/${cell}_top.toml $bench
}
foreach {cell config only} $runs {
    puts "pex: $cell, schematic run"
    set schematic [figures_of [run_sim [list --config $config {*}$arguments {*}$only] 1]]
    puts "pex: $cell, extracted run"
    set extracted [figures_of [run_sim [list --config $config {*}$arguments {*}$only] 0]]
    if {[dict size $schematic] == 0 || [dict size $extracted] == 0} {
        fail "$cell: a run printed no figures"
    }
    puts [format "%-36s %14s %14s %10s" figure schematic extracted change]
    foreach name [lsort [dict keys $schematic]] {
        incr count
        set before [dict get $schematic $name]
        if {![dict exists $extracted $name]} {
            puts [format "%-36s %14s %14s" $name $before missing]
            incr missing
            continue
        }
        set after [dict get $extracted $name]
        set change ""
        if {[string is double -strict $before] && [string is double -strict $after]} {
            set change [format %.3g [expr {$after - $before}]]
        }
        puts [format "%-36s %14s %14s %10s" $name $before $after $change]
    }
}
if {$missing} {
    fail "$missing figures missing from the extracted runs"
}
if {[llength $failures]} {
    puts "pex: [llength $failures] runs reported a missed row or a failed bench (listed above)"
}
puts "pex: $count figures of [llength $cells] cells, the whole clamp and [llength $top] drawn top"
