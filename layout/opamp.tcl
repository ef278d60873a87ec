# ==============================================================================
# opamp.tcl                  Current-mirror OTA layout
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows from the top: output cascodes M8, output sources M6 M7 with the adders
# M2, cascodes M5 beside the input pair, the M3/M4 mirrors, then the tail
# cascode M0C and the tail M0. The A half lies left of x = 0 and the B half is
# its mirror image. Every device keeps the kit's guard ring.

# Row centres
set p1_y       47.455
set p2_y       24.125
set n1_y        9.740
set n2_y        0.000
set n3_y       -9.340
set n4_y      -16.280

# Half centres and edges
set side_x     22.300
set edge_x     43.600
set p2_edge    45.430
set rail_y1   -20.150
set rail_y2   -18.650

# Unit orders (A is M1A in the pair and M3 in a mirror)
set pair_units   ABBAABBAABBAABBA
set mirror_units BABBABBABBABBAB

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Kit device and its wiring numbers
# With gate contacts on the top side only, the kit still centres the guard ring
# on (x, y), so the channel sits lower by half of the missing contact row.
proc fet {name model x y w l nf {contacts both}} {
    set pitch [expr {$l + 0.29}]
    set gate  [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set pad   [expr {max($l - 0.16, 0.17) + 0.12}]
    if {$contacts eq "top"} {
        place $name $model $x $y w $w l $l nf $nf guard 1 viagt 100 viagb 100 botc 0
        set shift [expr {-($gate + 0.035) / 2.0}]
        set hy [expr {($w + $gate + 0.295) / 2.0 + 0.345}]
    } else {
        place $name $model $x $y w $w l $l nf $nf guard 1 viagt 100 viagb 100
        set shift 0
        set hy [expr {$w / 2.0 + $gate + 0.51}]
    }
    set ::fets($name) [dict create x $x y [expr {$y + $shift}] ring $y w $w \
        nf $nf pitch $pitch gate $gate pad $pad contacts $contacts \
        hx [expr {($nf * $pitch + 1.14) / 2.0}] hy $hy]
}

proc key {name item} {
    dict get $::fets($name) $item
}

# Column and finger x
proc col {name k} {
    expr {[key $name x] + ($k - [key $name nf] / 2.0) * [key $name pitch]}
}

proc finger {name k} {
    expr {[key $name x] + ($k + 0.5 - [key $name nf] / 2.0) * [key $name pitch]}
}

# Gate pad row y (side +1 top, -1 bottom)
proc padrow {name side} {
    expr {[key $name y] + $side * ([key $name w] / 2.0 + [key $name gate])}
}

# Via1 with metal1 grown along x (h) or y (v)
# The kit's strips and pads are narrower than a via1. Magic's full rules flag a
# via that stands out of its metal1, so metal1 is painted over the via first.
proc via1 {x1 y1 x2 y2 dir} {
    if {$dir eq "h"} {
        rect metal1 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2
    } else {
        rect metal1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    }
    rect via1 $x1 $y1 $x2 $y2
}

# Metal2 band across a device, via1 on listed columns
proc band {name y1 y2 cols} {
    set y [key $name y]
    set nf [key $name nf]
    rect metal2 [expr {[col $name 0] - 0.2}] [expr {$y + $y1}] \
        [expr {[col $name $nf] + 0.2}] [expr {$y + $y2}]
    foreach k $cols {
        set x [col $name $k]
        via1 [expr {$x - 0.13}] [expr {$y + $y1 + 0.05}] \
            [expr {$x + 0.13}] [expr {$y + $y2 - 0.05}] v
    }
}

# Gate pad bar
proc gatebar {name side f1 f2} {
    set y [padrow $name $side]
    set h [expr {[key $name pad] / 2.0}]
    rect metal1 [expr {[finger $name $f1] - $h}] [expr {$y - 0.115}] \
        [expr {[finger $name $f2] + $h}] [expr {$y + 0.115}]
}

# Gate pad vias
proc gatevias {name side fingers} {
    set y [padrow $name $side]
    foreach k $fingers {
        set x [finger $name $k]
        via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] h
    }
}

# Gate pad metal2 strap
proc gatestrap {name side x1 x2} {
    set y [padrow $name $side]
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# Guard ring via1
proc ringvia {name side x1 x2} {
    set y [expr {[key $name ring] + $side * [key $name hy]}]
    via1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}] h
}

