#!/usr/bin/env tclsh
# datasheet waveform plots

set usage "usage: tclsh scripts/plots.tcl \[--config signoff/bilevel_clamp.toml\] \[--out doc/plots\] \[--jobs 2\]"
set leaves {detector thyristor clamp flag}
set largest 60000

set options [dict create --config signoff/bilevel_clamp.toml --out doc/plots --jobs 2]
if {[llength $argv] % 2} { puts stderr $usage; exit 2 }
foreach {key value} $argv {
    if {![dict exists $options $key]} { puts stderr $usage; exit 2 }
    dict set options $key $value
}
set config [dict get $options --config]
set out [dict get $options --out]
set jobs [dict get $options --jobs]
set name [file rootname [file tail $config]]
set scratch build/plots
set today [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

if {[auto_execok signoff] eq ""} { fail "signoff is not installed" }
if {[auto_execok gnuplot] eq ""} { fail "gnuplot is not installed (Debian package gnuplot-nox); make datasheet PLOTS=0 writes the text alone" }
if {![file isfile $config]} { fail "$config is missing" }
file mkdir $out $scratch

# Run one bench and say which netlists it simulated
proc simulate {bench corners} {
    global config jobs leaves
    set command [list signoff sim -j [expr {min($jobs, [llength $corners])}] $config $bench --corner [join $corners ,] --samples 0]
    puts "plots: [join $command]"
    set code [catch {exec {*}$command </dev/null 2>@1} output]
    puts $output

    # a missed row exits 1 as well, so judge each run by the figures that it printed
    foreach corner $corners {
        if {![regexp -line "^$bench $corner: \\w+=\\S" $output]} {
            fail "signoff sim of $bench at $corner printed no figure (exit $code)"
        }
    }
    if {![regexp {Not a sign-off\. ([^;]*);} $output -> netlist]} {
        fail "signoff sim of $bench did not finish (exit $code)"
    }
    set plain {}
    if {[regexp {^Schematic of (.*)$} $netlist -> cells]} {
        foreach cell [split $cells ,] {
            if {[string trim $cell] in $leaves} { lappend plain [string trim $cell] }
        }
    }
    if {[llength $plain]} { return "schematic of [join $plain {, }]" }
    return "extracted leaves"
}

proc waveform {bench corner file} {
    global name
    set path build/signoff/$name.sim.$bench/spec/$bench/$corner/$file
    if {![file isfile $path] || [file size $path] < 100} { fail "$path is missing or empty" }
    return $path
}

# Draw one plot with gnuplot and check its size
proc draw {plot script} {
    global out scratch largest
    set target [file join $out $plot.png]
    set file [file join $scratch $plot.gp]
    set stream [open $file w]
    puts $stream "set terminal pngcairo size 720,520 font \"sans,9\" noenhanced"
    puts $stream "set output '$target'"
    puts $stream "set grid"
    puts $stream "set datafile commentschars '#'"
    puts $stream $script
    puts $stream "unset multiplot"
    puts $stream "set output"
    close $stream
    file delete $target
    if {[catch {exec gnuplot $file 2>@1} message]} { fail "gnuplot on $file: $message" }
    if {![file isfile $target]} { fail "gnuplot wrote no $target" }
    set size [file size $target]
    if {$size > $largest} { fail "$target is $size bytes, over $largest" }
    puts "plots: wrote $target ($size bytes)"
    return $target
}

set captions {}

# Plot the DC trigger curve at three corners
set corners {ss_cold tt ff_hot}
set netlist [simulate trigger $corners]
set lines {}
foreach corner $corners {
    lappend lines "'[waveform trigger $corner trigger.dat]' every ::1 using 2:(\$3 > 0 ? \$3 * 1e3 : 1/0) with lines lw 1.5 title '$corner'"
}
set title "trigger bench, signoff sim of $today, $netlist"
draw trigger "set title '$title'
set xlabel 'rail voltage (V)'
set ylabel 'clamp current (mA)'
set logscale y
set format y '%g'
set xrange \[2.5:5\]
set yrange \[1e-6:20\]
set key bottom right
set arrow from 2.5,10 to 5,10 nohead dt 2
plot [join $lines {, }]"
lappend captions trigger.png "Trigger bench at ss_cold, tt and ff_hot (signoff sim of $today, $netlist). The IP supply current is plotted against the rail voltage on a 1 V/ms ramp, and the dashed line marks the 10 mA trigger level."

# Plot the unpowered HBM pulse
set netlist [simulate hbm tt]
set data [waveform hbm tt hbm.dat]
set title "hbm bench at tt, signoff sim of $today, $netlist"
draw hbm "set multiplot layout 2,1 title '$title'
set xrange \[0:300\]
set ylabel 'voltage (V)'
set key top right
plot '$data' every ::1 using (\$1 * 1e9):2 with lines lw 1.5 title 'VDD', '' every ::1 using (\$1 * 1e9):3 with lines lw 1.5 title 'GATE', 5 with lines dt 2 lc rgb 'gray40' title '5.0 V'
set xlabel 'time (ns)'
set ylabel 'clamp current (A)'
plot '$data' every ::1 using (\$1 * 1e9):4 with lines lw 1.5 lc rgb 'dark-red' title 'IP supply current'"
lappend captions hbm.png "HBM bench at tt (signoff sim of $today, $netlist). A 1 kV pulse with a 10 ns rise and a 100 ns flat top enters the unpowered rail through 1.5 kohm."

# Plot the fastest supply edges at the hot fast corner
set netlist [simulate edges ff_hot]
set edgeTo36 [waveform edges ff_hot edges_1ns.dat]
set edgeTo39 [waveform edges ff_hot edges_over1ns.dat]
set title "edges bench at ff_hot, signoff sim of $today, $netlist"
draw edges "set multiplot layout 2,1 title '$title'
set xrange \[0:100\]
set ylabel 'rail voltage (V)'
set key bottom right
plot '$edgeTo36' every ::1 using (\$1 * 1e9):2 with lines lw 1.5 title '1 ns to 3.6 V', '$edgeTo39' every ::1 using (\$1 * 1e9):2 with lines lw 1.5 title '1 ns to 3.9 V'
set xlabel 'time (ns)'
set ylabel 'clamp current (mA)'
set key top right
plot '$edgeTo36' every ::1 using (\$1 * 1e9):(\$3 * 1e3) with lines lw 1.5 title '1 ns to 3.6 V', '$edgeTo39' every ::1 using (\$1 * 1e9):(\$3 * 1e3) with lines lw 1.5 title '1 ns to 3.9 V', 5 with lines dt 2 lc rgb 'gray40' title '5 mA'"
lappend captions edges.png "Edges bench at ff_hot (signoff sim of $today, $netlist). The rail rises from 0 to 3.6 V and to 3.9 V in 1 ns through 10 ohm, and the current of an unfired clamp cell is taken off the clamp current."

# Plot pulses on a live rail and the release after them
set netlist [simulate release tt]
set pulse1000 [waveform release tt release_1000.dat]
set pulse400 [waveform release tt release_400.dat]
set title "release bench at tt, signoff sim of $today, $netlist"
draw release "set multiplot layout 2,1 title '$title'
set xrange \[0.9:2.2\]
set ylabel 'rail voltage (V)'
set key top right
plot '$pulse1000' every ::1 using (\$1 * 1e6):2 with lines lw 1.5 title '1 kV', '$pulse400' every ::1 using (\$1 * 1e6):2 with lines lw 1.5 title '400 V', 3.6 with lines dt 2 lc rgb 'gray40' title '3.6 V'
set xlabel 'time (us)'
set ylabel 'clamp current (mA)'
set logscale y
set format y '%g'
set yrange \[1e-4:1e3\]
plot '$pulse1000' every ::1 using (\$1 * 1e6):(\$3 > 0 ? \$3 * 1e3 : 1/0) with lines lw 1.5 title '1 kV', '$pulse400' every ::1 using (\$1 * 1e6):(\$3 > 0 ? \$3 * 1e3 : 1/0) with lines lw 1.5 title '400 V', 0.1 with lines dt 2 lc rgb 'gray40' title '100 uA'"
lappend captions release.png "Release bench at tt (signoff sim of $today, $netlist). Pulses of 1 kV and 400 V arrive at 1 us on a rail held at 3.6 V through 10 ohm, and the dashed line marks the 100 uA release limit."

# Write the captions for the datasheet
set stream [open [file join $out plots.txt] w]
puts $stream "# written by scripts/plots.tcl (make datasheet): file, then caption, separated by a tab"
foreach {file caption} $captions {
    puts $stream "$file\t$caption"
}
close $stream
puts "plots: wrote [expr {[llength $captions] / 2}] plots and [file join $out plots.txt]"
