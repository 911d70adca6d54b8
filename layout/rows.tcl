# Rows, channels and trunks

snap internal

# Internal units are 5 nm
proc um {value} { return [expr {round($value * 200)}] }

set track_pitch [um 0.66]
set track_half [um 0.16]
set trunk_half [um 0.25]
set channel_margin [um 0.4]

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}
}

proc bounds {boxes} {
    set result [lindex $boxes 0]
    foreach b $boxes {
        lassign $result x0 y0 x1 y1
        lassign $b bx0 by0 bx1 by1
        set result [list [expr {min($x0,$bx0)}] [expr {min($y0,$by0)}] [expr {max($x1,$bx1)}] [expr {max($y1,$by1)}]]
    }
    return $result
}

# Make a device type once and read its pins from the saved cell
proc device_type {key kind args} {
    global device_cells device_pins device_bounds device_tab layout_dir
    if {[info exists device_cells($key)]} return
    set top [cellname list self]
    load scratch_$key -force
    box 0 0 0 0
    magic::gencell sky130::$kind g_$key {*}$args guard 0 full_metal 1
    set cell [lindex [cellname list children scratch_$key] 0]
    load $cell
    set here [pwd]
    cd $layout_dir/devices
    save $cell
    cd $here
    load $top
    set device_cells($key) $cell

    # Magic writes a cell in whole lambda when it can, so scale those to internal units
    set handle [open $layout_dir/devices/$cell.mag]
    set text [read $handle]
    set scale [expr {[regexp {\nmagscale 1 2\n} $text] ? 1 : 2}]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect" && $layer ne "checkpaint"} {
            set rect [lmap value [lrange $line 1 4] {expr {$value * $scale}}]
            lappend shapes($layer) $rect
            lappend shapes(all) $rect
        }
    }
    close $handle
    set device_bounds($key) [bounds $shapes(all)]

    # Capacitor plates: top on the fourth metal, bottom on the third
    if {[info exists shapes(mimcapcontact)]} {
        set contact [bounds $shapes(mimcapcontact)]
        set top {}
        foreach m $shapes(metal4) {
            if {[overlaps $m $contact]} { lappend top $m }
        }
        set device_pins($key) [list T [bounds $top] B [bounds $shapes(via3)]]
        return
    }

    # A device drawn without a gate contact gets a small one at placement
    # The generator's full-length contact head adds about 2 fF to every 11 um gate.
    if {![info exists shapes(polycont)]} {
        set poly [bounds $shapes(poly)]
        set device_tab($key) $poly
        lassign $device_bounds($key) x0 y0 x1 y1
        set device_bounds($key) [list $x0 [expr {min($y0, [lindex $poly 1] - [um 0.45])}] $x1 [expr {max($y1, [lindex $poly 3] + [um 0.45])}]]
    }

    # Sort the contacts into gate, left and right pins
    set sides {}
    foreach via $shapes(viali) {
        set pin [list $via]
        foreach m $shapes(metal1) {
            if {[overlaps $m $via]} { lappend pin $m }
        }
        set pin [bounds $pin]
        set gate 0
        foreach c [expr {[info exists shapes(polycont)] ? $shapes(polycont) : {}}] {
            if {[overlaps $c $via]} { set gate 1 }
        }
        if {$gate} {
            set pins(G) $pin
        } else {
            lappend sides $pin
        }
    }
    set sides [lsort -integer -index 0 $sides]
    set pins(S) [lindex $sides 0]
    set pins(D) [lindex $sides end]
    set device_pins($key) [array get pins]
}

