# QFG ring layout

set layout_dir build/layout
file mkdir $layout_dir/devices
source layout/rows.tcl

set top_cell qfg_ring
load $top_cell -force
snap internal

# Device types
# Wide devices are drawn as equal parallel fingers (the count is in the rows below),
# which keeps every row near the height of the starve devices.
device_type starve_p sky130_fd_pr__pfet_01v8_lvt w 7.2 l 2 nf 1 topc 1 botc 0
device_type switch_p sky130_fd_pr__pfet_01v8 w 3 l 0.15 nf 1 topc 1 botc 0
device_type load_p sky130_fd_pr__pfet_01v8_lvt w 1.8 l 2 nf 1 topc 1 botc 0
device_type switch_n sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 topc 0 botc 1
device_type starve_n sky130_fd_pr__nfet_01v8 w 4.2 l 2 nf 1 topc 0 botc 1
device_type load_n sky130_fd_pr__nfet_01v8 w 1.8 l 2 nf 1 topc 0 botc 1
device_type preset_lvt sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.15 nf 1 topc 0 botc 1
device_type preset_n sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 topc 0 botc 1
device_type pseudo sky130_fd_pr__pfet_01v8 w 2 l 2 nf 1 topc 1 botc 0
device_type bias_n sky130_fd_pr__nfet_01v8 w 12 l 2 nf 1 topc 0 botc 1
device_type bias_p sky130_fd_pr__pfet_01v8_lvt w 12 l 2 nf 1 topc 0 botc 1
device_type footer sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 1 topc 0 botc 1
device_type pd_p sky130_fd_pr__pfet_01v8 w 0.42 l 1 nf 1 topc 1 botc 0
device_type pd_pu sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 topc 1 botc 0
device_type tap_p sky130_fd_pr__pfet_01v8_lvt w 1 l 0.7 nf 1 topc 1 botc 0
device_type tap_n sky130_fd_pr__nfet_01v8 w 2.8 l 0.15 nf 1 topc 0 botc 1
device_type coupling sky130_fd_pr__cap_mim_m3_1 w 2 l 2
device_type node sky130_fd_pr__cap_mim_m3_1 w 2 l 2
device_type rail_n sky130_fd_pr__cap_mim_m3_1 w 9 l 9
device_type rail_p sky130_fd_pr__cap_mim_m3_1 w 7.5 l 7.5

# Global trunks, left of the rows
set x_trunks [um 1]
foreach net {vdd vss vring vlow idac vbp vgn vgp preset pd pdb} {
    set trunk_x($net) $x_trunks
    incr x_trunks [um 1]
}
set x_rows [expr {$x_trunks + [um 1]}]
set gap [um 0.45]

# Tap inverter, beside the first and last stages
set n_row [list [list tap p vss [um 1]] {device tap_n vlow n5 osc}]
set p_row [list [list tap n vring [um 1] ring] {device tap_p vring n5 osc ring}]
pad_rows n_row p_row

# Distance from the left edge of a device to the centre of one of its pins
proc pin_offset {key name} {
    global device_pins device_bounds
    array set pin $device_pins($key)
    lassign $pin($name) x0 - x1
    return [expr {($x0 + $x1) / 2 - [lindex $device_bounds($key) 0]}]
}

# Starved stages, one slice each
# The stages are folded (1 5 2 4 3), so that every ring node, the closing one too,
# spans at most two slices. A slice holds the devices whose gates are on its input
# node (the switches and the previous node's load devices) and its own starve
# devices, and the switch drains line up across the channel between the rows.
set order {1 5 2 4 3}
set shift [expr {[pin_offset switch_p D] - [pin_offset switch_n D]}]
foreach k $order {
    set previous [expr {$k == 1 ? 5 : $k - 1}]
    set in n$previous
    set out n$k
    set p_slice [concat \
        [list [list tap n vring [um 1] ring] [list space [expr {max(0, -$shift)}] {}]] \
        [list [list device switch_p pm$k $in $out ring]] \
        [fingers 2 starve_p vring gp$k pm$k ring] \
        [list [list device load_p vring $in vring ring]]]
    set n_slice [concat \
        [list [list tap p vss [um 1]] [list space [expr {max(0, $shift)}] {}]] \
        [list [list device switch_n nm$k $in $out]] \
        [fingers 2 starve_n vlow gn$k nm$k] \
        [list [list device load_n vss $in vss] [list device preset_lvt idac preset gn$k] [list device preset_n vbp preset gp$k]]]
    pad_rows n_slice p_slice
    set n_row [concat $n_row $n_slice]
    set p_row [concat $p_row $p_slice]
}

