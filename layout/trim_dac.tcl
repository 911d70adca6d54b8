# Trim DAC layout

set layout_dir build/layout
file mkdir $layout_dir/devices
source layout/rows.tcl

set top_cell trim_dac
load $top_cell -force
snap internal

# Device types
device_type unit_up sky130_fd_pr__pfet_01v8 w 0.5 l 11 nf 1 topc 0 botc 0
device_type unit_down sky130_fd_pr__pfet_01v8 w 0.5 l 11 nf 1 topc 0 botc 0
device_type logic_p sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 nf 1 topc 1 botc 0
device_type logic_n sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 topc 0 botc 1
device_type switch_p sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 topc 1 botc 0
device_type switch_n sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 topc 0 botc 1
device_type cascode sky130_fd_pr__pfet_01v8_lvt w 2 l 2 nf 1 topc 1 botc 0

# Unit array
# The 101 active fingers fill 7 columns by 15 rows around one centre finger. Mirror
# pairs are taken from the centre outwards and dealt to the devices in proportion
# to their size, so each device is common-centroid and spread over the whole array.
set columns 7
set rows 15
set counts {ref 18 base 17 bit4 8 bit3 4 bit2 2 bit1 1}
set pairs {}
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        set mc [expr {$columns - 1 - $c}]
        set mr [expr {$rows - 1 - $r}]
        if {$c * $rows + $r >= $mc * $rows + $mr} continue
        set dx [expr {($c - $columns / 2) * 12.4}]
        set dy [expr {($r - $rows / 2) * 4.6}]
        set angle [expr {atan2($dy, $dx)}]
        if {$angle < 0} { set angle [expr {$angle + 3.14159265}] }
        lappend pairs [list $c $r $mc $mr [format %.3f [expr {hypot($dx, $dy)}]] $angle]
    }
}
set pairs [lsort -real -index 5 $pairs]
set pairs [lsort -real -index 4 $pairs]

# Place the two outermost pairs as inner dummies
set kind([expr {$columns / 2}],[expr {$rows / 2}]) bit0
foreach pair [lrange $pairs end-1 end] {
    lassign $pair c r mc mr
    set kind($c,$r) dummy
    set kind($mc,$mr) dummy
}
set pairs [lrange $pairs 0 end-2]
set total [llength $pairs]
foreach {name count} $counts { set given($name) 0 }
set slot 0
foreach pair $pairs {
    incr slot
    set best ""
    foreach {name count} $counts {
        set lag [expr {double($count) * $slot / $total - $given($name)}]
        if {$best eq "" || $lag > $best_lag + 1e-9} {
            set best $name
            set best_lag $lag
        }
    }
    incr given($best)
    lassign $pair c r mc mr
    set kind($c,$r) $best
    set kind($mc,$mr) $best
}

# Print the arrangement, top row first
for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
    set line ""
    for {set c 0} {$c < $columns} {incr c} { append line [format "%-6s" $kind($c,$r)] }
    puts "layout: array $line"
}

# Terminal nets of each finger kind
set nets(ref) {vdd gate_line ref_drain}
set nets(base) {vdd gate_line sum}
set nets(dummy) {vdd vdd vdd}
foreach bit {0 1 2 3 4} { set nets(bit$bit) [list vdd unit_gate$bit sum] }

# Trunks left of the array and the logic
set x_trunks [um 1]
foreach net {vdd gate_line sum ref_drain unit_gate4 unit_gate3 unit_gate2 unit_gate1 unit_gate0 pd} {
    set trunk_x($net) $x_trunks
    incr x_trunks [um 1]
}
set x_blocks [expr {$x_trunks + [um 1]}]

# Switch and logic slices, one per bit
set gap [um 0.6]
set p_row [list [list tap n vdd [um 1]] {device logic_p vdd pd pdb} {device cascode sum gate_line idac}]
set n_row [list [list tap p vss [um 1]] {device logic_n vss pd pdb}]
foreach bit {4 3 2 1 0} {
    pad_rows n_row p_row
    lappend p_row \
        [list tap n vdd [um 1]] \
        [list device logic_p vdd trim$bit trimb$bit] \
        [list device logic_p vdd pd enable_mid$bit] \
        [list device logic_p enable_mid$bit trimb$bit enable$bit] \
        [list device logic_p vdd enable$bit enableb$bit] \
        [list device switch_p gate_line enableb$bit unit_gate$bit] \
        [list device switch_p vdd enable$bit unit_gate$bit]
    lappend n_row \
        [list tap p vss [um 1]] \
        [list device logic_n vss trim$bit trimb$bit] \
        [list device logic_n vss pd enable$bit] \
        [list device logic_n vss trimb$bit enable$bit] \
        [list device logic_n vss enable$bit enableb$bit] \
        [list device switch_n gate_line enable$bit unit_gate$bit]
}
lassign [stack_rows $x_blocks 0 [list \
    [list down $gap 0 0 $n_row] \
    [list up $gap 0 0 $p_row]] 1] logic_right logic_top
puts "layout: logic [expr {($logic_right - $x_blocks) / 200.0}] x [expr {$logic_top / 200.0}] um"

# Well of the logic pfets
lassign [lindex $row_spans 1] p_bottom p_top
rect nwell [expr {$x_blocks - [um 0.5]}] [expr {$p_bottom - [um 0.3]}] [expr {$logic_right + [um 0.5]}] [expr {$p_top + [um 0.3]}]

# Array rows, with a ring of dummy fingers and a well tap beside every finger
# Odd rows face down and are shifted, so that no two stubs meet in a channel.
set array_rows {}
for {set r 0} {$r < $rows + 2} {incr r} {
    set odd [expr {$r % 2}]
    set elements [list [list tap n vdd [um 0.8]]]
    for {set c 0} {$c < $columns + 2} {incr c} {
        if {$c == 0 || $r == 0 || $c == $columns + 1 || $r == $rows + 1} {
            set finger dummy
        } else {
            set finger $kind([expr {$c - 1}],[expr {$r - 1}])
        }
        lappend elements [list device [expr {$odd ? "unit_down" : "unit_up"}] {*}$nets($finger)]
        lappend elements [list tap n vdd [um 0.8]]
    }
    lappend array_rows [list [expr {$odd ? "down" : "up"}] [um 0.5] [um [expr {$odd ? 3 : -3}]] [um [expr {$odd ? 0.6 : 0}]] $elements]
}
set array_bottom [expr {$logic_top + [um 2]}]
lassign [stack_rows $x_blocks $array_bottom $array_rows 0] array_right array_top
rect nwell [expr {$x_blocks - [um 0.6]}] [expr {[lindex $row_spans 0 0] - [um 0.6]}] [expr {$array_right + [um 0.6]}] [expr {[lindex $row_spans end 1] + [um 0.6]}]
puts "layout: array [expr {($array_right - $x_blocks) / 200.0}] x [expr {($array_top - $array_bottom) / 200.0}] um"

draw_trunks

# Ports
set index 1
foreach net {vdd vss gate_line ref_drain pd trim4 trim3 trim2 trim1 trim0 idac} {
    port_label $net $index
    incr index
}
select top cell
puts "layout: trim_dac bounds [lmap v [box values] {expr {$v / 200.0}}] um"
gds write $layout_dir/trim_dac.gds
quit -noprompt
