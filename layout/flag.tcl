# EOS flag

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

# label a port on a metal box
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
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
    load flag -silent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

load flag -silent
box values 0 0 0 0

# set the down-shifter's centre, the rows, the buffer columns and the Metal2 track between the rows
# The down-shifter grows to the left and up from the load, so the buffer and the ports keep their places.
set shift_x -1.245
set shift_y 0.21
set pmos_y 4.0
set columns {3.1 5.4 7.7}
set wire_y 1.8

# set the gate contact offsets of the buffer devices, as the generator draws them
set nmos_gate {0.445 0.735 0.445 0.735 0.815 1.105}
set pmos_gate {0.635 0.925 0.635 0.925 1.195 1.485}

# place the down-shifter, its load above it and the buffer columns
# Source and drain vias are left out wherever the strip is wired on Metal1,
# because every unwired Metal2 stub of the generator is below the minimum area.
puts "flag: placing devices"
device sg13_hv_nmos {w 2 l 0.45 nf 4 m 1 guard 1 conn_gates 1 viasrc 0 viadrn 0} $shift_x $shift_y
device sg13_lv_pmos {w 0.15 l 2 nf 1 m 1 guard 1 viasrc 0 viadrn 0} 0 $pmos_y
set nmos_params {l 0.13 nf 1 m 1 guard 1 viasrc 0 viadrn 0}
set pmos_params {l 0.13 nf 1 m 1 guard 1 viasrc 0 viadrn 0}
foreach x $columns nmos_w {0.74 0.74 1.48} pmos_w {1.12 1.12 2.24} {
    device sg13_lv_nmos [dict merge $nmos_params [list w $nmos_w]] $x 0
    device sg13_lv_pmos [dict merge $pmos_params [list w $pmos_w]] $x $pmos_y
}

# place the bootstrap capacitor above the load
set cap_x 2.9
set cap_y 8.6
device cap_cmim {w 4 l 4} $cap_x $cap_y

# merge the buffer wells, all on VDDL
puts "flag: wiring"
rect nwell 1.875 1.83 8.925 6.17

# tie the sources to their rings
rect metal1 [expr {$shift_x - 2.15}] [expr {$shift_y - 0.1}] [expr {$shift_x - 1.7}] [expr {$shift_y + 0.1}]
rect metal1 [expr {$shift_x + 1.7}] [expr {$shift_y - 0.1}] [expr {$shift_x + 2.15}] [expr {$shift_y + 0.1}]
rect metal1 -1.7 [expr {$pmos_y - 0.17}] -1.13 [expr {$pmos_y + 0.17}]
foreach x $columns {
    rect metal1 [expr {$x - 0.74}] -0.2 [expr {$x - 0.38}] 0.0
    rect metal1 [expr {$x - 0.74}] [expr {$pmos_y + 0.1}] [expr {$x - 0.38}] [expr {$pmos_y + 0.3}]
}

# join the substrate rings and the well rings
set previous 1.0
foreach x $columns {
    rect metal1 $previous -0.65 [expr {$x - 0.84}] -0.35
    set previous [expr {$x + 0.84}]
}
set previous 1.8
foreach x $columns {
    rect metal1 $previous [expr {$pmos_y + 0.1}] [expr {$x - 0.84}] [expr {$pmos_y + 0.3}]
    set previous [expr {$x + 0.84}]
}

# widen the load drain strip to the minimum Metal1 area
# The generator's own vias on this 0.15 um device leave its strips 0.16 um from the gate contacts (M1.b), so they are drawn here.
rect metal1 1.13 [expr {$pmos_y - 0.17}] 1.46 [expr {$pmos_y + 0.17}]
rect via1 1.2 [expr {$pmos_y - 0.1}] 1.4 [expr {$pmos_y + 0.1}]
rect via1 -1.42 [expr {$pmos_y - 0.1}] -1.22 [expr {$pmos_y + 0.1}]

# take the load gate down to the down-shifter ring, clear of its gate bar
set ring_y [expr {$shift_y + 1.59}]
rect metal2 0.65 [expr {$ring_y - 0.145}] 0.85 [expr {$pmos_y - 0.16}]
rect metal1 0.6 [expr {$ring_y - 0.145}] 0.9 [expr {$ring_y + 0.145}]
rect via1 0.65 [expr {$ring_y - 0.1}] 0.85 [expr {$ring_y + 0.1}]

