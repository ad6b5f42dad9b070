# drawing helpers shared by the block scripts, in microns

proc start_cell {name} {
    drc off
    units microns
    snap internal
    load $name -silent
    box values 0 0 0 0
}

proc finish_cell {name} {
    select top cell
    save $name
    gds write $name.gds
    quit -noprompt
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a kit device from magic's generator, its lower left corner moved to (x, y)
proc device {instance model x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $instance {*}$args
    select cell $instance
    set bounds [box values]
    move e [expr {$x - [lindex $bounds 0]}]um
    move n [expr {$y - [lindex $bounds 1]}]um
    select clear
}

# the box of a placed device, in microns
proc bounds {instance} {
    select cell $instance
    set values [box values]
    select clear
    return $values
}

# a port label over metal, numbered in the schematic's port order
proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $index
}
