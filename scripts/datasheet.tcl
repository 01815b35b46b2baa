#!/usr/bin/env tclsh
# bilevel-clamp datasheet

set usage "usage: tclsh scripts/datasheet.tcl --values VALUES_CSV --config CONFIG_TOML --out DATASHEET_MD\
\[--run TEXT\] \[--readme README.md\] \[--plots FOLDER\] \[--layout FOLDER\] \[--model FOLDER\]\
\[--crossings LOG\] \[--mc LOG\] \[--pending LIST\]"

set typical tt
set netlists {layout schematic configured}
set statistics {3sigma mean sigma sigma/mean}

# Rows whose figure holds only on the circuit that the whole-clamp configuration simulates: the condition
# that each row's conditions cell adds, and what the drawn top gives, from the run that the note names,
# printed under the tables
set narrowed {edge_flag {
    condition "extracted leaves with estimated wires only"
    note {The edge_flag row holds on the extracted leaves with estimated wires alone.\
On the drawn top at ff_hot a 1 ns supply edge to 3.9 V raises EOS_FLAG to VDDL while the clamp stays under 5 mA:\
the edges bench on the extracted top read a flag_ratio of 1.009 and a peak clamp current of 2.39 mA,\
the reverse diode's charge included, and its four edges to 3.6 V raised EOS_FLAG to at most 0.11 mV\
(`signoff sim signoff/bilevel_clamp_top.toml edges --corner ff_hot --samples 0`, commit ea70149, extracted top).}
}}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc slurp {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Split one CSV line, with double quotes around fields that hold commas
proc csv_split {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line [expr {$i + 1}]] eq "\""} {
                append field \"
                incr i
            } else {
                set quoted 0
            }
        } elseif {$char eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } elseif {$char eq "\""} {
            error "quote inside a field"
        } else {
            append field $char
        }
    }
    if {$quoted} { error "unclosed quote" }
    lappend fields $field
    return $fields
}

# Read one TOML value of the kinds that the sign-off files use
proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} { return $inner }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item ne ""} { lappend items [string trim $item {"}] }
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set pairs {}
        foreach pair [split $inner ,] {
            if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $pair -> key value]} {
                lappend pairs $key [string trim $value {"}]
            }
        }
        return $pairs
    }
    return $text
}

# Read the corners and the spec rows of a configuration and its includes
proc read_config {path root} {
    global corners cornerOrder rows spec origin
    if {![file isfile $path]} { fail "configuration $path is missing" }
    set includes {}
    set blocks {}
    set block ""
    set entry {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> name]} {
            if {$block ne ""} { lappend blocks $block $entry }
            set block $name
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        set value [toml_value [regsub {\s+#[^"\]\}]*$} $value ""]]
        if {$block eq "" && $key eq "include"} {
            lappend includes $value
        } else {
            dict set entry $key $value
        }
    }
    if {$block ne ""} { lappend blocks $block $entry }

    foreach include $includes {
        read_config [file join $root $include] $root
    }
    foreach {block entry} $blocks {
        if {![dict exists $entry name]} continue
        set name [dict get $entry name]
        if {$block eq "corner"} {
            lappend cornerOrder $name
            set corners($name) $entry
        } elseif {$block eq "spec"} {
            if {[info exists spec($name)]} { fail "row $name is defined twice" }
            lappend rows $name
            set origin($name) $path
            set spec($name) [dict merge {min "" max "" unit "" about "" stretch false corners {} samples 0 statistic worst figure ""} $entry]
        }
    }
}

# Split the where field into a corner and a statistic
proc parse_where {where} {
    global corners statistics
    if {[regexp {^(\w+)((?: [\w.]+=\S+)*)(?:, (\S+) of (\d+) samples)?$} $where -> corner changes statistic count]} {
        if {![info exists corners($corner)]} { return {} }
        if {$statistic ne "" && $statistic ni $statistics} { return {} }
        return [list $corner [string trim $changes] $statistic $count]
    }
    if {[regexp {^(\w+)((?: [\w.]+=\S+)*) sample (\d+)$} $where -> corner changes seed]} {
        if {![info exists corners($corner)]} { return {} }
        return [list $corner [string trim $changes] sample 0]
    }
    return {}
}

# Read every value of the sign-off run, refusing what does not parse
proc read_values {path} {
    global spec netlists values source
    if {![file isfile $path]} { fail "values file $path is missing" }
    set lines [split [slurp $path] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: line 1 is not the header row,where,value,unit,netlist: [lindex $lines 0]"
    }
    set count 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {csv_split [string trimright $line \r]} fields] || [llength $fields] != 5} {
            fail "$path: line $number is garbled: $line"
        }
        lassign $fields row where value unit netlist
        if {![info exists spec($row)]} { fail "$path: line $number names the unknown row $row" }
        if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf +inf}} {
            fail "$path: line $number has no finite number: $line"
        }
        if {$unit ne [dict get $spec($row) unit]} {
            fail "$path: line $number gives $row in '$unit', but the configuration in '[dict get $spec($row) unit]'"
        }
        if {$netlist ni $netlists} { fail "$path: line $number names the unknown netlist '$netlist'" }
        set place [parse_where $where]
        if {$place eq ""} { fail "$path: line $number has an unknown corner or statistic '$where'" }
        lassign $place corner changes statistic samples
        if {$statistic ne "" && $statistic ne "sample" && $statistic ne [dict get $spec($row) statistic]} {
            fail "$path: line $number gives the $statistic of $row, but the configuration asks for [dict get $spec($row) statistic]"
        }
        lappend values($row) [list $value $corner $statistic $samples]
        set source($row,$netlist) 1
        incr count
    }
    if {!$count} { fail "$path holds no value" }
    return $count
}

