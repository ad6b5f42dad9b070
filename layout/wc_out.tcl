source [file join [file dirname [info script]] draw.tcl]

# a wc_out.mag left by an earlier run would be loaded under the new devices, so it goes first
file delete -force wc_out.mag
start_cell wc_out

# instance, model, w, l, then drain, gate, source and body as in the schematic, one finger each
set devices {
    xmbp pfet_01v8_lvt 1    0.35 READYB READY  VDD VDD
    xmbn nfet_01v8     0.42 0.5  READYB READY  VSS VSS
    xma1 pfet_01v8     1.68 0.15 A1     PD     VDD VDD
    xma2 pfet_01v8     1.68 0.15 A2     READYB A1  VDD
    xma8 nfet_01v8     0.42 0.15 ABOVE  INBANDD VSS VSS
    xma6 nfet_01v8     0.42 0.15 ABOVE  PD     VSS VSS
    xma5 nfet_01v8_lvt 3.36 0.15 ABOVE  READYB VSS VSS
    xma4 nfet_01v8     0.42 0.15 ABOVE  UPBS   VSS VSS
    xma7 pfet_01v8     1.68 0.15 ABOVE  INBANDD A3  VDD
    xma3 pfet_01v8     1.68 0.15 A3     UPBS   A2  VDD
    xmn5 nfet_01v8     0.84 0.15 NB     UPBS   N1  VSS
    xmn1 pfet_01v8     0.42 0.15 NB     UPBS   VDD VDD
    xmut2 nfet_01v8    0.84 0.15 UPBS   UPS    VSS VSS
    xmut1 pfet_01v8    1.26 0.15 UPBS   UPS    VDD VDD
    xmus1 pfet_01v8    0.42 0.15 UPS    UPB    VDD VDD
    xmus2 nfet_01v8    0.42 0.15 UPS    UPB    VSS VSS
    xmuz nfet_01v8     0.42 0.5  UP     PD     VSS VSS
    xmun nfet_01v8_lvt 0.42 1    UPB    UP     VSS VSS
    xmup pfet_01v8_lvt 0.42 2    UPB    UP     UH  VDD
    xmuh pfet_01v8     1    0.5  UH     VSS    VDD VDD
    xmrn nfet_01v8_lvt 0.42 1    VTRIP  VTRIP  VSS VSS
    xmrp pfet_01v8_lvt 0.42 2    VTRIP  VTRIP  RH  VDD
    xmrh pfet_01v8     1    0.5  RH     PD     VDD VDD
    xmdz nfet_01v8     0.42 0.5  DN     PD     VSS VSS
    xmdn nfet_01v8_lvt 0.42 1    DNB    DN     VSS VSS
    xmdp pfet_01v8_lvt 0.42 2    DNB    DN     DH  VDD
    xmdh pfet_01v8     1    0.5  DH     VSS    VDD VDD
    xmds2 nfet_01v8    0.42 0.15 DNS    DNB    VSS VSS
    xmds1 pfet_01v8    0.42 0.15 DNS    DNB    VDD VDD
    xmdt1 pfet_01v8    1.26 0.15 DNBS   DNS    VDD VDD
    xmdt2 nfet_01v8    0.84 0.15 DNBS   DNS    VSS VSS
    xmn2 pfet_01v8     0.42 0.15 NB     DNBS   VDD VDD
    xmn6 nfet_01v8     0.84 0.15 N1     DNBS   N2  VSS
    xmb4 nfet_01v8     0.42 0.15 BELOW  DNBS   VSS VSS
    xmb3 pfet_01v8     1.68 0.15 B3     DNBS   B2  VDD
    xmb7 pfet_01v8     1.68 0.15 BELOW  INBANDD B3  VDD
    xmb5 nfet_01v8_lvt 3.36 0.15 BELOW  READYB VSS VSS
    xmb6 nfet_01v8     0.42 0.15 BELOW  PD     VSS VSS
    xmb8 nfet_01v8     0.42 0.15 BELOW  INBANDD VSS VSS
    xmb2 pfet_01v8     1.68 0.15 B2     READYB B1  VDD
    xmb1 pfet_01v8     1.68 0.15 B1     PD     VDD VDD
    xmn7 nfet_01v8     0.84 0.15 N2     READY  N3  VSS
    xmn8 nfet_01v8     0.84 0.15 N3     PDB    VSS VSS
    xmn3 pfet_01v8     0.42 0.15 NB     READY  VDD VDD
    xmn4 pfet_01v8     0.42 0.15 NB     PDB    VDD VDD
    xmi1 pfet_01v8     1.26 0.25 IA     NB     VDD VDD
    xmi3 nfet_01v8     0.42 0.15 INBAND NB     VSS VSS
    xmh1 pfet_01v8     0.84 0.15 H1     ABOVE  VDD VDD
    xmh7 pfet_01v8     0.84 0.15 H2     BELOW  H1  VDD
    xmh8 pfet_01v8     0.84 0.15 NBB    NB     H2  VDD
    xmh2 nfet_01v8     0.42 0.15 NBB    NB     VSS VSS
    xmh9 nfet_01v8     0.42 0.15 NBB    ABOVE  VSS VSS
    xmh10 nfet_01v8    0.42 0.15 NBB    BELOW  VSS VSS
    xmh5 nfet_01v8     6    0.75 HS     VTG    VSS VSS
    xmh6 nfet_01v8     6    0.75 HS     VTG    VSS VSS
    xmh4 nfet_01v8     0.42 0.15 HD     NBB    HS  VSS
    xmh3 pfet_01v8     1    0.15 HD     NBB    VDD VDD
    xmi2 pfet_01v8     1.26 0.25 INBAND HD     IA  VDD
    xmi4 nfet_01v8     0.42 0.15 INBAND HD     VSS VSS
    xmi5 nfet_01v8_lvt 4    0.15 INBAND READYB VSS VSS
    xmj2 nfet_01v8     0.42 0.15 INBANDB INBAND VSS VSS
    xmj1 pfet_01v8     0.84 0.15 INBANDB INBAND VDD VDD
    xmj3 pfet_01v8     1.26 0.15 INBANDD INBANDB VDD VDD
    xmj4 nfet_01v8     1.68 0.15 INBANDD INBANDB VSS VSS
}