# Place a row of devices and taps; return its pins and height
# An element is {device KEY S G D [WELL]}, {tap KIND NET WIDTH [WELL]}, {cap KEY TOP BOTTOM}
# or {space WIDTH TRUNKS}.
proc place_row {x0 y orient gap goffset elements} {
    global device_cells device_pins device_bounds device_tab
    set pins {}
    set x $x0
    set top $y
    set away [expr {$orient eq "up" ? "down" : "up"}]
    foreach element $elements {
        if {[lindex $element 0] eq "space"} {
            lassign $element - width nets
            set column [expr {$x + [um 0.5]}]
            foreach net $nets {
                if {![info exists ::trunk_x($net)]} { set ::trunk_x($net) $column }
                incr column [um 1.0]
            }
            incr x $width
            continue
        }
        if {[lindex $element 0] eq "tap"} {
            lassign $element - kind net width group
            set box [tap $kind $x $y [expr {$x + $width}]]
            lassign $box bx0 by0 bx1 by1
            lappend pins [list $net $away [expr {($bx0 + $bx1) / 2}] $by0 $by1]
            well_extend $group $x $y [expr {$x + $width}] [expr {$y + [um 0.5]}]
            set x [expr {$x + $width + $gap}]
            set top [expr {max($top, $by1)}]
            continue
        }
        if {[lindex $element 0] eq "cap"} {
            lassign $element - key top_net bottom_net
            lassign [place_cap $key $x $y $away] cap_pins right cap_top
            set pins [concat $pins [list [concat $top_net [lindex $cap_pins 0]] [concat $bottom_net [lindex $cap_pins 1]]]]
            set x [expr {$right + $gap}]
            set top [expr {max($top, $cap_top)}]
            continue
        }
        lassign $element - key source gate drain group
        lassign $device_bounds($key) bx0 by0 bx1 by1
        set ox [expr {$x - $bx0}]
        set oy [expr {$y - $by0}]
        box $ox $oy $ox $oy
        getcell $device_cells($key) child 0 0
        well_extend $group $x $y [expr {$ox + $bx1}] [expr {$oy + $by1}]
        array set pin $device_pins($key)
        if {[info exists device_tab($key)]} {
            set pin(G) [gate_tab $device_tab($key) $ox $oy $orient $goffset]
        }
        foreach {name net dir} [list S $source $away D $drain $away G $gate $orient] {
            lassign $pin($name) px0 py0 px1 py1
            set center [expr {($px0 + $px1) / 2}]
            if {$name eq "G" && [info exists device_tab($key)]} {
                lappend pins [list $net $dir $center $py0 $py1]
                continue
            }
            if {$name eq "G"} {
                set center [expr {max($px0 + [um 0.13], min($px1 - [um 0.13], $center + $goffset))}]
            }
            lappend pins [list $net $dir [expr {$ox + $center}] [expr {$oy + $py0}] [expr {$oy + $py1}]]
        }
        set x [expr {$ox + $bx1 + $gap}]
        set top [expr {max($top, $oy + $by1)}]
    }
    return [list $pins $top $x]
}

# Width of one element, and of a row with its gaps
proc element_width {element} {
    global device_bounds
    switch [lindex $element 0] {
        device - cap { lassign $device_bounds([lindex $element 1]) x0 - x1; return [expr {$x1 - $x0}] }
        tap { return [lindex $element 3] }
        space { return [lindex $element 1] }
    }
}
proc row_width {elements gap} {
    set width 0
    foreach element $elements {
        incr width [element_width $element]
        if {[lindex $element 0] ne "space"} { incr width $gap }
    }
    return $width
}

# Pad the shorter of two rows to the width of the longer
proc pad_rows {first second} {
    upvar $first a $second b
    set width_a [row_width $a $::gap]
    set width_b [row_width $b $::gap]
    if {$width_a > $width_b} {
        lappend b [list space [expr {$width_a - $width_b}] {}]
    } else {
        lappend a [list space [expr {$width_b - $width_a}] {}]
    }
}

# Repeat one device as parallel fingers
proc fingers {count args} {
    set result {}
    for {set i 0} {$i < $count} {incr i} { lappend result [concat device $args] }
    return $result
}

