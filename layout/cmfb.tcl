# ==============================================================================
# cmfb.tcl                 CMFB transmission-gate switches
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Each switch is one column, its NMOS below and its PMOS above, with the source
# and drain strips running straight through the gap between them. The p half
# lies left of x = 0 and the n half is drawn as its mirror image.
#
#   column   x       left strip   right strip   clock   p half   n half
#   outer    4.55    outp         rpt           ph2     MN5 MP5  MN7 MP7
#   2        3.25    rpt          vcm           ph1     MN1 MP1  MN3 MP3
#   3        1.95    cmc          rpb           ph2     MN6 MP6  MN8 MP8
#   inner    0.65    rpb          pb_out        ph1     MN2 MP2  MN4 MP4

set columns {
    {4.55  2  5 7}
    {3.25  1  1 3}
    {1.95  2  6 8}
    {0.65  1  2 4}
}

set edge       5.00

# Heights of the rows, rails and tracks
set y_ptap    -3.45
set y_ph2     -2.77
set y_ph1     -2.17
set y_nmos     0.00
set y_vcm      2.49
set y_cmc      2.99
set y_pmos     7.63
set y_ph1b    11.78
set y_ph2b    12.38
set y_ntap    12.98

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Paint a rectangle and its mirror image about x = 0
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Metal1 to metal2 via centred at (x, y)
proc via1 {x y} {
    set x1 [expr {$x - 0.16}]
    set x2 [expr {$x + 0.16}]
    set y1 [expr {$y - 0.16}]
    set y2 [expr {$y + 0.16}]
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal2 track from x1 to x2 centred on y
proc track {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# Tap strip with li and metal1 across the cell, centred on y
proc tapstrip {diff cont y} {
    set x1 [expr {-$::edge}]
    set x2 $::edge
    rect $diff  $x1 [expr {$y - 0.20}] $x2 [expr {$y + 0.20}]
    rect $cont  [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon   [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.20}] $x2 [expr {$y + 0.20}]
}

begin cmfb

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The PMOS generator's bounding box holds its n-well, so its placed centre sits
# 0.085 um below the device origin.

foreach column $columns {
    lassign $column x clock p n
    foreach {number xc} [list $p [expr {-$x}] $n $x] {
        place MN$number sky130_fd_pr__nfet_01v8_lvt $xc $y_nmos \
            w 4 l 0.15 nf 1 guard 0 topc 0 botc 1
        place MP$number sky130_fd_pr__pfet_01v8_lvt $xc [expr {$y_pmos - 0.085}] \
            w 8 l 0.35 nf 1 guard 0 topc 1 botc 0
    }
}

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------

rect nwell [expr {-$edge - 0.30}] 3.10 [expr {$edge + 0.30}] 13.40
tapstrip psubdiff psubdiffcont $y_ptap
tapstrip nsubdiff nsubdiffcont $y_ntap

# ------------------------------------------------------------------------------
# Strips through the gap
# ------------------------------------------------------------------------------

foreach column $columns {
    set x [lindex $column 0]
    pair metal1 [expr {-$x - 0.435}] 2.00 [expr {-$x - 0.105}] 3.60
    pair metal1 [expr {-$x + 0.105}] 2.00 [expr {-$x + 0.435}] 3.60
}

# ------------------------------------------------------------------------------
# Gate clocks
# ------------------------------------------------------------------------------
# Phase 1 gates take their via on the gate pad. Phase 2 gates run a metal1 stub
# out under the phase 1 rail to a rail of their own.

foreach column $columns {
    lassign $column x clock
    foreach xc [list [expr {-$x}] $x] {
        if {$clock == 1} {
            via1 $xc $y_ph1
            via1 $xc $y_ph1b
        } else {
            rect metal1 [expr {$xc - 0.145}] $y_ph2 [expr {$xc + 0.145}] -2.005
            via1 $xc $y_ph2
            rect metal1 [expr {$xc - 0.155}] 11.655 [expr {$xc + 0.155}] $y_ph2b
            via1 $xc $y_ph2b
        }
    }
}

foreach y [list $y_ph1 $y_ph2 $y_ph1b $y_ph2b] {
    track -$edge $edge $y
}

# ------------------------------------------------------------------------------
# Switch nets
# ------------------------------------------------------------------------------

# Bridges between neighbouring strips of one net
pair metal1 -4.115 2.45 -3.685 2.85
pair metal1 -1.515 2.45 -1.085 2.85
rect metal1 -0.215 2.45  0.215 2.85

# Straps across the axis
via1 -2.98 $y_vcm
via1  2.98 $y_vcm
track -2.98 2.98 $y_vcm
via1 -2.22 $y_cmc
via1  2.22 $y_cmc
track -2.22 2.22 $y_cmc

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin outp   metal1 -4.985  2.00 -4.655  3.60
pin outn   metal1  4.655  2.00  4.985  3.60
pin rpt    metal1 -4.115  2.45 -3.685  2.85
pin rnt    metal1  3.685  2.45  4.115  2.85
pin rpb    metal1 -1.515  2.45 -1.085  2.85
pin rnb    metal1  1.085  2.45  1.515  2.85
pin pb_out metal1 -0.215  2.45  0.215  2.85

foreach {name y} [list vcm $y_vcm cmc $y_cmc ph1 $y_ph1 ph2 $y_ph2 \
                      ph1b $y_ph1b ph2b $y_ph2b] {
    pin $name metal2 -0.40 [expr {$y - 0.16}] 0.40 [expr {$y + 0.16}]
}
pin vss    metal1 -0.40 [expr {$y_ptap - 0.20}] 0.40 [expr {$y_ptap + 0.20}]
pin vdd    metal1 -0.40 [expr {$y_ntap - 0.20}] 0.40 [expr {$y_ntap + 0.20}]

finish cmfb
quit -noprompt
