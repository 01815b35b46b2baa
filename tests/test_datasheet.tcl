# Datasheet tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts datasheet.tcl]
set config [file join $root signoff bilevel_clamp.toml]
set folder [file join $root build datasheet_cases]
file delete -force $folder
file mkdir $folder
cd $root
set passed 0
set failed 0
set header "row,where,value,unit,netlist"

proc report {name problem} {
    if {$problem eq ""} {
        puts "ok $name"
        incr ::passed
    } else {
        puts "FAIL $name: $problem"
        incr ::failed
    }
}

proc write {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# Write a values file and run the script on it, returning the exit code and the datasheet's lines
proc run {name text args} {
    set values [file join $::folder $name.csv]
    set target [file join $::folder $name.md]
    file delete $values $target
    if {$text ne ""} { write $values $text }
    set code 0
    if {[catch {exec [info nameofexecutable] $::script --values $values --config $::config --out $target \
            --model [file join $::folder nomodel] --run "test case $name" {*}$args 2>@1} output]} {
        set code 1
    }
    set lines {}
    if {[file exists $target]} {
        set stream [open $target]
        set lines [split [read $stream] \n]
        close $stream
    }
    list $code $lines $output
}

# Find the cells of a row in the characteristics tables
proc cells_of {lines row} {
    foreach line $lines {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] == 10 && [lindex $cells 1] eq $row} { return $cells }
    }
    return {}
}

# Compare min, typ, max and status of a row with the expected ones
proc check_row {lines row least typical greatest status} {
    set cells [cells_of $lines $row]
    if {![llength $cells]} { return "no table line for $row" }
    set found [list [lindex $cells 3] [lindex $cells 4] [lindex $cells 5] [lindex $cells 8]]
    set wanted [list $least $typical $greatest $status]
    if {$found ne $wanted} { return "$row gave min, typ, max, status $found, expected $wanted" }
    return ""
}

proc lines_of {values} {
    join [concat [list $::header] $values] \n
}

set trigger {
    trigger,tt,4.62,V,layout
    trigger,ss_cold,4.71,V,layout
    trigger,ss_hot,4.69,V,layout
    trigger,ff_cold,4.49,V,layout
    trigger,ff_hot,4.55,V,layout
}
set trigger [lmap line [split [string trim $trigger] \n] {string trim $line}]

# Pick least, typical and greatest over the corners, in both orders
puts "test: least, typical and greatest of the trigger"
lassign [run trigger_forward [lines_of $trigger]] code lines output
report trigger_forward [expr {$code ? "exit $code: $output" : [check_row $lines trigger 4.49 4.62 4.71 met]}]
lassign [run trigger_reverse [lines_of [lreverse $trigger]]] code lines output
report trigger_reverse [expr {$code ? "exit $code: $output" : [check_row $lines trigger 4.49 4.62 4.71 met]}]

# Keep the typical at tt when tt is neither end
set values {
    hbm_clamp,ff_cold,4.22,V,layout
    hbm_clamp,tt,4.4,V,layout
    hbm_clamp,ss_hot,4.62,V,layout
}
lassign [run typical_middle [lines_of $values]] code lines output
report typical_middle [expr {$code ? "exit $code: $output" : [check_row $lines hbm_clamp 4.22 4.4 4.62 met]}]

# Show a missed maximum and a missed minimum, at either end of the list
puts "test: missed rows"
set values {
    hbm_clamp,ss_hot,5.31,V,layout
    hbm_clamp,tt,4.4,V,layout
    hold,tt,4.03,V,layout
    hold,ff_hot,3.7,V,layout
}
lassign [run missed [lines_of $values]] code lines output
report missed_max [expr {$code ? "exit $code: $output" : [check_row $lines hbm_clamp 4.4 4.4 5.31 **missed**]}]
report missed_min [expr {$code ? "exit $code: $output" : [check_row $lines hold 3.7 4.03 4.03 **missed**]}]
set listed [lsearch -all -regexp $lines {^\| (hbm_clamp|hold) \| \*\*missed\*\* \|}]
report missed_listed [expr {[llength $listed] == 2 ? "" : "the unmet table holds [llength $listed] of the two missed rows"}]

# Keep a row just inside its limits as met
set values {
    hbm_clamp,tt,5.0,V,layout
    hold,tt,3.75,V,layout
}
lassign [run on_limit [lines_of $values]] code lines output
report on_limit_max [expr {$code ? "exit $code: $output" : [check_row $lines hbm_clamp 5 5 5 met]}]
report on_limit_min [expr {$code ? "exit $code: $output" : [check_row $lines hold 3.75 3.75 3.75 met]}]

