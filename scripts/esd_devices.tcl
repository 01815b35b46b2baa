# Kit ESD devices around Magic's extraction

# Magic sees no device in the kit's ESD diodes, so signoff extract cannot match a cell that
# holds one. strip writes copies of the schematics without those instances, against which
# Magic extracts the wiring, and add puts the instances of one cell back into a netlist.

proc fail {message} {
    puts stderr "esd_devices: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh scripts/esd_devices.tcl strip SOURCE_DIR TARGET_DIR\
        | add SCHEMATIC.sp NETLIST.spice OUT.spice"
}

proc read_lines {path} {
    if {![file isfile $path]} {fail "no file $path"}
    set stream [open $path]
    set text [read $stream]
    close $stream
    split $text \n
}

proc write_lines {path lines} {
    set stream [open $path w]
    puts -nonewline $stream [join $lines \n]
    close $stream
}

# Split an instance line into its name, nodes, model and parameters
proc instance {line} {
    set words [regexp -all -inline {\S+} $line]
    set last [expr {[llength $words] - 1}]
    while {$last > 0 && [string match *=* [lindex $words $last]]} {incr last -1}
    list [lindex $words 0] [lrange $words 1 $last-1] [lindex $words $last] [lrange $words $last+1 end]
}

# Tell whether a line instances a kit ESD device
proc is_esd {line} {
    lassign [instance $line] name nodes model
    expr {[regexp -nocase {^x} $name] && [llength $nodes] && [regexp -nocase {^diodev(dd|ss)_[24]kv$} $model]}
}

# Drop the ESD instances from every .sp file of a folder
proc strip {source target} {
    set files [lsort [glob -nocomplain -directory $source *.sp]]
    if {![llength $files]} {fail "no .sp file in $source"}
    file mkdir $target
    foreach path $files {
        set kept {}
        set removed {}
        set lines [read_lines $path]
        foreach line $lines next [lrange $lines 1 end] {
            if {![is_esd $line]} {
                lappend kept $line
                continue
            }
            if {[string index [string trimleft $next] 0] eq "+"} {
                fail "$path: [lindex $line 0] continues on the next line, which strip does not follow"
            }
            lappend removed [lindex $line 0]
        }
        write_lines [file join $target [file tail $path]] $kept
        if {[llength $removed]} {
            puts "esd_devices: $path: left out [join $removed {, }]"
        }
    }
}

# Put the ESD instances of the schematic's cell into the netlist's first subcircuit. Each
# port of the cell is taken as the net of the same name there.
proc add {schematic netlist target} {
    # Read the cell and its ESD instances
    set cell ""
    set devices {}
    foreach line [read_lines $schematic] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            if {$cell ne ""} {fail "$schematic holds more than one subcircuit"}
            set cell [lindex $words 1]
            set ports [lrange $words 2 end]
        } elseif {[is_esd $line]} {
            if {$cell eq ""} {fail "$schematic: [lindex $words 0] lies outside a subcircuit"}
            lappend devices [instance $line]
        }
    }
    if {$cell eq ""} {fail "$schematic holds no subcircuit"}
    if {![llength $devices]} {fail "$schematic holds no kit ESD device"}

    # Find the first subcircuit of the netlist, its nets and its element names
    set lines [read_lines $netlist]
    set top ""
    set ends ""
    set nets {}
    set names {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && $top eq ""} {
            set top [lindex $words 1]
            lappend nets {*}[lrange $words 2 end]
        } elseif {$first eq ".ends" && $top ne "" && $ends eq ""} {
            set ends $index
        } elseif {$top ne "" && $ends eq "" && [regexp {^[a-z]} $first]} {
            lappend names $first
            lappend nets {*}[lindex [instance $line] 1]
        }
        incr index
    }
    if {$top eq "" || $ends eq ""} {fail "$netlist holds no complete subcircuit"}

    # Map the cell's ports, and prefix each name with the cell's inside another cell
    set added [list "* kit ESD devices of $cell, added by scripts/esd_devices.tcl"]
    foreach device $devices {
        lassign $device name nodes model parameters
        set placed $name
        if {![string equal -nocase $top $cell]} {set placed x${cell}_[string range $name 1 end]}
        if {[string tolower $placed] in $names} {fail "$netlist already holds an element $placed"}
        set mapped {}
        foreach node $nodes {
            if {$node ni $ports} {fail "$schematic: node $node of $name is no port of $cell"}
            set net [lsearch -inline -exact $nets $node]
            if {$net eq ""} {set net [lsearch -inline -exact -nocase $nets $node]}
            if {$net eq ""} {fail "$netlist has no net $node for $name"}
            lappend mapped $net
        }
        set line [join [list $placed {*}$mapped $model {*}$parameters] " "]
        lappend added $line
        puts "esd_devices: $target: $line"
    }
    write_lines $target [concat [lrange $lines 0 $ends-1] $added [lrange $lines $ends end]]
}

switch -- [lindex $argv 0] {
    strip {
        if {[llength $argv] != 3} usage
        strip {*}[lrange $argv 1 end]
    }
    add {
        if {[llength $argv] != 4} usage
        add {*}[lrange $argv 1 end]
    }
    default usage
}
