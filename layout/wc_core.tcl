source [file join [file dirname [info script]] draw.tcl]

# start from an empty cell: load would read the wc_core.mag that the last build saved,
# whose generated subcells were never saved
file delete -force wc_core.mag
start_cell wc_core

# generator geometry of the sizes used here, taken from a dump of their GDS and relative to
# the device centre: stripe and pad heights, and the finger pitch l + 0.29. The follower and
# sink rows are nfet_01v8 of other sizes, so they get keys of their own.
array set pitch {nfet_01v8_lvt 3.89 pfet_01v8 1.63 nfet_01v8 2.09 follower 1.79 sink 1.04}
array set stripe_top {nfet_01v8_lvt 3.22 pfet_01v8 4.845 nfet_01v8 0.41 follower 0.845 sink 0.595}
array set stripe_bottom {nfet_01v8_lvt -3.53 pfet_01v8 -5.205 nfet_01v8 -0.72 follower -1.155 sink -0.905}
array set pad_bottom {nfet_01v8_lvt 3.38 pfet_01v8 5.05 nfet_01v8 0.57 follower 1.005 sink 0.755}
array set pad_top {nfet_01v8_lvt 3.61 pfet_01v8 5.28 nfet_01v8 0.80 follower 1.235 sink 0.985}
array set ring_side {nfet_01v8_lvt 3.98 pfet_01v8 5.655 nfet_01v8 1.17 follower 1.605 sink 1.355}
array set generator {follower nfet_01v8 sink nfet_01v8}

# tap ring outer edge at nf * pitch / 2 + 0.655 from the centre, metal1 of viagl/viagr 0.085 inside it
proc ring_half {model nf} {
    return [expr {$nf * $::pitch($model) / 2.0 + 0.655}]
}

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc box_centre {x y width height layer} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    rect $layer [on_grid [expr {$x - $dx}]] [on_grid [expr {$y - $dy}]] [on_grid [expr {$x + $dx}]] [on_grid [expr {$y + $dy}]]
}

# a device centred on (x, y), gate contacts on top only; sides lists the ring sides that get
# metal1, because the contacts of two abutting rings would merge into one oversized mcon
proc place {instance model x y w l nf {sides {}}} {
    set left [expr {"left" in $sides ? 100 : 0}]
    set right [expr {"right" in $sides ? 100 : 0}]
    set kit_model [expr {[info exists ::generator($model)] ? $::generator($model) : $model}]
    device $instance $kit_model 0 0 w $w l $l nf $nf topc 1 botc 0 viagl $left viagr $right
    set bounds [bounds $instance]
    select cell $instance
    move e [on_grid [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]]um
    move n [on_grid [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]]um
    select clear
}

proc stripe_x {model nf x index} {
    return [expr {$x + ($index - $nf / 2.0) * $::pitch($model)}]
}

proc via1 {x y} {
    box_centre $x $y 0.32 0.44 metal1
    box_centre $x $y 0.44 0.3 metal2
    box_centre $x $y 0.26 0.26 via1
}

proc via2 {x y} {
    box_centre $x $y 0.5 0.5 metal2
    box_centre $x $y 0.5 0.5 metal3
    box_centre $x $y 0.32 0.32 via2
}

proc track {x1 x2 y} {
    rect metal2 [on_grid $x1] [on_grid [expr {$y - 0.15}]] [on_grid $x2] [on_grid [expr {$y + 0.15}]]
}

proc drop {x y1 y2} {
    rect metal3 [on_grid [expr {$x - 0.2}]] [on_grid [expr {min($y1, $y2)}]] [on_grid [expr {$x + 0.2}]] [on_grid [expr {max($y1, $y2)}]]
    via2 $x $y1
    via2 $x $y2
}