# Dummy finger, gate and both columns shorted
proc dummy {name k} {
    set y [key $name y]
    set hw [expr {[key $name w] / 2.0}]
    set h [expr {[key $name pad] / 2.0}]
    set x [finger $name $k]
    set sides [expr {[key $name contacts] eq "top" ? 1 : {1 -1}}]
    foreach side $sides {
        set pad [padrow $name $side]
        rect metal1 [expr {[col $name $k] - 0.115}] [expr {$y + $side * ($hw - 0.3)}] \
            [expr {[col $name [expr {$k + 1}]] + 0.115}] [expr {$y + $side * $hw}]
        rect metal1 [expr {$x - $h}] [expr {$y + $side * ($hw - 0.1)}] \
            [expr {$x + $h}] [expr {$pad + $side * 0.115}]
    }
}

# Metal3 drop with via2 stops
proc m3line {x width y1 y2 stops} {
    set h [expr {$width / 2.0}]
    rect metal3 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    foreach y $stops {
        rect via2 [expr {$x - $h + 0.05}] [expr {$y - 0.14}] [expr {$x + $h - 0.05}] [expr {$y + 0.14}]
    }
}

# Metal1 link between guard rings
proc m1link {x y1 y2} {
    rect metal1 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

# Integer list
proc span {from to {step 1}} {
    set list {}
    for {set k $from} {$k <= $to} {incr k $step} {
        lappend list $k
    }
    return $list
}

begin opamp

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# M2 and M0 keep the schematic's finger widths (2.8 and 2 um). A wider finger
# falls in another model bin and no longer matches the bias replica.
set pfet sky130_fd_pr__pfet_01v8_lvt
set nlvt sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8

foreach {half s} {a -1 b 1} {
    fet m8$half  $pfet [expr {$s * $side_x}] $p1_y 25   1.0  32
    fet m6$half  $pfet [expr {$s * 31.875}]  $p2_y 14   1.0  20
    fet m7$half  $pfet [expr {$s * 13.315}]  $p2_y 14   0.5  10
    fet m2$half  $pfet [expr {$s * 4.455}]   $p2_y  2.8 0.35 10
    fet m5$half  $nlvt [expr {$s * $side_x}] $n1_y  6   0.5  20
    fet mir$half $nfet [expr {$s * $side_x}] $n2_y  6   1.0  32 top
}
fet pair $nlvt 0 $n1_y 5   0.3 34
fet m0c  $nlvt 0 $n3_y 6   0.5 20
fet m0   $nfet 0 $n4_y 2   0.5 20

# One n-well under both PMOS rows
rect nwell [expr {-$p2_edge - 0.25}] [expr {$p2_y - 8.2}] [expr {$p2_edge + 0.25}] [expr {$p1_y + 13.65}]

# ------------------------------------------------------------------------------
# Output cascodes M8 (odd columns out, even columns s8)
# ------------------------------------------------------------------------------

foreach half {a b} {
    band m8$half 9.5 11.5 [span 1 31 2]
    band m8$half -11.5 -9.5 [span 0 32 2]
    gatebar m8$half 1 0 31
    gatevias m8$half 1 [span 0 31]
    ringvia m8$half -1 [expr {[col m8$half 0] + 0.5}] [expr {[col m8$half 32] - 0.5}]
}
gatestrap m8a 1 [expr {[col m8a 0] - 0.3}] [expr {[col m8b 32] + 0.3}]

# ------------------------------------------------------------------------------
# Output sources M6 M7 and adders M2 (even columns vdd)
# ------------------------------------------------------------------------------
# The vdd bands run up over the top pads into the rail between the PMOS rows.
# Bands cover only the ends of the strips, to keep s8 and the outputs light.

set vdd_y1 [expr {$p2_y + 7.6}]
set vdd_y2 [expr {$p1_y - 13.1}]
rect metal2 [expr {-$p2_edge}] $vdd_y1 $p2_edge $vdd_y2

set pb_src_y [expr {$p2_y - 3.3}]
set cmc_y    [expr {$p2_y - 8.55}]
set pb_out_y [expr {$p2_y - 9.25}]

foreach half {a b} {
    foreach {dev line} [list m6$half $pb_out_y m7$half $cmc_y] {
        set nf [key $dev nf]
        set hw [expr {[key $dev w] / 2.0}]
        band $dev 4.7 [expr {$vdd_y1 - $p2_y + 0.1}] {}
        foreach k [span 0 $nf 2] {
            set x [col $dev $k]
            via1 [expr {$x - 0.13}] [expr {$p2_y + 4.75}] [expr {$x + 0.13}] [expr {$p2_y + $hw - 0.35}] v
        }
        band $dev -6.7 -4.7 [span 1 [expr {$nf - 1}] 2]
        ringvia $dev 1 [expr {[col $dev 0] + 0.3}] [expr {[col $dev $nf] - 0.3}]
        gatebar $dev -1 0 [expr {$nf - 1}]
        gatevias $dev -1 [span 0 [expr {$nf - 1}]]
        set h [expr {[key $dev pad] / 2.0}]
        rect metal2 [expr {[finger $dev 0] - $h}] [expr {$line - 0.2}] \
            [expr {[finger $dev [expr {$nf - 1}]] + $h}] [expr {[padrow $dev -1] + 0.16}]
    }

    set dev m2$half
    band $dev 0.35 [expr {$vdd_y1 - $p2_y + 0.1}] {}
    foreach k [span 0 10 2] {
        set x [col $dev $k]
        via1 [expr {$x - 0.13}] [expr {$p2_y + 0.35}] [expr {$x + 0.13}] [expr {$p2_y + 1.2}] v
    }
    band $dev -1.25 -0.35 [span 1 9 2]
    ringvia $dev 1 [expr {[col $dev 0] + 0.1}] [expr {[col $dev 10] - 0.1}]
    gatebar $dev 1 0 9
    gatebar $dev -1 0 9
    gatevias $dev -1 [span 0 9]
    rect metal2 [expr {[finger $dev 0] - 0.155}] [expr {$pb_src_y - 0.2}] \
        [expr {[finger $dev 9] + 0.155}] [expr {[padrow $dev -1] + 0.16}]
}

# Gate lines, nested so that no stub crosses a line
rect metal2 -7.9 [expr {$pb_src_y - 0.2}] 7.9 [expr {$pb_src_y + 0.2}]
rect metal2 -17.3 [expr {$cmc_y - 0.2}] 17.3 [expr {$cmc_y + 0.2}]
rect metal2 [expr {-$p2_edge + 0.3}] [expr {$pb_out_y - 0.2}] [expr {$p2_edge - 0.3}] [expr {$pb_out_y + 0.2}]

# ------------------------------------------------------------------------------
# Cascodes M5 (odd columns out, even columns s4)
# ------------------------------------------------------------------------------

set nb_casc_y [expr {$n1_y - 4.77}]

foreach half {a b} {
    set dev m5$half
    band $dev 1.9 2.9 [span 1 19 2]
    band $dev -2.9 -1.9 [span 0 20 2]
    gatebar $dev -1 0 19
    gatevias $dev -1 [span 0 19]
    rect metal2 [expr {[finger $dev 0] - 0.23}] [expr {$nb_casc_y - 0.25}] \
        [expr {[finger $dev 19] + 0.23}] [expr {[padrow $dev -1] + 0.16}]
}
rect metal2 -30.6 [expr {$nb_casc_y - 0.25}] 30.6 [expr {$nb_casc_y + 0.25}]

# ------------------------------------------------------------------------------
# Input pair M1A/M1B
# ------------------------------------------------------------------------------
# One diffusion of 34 fingers: a dummy at each end, then 16 finger pairs that
# share a drain, in the order of pair_units. Odd columns are the tail. The
# dummies share the outer tail columns, so their gates are tied to the tail as
# well, because LVS drops a dummy only when gate, source and drain are one net.
# inp takes the top pads and inn the bottom pads.

set d1a_cols {}
set d1b_cols {}
for {set unit 1} {$unit <= 16} {incr unit} {
    set f1 [expr {2 * $unit - 1}]
    set f2 [expr {2 * $unit}]
    gatebar pair 1 $f1 $f2
    gatebar pair -1 $f1 $f2
    if {[string index $pair_units [expr {$unit - 1}]] eq "A"} {
        lappend d1a_cols $f2
        via1 [expr {[col pair $f2] - 0.13}] [expr {[padrow pair 1] - 0.13}] \
            [expr {[col pair $f2] + 0.13}] [expr {[padrow pair 1] + 0.13}] h
    } else {
        lappend d1b_cols $f2
        via1 [expr {[col pair $f2] - 0.13}] [expr {[padrow pair -1] - 0.13}] \
            [expr {[col pair $f2] + 0.13}] [expr {[padrow pair -1] + 0.13}] h
    }
}
dummy pair 0
dummy pair 33

band pair 1.5 2.3 $d1a_cols
band pair -0.3 0.3 [concat 0 [span 1 33 2] 34]
band pair -2.3 -1.5 $d1b_cols
gatestrap pair 1 [expr {[finger pair 1] - 0.3}] [expr {[finger pair 32] + 0.3}]
gatestrap pair -1 [expr {[finger pair 1] - 0.3}] [expr {[finger pair 32] + 0.3}]

# Drain bands out to the d1 drops
rect metal2 -12.45 [expr {$n1_y + 1.5}] [col pair 0] [expr {$n1_y + 2.3}]
rect metal2 [col pair 34] [expr {$n1_y - 2.3}] 12.45 [expr {$n1_y - 1.5}]

# ------------------------------------------------------------------------------
# Mirrors M3/M4
# ------------------------------------------------------------------------------
# 32 fingers a side: dummies at both ends tied to vss, then 15 finger pairs in
# the order of mirror_units. Odd columns are vss. The gates have contacts on the
# top side only, to keep d1 light, and reach the middle band through the d1
# drop.

foreach {half s} {a -1 b 1} {
    set dev mir$half
    set d1_cols {}
    set s4_cols {}
    for {set unit 1} {$unit <= 15} {incr unit} {
        if {[string index $mirror_units [expr {$unit - 1}]] eq "A"} {
            lappend d1_cols [expr {2 * $unit}]
        } else {
            lappend s4_cols [expr {2 * $unit}]
        }
    }
    dummy $dev 0
    dummy $dev 31
    gatebar $dev 1 1 30
    set x [expr {$s * 12.2}]
    set y [padrow $dev 1]
    via1 [expr {$x - $s * 0.4 - 0.13}] [expr {$y - 0.13}] [expr {$x - $s * 0.4 + 0.13}] [expr {$y + 0.13}] h
    rect metal2 [expr {$x - $s * 0.7}] [expr {$y - 0.16}] [expr {$x + $s * 0.3}] [expr {$y + 0.16}]
    band $dev 2.0 2.9 $s4_cols
    band $dev -0.35 0.35 $d1_cols
    band $dev -2.9 -2.0 [concat 0 [span 1 31 2] 32]
    set y [key $dev y]
    rect metal2 [expr {[col $dev 0] - 0.2}] [expr {[key $dev ring] - [key $dev hy] - 0.32}] \
        [expr {[col $dev 32] + 0.2}] [expr {$y - 2.0}]
    ringvia $dev -1 [expr {[col $dev 0] + 0.5}] [expr {[col $dev 32] - 0.5}]
}

# ------------------------------------------------------------------------------
# Tail M0C and M0
# ------------------------------------------------------------------------------

band m0c 1.9 2.9 [span 1 19 2]
band m0c -2.9 -0.4 [span 0 20 2]
gatebar m0c 1 0 19
gatevias m0c 1 [span 0 19]
gatestrap m0c 1 [expr {[finger m0c 0] - 0.23}] [expr {[finger m0c 19] + 0.23}]

band m0 0.3 0.75 [span 1 19 2]
band m0 -0.75 -0.3 [span 0 20 2]
gatebar m0 -1 0 19
gatevias m0 -1 [span 0 19]
gatestrap m0 -1 [expr {[finger m0 0] - 0.23}] [expr {[finger m0 19] + 0.23}]

# t0 plate
rect metal2 -4.3 [expr {$n4_y + 0.3}] 4.3 [expr {$n3_y - 0.4}]

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# The vss plates fill the corners beside the tail and meet the bottom rail.
# Guard rings that carry no via are joined to the mirror rings in metal1.

foreach s {-1 1} {
    rect metal2 [expr {$s * $edge_x}] $rail_y1 [expr {$s * 9.5}] [expr {$n2_y - 3.9}]
    foreach x {29.0 16.0 6.0} {
        set ring_y [expr {$x > 10 ? $n1_y - [key m5a hy] : $n1_y - [key pair hy]}]
        m1link [expr {$s * $x}] [expr {$n2_y + [key mira hy]}] $ring_y
    }
    m1link [expr {$s * 5.0}] [expr {$n3_y + [key m0c hy]}] [expr {$n2_y - [key mira hy]}]
    m1link [expr {$s * 3.5}] [expr {$n4_y + [key m0 hy]}] [expr {$n3_y - [key m0c hy]}]
    m3line [expr {$s * 2.0}] 0.5 [expr {$rail_y1 + 0.05}] [expr {$n4_y - 0.3}] \
        [list [expr {$n4_y - 0.525}] [expr {$rail_y1 + 0.75}]]
}
rect metal2 [expr {-$edge_x}] $rail_y1 $edge_x $rail_y2

# ------------------------------------------------------------------------------
# Signal drops
# ------------------------------------------------------------------------------
# Both halves are drawn from the A coordinates, mirrored about x = 0.

foreach s {-1 1} {
    foreach x {27.0 22.3 17.6} {
        m3line [expr {$s * $x}] 1.0 [expr {$n1_y + 2.0}] [expr {$p1_y + 11.0}] \
            [list [expr {$n1_y + 2.4}] [expr {$p1_y + 10.5}]]
    }
    foreach x {42.0 35.0 15.0 11.6} {
        m3line [expr {$s * $x}] 1.0 [expr {$p2_y - 6.5}] [expr {$p1_y - 10.2}] \
            [list [expr {$p2_y - 5.7}] [expr {$p1_y - 10.5}]]
    }
    foreach x {24.6 20.0} {
        m3line [expr {$s * $x}] 0.8 [expr {[key mira y] + 2.1}] [expr {$n1_y - 2.0}] \
            [list [expr {[key mira y] + 2.45}] [expr {$n1_y - 2.4}]]
    }
    set band_y [expr {$n1_y - $s * 1.9}]
    m3line [expr {$s * 12.2}] 0.5 [expr {[key mira y] - 0.45}] [expr {$band_y + 0.5}] \
        [list [key mira y] [padrow mira 1] $band_y]
    m3line [expr {$s * 4.455}] 0.5 [expr {$band_y - 0.5}] [expr {$p2_y - 0.45}] \
        [list $band_y [expr {$p2_y - 0.8}]]
}
m3line 0 1.0 [expr {$n3_y + 2.0}] [expr {$n1_y + 0.45}] [list $n1_y [expr {$n3_y + 2.4}]]
m3line 1.35 0.5 [expr {$n3_y + 3.05}] [expr {$nb_casc_y + 0.22}] \
    [list [padrow m0c 1] $nb_casc_y]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin vdd     metal2 -2.0 [expr {$vdd_y1 + 0.1}] 2.0 [expr {$vdd_y2 - 0.1}]
pin vss     metal2 -2.0 [expr {$rail_y1 + 0.1}] 2.0 [expr {$rail_y2 - 0.1}]
pin inp     metal2 -0.5 [expr {[padrow pair 1] - 0.16}] 0.5 [expr {[padrow pair 1] + 0.16}]
pin inn     metal2 -0.5 [expr {[padrow pair -1] - 0.16}] 0.5 [expr {[padrow pair -1] + 0.16}]
pin outp    metal3 -22.8 [expr {$p2_y - 12.0}] -21.8 [expr {$p2_y - 11.0}]
pin outn    metal3 21.8 [expr {$p2_y - 12.0}] 22.8 [expr {$p2_y - 11.0}]
pin cmc     metal2 -0.5 [expr {$cmc_y - 0.2}] 0.5 [expr {$cmc_y + 0.2}]
pin nb_tail metal2 -0.5 [expr {[padrow m0 -1] - 0.16}] 0.5 [expr {[padrow m0 -1] + 0.16}]
pin pb_src  metal2 -0.5 [expr {$pb_src_y - 0.2}] 0.5 [expr {$pb_src_y + 0.2}]
pin nb_casc metal2 -2.0 [expr {$nb_casc_y - 0.25}] -1.0 [expr {$nb_casc_y + 0.25}]
pin pb_casc metal2 -0.5 [expr {[padrow m8a 1] - 0.16}] 0.5 [expr {[padrow m8a 1] + 0.16}]
pin pb_out  metal2 -0.5 [expr {$pb_out_y - 0.2}] 0.5 [expr {$pb_out_y + 0.2}]

finish opamp
quit -noprompt
