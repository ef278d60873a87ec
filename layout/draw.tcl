# ==============================================================================
# draw.tcl                    Drawing steps that the block scripts share
# ==============================================================================
# Each block script sources this file, starts its cell with begin, places the
# kit's own devices with place (magic::gencell) and wires them with rect, via and
# pin. Coordinates are in um. Nothing here routes or chooses a position: every
# shape is given by the block script.

units internal

# Start the top cell NAME, empty.
proc begin {name} {
    load $name -silent
    select top cell
    erase
}

# Place kit device MODEL as instance NAME with its centre at (x, y).
# args are the kit generator's parameters (w l nf m guard ...).
proc place {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x * 200) - ($x1 + $x2) / 2}]
    set dy [expr {round($y * 200) - ($y1 + $y2) / 2}]
    move ${dx}i ${dy}i
    select clear
}

# Snap to the 5 nm grid
proc on_grid {v} {
    format %.3f [expr {round($v * 200) / 200.0}]
}

# Paint LAYER over the rectangle with corners (x1, y1) and (x2, y2), in any
# order.
proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Label port NAME on LAYER over the rectangle, which is painted too.
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# Write the cell as GDS to the path in the environment's GDS.
proc finish {name} {
    load $name
    select top cell
    gds write $::env(GDS)
}