# Put a tap before every fourth device, to keep every diffusion near one
proc tapped {kind net well elements} {
    set result {}
    set count 0
    foreach element $elements {
        if {$count % 4 == 0} { lappend result [list tap $kind $net [um 1] $well] }
        lappend result $element
        incr count
    }
    return $result
}

# Draw a gate contact on a poly end; return its first-metal box in the parent
proc gate_tab {poly ox oy orient offset} {
    lassign $poly px0 py0 px1 py1
    set x [expr {$ox + ($px0 + $px1) / 2 + $offset}]
    set sign [expr {$orient eq "up" ? 1 : -1}]
    set edge [expr {$oy + ($orient eq "up" ? $py1 : $py0)}]
    set middle [expr {$edge + $sign * [um 0.25]}]
    set far [expr {$edge + $sign * [um 0.4]}]
    rect poly [expr {$x - [um 0.2]}] [expr {min($edge - $sign * [um 0.05], $far)}] [expr {$x + [um 0.2]}] [expr {max($edge - $sign * [um 0.05], $far)}]
    rect polycont [expr {$x - [um 0.085]}] [expr {$middle - [um 0.085]}] [expr {$x + [um 0.085]}] [expr {$middle + [um 0.085]}]
    rect locali [expr {$x - [um 0.165]}] [expr {$middle - [um 0.085]}] [expr {$x + [um 0.165]}] [expr {$middle + [um 0.085]}]
    rect mcon [expr {$x - [um 0.085]}] [expr {$middle - [um 0.085]}] [expr {$x + [um 0.085]}] [expr {$middle + [um 0.085]}]
    set metal [list [expr {$x - [um 0.15]}] [expr {$middle - [um 0.16]}] [expr {$x + [um 0.15]}] [expr {$middle + [um 0.16]}]]
    rect metal1 {*}$metal
    return $metal
}

# Grow the box of a well group over one element
proc well_extend {group x0 y0 x1 y1} {
    global well_box
    if {$group eq ""} return
    if {[info exists well_box($group)]} {
        set well_box($group) [bounds [list $well_box($group) [list $x0 $y0 $x1 $y1]]]
    } else {
        set well_box($group) [list $x0 $y0 $x1 $y1]
    }
}

# Place a MIM capacitor with both plates brought out to first metal on one side
# Each plate leaves through a staircase of single vias, so that no two vias stack.
proc place_cap {key x y away} {
    global device_cells device_pins device_bounds
    lassign $device_bounds($key) bx0 by0 bx1 by1
    array set plate $device_pins($key)
    set reach [um 2.9]
    set ox [expr {$x - $bx0}]
    set oy [expr {$away eq "down" ? $y + $reach - $by0 : $y - $by0}]
    box $ox $oy $ox $oy
    getcell $device_cells($key) child 0 0
    set sign [expr {$away eq "down" ? -1 : 1}]
    set edge [expr {$away eq "down" ? $oy + $by0 : $oy + $by1}]
    set step3 [expr {$edge + $sign * [um 1.5]}]
    set step2 [expr {$edge + $sign * [um 1.95]}]
    set step1 [expr {$edge + $sign * [um 2.4]}]

    # Both plates leave on the fourth metal, the bottom one from its via strip
    # The pads on the third metal must stay 1.34 um clear of the plate (capm.11).
    set xs {}
    foreach name {T B} {
        lassign $plate($name) px0 py0 px1 py1
        set x [expr {$ox + ($px0 + $px1) / 2}]
        set inner [expr {$away eq "down" ? $oy + $py0 + [um 0.3] : $oy + $py1 - [um 0.3]}]
        rect metal4 [expr {$x - [um 0.25]}] [expr {min($inner, $step3 + $sign * [um 0.25])}] [expr {$x + [um 0.25]}] [expr {max($inner, $step3 + $sign * [um 0.25])}]
        rect metal3 [expr {$x - [um 0.28]}] [expr {min($step3, $step2) - [um 0.28]}] [expr {$x + [um 0.28]}] [expr {max($step3, $step2) + [um 0.28]}]
        via_stair $x $step3 $step2 $step1
        lappend xs $x
    }

    set pins {}
    foreach px $xs {
        lappend pins [list $away $px [expr {$step1 - [um 0.25]}] [expr {$step1 + [um 0.25]}]]
    }
    set far [expr {$step1 + $sign * [um 0.25]}]
    return [list $pins [expr {$ox + $bx1}] [expr {max($oy + $by1, $far)}]]
}