# Mark a stretch row and an unmeasured row
set values {
    hbm_peak,tt,7.58,V,layout
    hbm_peak,ff_cold,6.97,V,layout
}
lassign [run stretch [lines_of $values]] code lines output
report stretch [expr {$code ? "exit $code: $output" : [check_row $lines hbm_peak 6.97 7.58 7.58 "**missed** (stretch)"]}]
report not_measured [expr {$code ? "exit $code: $output" : [check_row $lines release "" "" "" "**not measured**"]}]

# Take the mean less and plus 3 sigma of a mismatch row, and their middle at tt
puts "test: mismatch statistic"
set values {
    {trigger_mismatch,"ss_cold, 3sigma of 30 samples",4.69,V,layout}
    {trigger_mismatch,"ss_cold, 3sigma of 30 samples",4.73,V,layout}
    {trigger_mismatch,"tt, 3sigma of 30 samples",4.6,V,layout}
    {trigger_mismatch,"tt, 3sigma of 30 samples",4.66,V,layout}
    {trigger_mismatch,"ff_hot, 3sigma of 30 samples",4.52,V,layout}
    {trigger_mismatch,"ff_hot, 3sigma of 30 samples",4.59,V,layout}
}
lassign [run mismatch [lines_of $values]] code lines output
report mismatch [expr {$code ? "exit $code: $output" : [check_row $lines trigger_mismatch 4.52 4.63 4.73 met]}]
set cells [cells_of $lines trigger_mismatch]
report mismatch_named [expr {[string match "*3σ of 30 samples*" [lindex $cells 2]] ? "" : "conditions '[lindex $cells 2]' do not name the statistic"}]
lassign [run mismatch_reverse [lines_of [lreverse $values]]] code lines output
report mismatch_reverse [expr {$code ? "exit $code: $output" : [check_row $lines trigger_mismatch 4.52 4.63 4.73 met]}]

# Print small figures with their exponent
set values {
    quiet_fast_settle,tt,9.83e-07,nA,layout
    quiet_fast_settle,ff_hot,4.21e-05,nA,layout
    quiet_fast_settle,ff_cold,-2.27e-09,nA,layout
}
lassign [run small [lines_of $values]] code lines output
report small [expr {$code ? "exit $code: $output" : [check_row $lines quiet_fast_settle -2.27e-09 9.83e-07 4.21e-05 met]}]

# Refuse a missing, empty or garbled values file, and leave no datasheet
puts "test: inputs that must fail"
set bad [dict create \
    missing "" \
    empty "\n" \
    header_only "$header\n" \
    wrong_header "row,where,value\ntrigger,tt,4.62,V,layout\n" \
    short_line "$header\ntrigger,tt,4.62,V\n" \
    long_line "$header\ntrigger,tt,4.62,V,layout,extra\n" \
    not_a_number "$header\ntrigger,tt,4.6x,V,layout\n" \
    nan "$header\ntrigger,tt,nan,V,layout\n" \
    unknown_row "$header\ntrigger,tt,4.62,V,layout\ntrigger_fast,tt,4.1,V,layout\n" \
    unknown_corner "$header\ntrigger,nokit_hot,4.62,V,layout\n" \
    wrong_unit "$header\ntrigger,tt,4620,mV,layout\n" \
    unknown_netlist "$header\ntrigger,tt,4.62,V,drawn\n" \
    unknown_statistic "$header\ntrigger_mismatch,\"tt, 6sigma of 30 samples\",4.5,V,layout\n" \
    open_quote "$header\ntrigger_mismatch,\"tt, 3sigma of 30 samples,4.5,V,layout\n" \
    two_at_tt "$header\ntrigger,tt,4.62,V,layout\ntrigger,tt,4.7,V,layout\n" \
]
dict for {name text} $bad {
    lassign [run $name $text] code lines output
    if {!$code} {
        report $name "exit 0 on a bad values file"
    } elseif {[llength $lines]} {
        report $name "a datasheet was written"
    } else {
        report $name ""
    }
}

# Keep the old datasheet when a new values file is garbled
set target [file join $folder keep.md]
write $target "old\n"
catch {exec [info nameofexecutable] $script --values [file join $folder short_line.csv] --config $config --out $target 2>@1}
set stream [open $target]
set kept [read $stream]
close $stream
report keep_old [expr {$kept eq "old\n" ? "" : "the datasheet was replaced"}]

# Say so when the model and the long runs are absent, and describe them when present
puts "test: model, crossings and mismatch sections"
lassign [run absent [lines_of $trigger]] code lines output
set text [join $lines \n]
report generated_line [expr {[string match "*generated by make datasheet*" [lindex $lines 0]] ? "" : "first line '[lindex $lines 0]'"}]
report run_named [expr {[string match "*from test case absent*" $text] ? "" : "the run is not named"}]
report model_absent [expr {[string match "*model/bilevel_clamp.sv) is not in the project yet*" $text] ? "" : "no plain word on the missing model"}]
report crossings_absent [expr {[string match "*were not rerun by `make datasheet`, and no build/crossings.log*" $text] ? "" : "no plain word on the crossings"}]

