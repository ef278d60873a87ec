# ==============================================================================
# bias.tcl                    Constant-gm bias, replica loop and start-up
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Geometry helpers (um)
# ------------------------------------------------------------------------------

set vias {}

proc cut {type x y half} {
    lappend ::vias [list $type $x $y $half]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    cut via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.15}] [expr {$x + 0.185}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    cut via2 $x $y 0.14
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    cut mcon $x $y 0.085
}

# Contacts are painted last, so that no later metal paint can replace them.
proc paint_cuts {} {
    foreach c $::vias {
        lassign $c type x y half
        rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Gate contacts are drawn on top only. The kit generator then sets the
# diffusion 0.155 um (nfet) or 0.18 um (pfet) below the device centre, and the
# offsets below follow it.

proc mos {name model x y w l nf} {
    place $name $model $x $y w $w l $l nf $nf topc 1 botc 0
    set p [string match *pfet* $model]
    set ::dev($name) [dict create x $x y $y w $w l $l nf $nf \
        shift [expr {$p ? 0.18 : 0.155}] pad [expr {$p ? 0.205 : 0.16}] \
        ring [expr {$w / 2.0 + ($p ? 0.655 : 0.63)}]]
}

proc res {name x y l} {
    place $name sky130_fd_pr__res_high_po_0p35 $x $y w 0.35 l $l
    select cell $name
    clockwise 90
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [expr {round($x * 200) - ($x1 + $x2) / 2}]i [expr {round($y * 200) - ($y1 + $y2) / 2}]i
    select clear
    set ::dev($name) [dict create x $x y $y l $l]
}

# Single finger turned on its side, so W runs along x
proc turned {name model x y w l degrees} {
    place $name $model $x $y w $w l $l nf 1 topc 1 botc 0
    select cell $name
    clockwise $degrees
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [expr {round($x * 200) - ($x1 + $x2) / 2}]i [expr {round($y * 200) - ($y1 + $y2) / 2}]i
    select clear
}

proc get {name key} {
    dict get $::dev($name) $key
}

proc strip {name i} {
    set pitch [expr {[get $name l] + 0.29}]
    expr {[get $name x] + ($i - [get $name nf] / 2.0) * $pitch}
}

proc gate {name j} {
    set pitch [expr {[get $name l] + 0.29}]
    expr {[get $name x] + ($j + 0.5 - [get $name nf] / 2.0) * $pitch}
}

proc bottom {name} {
    expr {[get $name y] - [get $name w] / 2.0 - [get $name shift]}
}

proc top {name} {
    expr {[get $name y] + [get $name w] / 2.0 - [get $name shift]}
}

proc padmid {name} {
    expr {[top $name] + [get $name pad] + 0.115}
}

proc ringtop {name} {
    expr {[get $name y] + [get $name ring]}
}

proc ringbottom {name} {
    expr {[get $name y] - [get $name ring]}
}

# ------------------------------------------------------------------------------
# Channels and tracks
# ------------------------------------------------------------------------------
# Gates leave their devices upward and sources and drains downward, on metal1,
# to one metal2 track a net in the channel between two rows. Metal3 joins the
# tracks of a net in different channels.

set pitch 0.44

proc channel {name base nets} {
    set k 0
    foreach net $nets {
        set ::track($name,$net) [expr {$base + $k * $::pitch}]
        incr k
    }
    expr {$base + ($k - 1) * $::pitch}
}

proc attach {ch net x} {
    lappend ::reach($ch,$net) $x
}

proc tracks {} {
    foreach key [array names ::reach] {
        set xs [lsort -real $::reach($key)]
        set y $::track($key)
        rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
    }
}

proc riser {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Gate to its track, fingers joined over their contacts
proc gate_to {name ch net {x ""}} {
    set nf [get $name nf]
    set l [get $name l]
    set y1 [expr {[top $name] + [get $name pad]}]
    if {$nf > 1} {
        rect metal1 [expr {[gate $name 0] - $l / 2.0 + 0.02}] $y1 \
            [expr {[gate $name [expr {$nf - 1}]] + $l / 2.0 - 0.02}] [expr {$y1 + 0.23}]
    }
    if {$x eq ""} {
        set x [get $name x]
    }
    set y $::track($ch,$net)
    riser $x [padmid $name] $y
    via1 $x $y
    attach $ch $net $x
}

# Source or drain strip down to its track
proc strip_to {name i ch net} {
    set x [strip $name $i]
    set y $::track($ch,$net)
    riser $x [expr {[bottom $name] + 0.3}] $y
    via1 $x $y
    attach $ch $net $x
}

# Diode: drain strip i joined to the gate contact above it
proc diode {name i} {
    set x [strip $name $i]
    set y2 [expr {[top $name] + [get $name pad] + 0.23}]
    if {[get $name nf] == 1} {
        set xg [gate $name 0]
        if {$i == 0} {
            rect metal1 [expr {$x - 0.115}] [expr {[top $name] - 0.3}] $xg $y2
        } else {
            rect metal1 $xg [expr {[top $name] - 0.3}] [expr {$x + 0.115}] $y2
        }
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {[top $name] - 0.3}] [expr {$x + 0.115}] $y2
    }
}

# Strips tied to the guard ring in local interconnect
proc tie_all {name} {
    rect locali [expr {[strip $name 0] - 0.085}] [expr {[ringbottom $name] - 0.085}] \
        [expr {[strip $name [get $name nf]] + 0.085}] [expr {[bottom $name] + 0.05}]
}

# Gate tied to the guard ring
proc tie_gate {name} {
    set x [gate $name 0]
    rect locali [expr {$x - 0.085}] [padmid $name] [expr {$x + 0.085}] [expr {[ringtop $name] + 0.085}]
}

# Guard ring contact at (x, y) to a track
proc ring_to {x y ch net} {
    mcon $x $y
    set yt $::track($ch,$net)
    riser $x $y $yt
    via1 $x $yt
    attach $ch $net $x
}

# Metal3 between two channels
proc jump {x net ch1 ch2} {
    set y1 $::track($ch1,$net)
    set y2 $::track($ch2,$net)
    via2 $x $y1
    via2 $x $y2
    rect metal3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    attach $ch1 $net $x
    attach $ch2 $net $x
}

proc port_at {net ch x} {
    set y $::track($ch,$net)
    pin $net metal2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    attach $ch $net $x
}

# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------

begin bias

# Row centres clear the tallest guard ring of each row (MC1, M1Z, M6S, RB).
set y0 4.38
set top0 [channel c0 [expr {$y0 + 4.38 + 0.6}] \
    {dz vss rs pb_core st tz tw dw no1 pb_out g6 pb_src pb_casc}]
set y1 [expr {$top0 + 0.6 + 4.63}]
set top1 [channel c1 [expr {$y1 + 4.63 + 0.6}] \
    {nb_tail st nb_casc vg3 dw dz pb_core pb_casc g6 pb_src s8r vdd}]
set y3 [expr {$top1 + 0.6 + 4.22}]
set top2 [channel c2 [expr {$y3 + 4.22 + 0.6}] \
    {pb_core pb_casc pb_out g6 vss pb_src pb_rep}]
set y4 [expr {$top2 + 0.6 + 0.74}]
set y5 [expr {$y4 + 3.1}]

# ------------------------------------------------------------------------------
# Loop capacitor and degeneration resistor
# ------------------------------------------------------------------------------

# RC stands 0.6 um off the MC1 ring. Abutted rings of different lengths put
# their tap contacts closer than licon.2 allows.
res RC 5.295 [expr {$y0 + 4.38 - 0.74}] 6.5
mos MC1 sky130_fd_pr__nfet_01v8_lvt 32.94 $y0 7.5 10 4

# ------------------------------------------------------------------------------
# NMOS row
# ------------------------------------------------------------------------------
# Core units B B A B B (B = MN2 finger, A = MN1) between two dummies.

mos DUML  sky130_fd_pr__nfet_01v8      0.965 $y1 2   0.5 1
mos MN2A  sky130_fd_pr__nfet_01v8      2.895 $y1 2   0.5 1
mos MN2B  sky130_fd_pr__nfet_01v8      4.825 $y1 2   0.5 1
mos MN1   sky130_fd_pr__nfet_01v8      6.755 $y1 2   0.5 1
mos MN2C  sky130_fd_pr__nfet_01v8      8.685 $y1 2   0.5 1
mos MN2D  sky130_fd_pr__nfet_01v8     10.615 $y1 2   0.5 1
mos DUMR  sky130_fd_pr__nfet_01v8     12.545 $y1 2   0.5 1
mos MS2   sky130_fd_pr__nfet_01v8     14.475 $y1 2   0.5 1
mos MS1   sky130_fd_pr__nfet_01v8     16.405 $y1 1   0.5 1
mos M0Z   sky130_fd_pr__nfet_01v8     18.335 $y1 2   0.5 1
mos M0W   sky130_fd_pr__nfet_01v8     20.265 $y1 2   0.5 1
mos MNA   sky130_fd_pr__nfet_01v8     22.195 $y1 2.4 0.5 1
mos MNP   sky130_fd_pr__nfet_01v8     24.125 $y1 4   0.5 1
mos M1Z   sky130_fd_pr__nfet_01v8_lvt 25.955 $y1 8   0.3 1
mos M0WC  sky130_fd_pr__nfet_01v8_lvt 27.785 $y1 6   0.5 1
mos M5R   sky130_fd_pr__nfet_01v8_lvt 29.715 $y1 6   0.5 1
mos MNC   sky130_fd_pr__nfet_01v8_lvt 31.845 $y1 0.42 0.9 1
mos M3Y   sky130_fd_pr__nfet_01v8     34.225 $y1 6   1   1
mos M3Z   sky130_fd_pr__nfet_01v8     36.655 $y1 6   1   1
mos M3W   sky130_fd_pr__nfet_01v8     39.085 $y1 6   1   1
mos M4R   sky130_fd_pr__nfet_01v8     41.515 $y1 6   1   1
mos M5Y   sky130_fd_pr__nfet_01v8     43.945 $y1 1.5 1   1

# ------------------------------------------------------------------------------
# PMOS row
# ------------------------------------------------------------------------------

mos MS3  sky130_fd_pr__pfet_01v8_lvt  5.715 $y3 0.42  10   1
mos MPN  sky130_fd_pr__pfet_01v8_lvt 12.645 $y3 2     1    1
mos MP1  sky130_fd_pr__pfet_01v8_lvt 15.075 $y3 4     1    1
mos MP2  sky130_fd_pr__pfet_01v8_lvt 17.505 $y3 4     1    1
mos MP3  sky130_fd_pr__pfet_01v8_lvt 19.935 $y3 4     1    1
mos MPC  sky130_fd_pr__pfet_01v8_lvt 22.165 $y3 3.2   0.6  1
turned M6R sky130_fd_pr__pfet_01v8_lvt 31.415 $y3 14.25 1 90
mos M6S  sky130_fd_pr__pfet_01v8_lvt 40.615 $y3 7.125 0.5  1
mos M6Y  sky130_fd_pr__pfet_01v8_lvt 42.795 $y3 1     1    1
mos M6Z  sky130_fd_pr__pfet_01v8_lvt 45.225 $y3 1     1    1
mos M2Y  sky130_fd_pr__pfet_01v8_lvt 47.33  $y3 1.4   0.35 1
mos M2W  sky130_fd_pr__pfet_01v8_lvt 49.11  $y3 2.8   0.35 1
mos M2Z  sky130_fd_pr__pfet_01v8_lvt 50.89  $y3 2.8   0.35 1

res RB 39.845 $y4 20

# M8R lies along the top edge, its gate contact at the left end.
turned M8R sky130_fd_pr__pfet_01v8_lvt 20.655 $y5 40 1 270

# ------------------------------------------------------------------------------
# NMOS sources and drains, MC1 gate and RC (channel c0)
# ------------------------------------------------------------------------------

tie_all MC1
gate_to MC1 c0 dz 30.0
foreach x {11.79 33.0 54.09} {
    ring_to $x [ringtop MC1] c0 vss
}
ring_to 5.3 [expr {[get RC y] + 0.74}] c0 vss

riser 1.2 [get RC y] $track(c0,rs)
via1 1.2 $track(c0,rs)
attach c0 rs 1.2
riser 9.6 [get RC y] $track(c0,vss)
via1 9.6 $track(c0,vss)
attach c0 vss 9.6

foreach name {DUML DUMR} {
    tie_all $name
    tie_gate $name
}
foreach name {MN2A MN2B MN2C MN2D} {
    strip_to $name 0 c0 rs
    strip_to $name 1 c0 pb_core
}
strip_to MN1 0 c0 vss
diode MN1 1
strip_to MS2 0 c0 vss
strip_to MS2 1 c0 st
strip_to MS1 0 c0 vss
strip_to MS1 1 c0 pb_core
strip_to M0Z 0 c0 vss
strip_to M0Z 1 c0 tz
strip_to M0W 0 c0 vss
strip_to M0W 1 c0 tw
strip_to MNA 0 c0 vss
strip_to MNA 1 c0 pb_src
strip_to MNP 0 c0 vss
strip_to MNP 1 c0 pb_casc
strip_to M1Z 0 c0 tz
strip_to M1Z 1 c0 dz
strip_to M0WC 0 c0 tw
strip_to M0WC 1 c0 dw
strip_to M5R 0 c0 no1
strip_to M5R 1 c0 pb_out
strip_to MNC 0 c0 vss
diode MNC 1
strip_to M3Y 0 c0 vss
diode M3Y 1
strip_to M3Z 0 c0 vss
strip_to M3Z 1 c0 dz
strip_to M3W 0 c0 vss
strip_to M3W 1 c0 dw
diode M3W 1
strip_to M4R 0 c0 vss
strip_to M4R 1 c0 no1
strip_to M5Y 0 c0 vss
strip_to M5Y 1 c0 g6

ring_to 0.0    [ringbottom DUML] c0 vss
ring_to 13.51  [ringbottom MS2]  c0 vss
ring_to 25.09  [ringbottom MNP]  c0 vss
ring_to 33.01  [ringbottom M3Y]  c0 vss
ring_to 45.16  [ringbottom M5Y]  c0 vss

# ------------------------------------------------------------------------------
# NMOS gates, PMOS sources and drains (channel c1)
# ------------------------------------------------------------------------------

foreach name {MN2A MN2B MN1 MN2C MN2D MS2 M0Z M0W MNA MNP} {
    gate_to $name c1 nb_tail
}
gate_to MS1 c1 st
foreach name {M1Z M0WC M5R MNC} {
    gate_to $name c1 nb_casc
}
gate_to M3Y c1 vg3
gate_to M3Z c1 vg3
gate_to M3W c1 dw
gate_to M4R c1 dw
gate_to M5Y c1 dz

strip_to MS3 0 c1 st
strip_to MS3 1 c1 vdd
strip_to MP1 0 c1 nb_tail
strip_to MP1 1 c1 vdd
strip_to MPN 0 c1 nb_casc
strip_to MPN 1 c1 vdd
strip_to MP2 0 c1 pb_core
strip_to MP2 1 c1 vdd
diode MP2 0
strip_to MP3 0 c1 vg3
strip_to MP3 1 c1 vdd
strip_to MPC 0 c1 pb_casc
strip_to MPC 1 c1 vdd
diode MPC 0
strip_to M6S 0 c1 vdd
strip_to M6S 1 c1 s8r
strip_to M6Y 0 c1 vdd
strip_to M6Y 1 c1 g6
diode M6Y 1
strip_to M6Z 0 c1 vdd
strip_to M6Z 1 c1 pb_src
strip_to M2Y 0 c1 vdd
strip_to M2Y 1 c1 pb_src
diode M2Y 1
strip_to M2W 0 c1 vdd
strip_to M2W 1 c1 dw
strip_to M2Z 0 c1 vdd
strip_to M2Z 1 c1 dz

ring_to 0.0   [ringbottom MS3] c1 vdd
ring_to 11.43 [ringbottom MPN] c1 vdd
ring_to 23.18 [ringbottom MPC] c1 vdd
ring_to 41.58 [ringbottom M6S] c1 vdd
ring_to 51.78 [ringbottom M2Z] c1 vdd

# ------------------------------------------------------------------------------
# PMOS gates and RB (channel c2)
# ------------------------------------------------------------------------------

gate_to MS3 c2 vss
foreach name {MPN MP1 MP2 MP3} {
    gate_to $name c2 pb_core
}
gate_to MPC c2 pb_casc
gate_to M6S c2 pb_out
gate_to M6Y c2 g6
gate_to M6Z c2 g6
gate_to M2Y c2 pb_src
gate_to M2W c2 pb_src
gate_to M2Z c2 pb_rep

# pb_rep runs straight from the M2Z gate into the RB head above it.
riser [get M2Z x] $track(c2,pb_rep) [get RB y]
riser 28.8 [get RB y] $track(c2,pb_src)
via1 28.8 $track(c2,pb_src)
attach c2 pb_src 28.8
ring_to 27.2  [expr {[get RB y] - 0.74}] c2 vss
ring_to 52.49 [expr {[get RB y] - 0.74}] c2 vss

# ------------------------------------------------------------------------------
# Turned devices M6R and M8R
# ------------------------------------------------------------------------------

set m6r_x 31.415
set m8r_x 20.655

# M6R source round the left end to vdd, which also ties its ring
set source_x [expr {$m6r_x - 7.78}]
rect metal1 [expr {$source_x - 0.115}] [expr {$y3 + 0.53}] [expr {$m6r_x - 7.0}] [expr {$y3 + 0.76}]
riser $source_x [expr {$y3 + 0.76}] $track(c1,vdd)
mcon $source_x [expr {$y3 + 0.4}]
mcon $source_x [expr {$y3 - 0.4}]
via1 $source_x $track(c1,vdd)
attach c1 vdd $source_x

# M6R drain
foreach x {25.0 28.0 31.0 34.0 37.0} {
    riser $x [expr {$y3 - 0.6}] $track(c1,s8r)
    via1 $x $track(c1,s8r)
    attach c1 s8r $x
}

# M6R gate
set gate_x [expr {$m6r_x + 7.265}]
riser $gate_x $y3 $track(c2,pb_out)
via1 $gate_x $track(c2,pb_out)
attach c2 pb_out $gate_x

# M8R gate
set gate_x [expr {$m8r_x - 20.14}]
riser $gate_x $y5 $track(c2,pb_casc)
via1 $gate_x $track(c2,pb_casc)
attach c2 pb_casc $gate_x

# M8R drain
foreach x {14.0 18.5 23.0 26.0} {
    riser $x [expr {$y5 - 0.6}] $track(c2,pb_out)
    via1 $x $track(c2,pb_out)
    attach c2 pb_out $x
}

# M8R source down to s8r on metal3
set source_y [expr {$y5 + 0.645}]
via1 29.45 $source_y
rect metal2 29.45 [expr {$source_y - 0.15}] 30.0 [expr {$source_y + 0.15}]
via2 30.0 $source_y
rect metal3 29.83 $track(c1,s8r) 30.17 $source_y
via2 30.0 $track(c1,s8r)
attach c1 s8r 30.0

# M8R ring up to vdd on metal3
set ring_y [expr {$y5 + 1.215}]
mcon 32.0 $ring_y
rect metal1 31.885 [expr {$ring_y - 0.145}] 32.68 [expr {$ring_y + 0.145}]
via1 32.55 $ring_y
rect metal2 32.55 [expr {$ring_y - 0.15}] 33.1 [expr {$ring_y + 0.15}]
via2 33.1 $ring_y
rect metal3 32.93 $track(c1,vdd) 33.27 $ring_y
via2 33.1 $track(c1,vdd)
attach c1 vdd 33.1

# ------------------------------------------------------------------------------
# Channel jumps
# ------------------------------------------------------------------------------

jump  7.3  vss     c0 c2
jump 14.2  st      c0 c1
jump 17.5  pb_core c0 c1
jump 21.6  pb_src  c0 c1
jump 23.5  pb_casc c0 c1
jump 35.9  pb_out  c0 c2
jump 41.5  dz      c0 c1
jump 44.0  g6      c0 c1

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

port_at vss     c0 0.3
port_at vdd     c1 0.3
port_at nb_tail c1 1.5
port_at nb_casc c1 13.0
port_at pb_casc c1 21.0
port_at pb_src  c1 20.0
port_at pb_out  c2 35.3

tracks
paint_cuts

set y $track(c2,pb_rep)
box [on_grid 50.6]um [on_grid [expr {$y - 0.1}]]um [on_grid 50.9]um [on_grid [expr {$y + 0.1}]]um
label pb_rep FreeSans 0.2 0 0 0 c metal2

finish bias
quit -noprompt
