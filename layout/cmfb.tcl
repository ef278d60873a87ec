# ==============================================================================
# cmfb.tcl                 CMFB bootstrapped switches
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# One tile a switch, 6 um wide: MS with its booster stacked above it. The p
# half lies left of x = 0 and the n half is its mirror image, tile 0 innermost.
#
#   tile   x from   p   n   clock   MS drain   MS source   MB4 drain
#   0      1.2      2   4   ph1     rpb rnb    pb_out      vcm
#   1      7.2      6   8   ph2     rpb rnb    cmc         vcm
#   2      13.2     1   3   ph1     rpt rnt    vcm         vcm
#   3      19.2     5   7   ph2     rpt rnt    outp outn   vcm
#
# Rows and channels from the bottom, the same in every tile:
#
#   y         row
#   -3.2      signal tracks (vcm cmc outp rpb rpt pb_out), then vss
#   -0.55     substrate tap
#   0         MS MB4 MB6 MB7, gates up
#   1.75      clock tracks, then the tile's g track
#   4.35      MB1 MB3 MB3C
#   6.9       substrate tap, vss track, bb under MC
#   8.1       MC alone, gate up to bt
#   11.85     the tile's g track to MB5
#   12.6      n-well of bt: MB2 MB5 and their tap
#   14.5      ph1 and ph2 again
#   15.95     n-well of vdd: MB8 and the vdd rail
#
# Metal1 runs up and down, metal2 along the rows. Metal3 carries g and pg of
# each tile across the MB1 and MC rows, and joins the vss and clock tracks of
# different channels at the centre. The boosted g and bt stay above the vss
# track, which shields the signal tracks; only the MS gate itself sits beside
# them.

# Tiles and their tracks. An empty MB4 drain joins it to the MS source.
#   tile  p  n  clock  MS drain  MS source  MB4 drain
set tiles {
    {0     2  4  1      track2    track1     vcm}
    {1     6  8  2      track2    track3     vcm}
    {2     1  3  1      track1    vcm        {}}
    {3     5  7  2      track1    track3     vcm}
}

set x0         1.2
set pitch      6.0
set edge      25.4

# Signal tracks (track1 rpt pb_out rnt, track2 rpb rnb, track3 outp cmc outn)
set y_vss     -1.2
set y_track1  -1.7
set y_track2  -2.2
set y_track3  -2.7
set y_vcm     -3.2

# Rows and channels
set y_ptap1   -0.55
set y_row1     0.0
set y_pg       1.2
set y_ph(1)    1.75
set y_ph(2)    2.25
set y_phb(1)   2.75
set y_phb(2)   3.25
set y_g        3.75
set y_row2     4.35
set y_ptap2    6.9
set y_vss2     7.45
set y_bb       7.915
set y_mc       8.1
set y_g2      11.85
set y_jog     12.37
set y_row3    12.6
set y_top(1)  14.5
set y_top(2)  15.0
set y_row4    15.95
set y_vdd     16.9

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
# A tile is drawn in its own x, measured outward from its inner edge; side -1
# mirrors it into the p half.

set side   1
set origin 0.0
set cuts   {}

proc outward {x} {
    expr {$::side * ($::origin + $x)}
}

proc shape {layer x1 y1 x2 y2} {
    rect $layer [outward $x1] $y1 [outward $x2] $y2
}

# Contacts are painted last, so that no later metal paint can replace them.
proc cut {type x y half} {
    lappend ::cuts [list $type [outward [expr {$x - $half}]] [expr {$y - $half}] \
        [outward [expr {$x + $half}]] [expr {$y + $half}]]
}

proc paint_cuts {} {
    foreach c $::cuts {
        rect {*}$c
    }
}

proc via1 {x y} {
    shape metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    shape metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    cut via1 $x $y 0.13
}

proc via2 {x y} {
    shape metal2 [expr {$x - 0.185}] [expr {$y - 0.15}] [expr {$x + 0.185}] [expr {$y + 0.15}]
    shape metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    cut via2 $x $y 0.14
}

proc mcon {x y} {
    shape metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    cut mcon $x $y 0.085
}

