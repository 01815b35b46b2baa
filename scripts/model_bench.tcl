# Model bench: block runs, fit, model testbench and the whole-circuit trigger

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

proc say {message} {
    puts stderr "model_bench: $message"
}

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {fail "$name is not set"}
}
set folder $env(SIGNOFF_DIR)
set stdcell [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $stdcell] {
    if {![file isfile $path]} {fail "$path is missing"}
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {fail "$tool is not installed"}
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Load the kit's compiled device models in every run of the folder
set init "set num_threads=1\nset ng_nomodcheck\n"
foreach model {mosvar psp103 psp103_nqs r3_cmc} {
    set path [file join $osdi $model.osdi]
    if {![file isfile $path]} {fail "$path is missing"}
    append init "osdi $path\n"
}
write_file [file join $folder .spiceinit] $init

# Run one deck in the folder and check that it wrote its tables
proc simulate {deck text tables} {
    set name [file rootname [file tail $deck]]
    set text [string map [list \$SIGNOFF_HEADER $::env(SIGNOFF_HEADER) \$SIGNOFF_NETLIST $::env(SIGNOFF_NETLIST) \$STDCELL $::stdcell] $text]
    write_file [file join $::folder $name.sp] $text
    foreach table $tables {file delete -force [file join $::folder $table.dat]}
    say "ngspice $name"
    set log [file join $::folder $name.log]
    if {[catch {exec -ignorestderr ngspice -b $name.sp > $log 2>@1} message]} {
        fail "ngspice $name failed: $message, see $log"
    }
    set output [read_file $log]
    if {[regexp -line {^(Error|ERROR)\M.*$} $output line]} {fail "ngspice $name: $line"}
    if {[regexp -line {^.*simulation\(s\) aborted.*$} $output line]} {fail "ngspice $name: $line"}
    foreach table $tables {
        if {![file isfile [file join $::folder $table.dat]]} {fail "ngspice $name wrote no $table.dat, see $log"}
    }
}

cd $folder

# Run the block benches
foreach {deck tables} {
    detector_sweep detector_sweep
    thyristor_fire thyristor_fire
    thyristor_hold thyristor_hold
    clamp_on clamp_on
    flag_delay flag_delay
    leak_temp {leak_cold leak_room leak_hot}
} {
    set path [file join $root bench model $deck.sp]
    if {![file isfile $path]} {fail "$path is missing"}
    simulate $path [read_file $path] $tables
}

# Run the whole-circuit trigger deck with the top cell's own wiring and the configured leaves
set subcircuits {}
foreach {file cell} {bilevel_clamp_wiring.sp bilevel_clamp_wiring bilevel_clamp.sp bilevel_clamp} {
    set text [read_file [file join $root spice $file]]
    if {![regexp "(?w)^\\.subckt $cell\\M.*?^\\.ends\\M\[^\n\]*" $text subcircuit]} {
        fail "spice/$file has no subcircuit $cell"
    }
    append subcircuits $subcircuit \n
}
set deck [read_file [file join $root bench trigger.sp]]
set include {.include ../spice/bilevel_clamp.sp}
if {[string first $include $deck] < 0} {fail "bench/trigger.sp does not include the top cell as '$include'"}
set leaves ".include \$SIGNOFF_HEADER\n.include \$SIGNOFF_NETLIST\n.include \$STDCELL\n$subcircuits"
simulate trigger.sp [string map [list $include $leaves] $deck] trigger

# Read the transistors' trigger
say "figures of the whole-circuit trigger"
if {[catch {exec tclsh [file join $root scripts figures.tcl] trigger [file join $folder trigger.dat] 2>@1} printed]} {
    fail "figures.tcl trigger failed: $printed"
}
if {![regexp -line {^vtrig_v = (\S+)$} $printed -> transistor_trigger]} {fail "figures.tcl printed no vtrig_v: $printed"}
if {[regexp {never reached} $printed]} {fail "the whole circuit never reached 10 mA: $printed"}

# Fit the model
say "fit"
if {[catch {exec tclsh [file join $root scripts model_fit.tcl] $folder $env(SIGNOFF_TEMP) [file join $folder bilevel_clamp_fit.svh] 2>@1} fitted]} {
    fail "model_fit.tcl failed: $fitted"
}

# Run the model testbench
say "iverilog and vvp"
set sources [list [file join $root model bilevel_clamp.sv] [file join $root model bilevel_clamp_tb.sv]]
if {[catch {exec iverilog -g2012 -I $folder -o [file join $folder model.vvp] {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}
set status [catch {exec vvp -n [file join $folder model.vvp] 2>@1} simulated]
write_file [file join $folder model.log] $simulated
if {$status || ![regexp -line {^model_tb: PASS$} $simulated]} {fail "the model testbench failed:\n$simulated"}
foreach name {model_trigger_v model_hold_v model_hbm_50ns_v} {
    if {![regexp -line "^$name = (\\S+)\$" $simulated -> value($name)]} {fail "the model testbench printed no $name"}
}

# Print the fit, the model and the transistors side by side
puts $fitted
puts "transistor_trigger_v = $transistor_trigger"
foreach name {model_trigger_v model_hold_v model_hbm_50ns_v} {
    puts "$name = $value($name)"
}
puts [format "trigger_err_mv = %.4g" [expr {1e3 * ($value(model_trigger_v) - $transistor_trigger)}]]