proc via_stair {x step3 step2 step1} {
    rect via3 [expr {$x - [um 0.16]}] [expr {$step3 - [um 0.16]}] [expr {$x + [um 0.16]}] [expr {$step3 + [um 0.16]}]
    rect via2 [expr {$x - [um 0.14]}] [expr {$step2 - [um 0.14]}] [expr {$x + [um 0.14]}] [expr {$step2 + [um 0.14]}]
    rect metal2 [expr {$x - [um 0.25]}] [expr {min($step2, $step1) - [um 0.25]}] [expr {$x + [um 0.25]}] [expr {max($step2, $step1) + [um 0.25]}]
    rect via1 [expr {$x - [um 0.13]}] [expr {$step1 - [um 0.13]}] [expr {$x + [um 0.13]}] [expr {$step1 + [um 0.13]}]
    rect metal1 [expr {$x - [um 0.25]}] [expr {$step1 - [um 0.25]}] [expr {$x + [um 0.25]}] [expr {$step1 + [um 0.25]}]
}

# Draw a substrate or well tap strip on first metal; return its metal box
proc tap {kind x0 y x1} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x0 $y $x1 [expr {$y + [um 0.5]}]
    set middle [expr {$y + [um 0.25]}]
    rect $cont [expr {$x0 + [um 0.12]}] [expr {$middle - [um 0.085]}] [expr {$x1 - [um 0.12]}] [expr {$middle + [um 0.085]}]
    rect locali [expr {$x0 + [um 0.04]}] [expr {$middle - [um 0.085]}] [expr {$x1 - [um 0.04]}] [expr {$middle + [um 0.085]}]
    rect mcon [expr {$x0 + [um 0.2]}] [expr {$middle - [um 0.085]}] [expr {$x1 - [um 0.2]}] [expr {$middle + [um 0.085]}]
    set metal [list [expr {$x0 + [um 0.14]}] [expr {$middle - [um 0.16]}] [expr {$x1 - [um 0.14]}] [expr {$middle + [um 0.16]}]]
    rect metal1 {*}$metal
    return $metal
}

# Pack the nets of one channel half onto tracks, left edge first
proc pack_tracks {pins} {
    global trunk_x
    foreach pin $pins {
        lassign $pin net - x
        lappend xs($net) $x
    }
    set spans {}
    foreach net [array names xs] {
        set all $xs($net)
        if {[info exists trunk_x($net)]} { lappend all $trunk_x($net) }
        lappend spans [list $net [expr {[tcl::mathfunc::min {*}$all] - [um 0.3]}] [expr {[tcl::mathfunc::max {*}$all] + [um 0.3]}]]
    }
    set ends {}
    set result {}
    foreach span [lsort -integer -index 1 $spans] {
        lassign $span net left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + [um 0.3] >= $left} { incr track }
        if {$track == [llength $ends]} { lappend ends $right } else { lset ends $track $right }
        lappend result [list $net $track $left $right]
    }
    return [list $result [llength $ends]]
}