# join each run of fingers on one gate net along the top pads; returns the runs as
# {net first last} with fingers counted from 1
proc join_gates {model nf x y nets} {
    set runs {}
    set first 1
    for {set finger 1} {$finger <= $nf} {incr finger} {
        set net [lindex $nets [expr {$finger - 1}]]
        if {$finger < $nf && [lindex $nets $finger] eq $net} {
            continue
        }
        set left [expr {[stripe_x $model $nf $x [expr {$first - 1}]] + 0.165}]
        set right [expr {[stripe_x $model $nf $x $finger] - 0.165}]
        rect metal1 [on_grid $left] [on_grid [expr {$y + $::pad_bottom($model)}]] [on_grid $right] [on_grid [expr {$y + $::pad_top($model)}]]
        lappend runs [list $net $first $finger]
        set first [expr {$finger + 1}]
    }
    return $runs
}

# drain stripe joined to the pads above it
proc diode {model nf x y index} {
    set centre [stripe_x $model $nf $x $index]
    rect metal1 [on_grid [expr {$centre - 0.115}]] [on_grid [expr {$y + $::stripe_top($model) - 0.1}]] \
        [on_grid [expr {$centre + 0.115}]] [on_grid [expr {$y + $::pad_top($model)}]]
}

# a metal1 stub from the pads of a run up to a track
proc stub {model nf x y run track_y} {
    lassign $run net first last
    set centre [expr {([stripe_x $model $nf $x [expr {$first - 1}]] + [stripe_x $model $nf $x $last]) / 2.0}]
    rect metal1 [on_grid [expr {$centre - 0.15}]] [on_grid [expr {$y + $::pad_bottom($model)}]] \
        [on_grid [expr {$centre + 0.15}]] [on_grid [expr {$track_y + 0.2}]]
    via1 $centre $track_y
}

# a two-finger dummy: gates, source and drain on the rail at rail_y
proc dummy {instance model x y w l rail_y side} {
    place $instance $model $x $y $w $l 2 $side
    join_gates $model 2 $x $y {rail rail}
    diode $model 2 $x $y 1
    foreach index {0 1 2} {
        stripe_to $model 2 $x $y $index $rail_y
    }
}

# via1 from a stripe to a track; a track below the stripe is reached by extending it
proc stripe_to {model nf x y index track_y} {
    set centre [stripe_x $model $nf $x $index]
    set bottom [expr {$y + $::stripe_bottom($model)}]
    if {$track_y < $bottom + 0.2} {
        rect metal1 [on_grid [expr {$centre - 0.115}]] [on_grid [expr {$track_y - 0.2}]] [on_grid [expr {$centre + 0.115}]] [on_grid [expr {$bottom + 0.1}]]
    }
    via1 $centre $track_y
}

# outer ring sides of a row on a rail track, extended down to it where it lies below the ring
proc ring_to {model half x y track_y} {
    set half [expr {$half - 0.085}]
    foreach side [list [expr {$x - $half}] [expr {$x + $half}]] {
        if {$track_y < $y - $::ring_side($model)} {
            rect metal1 [on_grid [expr {$side - 0.115}]] [on_grid [expr {$track_y - 0.2}]] [on_grid [expr {$side + 0.115}]] [on_grid [expr {$y - $::ring_side($model) + 0.1}]]
        }
        via1 $side $track_y
    }
}

# neighbours abut on their tap rings
proc beside {model nf_left nf_right} {
    return [expr {[ring_half $model $nf_left] + [ring_half $model $nf_right]}]
}

# a row device with a two-finger dummy abutting each end, its outer ring sides on the rail;
# returns the half width of the row
proc dummied_row {instance model x y w l nf rail_y} {
    place $instance $model $x $y $w $l $nf
    set shift [beside $model $nf 2]
    dummy ${instance}dl $model [expr {$x - $shift}] $y $w $l $rail_y left
    dummy ${instance}dr $model [expr {$x + $shift}] $y $w $l $rail_y right
    set half [expr {$shift + [ring_half $model 2]}]
    ring_to $model $half $x $y $rail_y
    return $half
}

