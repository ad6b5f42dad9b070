source [file join [file dirname [info script]] draw.tcl]

# start_cell loads the cell, so a wc_replica.mag saved by an earlier run would come back under the new drawing
file delete wc_replica.mag
start_cell wc_replica

# offsets from a device's lower left corner, measured on the generator's nf 1 output
# (source stripe at 0.72 to 0.95, gate poly from 0.98, drain stripe one gate length and 0.29 further)
proc source_x {} { return 0.835 }
proc gate_x {length} { return [expr {0.98 + $length / 2.0}] }
proc drain_x {length} { return [expr {0.835 + $length + 0.29}] }

# stripes start at 1.05 (nfet) or 1.095 (pfet) and run one finger width; the upper gate pad
# sits 0.16 (nfet) or 0.205 (pfet) above them and is 0.23 high
proc stripe_low {model} { return [expr {[string match p* $model] ? 1.095 : 1.05}] }
proc gate_pad_y {model width} {
    set gap [expr {[string match p* $model] ? 0.205 : 0.16}]
    return [expr {[stripe_low $model] + $width + $gap + 0.115}]
}

# vias with their metals stretched along the wire, as the via enclosure rules ask
proc via1 {x y direction} {
    if {$direction eq "x"} {
        rect metal1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# a terminal taken up on metal2 to its net's metal3 bus
proc strap {x y_from net direction} {
    global bus_y
    set y_to $bus_y($net)
    via1 $x $y_from $direction
    rect metal2 [expr {$x - 0.13}] [expr {$y_from - 0.19}] [expr {$x + 0.13}] [expr {$y_to + 0.25}]
    via2 $x $y_to
}

# net trunks on metal2 left of the rows
set trunk_nets {VSS VDD WINP WINN TAIL VTG X RD1 RD2 RG5 RTAIL RG1 RG2}
set index 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {1.0 + $index}]
    incr index
}
set row_x 14.0
set bus_right 0.0

# each trunk runs only between its lowest and highest tap, to keep coupling down
proc trunk_tap {net y} {
    global trunk_x trunk_low trunk_high
    via2 $trunk_x($net) $y
    if {![info exists trunk_low($net)]} {
        set trunk_low($net) $y
        set trunk_high($net) $y
    }
    set trunk_low($net) [expr {min($trunk_low($net), $y)}]
    set trunk_high($net) [expr {max($trunk_high($net), $y)}]
}

# one row of nf 1 devices, each in its own guard ring, then its buses above it
# devices: {instance model width length source gate drain}
proc row {y body_net bus_nets devices} {
    global bus_y row_x trunk_x bus_right
    set gap 0.5
    set x $row_x
    set top $y
    set placed {}
    foreach entry $devices {
        lassign $entry instance model width length
        device $instance $model $x $y w $width l $length nf 1
        lassign [bounds $instance] llx lly urx ury
        lappend placed [list $x $entry [expr {$urx - $llx}]]
        set top [expr {max($top, $ury)}]
        set x [expr {$urx + $gap}]
    }
    set right $x
    set bus_right [expr {max($bus_right, $right)}]

    # body rail on metal1 over the lower side of every guard ring
    rect metal1 [expr {$trunk_x($body_net) - 0.25}] [expr {$y - 0.25}] $right [expr {$y + 0.45}]
    foreach item $placed {
        lassign $item left entry size
        rect viali [expr {$left + 0.6}] [expr {$y + 0.18}] [expr {$left + $size - 0.6}] [expr {$y + 0.35}]
    }
    via1 $trunk_x($body_net) [expr {$y + 0.1}] y
    trunk_tap $body_net [expr {$y + 0.1}]

    # buses, one metal3 track per net, 0.8 apart
    set track [expr {$top + 1.0}]
    foreach net $bus_nets {
        set bus_y($net) $track
        rect metal3 [expr {$trunk_x($net) - 0.25}] [expr {$track - 0.25}] $right [expr {$track + 0.25}]
        trunk_tap $net $track
        set track [expr {$track + 0.8}]
    }

    foreach item $placed {
        lassign $item left entry size
        lassign $entry instance model width length source gate drain
        set high [expr {$y + [stripe_low $model] + $width - 0.35}]
        strap [expr {$left + [source_x]}] $high $source y
        strap [expr {$left + [drain_x $length]}] $high $drain y
        strap [expr {$left + [gate_x $length]}] [expr {$y + [gate_pad_y $model $width]}] $gate x
    }
    return [expr {$track + 1.2}]
}

