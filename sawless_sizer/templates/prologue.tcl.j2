# {{ cell }}, written by `sawless-sizer layout` from {{ design }}; do not edit
drc off
random seed 1
snap internal
units microns
load {{ cell }} -force

# make a device cell from the kit's generator and return its name
proc devcell {generator params} {
    box 0um 0um 0um 0um
    magic::gencell $generator devprobe {*}$params
    select cell devprobe
    set name [instance list celldef]
    delete
    return $name
}

# place a cell with its origin at x y
proc put {name x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0 $orient
}

# paint one rectangle
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# label a port on metal
proc pin {name layer index x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}