# rows, from the bottom: nmos ratio units, pmos mirror units, input pair. The gate tracks
# of the nmos row run below the n-well, which keeps 1 um from the pair's tap ring.
set x 0
set y_nmos 0
set y_pmos [expr {$y_nmos + 9.45}]
set y_pair [expr {$y_pmos + 11.16}]

# nmos ratio row, two fingers per unit so that every unit has its own drain stripe.
# Each diode sits at the centroid of its three copies (N6 at 1, 3, 8 around N4 at 4, N7
# at 2, 6, 7 around N5 at 5), which no mirror-symmetric order of eight units achieves.
set model nfet_01v8
set nf 16
set vss_track [expr {$y_nmos - 2.0}]
set up_track [expr {$y_nmos - 2.8}]
set dn_track [expr {$y_nmos - 3.6}]
set g4_track [expr {$y_nmos + 2.0}]
set g5_track [expr {$y_nmos + 2.8}]
set nmos_half [dummied_row xn $model $x $y_nmos 1.125 1.8 $nf $vss_track]

set units {N6 N7 N6 N4 N5 N7 N7 N6}
array set unit_gate {N4 G4 N6 G4 N5 G5 N7 G5}
array set unit_drain {N4 G4 N6 DN N5 G5 N7 UP}
set gates {}
foreach unit $units {
    lappend gates $unit_gate($unit) $unit_gate($unit)
}
foreach run [join_gates $model $nf $x $y_nmos $gates] {
    stub $model $nf $x $y_nmos $run [expr {[lindex $run 0] eq "G4" ? $g4_track : $g5_track}]
}
array set drain_track [list UP $up_track DN $dn_track]
foreach unit $units index {1 3 5 7 9 11 13 15} {
    if {$unit eq "N4" || $unit eq "N5"} {
        diode $model $nf $x $y_nmos $index
    } else {
        stripe_to $model $nf $x $y_nmos $index $drain_track($unit_drain($unit))
    }
}
for {set index 0} {$index <= $nf} {incr index 2} {
    stripe_to $model $nf $x $y_nmos $index $vss_track
}

# pmos mirror row P3 P1 P4 P5 P2 P6. Each master lies between its two copies and the D2
# group mirrors the D1 group, so a linear gradient shifts P3 and P5 alike (UP compares
# them) and P4 and P6 alike (DN compares those), and the window stays centred.
set model pfet_01v8
set nf 12
set vdd_track [expr {$y_pmos - 4.4}]
set stack_y [expr {$y_pmos - 3.0}]
set pmos_half [dummied_row xp $model $x $y_pmos 10.05 1.34 $nf $vdd_track]
track [expr {$x - $pmos_half}] [expr {$x + $pmos_half}] $vdd_track
for {set index 0} {$index <= $nf} {incr index 2} {
    stripe_to $model $nf $x $y_pmos $index $vdd_track
}

join_gates $model $nf $x $y_pmos {G1 G1 G1 G1 G1 G1 G2 G2 G2 G2 G2 G2}
set pad_y [expr {$y_pmos + 5.45}]
foreach index {2 10} {
    set centre [stripe_x $model $nf $x $index]
    box_centre $centre $pad_y 0.4 0.6 metal1
    via1 $centre $pad_y
}

# mirror outputs straight down to the nmos row on metal3
foreach index {1 5 7 11} target [list $up_track $g4_track $g5_track $dn_track] {
    set centre [stripe_x $model $nf $x $index]
    via1 $centre $stack_y
    drop $centre $stack_y $target
}

# tracks of the nmos row, long enough for the drops
track [expr {$x - 29.0}] [expr {$x + $nmos_half}] $vss_track
foreach target [list $up_track $dn_track $g4_track $g5_track] {
    track [expr {[stripe_x pfet_01v8 12 $x 1] - 0.3}] [expr {[stripe_x pfet_01v8 12 $x 11] + 0.3}] $target
}
foreach target [list $up_track $dn_track $g4_track $g5_track] {
    track [expr {[stripe_x nfet_01v8 16 $x 1] - 0.3}] [expr {[stripe_x nfet_01v8 16 $x 15] + 0.3}] $target
}