proc show {number} {
    if {$number eq ""} { return "" }
    if {abs($number) >= 0.01 || $number == 0} { return [format %.3g $number] }
    return [format %.2e $number]
}

# Pick the least, typical and greatest figure of a row and judge it against its limits
proc figures {row} {
    global spec values typical
    set entry $spec($row)
    if {![info exists values($row)]} {
        return [dict create min "" typ "" max "" status "not measured" corners {} statistic "" samples 0]
    }
    set numbers {}
    set atTypical {}
    set statistic ""
    set samples 0
    set seen {}
    foreach item $values($row) {
        lassign $item value corner kind count
        lappend numbers $value
        if {$corner eq $typical} { lappend atTypical $value }
        if {$kind ne ""} { set statistic $kind; set samples $count }
        if {$corner ni $seen} { lappend seen $corner }
    }
    set sorted [lsort -real $numbers]
    set least [lindex $sorted 0]
    set greatest [lindex $sorted end]

    # mean and 3 sigma arrive as the pair mean less and plus 3 sigma, so the typical is their middle
    set typ ""
    if {[llength $atTypical] == 1} {
        set typ [lindex $atTypical 0]
    } elseif {[llength $atTypical] == 2 && $statistic eq "3sigma"} {
        set typ [expr {([lindex $atTypical 0] + [lindex $atTypical 1]) / 2.0}]
    } elseif {[llength $atTypical] > 1} {
        fail "row $row has [llength $atTypical] values at $typical, so its typical is not defined"
    }

    set met 1
    set low [dict get $entry min]
    set high [dict get $entry max]
    if {$low ne "" && $least < $low} { set met 0 }
    if {$high ne "" && $greatest > $high} { set met 0 }
    set status [expr {$met ? "met" : "missed"}]
    return [dict create min $least typ $typ max $greatest status $status corners $seen statistic $statistic samples $samples]
}

proc limit_text {row} {
    global spec
    set entry $spec($row)
    set parts {}
    if {[dict get $entry min] ne ""} { lappend parts "min [dict get $entry min]" }
    if {[dict get $entry max] ne ""} { lappend parts "max [dict get $entry max]" }
    return [join $parts ", "]
}