# master, main and replica tail units interleaved, all three centred on the middle of the row
set units {}
lappend units {xdt1 VSS VSS VSS}
foreach {instance net} {xnt1 TAIL xnt2 TAIL xnt3 TAIL xns1 RTAIL xnt4 TAIL xnt5 TAIL xnd1 VTG \
                         xnd2 VTG xnt6 TAIL xnt7 TAIL xns2 RTAIL xnt8 TAIL xnt9 TAIL xnt10 TAIL} {
    lappend units [list $instance VSS VTG $net]
}
lappend units {xdt2 VSS VSS VSS}
set devices {}
foreach unit $units {
    lassign $unit instance source gate drain
    lappend devices [list $instance nfet_01v8 6 0.75 $source $gate $drain]
}
set y [row 0 VSS {VSS VTG TAIL RTAIL} $devices]

# level shift: sinks S1 S2 on VTG, then followers F1 F2 F2 F1 in the order of the core's follower
# row. Each sink is one finger of the core's sink finger width, because halves of 0.75 um would
# carry less than their share through the narrow-width effect.
set devices {}
lappend devices {xds1 nfet_01v8 1.5 0.75 VSS VSS VSS}
foreach {instance drain} {xsr1 RG1 xsr2 RG2} {
    lappend devices [list $instance nfet_01v8 1.5 0.75 VSS VTG $drain]
}
lappend devices {xds2 nfet_01v8 1.5 0.75 VSS VSS VSS}
set y [row $y VSS {VSS VTG RG1 RG2} $devices]

set devices {}
lappend devices {xdf1 nfet_01v8 1 1.5 VSS VSS VSS}
foreach {instance gate source} {xfr1a RD1 RG1 xfr2a RD2 RG2 xfr2b RD2 RG2 xfr1b RD1 RG1} {
    lappend devices [list $instance nfet_01v8 1 1.5 $source $gate VDD]
}
lappend devices {xdf2 nfet_01v8 1 1.5 VSS VSS VSS}
set y [row $y VSS {VSS VDD RD1 RD2 RG1 RG2} $devices]

# replica pair as A B B A, dummies at both ends
set devices {}
foreach {instance gate drain} {xdp1 VSS VSS xmr1a WINP RD1 xmr2a WINN RD2 xmr2b WINN RD2 xmr1b WINP RD1 xdp2 VSS VSS} {
    set source [expr {$gate eq "VSS" ? "VSS" : "RTAIL"}]
    lappend devices [list $instance nfet_01v8_lvt 6 8 $source $gate $drain]
}
set y [row $y VSS {VSS WINP WINN RTAIL RD1 RD2} $devices]

# ratio units, the diode between the first two and the last of the three copies
set devices {}
foreach {instance gate drain} {xdn1 VSS VSS xnr7a RG5 X xnr7b RG5 X xnr5 RG5 RG5 xnr7c RG5 X xdn2 VSS VSS} {
    lappend devices [list $instance nfet_01v8 1 4 VSS $gate $drain]
}
set y [row $y VSS {VSS RG5 X} $devices]

# pmos mirror in the core's order, each copy left of its master (PR3 PR1 PR5 PR2), so a linear
# gradient shifts the copy onto X and the copy onto RG5 alike, as it does P3 and P5 in the core
set devices {}
foreach {instance gate drain} {xdm1 VDD VDD xpr3 RG1 X xpr1 RG1 RD1 xpr5 RG2 RG5 xpr2 RG2 RD2 xdm2 VDD VDD} {
    lappend devices [list $instance pfet_01v8 9 3 VDD $gate $drain]
}
set pmos_y $y
set y [row $y VDD {VDD RD1 RD2 X RG5 RG1 RG2} $devices]

# one nwell over the whole pmos row, so that the rings' wells merge
lassign [bounds xdm1] llx lly urx ury
lassign [bounds xdm2] llx2 lly2 urx2 ury2
rect nwell $llx $lly $urx2 $ury