# join the down-shifter sources under its drains
set source_y [expr {$shift_y - 0.5}]
foreach x [list [expr {$shift_x - 1.66}] $shift_x [expr {$shift_x + 1.66}]] {
    rect via1 [expr {$x - 0.1}] [expr {$source_y - 0.1}] [expr {$x + 0.1}] [expr {$source_y + 0.1}]
}
rect metal2 [expr {$shift_x - 1.76}] [expr {$source_y - 0.145}] [expr {$shift_x + 1.76}] [expr {$source_y + 0.145}]

# join the down-shifter drains and run SHIFT up to the load drain and the first gate
set drain_y [expr {$shift_y + 0.5}]
foreach x [list [expr {$shift_x - 0.83}] [expr {$shift_x + 0.83}]] {
    rect via1 [expr {$x - 0.1}] [expr {$drain_y - 0.1}] [expr {$x + 0.1}] [expr {$drain_y + 0.1}]
}
rect metal2 [expr {$shift_x - 0.93}] [expr {$drain_y - 0.145}] 1.4 [expr {$drain_y + 0.145}]
set stack_y 5.6
rect metal2 1.2 [expr {$drain_y - 0.145}] 1.4 $stack_y

# wire the buffer gates and drains
foreach x $columns {nmos_low nmos_high} $nmos_gate {pmos_low pmos_high} $pmos_gate {
    rect metal2 [expr {$x - 0.1}] $nmos_low [expr {$x + 0.1}] [expr {$pmos_y - $pmos_low}]
    rect metal2 [expr {$x - 0.1}] [expr {-$nmos_high - 0.465}] [expr {$x + 0.1}] [expr {-$nmos_low}]
    rect via1 [expr {$x + 0.155}] -0.15 [expr {$x + 0.355}] 0.05
    rect via1 [expr {$x + 0.155}] [expr {$pmos_y + 0.1}] [expr {$x + 0.355}] [expr {$pmos_y + 0.3}]
    rect metal2 [expr {$x + 0.155}] -0.195 [expr {$x + 0.53}] 0.095
    rect metal2 [expr {$x + 0.155}] [expr {$pmos_y + 0.055}] [expr {$x + 0.53}] [expr {$pmos_y + 0.345}]
    rect metal2 [expr {$x + 0.33}] -0.195 [expr {$x + 0.53}] [expr {$pmos_y + 0.345}]
    rect metal2 [expr {$x - 0.1}] [expr {$pmos_y + $pmos_low}] [expr {$x + 0.1}] [expr {$pmos_y + $pmos_high + 0.465}]
}

# drive each gate from the stage before
set previous 1.2
foreach x $columns {
    rect metal2 $previous $wire_y [expr {$x + 0.1}] [expr {$wire_y + 0.2}]
    set previous [expr {$x + 0.33}]
}

# drop the capacitor bottom plate to SHIFT
# The stack stays 0.81 um clear of the MIM, which Magic's rule set asks for (MIM.i).
via via2 metal2 metal3 1.3 $stack_y
via via3 metal3 metal4 1.3 $stack_y
via via4 metal4 metal5 1.3 $stack_y
rect metal5 1.1 $stack_y 1.5 [expr {$cap_y - 2.05}]

# bring the capacitor top plate out on TopMetal1 and down to the load source
set drop_x -1.32
rect metal6 -2.0 [expr {$cap_y - 0.82}] $cap_x [expr {$cap_y + 0.82}]
rect metal5 -1.8 [expr {$cap_y - 0.6}] -0.3 [expr {$cap_y + 0.6}]
rect via5 [expr {$drop_x - 0.31}] [expr {$cap_y - 0.31}] [expr {$drop_x + 0.31}] [expr {$cap_y + 0.31}]
via via4 metal4 metal5 $drop_x $cap_y
via via3 metal3 metal4 $drop_x $cap_y
via via2 metal2 metal3 $drop_x $cap_y
rect metal2 -1.42 [expr {$pmos_y - 0.145}] -1.22 $cap_y

# label the ports
puts "flag: labelling ports"
rect metal2 -0.2 -1.8 0.2 [expr {$shift_y - 1.0}]
pin GATE metal2 -0.2 -1.8 0.2 -1.4
pin VDDL metal2 -1.42 6.0 -1.22 7.0
set last [lindex $columns end]
pin EOS_FLAG metal2 [expr {$last + 0.33}] 2.5 [expr {$last + 0.53}] 3.5
rect metal2 4.05 -0.7 4.45 -0.3
rect via1 4.15 -0.6 4.35 -0.4
pin VSS metal2 4.05 -0.7 4.45 -0.3

# check and write
drc check
drc catchup
puts "flag: Magic DRC count [drc list count total]"
file mkdir build/gds
gds write build/gds/flag.gds
puts "flag: wrote build/gds/flag.gds"
quit -noprompt