proc status_text {row status} {
    global spec
    set stretch [string is true -strict [dict get $spec($row) stretch]]
    switch -- $status {
        met { set text met }
        missed { set text "**missed**" }
        default { set text "**$status**" }
    }
    if {$stretch} { append text " (stretch)" }
    return $text
}

proc conditions_text {row found} {
    global spec cornerOrder
    set used [dict get $found corners]
    if {![llength $used]} {
        set used [dict get $spec($row) corners]
        if {![llength $used]} { set used $cornerOrder }
    }
    set text [expr {[llength $used] == [llength $cornerOrder] ? "all corners" : [join $used ", "]}]
    if {[dict exists $::narrowed $row]} { append text ", [dict get $::narrowed $row condition]" }
    if {[dict get $found statistic] eq "3sigma"} {
        append text ", mean ± 3σ of [dict get $found samples] samples"
    } elseif {[dict get $spec($row) samples] > 0 && [dict get $found statistic] eq ""} {
        append text ", mismatch of [dict get $spec($row) samples] samples"
    }
    return $text
}

proc source_text {row} {
    global spec
    if {[string match model.* [dict get $spec($row) figure]]} { return "model less extracted" }
    return extracted
}

# Find the reason that the pending list gives for a row
proc pending_reason {row} {
    global options
    set path [dict get $options --pending]
    if {![file isfile $path]} { return "no pending list at $path" }
    foreach line [split [slurp $path] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
            if {[string match *:spec:$row $key] || $key eq "stretch_$row"} { return $reason }
        }
    }
    return "not listed in signoff/pending"
}

# Build one table of characteristics
proc characteristics {names} {
    global spec
    set lines {}
    lappend lines "| parameter | row | conditions | min | typ | max | unit | limit | status | netlist |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach row $names {
        set found [figures $row]
        set about [string map {| \\|} [dict get $spec($row) about]]
        if {$about eq ""} { set about $row }
        lappend lines "| $about | $row | [conditions_text $row $found] | [show [dict get $found min]] | [show [dict get $found typ]] |\
[show [dict get $found max]] | [dict get $spec($row) unit] | [limit_text $row] | [status_text $row [dict get $found status]] | [source_text $row] |"
    }
    return [join $lines \n]
}

# Take the first fenced block and the ports table from the README
proc readme_parts {path} {
    if {![file isfile $path]} { fail "$path is missing" }
    set text [slurp $path]
    if {![regexp {```\n(.*?)```} $text -> diagram]} { fail "$path has no block diagram" }
    set ports {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "## *" $line]} { set inside [expr {$line eq "## Ports"}]; continue }
        if {$inside && [string match "|*" $line]} { lappend ports $line }
    }
    if {[llength $ports] < 3} { fail "$path has no ports table under ## Ports" }
    return [list $diagram [join $ports \n]]
}

proc corner_table {} {
    global corners cornerOrder
    set lines {}
    lappend lines "| corner | process | VDD | VDDL | temperature | passives (res, cap, hbt) |"
    lappend lines "|---|---|---|---|---|---|"
    foreach name $cornerOrder {
        set entry [dict merge {process "" vdd "" temp "" res typical cap typical hbt typical params {}} $corners($name)]
        set vddl [expr {[dict exists [dict get $entry params] vddl] ? "[dict get [dict get $entry params] vddl] V" : ""}]
        set passives [lsort -unique [list [dict get $entry res] [dict get $entry cap] [dict get $entry hbt]]]
        if {[llength $passives] > 1} {
            set passives "[dict get $entry res], [dict get $entry cap], [dict get $entry hbt]"
        }
        lappend lines "| $name | [dict get $entry process] | [dict get $entry vdd] V | $vddl | [dict get $entry temp] C | $passives |"
    }
    return [join $lines \n]
}

# Give a folder's path as seen from the datasheet's own folder
proc relative {folder} {
    global options
    set from [file split [file normalize [file dirname [dict get $options --out]]]]
    set to [file split [file normalize $folder]]
    set common 0
    while {$common < [llength $from] && [lindex $from $common] eq [lindex $to $common]} { incr common }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    return [join [concat $parts [lrange $to $common end]] /]
}

