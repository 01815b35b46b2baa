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
# RBOOST is centred so that its well ring keeps its right edge for any segment count
set rboost_segments 14
set rboost_x [expr {(16 - $rboost_segments) * 0.49}]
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

# place RBOOST as fourteen 25 um segments over a VDD n-well, then the PMOS
# Straight segments strapped in series, because the kit's deck refuses the generator's meander.
puts "thyristor: placing devices"
device rhigh [list w 0.5 l 25 nx $rboost_segments m 1 bar 0 guard 1 n_guard 1 vias 0] $rboost_x 0
device sg13_hv_pmos {w 10 l 0.45 nf 4 m 1 guard 1} $mboost_x 0
device sg13_hv_pmos {w 10 l 0.45 nf 1 m 1 guard 1} $mp_x 0

# place MFB and MFBB as two fingers with their own sources on CUT and CUTB, then RG
device sg13_hv_nmos {w 8 l 1 nf 2 m 1 guard 1 doverlap 0} $pair_x 0
device rppd {w 1 l 20 m 1 bar 0 guard 1} $rg_x 0

# The generator stops at 30 um a side, while MIM.g allows 5625 um2, so its limit is raised to draw 32 um.
device cap_cmim {w 32 l 32 wmax 32 lmax 32} $cg_x 0

# place CKICK under CG and RKICK beside it, below the row
set kick_x 35.855
set kick_y -28.1
set rkick_x 53.855
set rkick_y -24.8
set mkd_x 29.5
set mkd_y -42.5
device cap_cmim {w 20 l 20} $kick_x $kick_y
device rhigh {w 0.5 l 10 nx 10 m 1 bar 0 guard 1 vias 0} $rkick_x $rkick_y
device sg13_hv_nmos {w 2 l 1 nf 1 m 1 guard 1} $mkd_x $mkd_y