set ports {VDD VSS UP DN VTRIP VTG PD PDB READY ABOVE BELOW INBAND}

# UP, DN and VTRIP stay in the top channel: these gates are reached at their top pads
set top_gates {xmun xmup xmrn xmrp xmdn xmdp}

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc box_at {layer x y half_width half_height} {
    rect $layer [grid [expr {$x - $half_width}]] [grid [expr {$y - $half_height}]] \
        [grid [expr {$x + $half_width}]] [grid [expr {$y + $half_height}]]
}

# every terminal becomes a metal2 stub into a metal3 channel: source and drain
# stripes go up, most gates and the body taps go down, and nets in both channels
# cross the row on metal4
set top {}
set bottom {}
proc terminal {channel net x y} {
    upvar #0 $channel stubs
    lappend stubs [list $net $x $y]
}

# placement in one row, every device in its own tap ring
set gap 1.4
set x 0
set row_top 0
set tall 4.0
foreach {instance model width length drain gate source body} $devices {
    device $instance $model $x 0 w $width l $length nf 1 viagb 100
    lassign [bounds $instance] llx lly urx ury
    set x [expr {$urx + $gap}]
    if {$ury - $lly < $tall} {
        set row_top [expr {max($row_top, $ury)}]
    }
    set center_x [expr {($llx + $urx) / 2.0}]
    set center_y [expr {($lly + $ury) / 2.0}]

    # source stripe left and drain stripe right of the gate, l + 0.29 apart
    set offset [expr {($length + 0.29) / 2.0}]
    foreach stripe_x [list [expr {$center_x - $offset}] [expr {$center_x + $offset}]] \
            net [list $source $drain] {
        box_at metal1 $stripe_x $center_y 0.13 0.16
        box_at via1 $stripe_x $center_y 0.13 0.13
        terminal top $net $stripe_x $center_y
    }

    # gate pads 0.66 to 0.89 inside the top and bottom edges, widened to the metal1 minimum area
    box_at metal1 $center_x [expr {$ury - 0.775}] 0.2 0.115
    if {$instance in $top_gates} {
        set gate_y [expr {$ury - 0.76}]
        set gate_channel top
    } else {
        set gate_y [expr {$lly + 0.76}]
        set gate_channel bottom
    }
    box_at metal1 $center_x $gate_y 0.2 0.13
    box_at via1 $center_x $gate_y 0.13 0.13
    terminal $gate_channel $gate $center_x $gate_y

    # the ring's bottom side carries metal1 at 0.15 to 0.38 (viagb)
    set tap_x [expr {$llx + 0.42}]
    box_at metal1 $tap_x [expr {$lly + 0.265}] 0.16 0.13
    box_at via1 $tap_x [expr {$lly + 0.265}] 0.13 0.13
    terminal bottom $body $tap_x [expr {$lly + 0.265}]
}
set row_end [expr {$x - $gap}]

# spans of every net in each channel, each end 0.3 beyond its outer via
proc spans {stubs} {
    set found [dict create]
    foreach stub $stubs {
        lassign $stub net x
        if {[dict exists $found $net]} {
            lassign [dict get $found $net] low high
            dict set found $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set found $net [list $x $x]
        }
    }
    return $found
}
set top_spans [spans $top]
set bottom_spans [spans $bottom]

# a metal4 column for each net found in both channels, on a 0.8 um grid
set crossings [dict create]
set taken {}
foreach net [dict keys $top_spans] {
    if {![dict exists $bottom_spans $net]} continue
    lassign [dict get $top_spans $net] top_low top_high
    lassign [dict get $bottom_spans $net] bottom_low bottom_high
    set target [expr {(max($top_low, $bottom_low) + min($top_high, $bottom_high)) / 2.0}]
    set best {}
    for {set slot 0} {$slot * 0.8 <= $row_end} {incr slot} {
        if {$slot in $taken} continue
        if {$best eq {} || abs($slot * 0.8 - $target) < abs($best * 0.8 - $target)} {
            set best $slot
        }
    }
    lappend taken $best
    dict set crossings $net [expr {$best * 0.8}]
    terminal top $net [expr {$best * 0.8}] {}
    terminal bottom $net [expr {$best * 0.8}] {}
}