# Say which netlists the runs of a log simulated, from the lines that signoff sim ends with
proc log_netlists {text} {
    set leaves {detector thyristor clamp flag}
    set found {}
    foreach {-> words} [regexp -all -line -inline {^Not a sign-off\. ([^;]*);} $text] {
        set plain {}
        if {[regexp {^Schematic of (.*)$} $words -> cells]} {
            foreach cell [split $cells ,] {
                if {[string trim $cell] in $leaves} { lappend plain [string trim $cell] }
            }
        }
        lappend found [expr {[llength $plain] ? "the schematic of [join $plain {, }]" : "the extracted leaves"}]
    }
    set found [lsort -unique $found]
    if {![llength $found]} { return "netlists that the log does not name" }
    return [join $found " and "]
}

proc log_date {path} {
    clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1
}

# Summarise a make crossings log: rows missed or unmeasured at each crossing
proc crossings_section {path} {
    if {$path eq "" || ![file isfile $path]} {
        return "The resistor and supply crossings (`make crossings`) are recorded in the design notes, section Resistor crossings.\
They were not rerun by `make datasheet`, and no build/crossings.log was found."
    }
    set place ""
    set met 0
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^crossings: (\w+) at (\w+)$} $line -> bench corner]} {
            set place "$corner | $bench"
        } elseif {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> row status text]} {
            if {[string match met* $status]} {
                incr met
            } else {
                lappend lines "| $place | $row | $status | [string map {| \\|} $text] |"
            }
        }
    }
    if {$place eq ""} { fail "$path holds no crossings run" }
    set text "From $path, written by `make crossings` on [log_date $path] on [log_netlists [slurp $path]].\
Of the [expr {$met + [llength $lines]}] rows run there, $met were met."
    if {[llength $lines]} {
        append text " These were missed or not measured:\n\n| crossing | bench | row | status | figure |\n|---|---|---|---|---|\n[join $lines \n]"
    } else {
        append text " No row was missed."
    }
    return $text
}

# Summarise a make mc log: the lowest and highest sample of each figure
proc mc_section {path} {
    if {$path eq "" || ![file isfile $path]} {
        return "The 100-sample mismatch runs (`make mc`) are recorded in the design notes, section Mismatch.\
They were not rerun by `make datasheet`, and no build/mc.log was found."
    }
    set lines {}
    set missed {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^(\w+) (\w+) mismatch: (.*)$} $line -> bench corner text]} {
            lappend lines "| $bench | $corner | [string map {| \\| = " = " .. " to "} $text] |"
        } elseif {[regexp {^row (\w+), ((?:missed|not measured)[^:]*): (.*)$} $line -> row status text]} {
            lappend missed "| $row | $status | [string map {| \\|} $text] |"
        }
    }
    if {![llength $lines]} { fail "$path holds no mismatch line" }
    set text "From $path, written by `make mc` on [log_date $path] on [log_netlists [slurp $path]], as the lowest to the highest sample.\n\n"
    append text "| bench | corner | figures |\n|---|---|---|\n[join $lines \n]"
    if {[llength $missed]} {
        append text "\n\nThese rows were missed or not measured in the mismatch runs:\n\n| row | status | figure |\n|---|---|---|\n[join $missed \n]"
    }
    return $text
}

# Describe the model from what its folder holds
# Return the text between the parenthesis at index open and its partner
proc enclosed {text open} {
    set depth 0
    for {set index $open} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            ( { incr depth }
            ) {
                incr depth -1
                if {$depth == 0} { return [string range $text [expr {$open + 1}] [expr {$index - 1}]] }
            }
        }
    }
    fail "unbalanced parentheses in the model's module header"
}