# input pair, fingers A A B B B B A A with drains D1 TAIL D2 TAIL D2 TAIL D1 between
# TAIL stripes, so XM1 is split into two equal halves at the ends around XM2
set model nfet_01v8_lvt
set nf 8
set pair_vss [expr {$y_pair - 2.8}]
set tail_track [expr {$y_pair - 1.6}]
set d1_track [expr {$y_pair - 0.4}]
set d2_track [expr {$y_pair + 0.8}]
set inn_track [expr {$y_pair + 4.6}]
set inp_track [expr {$y_pair + 5.4}]
set pair_half [dummied_row xm $model $x $y_pair 6.75 3.6 $nf $pair_vss]
track [expr {$x - 29.0}] [expr {$x + $pair_half}] $pair_vss

set outer [stripe_x $model $nf $x 0]
track $outer [expr {2 * $x - $outer}] $tail_track
set drain_left [expr {[stripe_x $model $nf $x 1] - 0.3}]
set drain_right [expr {[stripe_x $model $nf $x 7] + 0.3}]
track $drain_left $drain_right $d1_track
track $drain_left $drain_right $d2_track
foreach index {0 1 2 3 4 5 6 7 8} net {TAIL D1 TAIL D2 TAIL D2 TAIL D1 TAIL} {
    stripe_to $model $nf $x $y_pair $index [dict get [list TAIL $tail_track D1 $d1_track D2 $d2_track] $net]
}
foreach run [join_gates $model $nf $x $y_pair {INP INP INN INN INN INN INP INP}] {
    stub $model $nf $x $y_pair $run [expr {[lindex $run 0] eq "INP" ? $inp_track : $inn_track}]
}
track $drain_left $drain_right $inp_track
track [expr {$x - 4.0}] [expr {$x + 4.0}] $inn_track

# pair drains to the mirror masters, mirrored about the centre; the drops go on up to the followers
foreach index {3 9} source [list $d1_track $d2_track] {
    set centre [stripe_x pfet_01v8 12 $x $index]
    via2 $centre $source
}

# both substrate rails joined at the left edge
drop [expr {$x - 28.5}] $vss_track $pair_vss

# a square mim unit of the given size with its top or bottom edge at y, its inner edge gap from
# the centre line at x; the left unit is flipped so that both bottom-plate contact strips face outwards
proc capacitor {instance size x y edge gap side} {
    device $instance cap_mim_m3_1 0 0 w $size l $size
    if {$side eq "left"} {
        select cell $instance
        sideways
        select clear
    }
    lassign [bounds $instance] llx lly urx ury
    if {$side eq "left"} {
        set shift [expr {$x - $gap - $urx}]
    } else {
        set shift [expr {$x + $gap - $llx}]
    }
    set lift [expr {$edge eq "top" ? $y - $ury : $y - $lly}]
    select cell $instance
    move e [on_grid $shift]um
    move n [on_grid $lift]um
    select clear
}

# feedforward capacitors below the nmos row, mirrored about the centre with xff2 (G5 over D1)
# on the left. capm keeps 1.34 um from the via boxes of the UP and DN drops, and the plates
# stand 1.4 um apart, so each capm keeps 1.6 um from the other plate.
set cap_top [expr {$dn_track - 1.45}]
capacitor xff2 12 $x $cap_top top 0.7 left
capacitor xff1 12 $x $cap_top top 0.7 right

# D1 and D2 drop from their diode stripes onto the bottom plates like the mirror outputs
foreach index {3 9} {
    set centre [stripe_x pfet_01v8 12 $x $index]
    via1 $centre $stack_y
    via2 $centre $stack_y
    rect metal3 [on_grid [expr {$centre - 0.2}]] [on_grid [expr {$cap_top - 0.2}]] [on_grid [expr {$centre + 0.2}]] [on_grid $stack_y]
}

