# thyristor delay stage

# draw one box on one layer, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one via with 0.4 um pads on both metals
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# label a port on a metal box, painted in the top cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# generate one device and place its centre at x, y
proc device {type params x y} {
    set p [dict merge [sg13g2::${type}_defaults] $params]
    set p [sg13g2::${type}_check $p]
    set cell [magic::gencell_makecell sg13g2::$type {*}$p]
    load thyristor -silent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

load thyristor -silent
box values 0 0 0 0

# set the device centres along one row, with the VDD wells abutted
set rboost_x 0.0
set mboost_x 11.865
set mp_x 16.5
set pair_x 21.5
set rg_x 26.05
set cg_x 45.4

# set the Metal3 tracks over the transistors
set vdd_y 3.0
set gate_y 2.0
set boost_y -1.0
set det_y -3.0

# place RBOOST as sixteen 25 um segments over a VDD n-well, then the PMOS
# Straight segments strapped in series, because the kit's deck refuses the generator's meander.
puts "thyristor: placing devices"
device rhigh {w 0.5 l 25 nx 16 m 1 bar 0 guard 1 n_guard 1 vias 0} $rboost_x 0
device sg13_hv_pmos {w 10 l 0.45 nf 4 m 1 guard 1} $mboost_x 0
device sg13_hv_pmos {w 10 l 0.45 nf 1 m 1 guard 1} $mp_x 0

# place MFB and MFBB as two fingers around the shared CUT strip, then RG
device sg13_hv_nmos {w 8 l 1 nf 2 m 1 guard 1} $pair_x 0
device rppd {w 1 l 20 m 1 bar 0 guard 1} $rg_x 0

# The generator stops at 30 um a side, while MIM.g allows 5625 um2, so its limit is raised to draw 32 um.
device cap_cmim {w 32 l 32 wmax 32 lmax 32} $cg_x 0

# strap the RBOOST segments in series
puts "thyristor: wiring"
set pitch 0.98
set first [expr {$rboost_x - 7.35}]
for {set index 0} {$index < 15} {incr index} {
    set left [expr {$first + $index * $pitch - 0.23}]
    set right [expr {$first + ($index + 1) * $pitch + 0.23}]
    if {$index % 2 == 0} {
        rect metal1 $left 12.7 $right 12.86
    } else {
        rect metal1 $left -12.86 $right -12.7
    }
}

# tie the VDD end of RBOOST to its well ring
rect metal1 [expr {$first - 0.23}] -13.5 [expr {$first + 0.23}] -12.7

# join the VDD rings and tie MP's source to its ring
rect metal1 [expr {$rboost_x + 8.5}] -0.15 [expr {$mboost_x - 2.2}] 0.15
rect metal1 [expr {$mboost_x + 2.2}] -0.15 [expr {$mp_x - 0.95}] 0.15
rect metal1 [expr {$mp_x + 0.5}] -0.15 [expr {$mp_x + 0.9}] 0.15

# join the VSS rings and tie RG's lower end to its ring
rect metal1 [expr {$pair_x + 1.92}] -0.15 [expr {$rg_x - 1.09}] 0.15
rect metal1 [expr {$rg_x - 0.48}] -10.95 [expr {$rg_x + 0.48}] -10.3

# extend the MBOOST gate contacts past the ring and join them in a comb on both sides
foreach gate {-1.245 -0.415 0.415 1.245} {
    set x [expr {$mboost_x + $gate}]
    rect metal2 [expr {$x - 0.115}] 5.075 [expr {$x + 0.115}] 6.0
    rect metal2 [expr {$x - 0.115}] -6.0 [expr {$x + 0.115}] -5.075
}
rect metal2 [expr {$mboost_x - 1.36}] 5.8 [expr {$mboost_x + 1.36}] 6.0
rect metal2 [expr {$mboost_x - 1.36}] -6.0 [expr {$mboost_x + 1.36}] -5.8

# extend both MP gate contacts, the upper one to the minimum area
rect metal2 [expr {$mp_x - 0.115}] 5.075 [expr {$mp_x + 0.115}] 5.75
rect metal2 [expr {$mp_x - 0.115}] -6.1 [expr {$mp_x + 0.115}] -5.075

# run the VDD track over the PMOS sources
rect metal3 [expr {$mboost_x - 1.03}] [expr {$vdd_y - 0.2}] [expr {$mp_x + 0.615}] [expr {$vdd_y + 0.2}]
foreach x [list [expr {$mboost_x - 0.83}] [expr {$mboost_x + 0.83}] [expr {$mp_x + 0.415}]] {
    rect via2 [expr {$x - 0.1}] [expr {$vdd_y - 0.1}] [expr {$x + 0.1}] [expr {$vdd_y + 0.1}]
}

# run the GATE track over the PMOS drains, out to RG and the TopMetal1 stack of CG
set stack_x 28.0
rect metal3 [expr {$mboost_x - 1.86}] [expr {$gate_y - 0.2}] [expr {$stack_x + 0.2}] [expr {$gate_y + 0.2}]
foreach x [list [expr {$mboost_x - 1.66}] $mboost_x [expr {$mboost_x + 1.66}] [expr {$mp_x - 0.415}]] {
    rect via2 [expr {$x - 0.1}] [expr {$gate_y - 0.1}] [expr {$x + 0.1}] [expr {$gate_y + 0.1}]
}

# take the MFB and MFBB gates down to the GATE track
foreach x [list [expr {$pair_x - 0.69}] [expr {$pair_x + 0.69}]] {
    rect via2 [expr {$x - 0.1}] 4.12 [expr {$x + 0.1}] 4.32
}
rect metal3 [expr {$pair_x - 1.08}] 4.02 [expr {$pair_x + 1.08}] 4.42
rect metal3 [expr {$pair_x + 0.49}] [expr {$gate_y - 0.2}] [expr {$pair_x + 0.89}] 4.42

# join the upper end of RG to the GATE track
rect via2 [expr {$rg_x - 0.1}] 10.14 [expr {$rg_x + 0.1}] 10.34
rect metal3 [expr {$rg_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$rg_x + 0.2}] 10.44

# bring the CG top plate out on TopMetal1 and down to the GATE track
rect metal6 [expr {$stack_x - 0.73}] [expr {$gate_y - 0.82}] [expr {$cg_x - 15.0}] [expr {$gate_y + 0.82}]
rect via5 [expr {$stack_x - 0.31}] [expr {$gate_y - 0.31}] [expr {$stack_x + 0.31}] [expr {$gate_y + 0.31}]
via via4 metal4 metal5 $stack_x $gate_y
via via3 metal3 metal4 $stack_x $gate_y

# run the BOOST track from the RBOOST end to the MBOOST gates and the MFBB drain
set tail [expr {$first + 15 * $pitch}]
rect metal1 [expr {$tail - 0.2}] -12.98 [expr {$tail + 0.2}] -12.58
rect via1 [expr {$tail - 0.1}] -12.88 [expr {$tail + 0.1}] -12.68
via via2 metal2 metal3 $tail -12.78
rect metal3 [expr {$tail - 0.2}] -12.98 [expr {$tail + 0.2}] [expr {$boost_y + 0.2}]
rect metal3 [expr {$tail - 0.2}] [expr {$boost_y - 0.2}] [expr {$pair_x + 1.58}] [expr {$boost_y + 0.2}]
rect via2 [expr {$mboost_x - 0.1}] -6.0 [expr {$mboost_x + 0.1}] -5.8
rect metal3 [expr {$mboost_x - 0.2}] -6.1 [expr {$mboost_x + 0.2}] $boost_y
rect via2 [expr {$pair_x + 1.28}] [expr {$boost_y - 0.1}] [expr {$pair_x + 1.48}] [expr {$boost_y + 0.1}]

# run the DET track from the MFB drain to the MP gate
rect metal3 [expr {$mp_x - 0.2}] [expr {$det_y - 0.2}] [expr {$pair_x - 1.18}] [expr {$det_y + 0.2}]
rect via2 [expr {$pair_x - 1.48}] [expr {$det_y - 0.1}] [expr {$pair_x - 1.28}] [expr {$det_y + 0.1}]
rect via2 [expr {$mp_x - 0.1}] -6.0 [expr {$mp_x + 0.1}] -5.8
rect metal3 [expr {$mp_x - 0.2}] -6.1 [expr {$mp_x + 0.2}] $det_y

# tie the RG ring and the CG bottom plate to VSS
set vss_x [expr {$rg_x + 1.06}]
set vss_y -8.0
via via1 metal1 metal2 $vss_x $vss_y
via via2 metal2 metal3 $vss_x $vss_y
via via3 metal3 metal4 $vss_x $vss_y
via via4 metal4 metal5 $vss_x $vss_y
rect metal5 $vss_x [expr {$vss_y - 0.2}] [expr {$cg_x - 16.5}] [expr {$vss_y + 0.2}]

# label the ports on the Metal2 strips
puts "thyristor: labelling ports"
pin VDD metal2 [expr {$mp_x + 0.315}] -4.5 [expr {$mp_x + 0.515}] -3.5
pin DET metal2 [expr {$pair_x - 1.48}] 0.5 [expr {$pair_x - 1.28}] 1.5
pin CUT metal2 [expr {$pair_x - 0.1}] 0.5 [expr {$pair_x + 0.1}] 1.5
pin GATE metal2 [expr {$mp_x - 0.515}] -4.5 [expr {$mp_x - 0.315}] -3.5
pin VSS metal2 [expr {$vss_x - 0.2}] [expr {$vss_y - 0.2}] [expr {$vss_x + 0.2}] [expr {$vss_y + 0.2}]

# check and write
drc check
drc catchup
puts "thyristor: Magic DRC count [drc list count total]"
file mkdir build/gds
gds write build/gds/thyristor.gds
puts "thyristor: wrote build/gds/thyristor.gds"

# add the resistor implants that Magic leaves out
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
if {[catch {exec $python scripts/resistor_layers.py build/gds/thyristor.gds >@ stdout 2>@ stderr}]} {
    puts stderr "thyristor: resistor_layers.py failed"
    exit 1
}
quit -noprompt