proc model_section {folder} {
    set file [file join $folder bilevel_clamp.sv]
    if {![file isfile $file]} {
        return "The real-number SystemVerilog model (model/bilevel_clamp.sv) is not in the project yet, so no model is described here."
    }
    set text [slurp $file]
    set ports {}
    set parameters {}
    set body [regsub -all {//[^\n]*} $text ""]
    if {![regexp -indices {module\s+bilevel_clamp\M} $body found]} {
        fail "$file has no module bilevel_clamp with a port list"
    }
    set at [expr {[lindex $found 1] + 1}]
    set header ""
    if {[regexp -start $at -indices {\A\s*#\s*\(} $body open]} {
        set header [enclosed $body [lindex $open 1]]
        set at [expr {[lindex $open 1] + [string length $header] + 2}]
    }
    if {![regexp -start $at -indices {\A\s*\(} $body open]} {
        fail "$file has no module bilevel_clamp with a port list"
    }
    set list [enclosed $body [lindex $open 1]]
    foreach item [split $header ,] {
        if {[regexp {^\s*parameter\s+(?:(?:real|integer|int)\s+)?(\w+)\s*=\s*(.*?)\s*$} $item -> name value]} {
            lappend parameters "| $name | $value |"
        } elseif {[regexp {^\s*parameter\s+(?:(?:real|integer|int)\s+)?(\w+)\s*$} $item -> name]} {
            lappend parameters "| $name | none, set by the fit |"
        }
    }

    # a bare name takes the direction of the declaration before it, or else its own in the body
    set direction ""
    foreach item [split $list ,] {
        set item [string trim $item]
        if {[regexp {^(input|output|inout)\s+(.*?)\s*(\w+)$} $item -> direction type name]} {
            if {$type eq ""} { set type wire }
        } elseif {[regexp {^(\w+)$} $item -> name]} {
            if {$direction eq "" || ![info exists type]} {
                if {![regexp "(?:^|;|\n)\\s*(input|output|inout)\\s+(\[^;\]*?)\\s*\\m$name\\M\[^;\]*;" $body -> bodyDirection bodyType]} {
                    fail "$file declares no direction for port $name"
                }
                set bodyType [string trim [regsub {\m\w+\M\s*,.*$} $bodyType ""]]
                lappend ports "| $name | $bodyDirection | [expr {$bodyType eq "" ? "wire" : $bodyType}] |"
                continue
            }
        } else {
            fail "$file has a port that does not parse: $item"
        }
        lappend ports "| $name | $direction | $type |"
    }
    foreach line [split $body \n] {
        if {[regexp {^\s*parameter\s+(?:(?:real|integer|int)\s+)?(\w+)\s*=\s*([^;]+);} $line -> name value]} {
            lappend parameters "| $name | [string trim $value] |"
        }
    }
    if {![llength $ports]} { fail "$file declares no port in the module header" }
    set absent {}
    foreach port {VDD VSS VDDL EOS_FLAG} {
        if {![regexp "\\| $port \\|" [join $ports]]} { lappend absent $port }
    }
    set others {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        if {[file tail $path] ne "bilevel_clamp.sv"} { lappend others [file tail $path] }
    }
    set result "The real-number model is the module bilevel_clamp in model/bilevel_clamp.sv.\
You include it in place of the transistor-level IP in a chip power-up or EOS simulation.\
Its ports, as declared there:\n\n| port | direction | type |\n|---|---|---|\n[join $ports \n]"
    if {[llength $absent]} {
        append result "\n\nThe model lacks the IP's ports [join $absent {, }], so it cannot stand in for the IP as it is."
    }
    if {[llength $parameters]} {
        append result "\n\nIts parameters and their defaults:\n\n| parameter | default |\n|---|---|\n[join [lsort -unique $parameters] \n]"
    }
    if {[llength $others]} {
        append result "\n\nThe model folder also holds: [join $others {, }]."
    }
    append result "\n\nThe model_trigger row above compares the model's trigger with that of the extracted transistors at the same corner."
    return $result
}

# List the plots that scripts/plots.tcl wrote, with their captions
proc plots_section {folder} {
    set lines {}
    set index [file join $folder plots.txt]
    if {$folder ne "" && [file isfile $index]} {
        foreach line [split [slurp $index] \n] {
            if {$line eq "" || [string index $line 0] eq "#"} continue
            set fields [split $line \t]
            if {[llength $fields] != 2} { fail "$index: garbled line: $line" }
            lassign $fields name caption
            if {![file isfile [file join $folder $name]]} { fail "$index lists $name, which is missing" }
            lappend lines "!\[[file rootname $name]\]([relative $folder]/$name)\n\n*$caption*\n"
        }
    }
    if {![llength $lines]} {
        lappend lines "No waveform plots have been made. `make datasheet` with PLOTS=1 runs the benches and plots them.\n"
    }
    return [join $lines \n]
}

# Link the plots of the drawn leaves
proc layout_section {folder} {
    set lines {}
    foreach path [lsort [glob -nocomplain -directory $folder *.png]] {
        set cell [file rootname [file tail $path]]
        lappend lines "!\[$cell\]([relative $folder]/[file tail $path])\n\n*The $cell leaf, drawn by layout/$cell.tcl and plotted by scripts/render_layout.py (make layout_png).*\n"
    }
    if {![llength $lines]} {
        return "No layout plot is in $folder. `make layout_png` plots every drawn leaf.\n"
    }
    return "Each leaf is drawn by a Magic Tcl script from the kit's device generators.\n\n[join $lines \n]"
}

# Parse the arguments
set options [dict create --values "" --config "" --out "" --run "" --readme README.md --plots "" --layout doc/layout \
    --model model --crossings "" --mc "" --pending signoff/pending]
if {[llength $argv] % 2} { puts stderr $usage; exit 2 }
foreach {key value} $argv {
    if {![dict exists $options $key]} { puts stderr $usage; exit 2 }
    dict set options $key $value
}
foreach key {--values --config --out} {
    if {[dict get $options $key] eq ""} { puts stderr $usage; exit 2 }
}
set root [pwd]
set cornerOrder {}
set rows {}

# Read the configuration, the values and the README
read_config [dict get $options --config] $root
if {![llength $rows]} { fail "[dict get $options --config] has no spec row" }
if {$typical ni $cornerOrder} { fail "[dict get $options --config] has no corner $typical" }
set valuesPath [dict get $options --values]
set count [read_values $valuesPath]
puts "datasheet: read $count values of [llength [array names values]] rows from $valuesPath"
lassign [readme_parts [dict get $options --readme]] diagram portsTable

set runText [dict get $options --run]
if {$runText eq ""} { set runText "the sign-off run that wrote $valuesPath on [log_date $valuesPath]" }

# Split the rows into the specification's and the design's own
set limitsRows {}
set designRows {}
foreach row $rows {
    if {$origin($row) eq [dict get $options --config]} { lappend designRows $row } else { lappend limitsRows $row }
}

set missed {}
set unmeasured {}
foreach row $rows {
    set status [dict get [figures $row] status]
    if {$status eq "missed"} { lappend missed $row }
    if {$status eq "not measured"} { lappend unmeasured $row }
}
set onSchematic [expr {[llength [array names source *,schematic]] > 0}]

# Write the datasheet
set out {}
lappend out "<!-- generated by make datasheet (scripts/datasheet.tcl); edit the script or its inputs, not this file -->"
lappend out "# bilevel-clamp datasheet"
lappend out ""
lappend out "*Generated by `make datasheet` from $runText.*"
lappend out ""
lappend out "bilevel-clamp is a static-triggered power-rail ESD clamp for the 3.3 V I/O rail of a chip on IHP SG13G2.\
It shunts a 1 kV HBM event (0.67 A) from VDD to VSS with the rail at 5.0 V or less, stays off through supply edges\
from -40 to 125 C, and raises EOS_FLAG in the 1.2 V core domain while it conducts.\
The trigger is a rail voltage level, not an edge rate, so a supply edge below the trigger does not fire the clamp, however fast it is.\
A string of diode-connected sg13_hv PMOS devices and an rhigh resistor sense the rail,\
and a thyristor delay stage drives a 160-finger sg13_hv NMOS clamp close to the rail.\
The pair lets go when the rail falls to its hold voltage, so the clamp releases on a live supply."
lappend out ""
lappend out "## Block diagram"
lappend out ""
lappend out "```\n$diagram```"
lappend out ""
lappend out "## Ports"
lappend out ""
lappend out $portsTable
lappend out ""
lappend out "## Operating conditions"
lappend out ""
lappend out "Every row is judged at these corners unless its conditions name fewer.\
The passives are the kit's resistor, MIM capacitor and bipolar corners."
lappend out ""
lappend out [corner_table]
lappend out ""
lappend out "## Electrical characteristics"
lappend out ""
lappend out "Minimum and maximum are taken over the corners that each row names, and typical is the figure at $typical.\
Where a row is a mismatch statistic, minimum is the lowest mean less 3 sigma, maximum the highest mean plus 3 sigma,\
and typical the mean at $typical. A stretch row is printed and gates nothing."
lappend out ""
lappend out "Every whole-clamp row is simulated on the extracted leaves (detector, thyristor and clamp from the netlists that `make lvs` writes to build/pex,\
the flag as the sign-off tool extracts it), with estimated wire loads between them from spice/bilevel_clamp.sp.\
The extraction carries capacitance but no metal resistance, and the clamp's on resistance with its wiring is signed in the clamp's own configuration.\
The drawn top carries less wire capacitance on GATE than the 40 fF estimate, so it reads higher supply-edge peaks at ff_hot than these rows give.\
The model row gives the model's figure less that of the same extracted circuit."
if {$onSchematic} {
    lappend out "The sign-off tool marks these values as schematic because the testbench load on EOS_FLAG, one sg13g2_inv_1 from the kit's standard cells,\
has no layout in the configuration. The leaves of the IP are extracted in every run."
}
lappend out ""
lappend out "### Specification rows"
lappend out ""
lappend out [characteristics $limitsRows]
lappend out ""
if {[llength $designRows]} {
    lappend out "### Rows of this design"
    lappend out ""
    lappend out [characteristics $designRows]
    lappend out ""
}
foreach row $rows {
    if {[dict exists $narrowed $row]} {
        lappend out [dict get $narrowed $row note]
        lappend out ""
    }
}
if {[llength $missed] || [llength $unmeasured]} {
    lappend out "These rows are not met in this run. The reason given is the row's entry in signoff/pending."
    lappend out ""
    lappend out "| row | status | reason |"
    lappend out "|---|---|---|"
    foreach row [concat $missed $unmeasured] {
        set status [expr {$row in $missed ? "missed" : "not measured"}]
        lappend out "| $row | [status_text $row $status] | [string map {| \\|} [pending_reason $row]] |"
    }
    lappend out ""
}
lappend out "## Waveforms"
lappend out ""
lappend out [plots_section [dict get $options --plots]]
lappend out "## Layout"
lappend out ""
lappend out [layout_section [dict get $options --layout]]
lappend out "## Mismatch"
lappend out ""
set sampleCounts [lsort -unique -integer [lmap row $rows {dict get $spec($row) samples}]]
set sampleCounts [lsearch -all -inline -not $sampleCounts 0]
if {[llength $sampleCounts]} {
    lappend out "The sign-off run's own mismatch rows, with [join $sampleCounts { or }] fixed-seed samples, are in the tables above."
}
lappend out [mc_section [dict get $options --mc]]
lappend out ""
lappend out "## Crossings"
lappend out ""
lappend out [crossings_section [dict get $options --crossings]]
lappend out ""
lappend out "## Model"
lappend out ""
lappend out [model_section [dict get $options --model]]

# Replace the datasheet only once every part was read
set target [dict get $options --out]
file mkdir [file dirname $target]
set stream [open $target.tmp w]
puts $stream [join $out \n]
close $stream
file rename -force $target.tmp $target
puts "datasheet: wrote $target ([llength $rows] rows, [llength $missed] missed, [llength $unmeasured] not measured)"