# Footer and power-down devices
set n_row [concat $n_row [tapped p vss "" {
    {device footer vlow pdb vss} {device preset_n pdb pd vss} {device preset_n idac pd vss} {device preset_n vlow pd vss}}]]
set p_row [concat $p_row [tapped n vring ring {{device pd_pu vring pdb vbp ring}}] [list \
    [list space [um 2] {}] [list tap n vdd [um 1] supply] {device pd_p vdd pd pdb supply}]]

# Bias line stacks
set bias_row {}
foreach {drain source} {idac nb1 nb1 nb2 nb2 nb3 nb3 vss vbp nc1 nc1 nc2 nc2 nc3 nc3 vlow} {
    set bias_row [concat $bias_row [fingers 2 bias_n $drain idac $source]]
}
set bias_row [concat [tapped p vss "" $bias_row] [list [list space [um 2] {}]]]
set p_bias {}
foreach {drain source} {vbp pb1 pb1 pb2 pb2 vring} {
    set p_bias [concat $p_bias [fingers 3 bias_p $drain vbp $source bias]]
}
set bias_row [concat $bias_row [tapped n vring bias $p_bias]]

# Pseudo-resistor array
# Every pair and replica has its own well on its shared source, with the well tap
# between its two units, so both units of a pair see the same surroundings. The nfet
# gate pairs and their replica fill one row and the pfet gate pairs the next, with
# the replica units in the middle and a dummy well at each end.
proc island {well net devices} {
    lassign $devices first second
    return [list \
        [list space [um 0.9] {}] \
        [concat device pseudo $first $well] \
        [list tap n $net [um 1] $well] \
        [concat device pseudo $second $well] \
        [list space [um 0.9] {}]]
}
set dummy {vring vring vring}
foreach side {n p} line {idac vbp} gate {vgn vgp} {
    set row [island dummy_${side}1 vring [list $dummy $dummy]]
    foreach k {1 2 r1 3 r2 4 5} {
        if {[string match r* $k]} {
            set row [concat $row [island replica_$side$k $line [list [list $line $gate $gate] [list $line $gate $gate]]]]
        } else {
            set row [concat $row [island mid$side$k mid$side$k [list [list mid$side$k $gate $line] [list mid$side$k $gate g$side$k]]]]
        }
    }
    set pseudo_row($side) [concat $row [island dummy_${side}2 vring [list $dummy $dummy]]]
}

# Capacitor rows
# Each slot holds the capacitors of the slice above it: the node capacitor of its
# input node and the coupling capacitors from that node to its own gates.
set rail_row {}
set node_row {}
foreach k $order {
    set in n[expr {$k == 1 ? 5 : $k - 1}]
    lappend rail_row [list cap rail_n gn$k vss] [list cap rail_p gp$k vring]
    lappend node_row [list cap node $in vss] [list cap coupling $in gn$k] [list cap coupling $in gp$k]
}

# Stack the rows
# The node capacitors sit right under the stages, to keep the ring nodes short.
lassign [stack_rows $x_rows 0 [list \
    [list down [um 1.2] 0 0 $node_row] \
    [list down $gap 0 0 $n_row] \
    [list up $gap 0 0 $p_row] \
    [list down $gap 0 0 $bias_row] \
    [list up $gap 0 0 $pseudo_row(n)] \
    [list up $gap 0 0 $pseudo_row(p)] \
    [list up [um 1.2] 0 0 $rail_row]] 1] right top
puts "layout: rows end at [expr {$right / 200.0}] x [expr {$top / 200.0}] um"

# Wells
foreach group [array names well_box] {
    lassign $well_box($group) x0 y0 x1 y1
    rect nwell [expr {$x0 - [um 0.3]}] [expr {$y0 - [um 0.3]}] [expr {$x1 + [um 0.3]}] [expr {$y1 + [um 0.3]}]
}

draw_trunks

# Ports
set index 1
foreach net {vdd vss vring idac pd preset osc vgn vgp} {
    port_label $net $index
    incr index
}

select top cell
puts "layout: qfg_ring bounds [lmap v [box values] {expr {$v / 200.0}}] um"
gds write $layout_dir/qfg_ring.gds
quit -noprompt