# cx as a 2 x 2 array of 18 um mim units; bottom plates on metal3, top plates on metal4 columns
set cap_y [expr {$y + 1.0}]
device xcx cap_mim_m3_1 $row_x $cap_y w 18 l 18 nx 2 ny 2
lassign [bounds xcx] cllx clly curx cury

# bottom plates joined below the array (each column's metal3 starts 0.6 up) and taken to VSS
rect metal3 $cllx [expr {$clly - 1.0}] $curx [expr {$clly + 0.8}]
rect metal3 [expr {$trunk_x(VSS) - 0.25}] [expr {$clly - 1.0}] $cllx [expr {$clly - 0.5}]
trunk_tap VSS [expr {$clly - 0.75}]

# top plate columns (metal4 at 0.395 to 18.005 and 21.455 to 39.065) joined above the array
set strap_low [expr {$cury + 0.5}]
set strap_high [expr {$cury + 1.5}]
rect metal4 [expr {$cllx + 5.0}] [expr {$cury - 1.0}] [expr {$cllx + 10.0}] $strap_high
rect metal4 [expr {$cllx + 26.0}] [expr {$cury - 1.0}] [expr {$cllx + 31.0}] $strap_high
rect metal4 [expr {$cllx + 5.0}] $strap_low [expr {$cllx + 31.0}] $strap_high
rect metal3 [expr {$trunk_x(X) - 0.25}] [expr {$strap_low + 0.25}] [expr {$cllx + 7.0}] [expr {$strap_high - 0.25}]
via3 [expr {$cllx + 6.5}] [expr {($strap_low + $strap_high) / 2.0}]
trunk_tap X [expr {($strap_low + $strap_high) / 2.0}]

# bypass capacitors right of cx, xcb1 (RD1 over RG1) below xcb2 (RD2 over RG2). Each net leaves
# its pmos-row bus on metal3 past the row's end and rises on metal2 to a via stack 2 um below its
# capacitor, where the bottom plate is met on metal3 and the top plate on metal4.
set bypass_x [expr {$curx + 2.5}]
set bypass_y $cap_y
set pmos_right [expr {[lindex [bounds xdm2] 2] + 0.5}]
foreach {instance top_net bottom_net column} {xcb1 RD1 RG1 0 xcb2 RD2 RG2 1} {
    device $instance cap_mim_m3_1 $bypass_x $bypass_y w 13 l 13
    lassign [bounds $instance] bllx blly burx bury
    set stack_y [expr {$blly - 2.0}]
    set bottom_x [expr {$bllx + 1.0 + 3.0 * $column}]
    set top_x [expr {$bottom_x + 1.5}]
    foreach net [list $bottom_net $top_net] x [list $bottom_x $top_x] {
        rect metal3 [expr {$pmos_right - 0.5}] [expr {$bus_y($net) - 0.25}] [expr {$x + 0.25}] [expr {$bus_y($net) + 0.25}]
        via2 $x $bus_y($net)
        rect metal2 [expr {$x - 0.16}] $bus_y($net) [expr {$x + 0.16}] $stack_y
        via2 $x $stack_y
    }
    rect metal3 [expr {$bottom_x - 0.25}] $stack_y [expr {$bottom_x + 0.25}] [expr {$blly + 1.0}]
    via3 $top_x $stack_y
    rect metal4 [expr {$top_x - 0.25}] $stack_y [expr {$top_x + 0.25}] [expr {$blly + 2.0}]
    set bypass_y [expr {$bury + 4.5}]
}

# trunks and ports
foreach net $trunk_nets {
    rect metal2 [expr {$trunk_x($net) - 0.25}] [expr {$trunk_low($net) - 0.5}] [expr {$trunk_x($net) + 0.25}] [expr {$trunk_high($net) + 0.5}]
}
set index 1
foreach net {VDD VSS WINP WINN TAIL VTG X} {
    set low [expr {$trunk_low($net) - 0.5}]
    pin $net metal2 [expr {$trunk_x($net) - 0.25}] $low [expr {$trunk_x($net) + 0.25}] [expr {$low + 0.5}] $index
    incr index
}

finish_cell wc_replica