# G4 and G5 leave their tracks on metal4 midway between the G and D drops. Both columns
# start on the upper track, so each crosses the other net's track once and the two stay alike.
foreach index {8 4} target [list $g4_track $g5_track] {
    set centre [stripe_x pfet_01v8 12 $x $index]
    via2 $centre $target
    box_centre $centre $target 0.32 0.32 via3
    rect metal4 [on_grid [expr {$centre - 0.2}]] [on_grid [expr {$cap_top - 1.0}]] [on_grid [expr {$centre + 0.2}]] [on_grid [expr {$g5_track + 0.25}]]
}

# level shift above the pair: a sink row on VTG, then the follower row, both as S1 S2 S2 S1 and
# F1 F2 F2 F1, so the drains and sources on G1 and G2 alternate on shared stripes
set y_sink [expr {$y_pair + 9.8}]
set y_follower [expr {$y_sink + 7.0}]
set g1_x [stripe_x pfet_01v8 12 $x 2]
set g2_x [stripe_x pfet_01v8 12 $x 10]

set model sink
set nf 4
set sink_vss [expr {$y_sink - 2.0}]
set sink_g1 [expr {$y_sink - 2.8}]
set sink_g2 [expr {$y_sink - 3.6}]
set vtg_track [expr {$y_sink + 1.6}]
set sink_half [dummied_row xs $model $x $y_sink 1.5 0.75 $nf $sink_vss]
track [expr {$x - 29.0}] [expr {$x + $sink_half}] $sink_vss
track [expr {$g1_x - 0.3}] [expr {[stripe_x $model $nf $x 4] + 0.3}] $sink_g1
track [expr {[stripe_x $model $nf $x 2] - 0.3}] [expr {$g2_x + 0.3}] $sink_g2
track [expr {$x - $sink_half}] [expr {$x + $sink_half}] $vtg_track
foreach index {0 1 2 3 4} net {G1 VSS G2 VSS G1} {
    stripe_to $model $nf $x $y_sink $index [dict get [list G1 $sink_g1 G2 $sink_g2 VSS $sink_vss] $net]
}
foreach run [join_gates $model $nf $x $y_sink {VTG VTG VTG VTG}] {
    stub $model $nf $x $y_sink $run $vtg_track
}

set model follower
set follower_vss [expr {$y_follower - 2.0}]
set follower_g1 [expr {$y_follower - 2.8}]
set follower_g2 [expr {$y_follower - 3.6}]
set follower_vdd [expr {$y_follower - 4.4}]
set follower_d1 [expr {$y_follower + 2.0}]
set follower_d2 [expr {$y_follower + 2.8}]
set nf 4
set follower_half [dummied_row xf $model $x $y_follower 2 1.5 $nf $follower_vss]
track [expr {$x - 29.0}] [expr {$x + $follower_half}] $follower_vss
track [expr {$g1_x - 0.3}] [expr {[stripe_x $model $nf $x 4] + 0.3}] $follower_g1
track [expr {[stripe_x $model $nf $x 2] - 0.3}] [expr {$g2_x + 0.3}] $follower_g2
track [expr {[stripe_x $model $nf $x 1] - 0.3}] [expr {[stripe_x $model $nf $x 3] + 0.3}] $follower_vdd
foreach index {0 1 2 3 4} net {G1 VDD G2 VDD G1} {
    stripe_to $model $nf $x $y_follower $index [dict get [list G1 $follower_g1 G2 $follower_g2 VDD $follower_vdd] $net]
}
set d1_x [stripe_x pfet_01v8 12 $x 3]
set d2_x [stripe_x pfet_01v8 12 $x 9]
track [expr {$d1_x - 0.3}] [expr {[stripe_x $model $nf $x 4] - 0.5}] $follower_d1
track [expr {[stripe_x $model $nf $x 1] + 0.5}] [expr {$d2_x + 0.3}] $follower_d2
foreach run [join_gates $model $nf $x $y_follower {D1 D2 D2 D1}] {
    stub $model $nf $x $y_follower $run [expr {[lindex $run 0] eq "D1" ? $follower_d1 : $follower_d2}]
}