# Metal1 line 0.23 um wide at x
proc riser {x y1 y2} {
    shape metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Metal2 track centred on y
proc track {x1 x2 y} {
    shape metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Kit device, nf 1, its diffusion starting at y, gate contact top or bottom
# The generator centres the diffusion and its one gate contact row together,
# and a PMOS box also holds its n-well, hence the offsets below.
proc device {name model x y w l gate} {
    set p [string match *pfet* $model]
    set half [expr {$w / 2.0}]
    if {$gate eq "top"} {
        set yc [expr {$y + $half + ($p ? 0.095 : 0.155)}]
        set contacts {topc 1 botc 0}
    } else {
        set yc [expr {$y + $half - ($p ? 0.095 : 0.155)}]
        set contacts {topc 0 botc 1}
    }
    place $name sky130_fd_pr__$model [outward $x] $yc w $w l $l nf 1 m 1 guard 0 {*}$contacts
}

# Tap strip across the cell, centred on y, with local interconnect only
proc tapstrip {diff contact y} {
    set x1 [expr {-$::edge + 0.1}]
    set x2 [expr {$::edge - 0.1}]
    rect $diff  $x1 [expr {$y - 0.20}] $x2 [expr {$y + 0.20}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    lappend ::cuts [list $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] \
        [expr {$x2 - 0.12}] [expr {$y + 0.085}]]
}

# Metal2 port on a track
proc port_on {name x y} {
    pin $name metal2 [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x + 0.4}] [expr {$y + 0.15}]
}

# Internal net name, kept through extraction
proc name_net {name layer x y} {
    box [on_grid [expr {[outward $x] - 0.05}]]um [on_grid [expr {$y - 0.05}]]um \
        [on_grid [expr {[outward $x] + 0.05}]]um [on_grid [expr {$y + 0.05}]]um
    label $name FreeSans 0.1 0 0 0 c $layer
}

# ------------------------------------------------------------------------------
# One switch and its booster
# ------------------------------------------------------------------------------

proc tile {n side k clock drain source booster} {
    set ::side $side
    set ::origin [expr {$::x0 + $k * $::pitch}]
    set y_drain  [set ::y_$drain]
    set y_source [set ::y_$source]
    set nlvt nfet_01v8_lvt
    set nfet nfet_01v8
    set plvt pfet_01v8_lvt

    # Devices
    device MS$n    $nlvt 0.6   $::y_row1 0.42 0.15 top
    device MB4_$n  $nlvt 1.775 $::y_row1 0.42 0.5  top
    device MB6_$n  $nlvt 2.95  $::y_row1 0.42 0.15 top
    device MB7_$n  $nlvt 3.95  $::y_row1 0.42 0.15 top
    device MB1_$n  $nfet 3.45  $::y_row2 2    0.15 bottom
    device MB3_$n  $nfet 4.45  $::y_row2 0.42 0.15 bottom
    device MB3C_$n $nlvt 5.5   $::y_row2 0.42 0.15 top
    device MC$n    $nfet 2.9   $::y_mc   3    4    top
    device MB2_$n  $plvt 1.0   $::y_row3 0.5  0.8  top
    device MB5_$n  $plvt 3.1   $::y_row3 1    0.35 top
    device MB8_$n  $plvt 3.13  $::y_row4 0.42 0.35 bottom

    # Switch and node down to the signal tracks
    riser 0.38 $::y_row1 $y_drain
    via1  0.38 $y_drain
    riser 0.82 $::y_row1 $y_source
    via1  0.82 $y_source
    if {$booster eq ""} {
        shape metal1 0.705 0.0 1.495 0.42
    } else {
        riser 1.38 $::y_row1 [set ::y_$booster]
        via1  1.38 [set ::y_$booster]
    }

    # Row 1 joins: bb, pg, and MB7's source back to bb in metal2
    shape metal1 2.055 0.0 2.845 0.42
    riser 2.4 0.42 8.03
    shape metal1 3.055 0.0 3.845 0.42
    riser 3.45 0.42 $::y_pg
    via1  3.45 $::y_pg
    via2  3.45 $::y_pg
    shape metal1 4.055 0.0 4.845 0.42
    via1  4.45 0.21
    via1  2.45 0.21
    shape metal2 2.29 0.06 4.61 0.36

    # Lower tap to the vss track
    riser 5.17 $::y_ptap1 $::y_vss
    mcon  5.17 $::y_ptap1
    via1  5.17 $::y_vss

    # Row 1 gates
    foreach x {0.6 1.775 2.95} {
        riser $x 0.695 $::y_g
        via1  $x $::y_g
    }
    riser 3.95 0.695 $::y_ph($clock)
    via1  3.95 $::y_ph($clock)

    # g track, MB3C drain and the g jumper on it
    track 0.47 5.85 $::y_g
    riser 5.72 $::y_g $::y_row2
    via1  5.72 $::y_g
    via2  1.0 $::y_g

    # bb across to MB1, and under MC
    shape metal1 2.285 $::y_row2 3.345 4.6
    shape metal1 0.64 7.8 5.16 8.03
    riser 0.755 7.8 $::y_mc
    riser 5.045 7.8 $::y_mc

    # MB1 and MB3: vss, mid and the phb gates
    # Their gate contacts face down to the clock tracks, so vss leaves upward
    # to the second tap and its own track.
    shape metal1 3.555 $::y_row2 4.345 4.77
    shape metal1 4.555 $::y_row2 5.395 4.77
    riser 3.67 6.35 $::y_vss2
    mcon  3.67 $::y_ptap2
    via1  3.67 $::y_vss2
    foreach x {3.45 4.45} {
        riser $x $::y_phb($clock) 4.075
        via1  $x $::y_phb($clock)
    }

    # MB3C gate to the next tile's vdd riser, MC gate to bt
    riser 5.5 5.045 $::y_row3
    shape metal1 5.385 $::y_jog 6.015 $::y_row3
    riser 2.0 11.26 $::y_row3

    # bt well: MB2 MB5 and their tap under one metal1 strap
    shape nwell 0.13 12.29 3.745 14.1
    shape nsubdiff 1.96 $::y_row3 2.36 13.1
    shape locali 2.075 12.64 2.245 13.06
    cut nsubdiffcont 2.16 12.85 0.085
    shape metal1 1.43 $::y_row3 2.895 13.1
    mcon 2.16 12.85

    # MB2 source out to the vdd riser at the tile edge
    shape metal1 -0.215 $::y_jog 0.57 $::y_row3
    riser -0.1 $::y_jog $::y_vdd

    # g to MB5 source and MB2 gate
    riser 3.42 $::y_g2 $::y_row3
    via1  3.42 $::y_g2
    track 0.815 3.58 $::y_g2
    via2  1.0 $::y_g2
    via1  1.0 13.42
    via2  1.0 13.42
    shape metal3 0.85 $::y_g 1.15 13.42

    # pg to MB5 gate and MB8 drain
    via1  3.1 13.92
    via2  3.1 13.92
    shape metal3 2.93 13.75 3.6 14.09
    via1  3.45 16.16
    via2  3.45 16.16
    shape metal3 3.3 $::y_pg 3.6 16.16

    # MB8: source to the rail, gate to its clock
    riser 2.81 16.37 $::y_vdd
    riser 3.13 $::y_top($clock) 15.63
    via1  3.13 $::y_top($clock)

    # Names of the inner nets
    name_net g$n  metal2 5.0 $::y_g
    name_net bt$n metal1 1.7 12.85
    name_net bb$n metal1 1.5 $::y_bb
    name_net pg$n metal1 3.45 0.8
    name_net mid$n metal1 4.975 4.56
}

begin cmfb

# ------------------------------------------------------------------------------
# Tiles
# ------------------------------------------------------------------------------

foreach t $tiles {
    lassign $t k p n clock drain source booster
    tile $p -1 $k $clock $drain $source $booster
    tile $n  1 $k $clock $drain $source $booster
}

# The outer tiles' MB3C gates need a vdd riser of their own.
foreach s {-1 1} {
    set side $s
    set origin [expr {$x0 + 3 * $pitch}]
    riser 5.9 $y_jog $y_vdd
}

set side   1
set origin 0.0

# ------------------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------------------

tapstrip psubdiff psubdiffcont $y_ptap1
tapstrip psubdiff psubdiffcont $y_ptap2

rect nwell [expr {-$edge - 0.1}] 15.45 [expr {$edge + 0.1}] 17.3
tapstrip nsubdiff nsubdiffcont $y_vdd

# vdd rail
rect metal1 [expr {-$edge + 0.1}] [expr {$y_vdd - 0.2}] [expr {$edge - 0.1}] [expr {$y_vdd + 0.2}]
lappend cuts [list mcon [expr {-$edge + 0.22}] [expr {$y_vdd - 0.085}] \
    [expr {$edge - 0.22}] [expr {$y_vdd + 0.085}]]

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

set end [expr {$edge - 0.1}]
foreach y [list $y_vss $y_ph(1) $y_ph(2) $y_phb(1) $y_phb(2) $y_vss2 $y_top(1) $y_top(2)] {
    track -$end $end $y
}

# rpt and rnt, rpb and rnb
foreach s {-1 1} {
    rect metal2 [expr {$s * 19.74}] [expr {$y_track1 - 0.15}] [expr {$s * 13.42}] [expr {$y_track1 + 0.15}]
    rect metal2 [expr {$s * 7.74}]  [expr {$y_track2 - 0.15}] [expr {$s * 1.42}]  [expr {$y_track2 + 0.15}]
}

# pb_out, cmc and vcm across the axis
track -2.18  2.18  $y_track1
track -8.18  8.18  $y_track3
track -20.74 20.74 $y_vcm

# ------------------------------------------------------------------------------
# Centre jumpers
# ------------------------------------------------------------------------------
# Metal3 joins the vss tracks below and above the first rows, and each clock's
# tracks in the first channel and under MB8, once on either side of the axis.

via2 0 $y_vss
via2 0 $y_vss2
rect metal3 -0.15 $y_vss 0.15 $y_vss2
foreach {x clock} {0.7 1 1.4 2} {
    foreach s {-1 1} {
        set xs [expr {$s * $x}]
        via2 $xs $y_ph($clock)
        via2 $xs $y_top($clock)
        rect metal3 [expr {$xs - 0.15}] $y_ph($clock) [expr {$xs + 0.15}] $y_top($clock)
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

port_on rpt    -16.58 $y_track1
port_on rnt     16.58 $y_track1
port_on rpb    -4.58  $y_track2
port_on rnb     4.58  $y_track2
port_on outp   -20.02 $y_track3
port_on outn    20.02 $y_track3
port_on pb_out  0     $y_track1
port_on cmc     0     $y_track3
port_on vcm     0     $y_vcm
port_on vss     0     $y_vss
port_on ph1     0     $y_ph(1)
port_on ph2     0     $y_ph(2)
port_on ph1b    0     $y_phb(1)
port_on ph2b    0     $y_phb(2)
pin vdd metal1 -0.4 [expr {$y_vdd - 0.2}] 0.4 [expr {$y_vdd + 0.2}]

paint_cuts

finish cmfb
quit -noprompt