# strap the RBOOST segments in series
puts "thyristor: wiring"
set pitch 0.98
set first [expr {$rboost_x - ($rboost_segments - 1) * $pitch / 2.0}]
for {set index 0} {$index < $rboost_segments - 1} {incr index} {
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
rect metal1 [expr {$rboost_x + $rboost_segments * 0.49 + 0.66}] -0.15 [expr {$mboost_x - 2.2}] 0.15
rect metal1 [expr {$mboost_x + 2.2}] -0.15 [expr {$mp_x - 0.95}] 0.15
rect metal1 [expr {$mp_x + 0.5}] -0.15 [expr {$mp_x + 0.9}] 0.15

# join the VSS rings and tie RG's lower end to its ring
rect metal1 [expr {$pair_x + 2.1}] -0.15 [expr {$rg_x - 1.09}] 0.15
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
foreach x [list [expr {$pair_x - 0.945}] [expr {$pair_x + 0.945}]] {
    rect via2 [expr {$x - 0.1}] 4.12 [expr {$x + 0.1}] 4.32
}
rect metal3 [expr {$pair_x - 1.335}] 4.02 [expr {$pair_x + 1.335}] 4.42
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
set tail [expr {$first + ($rboost_segments - 1) * $pitch}]
rect metal1 [expr {$tail - 0.2}] -12.98 [expr {$tail + 0.2}] -12.58
rect via1 [expr {$tail - 0.1}] -12.88 [expr {$tail + 0.1}] -12.68
via via2 metal2 metal3 $tail -12.78
rect metal3 [expr {$tail - 0.2}] -12.98 [expr {$tail + 0.2}] [expr {$boost_y + 0.2}]
rect metal3 [expr {$tail - 0.2}] [expr {$boost_y - 0.2}] [expr {$pair_x + 1.835}] [expr {$boost_y + 0.2}]
rect via2 [expr {$mboost_x - 0.1}] -6.0 [expr {$mboost_x + 0.1}] -5.8
rect metal3 [expr {$mboost_x - 0.2}] -6.1 [expr {$mboost_x + 0.2}] $boost_y
rect via2 [expr {$pair_x + 1.535}] [expr {$boost_y - 0.1}] [expr {$pair_x + 1.735}] [expr {$boost_y + 0.1}]

# run the DET track from the MFB drain to the MP gate
rect metal3 [expr {$mp_x - 0.2}] [expr {$det_y - 0.2}] [expr {$pair_x - 1.435}] [expr {$det_y + 0.2}]
rect via2 [expr {$pair_x - 1.735}] [expr {$det_y - 0.1}] [expr {$pair_x - 1.535}] [expr {$det_y + 0.1}]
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

# strap the RKICK segments in series, leaving both ends on top
for {set index 0} {$index < 9} {incr index} {
    set left [expr {$rkick_x - 4.41 + $index * $pitch - 0.23}]
    set right [expr {$rkick_x - 4.41 + ($index + 1) * $pitch + 0.23}]
    if {$index % 2 == 0} {
        rect metal1 $left [expr {$rkick_y - 5.36}] $right [expr {$rkick_y - 5.2}]
    } else {
        rect metal1 $left [expr {$rkick_y + 5.2}] $right [expr {$rkick_y + 5.36}]
    }
}

# stack each RKICK end up to metal4
set head_y [expr {$rkick_y + 5.28}]
set kick_end [expr {$rkick_x - 4.41}]
set cutb_end [expr {$rkick_x + 4.41}]
foreach x [list $kick_end $cutb_end] {
    rect metal1 [expr {$x - 0.2}] [expr {$head_y - 0.2}] [expr {$x + 0.2}] [expr {$head_y + 0.2}]
    via via1 metal1 metal2 $x $head_y
    via via2 metal2 metal3 $x $head_y
    via via3 metal3 metal4 $x $head_y
}

# bring KICK from the RKICK end onto the CKICK top plate in TopMetal1
via via4 metal4 metal5 $kick_end $head_y
rect via5 [expr {$kick_end - 0.31}] [expr {$head_y - 0.31}] [expr {$kick_end + 0.31}] [expr {$head_y + 0.31}]
rect metal6 [expr {$kick_x + 9.15}] [expr {$head_y - 0.82}] [expr {$kick_end + 0.73}] [expr {$head_y + 0.82}]

# run CUTB from the MFBB source down to the drain and gate of MKD in metal4
set drain [expr {$mkd_x - 0.69}]
set source [expr {$mkd_x + 0.69}]
rect via2 [expr {$pair_x + 0.155}] -0.1 [expr {$pair_x + 0.355}] 0.1
rect metal3 [expr {$pair_x + 0.155}] -0.2 24.5 0.2
rect via3 24.2 -0.1 24.4 0.1
rect metal4 24.1 [expr {$mkd_y - 0.8}] 24.5 0.2
rect metal2 [expr {$drain - 0.1}] [expr {$mkd_y + 0.97}] [expr {$mkd_x}] [expr {$mkd_y + 1.365}]
foreach x [list $drain $source] {
    rect via2 [expr {$x - 0.1}] [expr {$mkd_y - 0.7}] [expr {$x + 0.1}] [expr {$mkd_y - 0.5}]
    rect metal3 [expr {$x - 0.2}] [expr {$mkd_y - 0.8}] [expr {$x + 0.2}] [expr {$mkd_y - 0.4}]
    rect via3 [expr {$x - 0.1}] [expr {$mkd_y - 0.7}] [expr {$x + 0.1}] [expr {$mkd_y - 0.5}]
}
rect metal4 24.1 [expr {$mkd_y - 0.8}] [expr {$drain + 0.2}] [expr {$mkd_y - 0.4}]

# run KD from the source of MKD up to the far RKICK end in metal4
rect metal4 [expr {$source - 0.2}] [expr {$mkd_y - 0.8}] [expr {$source + 0.2}] -16.9
rect metal4 [expr {$source - 0.2}] -17.3 [expr {$cutb_end + 0.2}] -16.9
rect metal4 [expr {$cutb_end - 0.2}] [expr {$head_y - 0.2}] [expr {$cutb_end + 0.2}] -16.9

# tie the MKD ring to the CKICK bottom plate from outside its left side
set tie_x [expr {$mkd_x - 1.6}]
set tie_y [expr {$mkd_y + 0.5}]
rect metal1 [expr {$tie_x - 0.2}] [expr {$tie_y - 0.2}] [expr {$mkd_x - 1.12}] [expr {$tie_y + 0.2}]
via via1 metal1 metal2 $tie_x $tie_y
via via2 metal2 metal3 $tie_x $tie_y
via via3 metal3 metal4 $tie_x $tie_y
via via4 metal4 metal5 $tie_x $tie_y
rect metal5 [expr {$tie_x - 0.2}] $tie_y [expr {$tie_x + 0.2}] [expr {$kick_y - 10.4}]

# tie the RKICK ring and the CKICK bottom plate to the CG bottom plate
set ring_x [expr {$rkick_x - 5.22}]
rect metal1 [expr {$ring_x - 0.2}] [expr {$rkick_y - 0.2}] [expr {$ring_x + 0.2}] [expr {$rkick_y + 0.2}]
via via1 metal1 metal2 $ring_x $rkick_y
via via2 metal2 metal3 $ring_x $rkick_y
via via3 metal3 metal4 $ring_x $rkick_y
via via4 metal4 metal5 $ring_x $rkick_y
rect metal5 [expr {$kick_x + 10.0}] [expr {$rkick_y - 0.2}] [expr {$ring_x + 0.2}] [expr {$rkick_y + 0.2}]
rect metal5 [expr {$kick_x - 2.0}] [expr {$kick_y + 10.4}] [expr {$kick_x + 2.0}] -16.2

# label the ports on the Metal2 strips
puts "thyristor: labelling ports"
pin VDD metal2 [expr {$mp_x + 0.315}] -4.5 [expr {$mp_x + 0.515}] -3.5
pin DET metal2 [expr {$pair_x - 1.735}] 0.5 [expr {$pair_x - 1.535}] 1.5
pin CUT metal2 [expr {$pair_x - 0.355}] 0.5 [expr {$pair_x - 0.155}] 1.5
pin CUTB metal2 [expr {$pair_x + 0.155}] 0.5 [expr {$pair_x + 0.355}] 1.5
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