# D1 and D2 on metal3 from the master drains past the pair drains to the follower gates,
# G1 and G2 from the master gate pads to both source tracks, VDD up the centre line
rect metal3 [on_grid [expr {$d1_x - 0.2}]] [on_grid $stack_y] [on_grid [expr {$d1_x + 0.2}]] [on_grid $follower_d1]
rect metal3 [on_grid [expr {$d2_x - 0.2}]] [on_grid $stack_y] [on_grid [expr {$d2_x + 0.2}]] [on_grid $follower_d2]
via2 $d1_x $follower_d1
via2 $d2_x $follower_d2
drop $g1_x $pad_y $follower_g1
via2 $g1_x $sink_g1
drop $g2_x $pad_y $follower_g2
via2 $g2_x $sink_g2
drop $x $vdd_track $follower_vdd
drop [expr {$x - 28.5}] $pair_vss $follower_vss
via2 [expr {$x - 28.5}] $sink_vss

# bypass capacitors above the followers, mirrored as the feedforward pair with xcb1 on the left.
# G1 and G2 rise on metal3 into the bottom plates, and D1 and D2 reach the top plates on metal4
# from the ends of their drops, which keep the 1.34 um that capm asks from other metal3.
set bypass_bottom [expr {$follower_d2 + 1.5}]
capacitor xcb1 6.5 $x $bypass_bottom bottom 0.7 left
capacitor xcb2 6.5 $x $bypass_bottom bottom 0.7 right
foreach centre [list $g1_x $g2_x] {
    rect metal3 [on_grid [expr {$centre - 0.2}]] [on_grid $follower_g2] [on_grid [expr {$centre + 0.2}]] [on_grid [expr {$bypass_bottom + 2.0}]]
}
foreach centre [list $d1_x $d2_x] top [list $follower_d1 $follower_d2] {
    box_centre $centre $top 0.32 0.32 via3
    rect metal4 [on_grid [expr {$centre - 0.25}]] [on_grid [expr {$top - 0.25}]] [on_grid [expr {$centre + 0.25}]] [on_grid [expr {$bypass_bottom + 3.0}]]
}

# ports in the schematic's order
pin VDD metal2 [expr {$x - 1.0}] [expr {$vdd_track - 0.15}] [expr {$x + 1.0}] [expr {$vdd_track + 0.15}] 1
pin VSS metal2 [expr {$x - 1.0}] [expr {$vss_track - 0.15}] [expr {$x + 1.0}] [expr {$vss_track + 0.15}] 2
pin INP metal2 [expr {$drain_left}] [expr {$inp_track - 0.15}] [expr {$drain_left + 2.0}] [expr {$inp_track + 0.15}] 3
pin INN metal2 [expr {$x - 1.0}] [expr {$inn_track - 0.15}] [expr {$x + 1.0}] [expr {$inn_track + 0.15}] 4
pin TAIL metal2 [expr {$x - 1.0}] [expr {$tail_track - 0.15}] [expr {$x + 1.0}] [expr {$tail_track + 0.15}] 5
pin UP metal2 [expr {$x - 1.0}] [expr {$up_track - 0.15}] [expr {$x + 1.0}] [expr {$up_track + 0.15}] 6
pin DN metal2 [expr {$x - 1.0}] [expr {$dn_track - 0.15}] [expr {$x + 1.0}] [expr {$dn_track + 0.15}] 7
pin VTG metal2 [expr {$x - 1.0}] [expr {$vtg_track - 0.15}] [expr {$x + 1.0}] [expr {$vtg_track + 0.15}] 8

finish_cell wc_core