# Route a channel: stubs on first metal, tracks on second; return its height
# With split set, the pins from below and from above get their own tracks.
proc channel {y below above split {draw 1}} {
    global track_pitch track_half channel_margin tracks
    if {$split} {
        set halves [list $below $above]
    } else {
        set halves [list [concat $below $above]]
    }
    # Join a source or drain pair of one net that faces across the channel
    # A pin from above that lies exactly over a pin of its own net from below is tied to
    # it by a straight first-metal wire, so the net needs no track in the upper half.
    if {$split} {
        set kept {}
        foreach upper $above {
            lassign $upper net - x upper_low
            set partner ""
            foreach lower $below {
                if {[lindex $lower 0] eq $net && abs([lindex $lower 2] - $x) < [um 0.05]} { set partner $lower }
            }
            foreach other [concat $below $above] {
                if {[lindex $other 0] ne $net && abs([lindex $other 2] - $x) < [um 0.4]} { set partner "" }
            }
            if {$partner eq ""} {
                lappend kept $upper
            } elseif {$draw} {
                rect metal1 [expr {$x - [um 0.13]}] [lindex $partner 3] [expr {$x + [um 0.13]}] [lindex $upper 4]
            }
        }
        set halves [list $below $kept]
    }

    set base [expr {$y + $channel_margin}]
    incr ::channel_index
    set half_index 0
    foreach half $halves {
        incr half_index
        foreach pin $half {
            set ::net_channels([lindex $pin 0],$::channel_index) 1
            set ::net_halves([lindex $pin 0],$::channel_index,$half_index) 1
            lappend ::net_pin_x([lindex $pin 0]) [lindex $pin 2]
        }
        lassign [pack_tracks $half] packed count
        if {$draw} {
            foreach entry $packed {
                lassign $entry net track left right
                set track_y [expr {$base + $track * $track_pitch + $track_pitch / 2}]
                set ty($net) $track_y
                if {![info exists ::track_left($net)]} { set ::track_left($net) $left }
                rect metal2 $left [expr {$track_y - $track_half}] $right [expr {$track_y + $track_half}]
                lappend tracks($net) $track_y
            }
            foreach pin $half {
                lassign $pin net dir x py0 py1
                set track_y $ty($net)
                if {$dir eq "up"} {
                    rect metal1 [expr {$x - [um 0.13]}] $py0 [expr {$x + [um 0.13]}] [expr {$track_y + [um 0.19]}]
                } else {
                    rect metal1 [expr {$x - [um 0.13]}] [expr {$track_y - [um 0.19]}] [expr {$x + [um 0.13]}] $py1
                }
                rect via1 [expr {$x - [um 0.13]}] [expr {$track_y - [um 0.13]}] [expr {$x + [um 0.13]}] [expr {$track_y + [um 0.13]}]
            }
        }
        set base [expr {$base + $count * $track_pitch}]
        unset -nocomplain ty
    }
    return [expr {$base + $channel_margin - $y}]
}

# Stack rows and channels from the bottom; each row is {orient gap goffset xshift elements}
# Rows are planned three times, since the trunks follow the pins and a row can set
# the trunks of a channel below it, and then placed for good.
proc stack_rows {x0 y0 rows split} {
    set heights {}
    set ::row_spans {}
    array unset ::net_channels
    foreach pass {plan plan plan draw} {
        array unset ::well_box
        set ::channel_index 0
        if {$pass eq "plan"} {
            set heights {}
            if {[array exists ::net_channels]} {
                place_trunks
                separate_trunks
            }
            array unset ::net_channels
            array unset ::net_halves
            array unset ::net_pin_x
        }
        if {$pass eq "plan"} { load scratch_plan -force; box 0 0 0 0 }
        set y $y0
        set below {}
        set index 0
        set right $x0
        foreach row $rows {
            lassign $row orient gap goffset xshift elements
            if {$pass eq "plan"} {
                set channel_height 0
            } else {
                set channel_height [lindex $heights $index]
            }
            set row_y [expr {$y + $channel_height}]
            lassign [place_row [expr {$x0 + $xshift}] $row_y $orient $gap $goffset $elements] pins top row_right
            set right [expr {max($right, $row_right)}]
            if {$pass eq "draw"} { lappend ::row_spans [list $row_y $top] }
            set into_below {}
            set into_above {}
            foreach pin $pins {
                if {[lindex $pin 1] eq "down"} { lappend into_below $pin } else { lappend into_above $pin }
            }
            if {$pass eq "plan"} {
                lappend heights [channel 0 $below $into_below $split 0]
            } else {
                channel $y $below $into_below $split
            }
            set below $into_above
            set y $top
            incr index
        }
        if {$pass eq "plan"} {
            lappend heights [channel 0 $below {} $split 0]
            load $::top_cell
        } else {
            set y [expr {$y + [channel $y $below {} $split]}]
        }
    }
    return [list $right $y]
}