set model [file join $folder model]
file mkdir $model
write [file join $model bilevel_clamp.sv] "// test model\nmodule bilevel_clamp #(parameter real VTRIG = 4.6) (\n  inout wire VDD,\n  inout wire VSS,\n  input wire VDDL,\n  output logic EOS_FLAG,\n  output real i_rail\n);\nendmodule\n"
write [file join $folder crossings.log] "crossings: trigger at ff_wcs_hot\ntrigger ff_wcs_hot: vtrig_v=3.9\nrow trigger, missed: 3.9 V (at least 4, at most 5) at ff_wcs_hot\nNot a sign-off. Schematic of sg13g2_inv_1; runs in build/signoff/crossings.sim.trigger/spec\ncrossings: hold at ss_cold\nrow hold, met: 4.24 V (at least 3.75) at ss_cold\n"
write [file join $folder mc.log] "mc: trigger at tt, 100 fixed-seed samples\ntrigger tt mismatch: vtrig_v=4.594..4.643\nrow trigger_mismatch, met: 4.59 V (at least 4) at tt\nNot a sign-off. Schematic of detector, thyristor, clamp, flag, sg13g2_inv_1; runs in build/signoff/bilevel_clamp.sim.trigger/spec\n"
lassign [run present [lines_of $trigger] --model $model --crossings [file join $folder crossings.log] --mc [file join $folder mc.log]] code lines output
set text [join $lines \n]
report model_ports [expr {$code ? "exit $code: $output" : [string match "*| EOS_FLAG | output | logic |*| i_rail | output | real |*" $text] ? "" : "ports not listed"}]
report model_parameter [expr {[string match "*| VTRIG | 4.6 |*" $text] ? "" : "parameter not listed"}]
report crossings_missed [expr {[string match "*| ff_wcs_hot | trigger | trigger | missed | 3.9 V*" $text] ? "" : "missed crossing row not listed"}]
report crossings_met [expr {[string match "*Of the 2 rows run there, 1 were met*" $text] ? "" : "met crossing rows not counted"}]
report crossings_netlist [expr {[string match "*on the extracted leaves.*" $text] ? "" : "the crossings' netlist is not named"}]
report mc_netlist [expr {[string match "*on the schematic of detector, thyristor, clamp, flag, as the lowest*" $text] ? "" : "the mismatch netlist is not named"}]
report mc_range [expr {[string match "*| trigger | tt | vtrig_v = 4.594 to 4.643 |*" $text] ? "" : "mismatch range not listed"}]

# Read ports declared in the module body, and name a port that the model lacks
set model [file join $folder model_body]
file mkdir $model
write [file join $model bilevel_clamp.sv] "module bilevel_clamp (VDD, VSS, EOS_FLAG, i_rail);\n  inout wire VDD, VSS;\n  output logic EOS_FLAG;\n  output real i_rail;\nendmodule\n"
lassign [run model_body [lines_of $trigger] --model $model] code lines output
set text [join $lines \n]
report model_body [expr {$code ? "exit $code: $output" : [string match "*| VSS | inout | wire |*| i_rail | output | real |*" $text] ? "" : "body ports not listed"}]
report model_lacks [expr {[string match "*lacks the IP's ports VDDL,*" $text] ? "" : "the missing VDDL is not named"}]

# Read parameters with no default, and a function with parentheses before the body
set model [file join $folder model_fitted]
file mkdir $model
write [file join $model bilevel_clamp.sv] "module bilevel_clamp #(\n  parameter real trigger_v,\n  parameter real hold_v\n) (\n  input real VDD,\n  input real VSS,\n  input real VDDL,\n  output real I_VDD,\n  output logic EOS_FLAG\n);\n  function automatic real between(input real cold, input real hot);\n    return (cold + hot) / 2.0;\n  endfunction\nendmodule\n"
lassign [run model_fitted [lines_of $trigger] --model $model] code lines output
set text [join $lines \n]
report model_fitted [expr {$code ? "exit $code: $output" : [string match "*| I_VDD | output | real |*| EOS_FLAG | output | logic |*| hold_v | none, set by the fit |*| trigger_v | none, set by the fit |*" $text] ? "" : "fitted parameters or ports not listed"}]

# Refuse a model with no module
set model [file join $folder model_broken]
file mkdir $model
write [file join $model bilevel_clamp.sv] "module other (input real a);\nendmodule\n"
lassign [run model_broken [lines_of $trigger] --model $model] code lines output
report model_broken [expr {$code && ![llength $lines] ? "" : "a model without bilevel_clamp was accepted"}]

# Refuse a log that holds no run
write [file join $folder mc_empty.log] "mc: trigger at tt\n"
lassign [run mc_empty [lines_of $trigger] --mc [file join $folder mc_empty.log]] code lines output
report mc_empty [expr {$code && ![llength $lines] ? "" : "a mismatch log with no figure was accepted"}]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