# the capacitor sits 2 um past the last device; unrelated metal3 keeps 1.34 um from capm
set capacitor_x [expr {$row_end + 2.5}]
terminal top HD [expr {$capacitor_x - 1.6}] {}
terminal bottom VSS [expr {$capacitor_x + 1.0}] {}
set top_spans [spans $top]
set bottom_spans [spans $bottom]

# left-edge packing of the spans into tracks at a 0.9 um pitch; the nets that
# set the delays are packed first, so they take the tracks next to the row
set urgent {UP DN UPB DNB UPS DNS UPBS DNBS HD NB NBB VTRIP}
proc pack {spans} {
    global urgent
    set order [lsort -integer -index 2 [lsort -real -index 1 [lmap net [dict keys $spans] {
        list $net [lindex [dict get $spans $net] 0] [expr {$net in $urgent ? 0 : 1}]}]]]
    set ends {}
    set assigned [dict create]
    foreach entry $order {
        set net [lindex $entry 0]
        lassign [dict get $spans $net] low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 1.2 > $low} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        dict set assigned $net $track
    }
    return $assigned
}
set top_tracks [pack $top_spans]
set bottom_tracks [pack $bottom_spans]
# devices taller than 4 um reach up under the top channel, and their stubs run down to it
set top_base [expr {$row_top + 1.0}]
set bottom_base -1.0

proc track_y {channel track} {
    global top_base bottom_base
    if {$channel eq "top"} {
        return [expr {$top_base + 0.9 * $track}]
    }
    return [expr {$bottom_base - 0.9 * $track}]
}

# tracks, stubs and their vias
foreach channel {top bottom} {
    set spans [set ${channel}_spans]
    set tracks [set ${channel}_tracks]
    foreach net [dict keys $spans] {
        lassign [dict get $spans $net] low high
        set y [track_y $channel [dict get $tracks $net]]
        rect metal3 [grid [expr {$low - 0.3}]] [grid [expr {$y - 0.2}]] \
            [grid [expr {$high + 0.3}]] [grid [expr {$y + 0.2}]]
    }
    foreach stub [set $channel] {
        lassign $stub net x from
        if {$from eq {}} continue
        set y [track_y $channel [dict get $tracks $net]]
        rect metal2 [grid [expr {$x - 0.14}]] [grid [expr {min($from - 0.16, $y - 0.25)}]] \
            [grid [expr {$x + 0.14}]] [grid [expr {max($from + 0.16, $y + 0.25)}]]
        box_at via2 $x $y 0.14 0.14
    }
}

# metal4 across the row
dict for {net x} $crossings {
    set high [track_y top [dict get $top_tracks $net]]
    set low [track_y bottom [dict get $bottom_tracks $net]]
    rect metal4 [grid [expr {$x - 0.2}]] [grid [expr {$low - 0.2}]] \
        [grid [expr {$x + 0.2}]] [grid [expr {$high + 0.2}]]
    box_at via3 $x $high 0.16 0.16
    box_at via3 $x $low 0.16 0.16
}

# hold capacitor: bottom plate on the VSS track, top plate reached on metal4 from HD
set vss_y [track_y bottom [dict get $bottom_tracks VSS]]
device xch cap_mim_m3_1 $capacitor_x [expr {$vss_y - 0.2}] w 7.5 l 7.5
lassign [bounds xch] cap_llx cap_lly cap_urx cap_ury
set hd_x [expr {$capacitor_x - 1.6}]
set hd_y [track_y top [dict get $top_tracks HD]]
set plate_y [expr {min(max($hd_y, $cap_lly + 1.0), $cap_ury - 1.0)}]
box_at via3 $hd_x $hd_y 0.16 0.16
rect metal4 [grid [expr {$hd_x - 0.2}]] [grid [expr {min($hd_y, $plate_y) - 0.2}]] \
    [grid [expr {$hd_x + 0.2}]] [grid [expr {max($hd_y, $plate_y) + 0.2}]]
rect metal4 [grid [expr {$hd_x - 0.2}]] [grid [expr {$plate_y - 0.2}]] \
    [grid [expr {$cap_llx + 2.0}]] [grid [expr {$plate_y + 0.2}]]

# port labels on the tracks
set index 1
foreach port $ports {
    if {[dict exists $top_tracks $port]} {
        set channel top
    } else {
        set channel bottom
    }
    set low [lindex [dict get [set ${channel}_spans] $port] 0]
    set y [track_y $channel [dict get [set ${channel}_tracks] $port]]
    pin $port metal3 [grid [expr {$low - 0.2}]] [grid [expr {$y - 0.2}]] \
        [grid [expr {$low + 0.2}]] [grid [expr {$y + 0.2}]] $index
    incr index
}

finish_cell wc_out