# Give every net that reaches more than one channel half a trunk at the median of
# its pins, where the caller has set none
proc place_trunks {} {
    global trunk_x net_halves net_pin_x
    foreach key [array names net_halves] {
        set net [lindex [split $key ,] 0]
        incr halves($net)
    }
    foreach net [array names halves] {
        if {$halves($net) < 2 || [info exists trunk_x($net)]} continue
        set xs [lsort -integer $net_pin_x($net)]
        set trunk_x($net) [lindex $xs [expr {[llength $xs] / 2}]]
    }
}

# Move trunks to the right until no two that share a channel lie closer than 1 um
proc separate_trunks {} {
    global trunk_x net_channels
    foreach key [array names net_channels] {
        lassign [split $key ,] net index
        lappend span($net) $index
    }
    set placed {}
    foreach net [lsort -command {apply {{a b} {expr {$::trunk_x($a) - $::trunk_x($b)}}}} [array names trunk_x]] {
        if {![info exists span($net)]} continue
        set low [tcl::mathfunc::min {*}$span($net)]
        set high [tcl::mathfunc::max {*}$span($net)]
        set moved 1
        while {$moved} {
            set moved 0
            foreach other $placed {
                lassign $other x other_low other_high
                if {abs($trunk_x($net) - $x) < [um 1] && $low <= $other_high && $other_low <= $high} {
                    set trunk_x($net) [expr {$x + [um 1]}]
                    set moved 1
                }
            }
        }
        lappend placed [list $trunk_x($net) $low $high]
    }
}

# Draw each trunk on third metal across the tracks of its net
proc draw_trunks {} {
    global tracks trunk_x trunk_half
    foreach net [array names tracks] {
        if {[llength $tracks($net)] > 1 && ![info exists trunk_x($net)]} {
            error "net $net has [llength $tracks($net)] tracks and no trunk"
        }
    }
    foreach net [array names trunk_x] {
        if {![info exists tracks($net)]} continue
        set x $trunk_x($net)
        set ys [lsort -integer $tracks($net)]
        rect metal3 [expr {$x - $trunk_half}] [expr {[lindex $ys 0] - [um 0.3]}] [expr {$x + $trunk_half}] [expr {[lindex $ys end] + [um 0.3]}]
        foreach track_y $ys {
            rect via2 [expr {$x - [um 0.14]}] [expr {$track_y - [um 0.14]}] [expr {$x + [um 0.14]}] [expr {$track_y + [um 0.14]}]
        }
    }
}

# Label a port on the trunk, or on the lowest track of a net with none
proc port_label {net index} {
    global tracks trunk_x trunk_half
    set track_y [lindex [lsort -integer $tracks($net)] 0]
    if {[info exists trunk_x($net)]} {
        box [expr {$trunk_x($net) - $trunk_half}] [expr {$track_y - [um 0.14]}] [expr {$trunk_x($net) + $trunk_half}] [expr {$track_y + [um 0.14]}]
        label $net c metal3
    } else {
        set x $::track_left($net)
        box $x [expr {$track_y - [um 0.1]}] [expr {$x + [um 0.2]}] [expr {$track_y + [um 0.1]}]
        label $net c metal2
    }
    port make $index
}
