# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sensor_cell.tcl
# (from the project's root, after layout/plate_shield.py; layout/build.sh runs both)
drc off
snap internal
locking disable

set shield_gds [expr {[info exists ::env(PLATE_GDS)] ? $::env(PLATE_GDS) : "build/plate/plate_shield.gds"}]
set output [expr {[info exists ::env(CELL_GDS)] ? $::env(CELL_GDS) : "build/gds/sensor_cell.gds"}]

# sizes that follow the schematic
set cm_width 1.3
set sink_width 0.42
set sink_length 4.5

# ---- drawing helpers, all in um ----

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer x0 x1 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Manhattan path through the points given, each segment extended by half
# its width so that the corners are square
proc path {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x1 eq ""} break
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

proc square {layer x y half {long 0}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half - $long}] [expr {$x + $half}] [expr {$y + $half + $long}]
}

# each via with the metal enclosures that the rules ask beyond Magic's contact
proc mcon {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    square li $x $y 0.085
    square mcon $x $y 0.085
}

proc via1 {x y {long y}} {
    if {$long eq "y"} {
        square m1 $x $y 0.13 0.03
        square m2 $x $y 0.13 0.03
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.14 0.045
    square m3 $x $y 0.165
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.16 0.03
    square m4 $x $y 0.165
    square via3 $x $y 0.16
}

# met1 up to the OUT fill
proc to_shield {x y} {
    via1 $x $y
    via2 $x $y
}

proc port {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# ---- device placement ----
# A device is generated away from the cell, measured, and moved so that its
# diffusion is centred on (x, y). dev(NAME,...) keeps what the wiring needs.

proc extent {types} {
    select clear
    select area $types
    set found [select bbox]
    select clear
    return [lmap value $found {magic::i2u $value}]
}

proc place {name device x y args} {
    global dev
    box 400um 400um 400um 400um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set parameters [dict merge {nf 1} $args]
    select cell $name
    set outline [lmap value [box values] {magic::i2u $value}]
    lassign [extent {ndiff,ndiffc,nfet,nfetlvt,pdiff,pdiffc,pfet,pfetlvt}] left bottom right top
    set ring [extent {psd,psc,nsd,nsc}]
    box [um $left] [um [expr {$top + 0.05}]] [um $right] [um [expr {$top + 0.5}]]
    set upper [extent m1]
    box [um $left] [um [expr {$bottom - 0.5}]] [um $right] [um [expr {$bottom - 0.05}]]
    set lower [extent m1]

    set dx [expr {$x - ($left + $right) / 2.0}]
    set dy [expr {$y - ($bottom + $top) / 2.0}]
    select cell $name
    move to [um [expr {[lindex $outline 0] + $dx}]] [um [expr {[lindex $outline 1] + $dy}]]
    select clear

    set dev($name,device) $device
    set dev($name,y) $y
    set length [dict get $parameters l]
    set dev($name,l) $length
    set dev($name,pitch) [expr {$length + 0.29}]
    set dev($name,pad) [expr {max($length - 0.04, 0.29) / 2.0}]
    set dev($name,left) [expr {$left + $dx}]
    set dev($name,bottom) [expr {$bottom + $dy}]
    set dev($name,right) [expr {$right + $dx}]
    set dev($name,top) [expr {$top + $dy}]
    lassign $ring rl rb rr rt
    set dev($name,ring) [list [expr {$rl + $dx}] [expr {$rb + $dy}] [expr {$rr + $dx}] [expr {$rt + $dy}]]
    set dev($name,toppad) [expr {[llength $upper] ? [list [expr {[lindex $upper 1] + $dy}] [expr {[lindex $upper 3] + $dy}]] : {}}]
    set dev($name,botpad) [expr {[llength $lower] ? [list [expr {[lindex $lower 1] + $dy}] [expr {[lindex $lower 3] + $dy}]] : {}}]
}

proc place_cap {name x y args} {
    box 400um 400um 400um 400um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$args
    select cell $name
    lassign [lmap value [box values] {magic::i2u $value}] left bottom right top
    move to [um [expr {$x - ($right - $left) / 2.0}]] [um [expr {$y - ($top - $bottom) / 2.0}]]
    select clear
}

# deep n-well around a device's ring; its tap ring is VDDA
proc isolated_well {name margin {above 0}} {
    global dev
    lassign $dev($name,ring) left bottom right top
    set above [expr {max($margin, $above)}]
    set dev($name,well) [list [expr {$left - $margin}] [expr {$bottom - $margin}] [expr {$right + $margin}] [expr {$top + $above}]]
    box {*}[lmap value $dev($name,well) {um $value}]
    sky130::deep_nwell_draw
}

# source/drain column k (0..nf) and gate k (1..nf), x of their centres
proc column {name k} {
    global dev
    return [expr {$dev($name,left) + 0.145 + $k * $dev($name,pitch)}]
}

proc gate {name k} {
    global dev
    return [expr {$dev($name,left) + 0.29 + ($k - 1) * $dev($name,pitch) + $dev($name,l) / 2.0}]
}

proc ring {name side} {
    global dev
    return [lindex $dev($name,ring) [lsearch {left bottom right top} $side]]
}

# centre line of a guard ring's side
proc ring_line {name side} {
    set edge [ring $name $side]
    return [expr {$side in {left bottom} ? $edge + 0.085 : $edge - 0.085}]
}

# gate pad of finger k, stretched to y (a stub on met1)
proc gate_stub {name k side y} {
    global dev
    set x [gate $name $k]
    lassign $dev($name,${side}pad) low high
    set edge [expr {$side eq "top" ? $low : $high}]
    rect m1 [expr {$x - $dev($name,pad)}] $edge [expr {$x + $dev($name,pad)}] $y
}

# transmission gate: nfet (gate pad below) under an lvt or standard pfet (pad above),
# left and right source/drain joined on met1
proc tgate {name x y nfet pfet nl pl {sides {0 1}}} {
    place ${name}N $nfet $x $y w 0.42 l $nl topc 0 botc 1
    place ${name}P $pfet $x [expr {$y + 2.0}] w 0.42 l $pl topc 1 botc 0
    foreach k $sides {
        set xn [column ${name}N $k]
        set xp [column ${name}P $k]
        set outer [expr {$k ? max($xn, $xp) + 0.115 : min($xn, $xp) - 0.115}]
        set inner [expr {$k ? min($xn, $xp) - 0.115 : max($xn, $xp) + 0.115}]
        rect m1 $outer [expr {$y + 0.1}] $inner [expr {$y + 1.9}]
    }
}

# contact column k of a flattened device, redrawn between y0 and y1 only;
# without metal the column keeps li and no met1
proc recontact {name k y0 y1 {metal 1}} {
    global dev
    set x [column $name $k]
    set diff [expr {[string match *pfet* $dev($name,device)] ? "pdiff" : "ndiff"}]
    set contact [expr {$diff eq "pdiff" ? "pdc" : "ndc"}]
    box [um [expr {$x - 0.14}]] [um [expr {$dev($name,bottom) - 0.2}]] [um [expr {$x + 0.14}]] [um [expr {$dev($name,top) + 0.2}]]
    erase li
    erase mcon
    erase m1
    erase $contact
    rect $diff [expr {$x - 0.14}] $dev($name,bottom) [expr {$x + 0.14}] $dev($name,top)
    set count [expr {max(1, int(($y1 - $y0 - 0.17) / 0.36 + 1e-6) + 1)}]
    set first [expr {($y0 + $y1) / 2.0 - ($count - 1) * 0.18}]
    set last [expr {$first + ($count - 1) * 0.36}]
    for {set y $first} {$y < $last + 0.01} {set y [expr {$y + 0.36}]} {
        square $contact $x $y 0.085
        if {$metal} {
            square mcon $x $y 0.085
        }
    }
    rect li [expr {$x - 0.085}] [expr {$first - 0.165}] [expr {$x + 0.085}] [expr {$last + 0.165}]
    if {$metal} {
        rect m1 [expr {$x - 0.115}] [expr {$first - 0.145}] [expr {$x + 0.115}] [expr {$last + 0.145}]
    }
}

# column k without met1, so that other metal can cross it
proc bare_column {name k} {
    global dev
    set x [column $name $k]
    box [um [expr {$x - 0.14}]] [um [expr {$dev($name,bottom) - 0.2}]] [um [expr {$x + 0.14}]] [um [expr {$dev($name,top) + 0.2}]]
    erase mcon
    erase m1
}

proc tg_side {name k} {
    set xn [column ${name}N $k]
    set xp [column ${name}P $k]
    return [expr {$k ? max($xn, $xp) + 0.115 : min($xn, $xp) - 0.115}]
}

# ---- plate and shield ----
gds read $shield_gds
cellname create sensor_cell
load sensor_cell
box 0um 0um 0um 0um
set shield [getcell plate_shield]
flatten -doinplace $shield
box -1um -1um 51um 51um
erase labels

# MIM opening in the fill: unrelated met3 must stay 1.34 um from capm. Its
# right part holds a VSSA met3 plate, which keeps C_drawn under 55 fF: an
# opening with nothing in it adds more fringe from the fill's edges to the
# plate than it removes.
box 29.1um 11.8um 36.2um 16.4um
erase m3
box 32.8um 11.0um 36.2um 11.8um
erase m3

# ---- input pair: dummy B A A B dummy, isolated p-well with its body at TAIL ----
# columns OUT OUT TAIL D1 TAIL OUT OUT; A is XM1 (gate Y), B is XM2 (gate OUT).
# All gate pads are on top, where the Y pads sit between the OUT pads.
place pair nfet_01v8 17.0 6.0 w 7 l 4 nf 6 topc 1 botc 0
flatten -doinplace pair
isolated_well pair 1.2 1.8
lassign $dev(pair,toppad) pad_low pad_high
set pad_y [expr {($pad_low + $pad_high) / 2.0}]

# OUT: dummies, B gates and their drains joined over the pads
rect m1 [expr {[column pair 0] - 0.115}] $pad_low [expr {[gate pair 2] + $dev(pair,pad)}] $pad_high
rect m1 [expr {[gate pair 5] - $dev(pair,pad)}] $pad_low [expr {[column pair 6] + 0.115}] $pad_high
foreach k {0 1 5 6} {
    rect m1 [expr {[column pair $k] - 0.115}] [expr {$dev(pair,top) - 0.3}] [expr {[column pair $k] + 0.115}] $pad_high
}
to_shield [column pair 1] 6.0
to_shield [column pair 5] 6.0

# TAIL: sources down to the tap ring on li
foreach k {2 4} {
    rect li [expr {[column pair $k] - 0.085}] [ring_line pair bottom] [expr {[column pair $k] + 0.085}] [expr {$dev(pair,bottom) + 0.2}]
}

# D1: one short contact at the bottom of the shared drain, which keeps the
# drain's metal away from the two Y gates beside it
recontact pair 3 [expr {$dev(pair,bottom) + 0.1}] [expr {$dev(pair,bottom) + 0.45}]
vwire m1 17.0 0.185 [expr {$dev(pair,bottom) + 0.3}] 0.23
mcon 17.0 0.3

# Y: A gates joined over the drain, then on met2 over the OUT pads to the spine
rect m1 [expr {[gate pair 3] - $dev(pair,pad)}] $pad_low [expr {[gate pair 4] + $dev(pair,pad)}] $pad_high
via1 20.6 $pad_y x
hwire m2 20.44 27.75 $pad_y

# ---- tail ----
place tail nfet_01v8 43.4 5.8 w 8 l 4 nf 2 topc 1 botc 0
foreach k {0 2} {
    rect li [expr {[column tail $k] - 0.085}] [ring_line tail bottom] [expr {[column tail $k] + 0.085}] [expr {$dev(tail,bottom) + 0.2}]
}
set x [ring_line tail right]
mcon $x 5.0
hwire m1 $x 49.55 5.0
mcon 49.55 5.0

# TAIL from the pair's tap ring to the tail's drain
set x [ring_line pair right]
mcon $x 5.0
hwire m1 $x 38.3 5.0
via1 38.3 5.0
hwire m2 38.3 [column tail 1] 5.0
via1 [column tail 1] 5.0

# VBN: tail gates, up the right side to the shift sink
lassign $dev(tail,toppad) low high
hwire m1 [expr {[gate tail 1] - $dev(tail,pad)}] 48.95 [expr {($low + $high) / 2.0}] 0.23
vwire m1 48.95 [expr {($low + $high) / 2.0}] 11.0 0.23
mcon 48.95 11.0

# ---- switches S1 (plate to OUT), S2 (plate to Y), SR (Y to VSTART) ----
tgate S1 23.7 18.5 nfet_01v8 pfet_01v8_lvt 0.15 0.35
tgate S2 26.3 18.5 nfet_01v8 pfet_01v8_lvt 0.15 0.35
tgate SR 28.9 18.5 nfet_01v8 pfet_01v8 0.5 0.5 0
rect nwell [expr {[ring S1P left] - 0.18}] [expr {[ring S1P bottom] - 0.18}] \
    [expr {[ring SRP right] + 0.18}] [expr {[ring SRP top] + 0.18}]
foreach {one two} {S1 S2 S2 SR} {
    rect li [expr {[ring ${one}N right] - 0.1}] [ring ${one}N bottom] [expr {[ring ${two}N left] + 0.1}] [expr {[ring ${one}N bottom] + 0.17}]
    rect li [expr {[ring ${one}P right] - 0.1}] [expr {[ring ${one}P top] - 0.17}] [expr {[ring ${two}P left] + 0.1}] [ring ${one}P top]
}

# The Y and X sides of the switches cross the guard rings between their
# nfets and pfets; the rings are opened there, so that the island's met1
# lies over the bare substrate and n-well rather than over tap li.
foreach name {S1N S1P S2N S2P SRN SRP} {
    flatten -doinplace $name
}
foreach {name x0 x1} [list S2N [expr {[column S2N 1] - 0.35}] [expr {[ring S2N right] + 0.05}] \
        S2P [expr {[column S2P 1] - 0.35}] [expr {[ring S2P right] + 0.05}] \
        SRN [expr {[ring SRN left] - 0.05}] [expr {[column SRN 0] + 0.35}] \
        SRP [expr {[ring SRP left] - 0.05}] [expr {[column SRP 0] + 0.35}] \
        S1N [expr {[column S1N 1] - 0.35}] [expr {[ring S1N right] + 0.05}] \
        S1P [expr {[column S1P 1] - 0.35}] [expr {[ring S1P right] + 0.05}] \
        S2N [expr {[ring S2N left] - 0.05}] [expr {[column S2N 0] + 0.35}] \
        S2P [expr {[ring S2P left] - 0.05}] [expr {[column S2P 0] + 0.35}]] {
    set side [expr {[string index $name end] eq "N" ? "top" : "bottom"}]
    set edge [ring $name $side]
    set y0 [expr {$side eq "top" ? $edge - 0.25 : $edge - 0.05}]
    set y1 [expr {$side eq "top" ? $edge + 0.05 : $edge + 0.25}]
    box [um [expr {$x0 - 0.45}]] [um $y0] [um [expr {$x1 + 0.45}]] [um $y1]
    erase psc
    erase nsc
    box [um $x0] [um $y0] [um $x1] [um $y1]
    erase li
    erase psd
    erase nsd
}

# OUT, X, Y and VSTART along the middle of the row
hwire m1 22.65 [expr {[tg_side S1 0] + 0.1}] 19.5
to_shield 22.8 19.5
hwire m1 [expr {[tg_side S1 1] - 0.1}] [expr {[tg_side S2 0] + 0.1}] 19.5

# an OUT line over SR's gates, between its Y and VSTART columns
set x [gate SRN 1]
lassign $dev(SRN,botpad) low high
set bottom [expr {$high + 0.14}]
lassign $dev(SRP,toppad) low high
rect m1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] [expr {$low - 0.14}]
to_shield $x 20.3

# VSTART: SR's two columns joined well to the right of its Y side
set x [expr {[tg_side SR 1] + 0.9}]
path m1 0.23 [column SRN 1] 18.5 $x 18.5 $x 20.5 [column SRP 1] 20.5
hwire m1 $x 50.0 19.5

# X up to the plate's via on the met4 island. Its met3 stays within the
# island: any more of it faces the OUT patch and adds to C_drawn.
via1 25.0 19.5
vwire m2 25.0 19.5 24.3
via2 25.0 24.3
rect m3 24.6 23.9 25.4 25.4
via3 25.0 25.0

# clocks: PH1, PH2, PH1B to the left edge, RSTI, RSTIB, PH2B to the right
gate_stub S1N 1 bot 16.75
hwire m1 0.0 [expr {[gate S1N 1] + $dev(S1N,pad)}] 16.9
gate_stub S2N 1 bot 16.15
hwire m1 0.0 [expr {[gate S2N 1] + $dev(S2N,pad)}] 16.3
gate_stub SRN 1 bot 16.75
hwire m1 [expr {[gate SRN 1] - $dev(SRN,pad)}] 50.0 16.9
gate_stub S1P 1 top 22.05
hwire m1 0.0 [expr {[gate S1P 1] + $dev(S1P,pad)}] 21.9
gate_stub S2P 1 top 22.65
hwire m1 [expr {[gate S2P 1] - $dev(S2P,pad)}] 50.0 22.5
gate_stub SRP 1 top 22.05
hwire m1 [expr {[gate SRP 1] - $dev(SRP,pad)}] 50.0 21.9

# substrate tie of the switch row
set x [ring_line SRN right]
mcon $x 17.75
hwire m1 $x 49.55 17.75 0.23
mcon 49.55 17.75

# ---- Y spine: met2 between OUT walls, over an OUT strip on met1 ----
# Y follows OUT, so capacitance from Y to OUT costs no signal. Magic shields
# an edge's fringe to the substrate only by metal beside it on the same
# layer, hence the walls; the strip below takes the area term.
set spine_top 19.5
vwire m2 27.6 [expr {$pad_y - 0.15}] [expr {$spine_top + 0.15}]

place cm nfet_01v8_lvt 27.6 [expr {[lindex $dev(pair,well) 3] + 0.4 + 0.4 + 0.56 + $cm_width / 2.0}] w $cm_width l 1 topc 1 botc 0
flatten -doinplace cm
foreach k {0 1} {
    recontact cm $k [expr {$dev(cm,bottom) + 0.06}] [expr {$dev(cm,bottom) + 0.4}] 0
    rect li [expr {[column cm $k] - 0.085}] [ring_line cm bottom] [expr {[column cm $k] + 0.085}] [expr {$dev(cm,bottom) + 0.2}]
}
lassign $dev(cm,toppad) low high
set cm_y [expr {($low + $high) / 2.0}]
via1 27.6 $cm_y

# the tap ring stops at the diffusion's top, and OUT li takes its place
# around the gate pad, so that the pad's fringe ends on OUT
lassign $dev(cm,ring) left bottom right top
foreach {x0 y0 x1} [list [expr {$left - 0.05}] [expr {$top - 0.3}] [expr {$right + 0.05}] \
        [expr {$left - 0.05}] [expr {$dev(cm,top) + 0.05}] [expr {$left + 0.3}] \
        [expr {$right - 0.3}] [expr {$dev(cm,top) + 0.05}] [expr {$right + 0.05}]] {
    box [um $x0] [um $y0] [um $x1] [um [expr {$top + 0.05}]]
    erase li
    erase psc
    erase psd
}
foreach x [list $left [expr {$right - 0.35}]] {
    box [um [expr {$x - 0.05}]] [um [expr {$bottom + 0.4}]] [um [expr {$x + 0.4}]] [um [expr {$top + 0.05}]]
    erase psc
}
set x0 [expr {[gate cm 1] - $dev(cm,pad) - 0.19}]
set x1 [expr {[gate cm 1] + $dev(cm,pad) + 0.19}]
rect li [expr {$x0 - 0.17}] [expr {$dev(cm,top) + 0.2}] $x0 [expr {$high + 0.55}]
rect li $x1 [expr {$dev(cm,top) + 0.2}] [expr {$x1 + 0.17}] [expr {$high + 0.55}]
rect li [expr {$x0 - 0.17}] [expr {$high + 0.38}] [expr {$x1 + 0.17}] [expr {$high + 0.55}]
mcon 27.6 [expr {$high + 0.465}]

# OUT strips under the spine, above and below the MOS capacitor's pad and
# along the pad's stub to the MIM, joined on the pad's left
set strip_top [expr {min($dev(cm,top), $low - 0.19)}]
rect m1 26.5 $pad_high 28.5 $strip_top
rect m1 28.5 [expr {$strip_top - 0.3}] 29.0 $strip_top
rect m1 26.6 [expr {$high + 0.19}] 28.53 18.05
rect m1 28.53 [expr {$high + 0.19}] 29.0 [expr {$high + 0.49}]
rect m1 26.5 $pad_high 26.98 [expr {$high + 0.25}]

# the pair's Y pads get an OUT line above them, over the tap ring
rect m1 [expr {[gate pair 2] + $dev(pair,pad) - 0.35}] [expr {$pad_high + 0.16}] 27.0 [expr {$pad_high + 0.46}]

# met2 walls along the strap and the spine
set wall 0.44
set upper [expr {$pad_y + $wall}]
set lower [expr {$pad_y - $wall}]
set left [expr {27.6 - $wall}]
set right [expr {27.6 + $wall}]
set top [expr {$spine_top - $wall}]
hwire m2 19.95 $left $upper
hwire m2 19.95 $right $lower
vwire m2 20.1 $lower $upper
vwire m2 $left $upper $top
vwire m2 $right $lower $top
foreach x {21.0 23.5 25.8} {
    via1 $x $upper x
}
via1 [column pair 5] [expr {$lower - 0.02}]
via1 [column pair 6] [expr {$lower - 0.02}]
foreach y [list 11.5 [expr {$strip_top - 0.5}] [expr {$high + 0.6}] 17.6] {
    via1 $left $y
    via1 $right $y
}

# the spine reaches the Y sides of S2 and SR on met2; the space between
# them, under the branch, is OUT
via1 [expr {[tg_side S2 1] - 0.165}] $spine_top
via1 [expr {[tg_side SR 0] + 0.115}] $spine_top
hwire m2 [expr {[tg_side S2 1] - 0.165}] [expr {[tg_side SR 0] + 0.115}] $spine_top
rect m1 [expr {[tg_side S2 1] + 0.14}] 18.05 [expr {[tg_side SR 0] - 0.16}] 20.6
to_shield 27.6 20.05

# VSSA: the MOS capacitor's ring and the MIM's bottom plate, along the
# opening's lower edge to the trunk
set x [ring_line cm right]
mcon $x [ring_line cm bottom]
path m1 0.23 $x [ring_line cm bottom] $x 11.6 49.55 11.6
mcon 49.55 11.6

# MIM: the top plate keeps one contact under a small met4 pad well inside
# capm, and the bottom plate (VSSA) is cut back to the 0.14 um of capm.3
# with one tab for its via, so that little of it lies under the top plate's
# fringe. The generator's met4 contact to the bottom plate faced the plate
# and is removed.
set mim_x 32.6
set mim_y 14.45
place_cap cs $mim_x $mim_y w 1.2 l 1.2 wmin 1 lmin 1
flatten -doinplace cs
set cl [expr {$mim_x - 1.33}]
set cr [expr {$mim_x - 0.13}]
set cb [expr {$mim_y - 0.6}]
set ct [expr {$mim_y + 0.6}]
set cx [expr {($cl + $cr) / 2.0}]
box [um [expr {$cr + 0.14}]] [um [expr {$mim_y - 0.85}]] [um [expr {$mim_x + 1.6}]] [um [expr {$mim_y + 0.85}]]
erase m4
erase via3
erase m3
box [um [expr {$cl - 0.3}]] [um [expr {$mim_y - 0.85}]] [um [expr {$cr + 0.14}]] [um [expr {$mim_y + 0.85}]]
erase m3
rect m3 [expr {$cl - 0.14}] [expr {$cb - 0.14}] [expr {$cr + 0.14}] [expr {$ct + 0.14}]
box [um [expr {$cl + 0.05}]] [um [expr {$cb + 0.05}]] [um [expr {$cr - 0.05}]] [um [expr {$ct - 0.05}]]
erase m4
erase mimcc
box [um [expr {$cx - 0.16}]] [um [expr {$mim_y - 0.16}]] [um [expr {$cx + 0.16}]] [um [expr {$mim_y + 0.16}]]
paint mimcc
square m4 $cx $mim_y 0.165

# bottom plate down to VSSA
set x [expr {$cr - 0.4}]
set y [expr {$cb - 0.1 - 0.14}]
rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $cb
via2 $x $y
via1 $x $y
vwire m1 $x 11.6 $y

# VSSA met3 in the opening's right part, clear of capm like any other met3
rect m3 [expr {$cr + 1.36}] 11.4 35.8 16.0
via2 34.8 11.75
via1 34.8 11.75
vwire m1 34.8 11.6 11.75

# Y from the MOS capacitor's pad to a landing 1.34 um from capm, then on
# met4 to the top plate's contact
hwire m1 27.6 29.86 $cm_y 0.23
via1 29.7 $cm_y x
via2 29.7 $cm_y
rect m3 29.535 [expr {$mim_y - 0.2}] 29.865 [expr {$cm_y + 0.165}]
via3 29.7 $mim_y
rect m4 29.535 [expr {$mim_y - 0.165}] $cx [expr {$mim_y + 0.165}]

# ---- D1: along the bottom and up the right side, on li ----
set d1_x 36.5
path li 0.17 17.0 0.3 $d1_x 0.3 $d1_x 33.0

# ---- chopper: four TGs, OUT|DB DB|D1 D1|DA DA|OUT ----
# C2 (DB-OUT) and C1 (DA-D1) pass on CHOP, C4 (DB-D1) and C3 (DA-OUT) on CHOPB
set chop_y 30.0
foreach name {C2 C4 C1 C3} n {0 1 2 3} {
    tgate $name [expr {24.6 + $n * 2.6}] $chop_y nfet_01v8 pfet_01v8_lvt 0.15 0.35
}
foreach {one two} {C2 C4 C1 C3} {
    rect li [expr {[ring ${one}N right] - 0.1}] [ring ${one}N bottom] [expr {[ring ${two}N left] + 0.1}] [expr {[ring ${one}N bottom] + 0.17}]
}
rect li [expr {[ring C4P right] - 0.1}] [expr {[ring C4P top] - 0.17}] [expr {[ring C1P left] + 0.1}] [ring C4P top]

set node_y [expr {$chop_y + 1.0}]
to_shield [expr {[tg_side C2 0] + 0.13}] $node_y
foreach {one two} {C2 C4 C4 C1 C1 C3} {
    hwire m1 [expr {[tg_side $one 1] - 0.1}] [expr {[tg_side $two 0] + 0.1}] $node_y
}
to_shield [expr {[tg_side C3 1] - 0.13}] $node_y
set db [expr {([tg_side C2 1] + [tg_side C4 0]) / 2.0}]
set d1 [expr {([tg_side C4 1] + [tg_side C1 0]) / 2.0}]
set da [expr {([tg_side C1 1] + [tg_side C3 0]) / 2.0}]

# gate lines: T1 CHOPB and T2 CHOP above, B1 CHOP and B2 CHOPB below
set t1 [expr {$chop_y + 3.5}]
set t2 [expr {$chop_y + 4.1}]
set b1 [expr {$chop_y - 1.9}]
set b2 [expr {$chop_y - 2.5}]
gate_stub C2P 1 top [expr {$t1 + 0.15}]
gate_stub C1P 1 top [expr {$t1 + 0.15}]
hwire m1 [expr {[gate C2P 1] - $dev(C2P,pad)}] [expr {[gate C1P 1] + $dev(C1P,pad)}] $t1
foreach name {C4 C3} {
    set x [gate ${name}P 1]
    gate_stub ${name}P 1 top [expr {$t1 - 0.49}]
    via1 $x [expr {$t1 - 0.65}]
    vwire m2 $x [expr {$t1 - 0.65}] $t2
    via1 $x $t2
}
hwire m1 [expr {[gate C4P 1] - 0.2}] [expr {[gate C3P 1] + 0.2}] $t2
gate_stub C2N 1 bot [expr {$b1 - 0.15}]
gate_stub C1N 1 bot [expr {$b1 - 0.15}]
foreach name {C4 C3} {
    set x [gate ${name}N 1]
    gate_stub ${name}N 1 bot [expr {$b1 + 0.54}]
    via1 $x [expr {$b1 + 0.7}]
    vwire m2 $x $b2 [expr {$b1 + 0.7}]
    via1 $x $b2
}

# CHOP: B1 and T2 joined on the left; CHOPB: B2 and T1 on the right
set left [expr {[gate C2N 1] - 1.3}]
set right [expr {[gate C3N 1] + 1.3}]
hwire m1 $left 50.0 $b1
hwire m1 [expr {[gate C4N 1] - 0.2}] 50.0 $b2
hwire m1 $left [expr {[gate C4P 1] + 0.2}] $t2
vwire m2 $left $b1 $t2
via1 $left $b1
via1 $left $t2
hwire m1 [expr {[gate C1P 1]}] $right $t1
vwire m2 $right $b2 $t1
via1 $right $b2
via1 $right $t1

# D1 into the chopper from below, between C4 and C1
path li 0.17 $d1 $node_y $d1 [expr {$b2 - 0.5}] $d1_x [expr {$b2 - 0.5}]
mcon $d1 $node_y

# substrate ties of the chopper's nfets
set x [ring_line C3N right]
mcon $x $chop_y
hwire m1 $x 49.55 $chop_y
mcon 49.55 $chop_y
set y [expr {$chop_y - 0.7}]
mcon [ring_line C4N right] $y
mcon [ring_line C1N left] $y
hwire m1 [ring_line C4N right] [ring_line C1N left] $y 0.23

# ---- mirror: A B, columns DB VDDA DA, in the chopper's n-well ----
place mirror pfet_01v8_lvt 28.5 36.5 w 2 l 4 nf 2 topc 1 botc 0
rect nwell [expr {[ring mirror left] - 0.18}] [expr {[ring C2P bottom] - 0.18}] \
    [expr {[ring C3P right] + 0.18}] [expr {[ring mirror top] + 0.18}]
lassign $dev(mirror,toppad) low high
set gate_y [expr {($low + $high) / 2.0}]
rect m1 [expr {[gate mirror 1] - $dev(mirror,pad)}] $low [expr {[gate mirror 2] + $dev(mirror,pad)}] $high

# DB and DA up to the mirror's drains; they cross the gate lines on li
set y [expr {$t2 + 0.5}]
foreach {node k} [list $db 0 $da 2] {
    mcon $node $node_y
    set x [column mirror $k]
    path li 0.17 $node $node_y $node $y $x $y
    mcon $x $y
    vwire m1 $x $y [expr {$dev(mirror,bottom) + 0.3}] 0.23
}

# VDDA: the mirror's source to its ring and down to the middle pfet rings
set x [column mirror 1]
rect li [expr {$x - 0.085}] [ring_line mirror bottom] [expr {$x + 0.085}] [expr {$dev(mirror,bottom) + 0.2}]
vwire li $x [ring_line C4P top] [ring_line mirror bottom] 0.17

# ---- level shifter XM6: its own isolated p-well, body at G ----
# columns alternate G (even) and VDDA (odd); gates D1 along the bottom. The
# G columns keep only li, up into the tap ring, so that the VDDA strap can
# cross them on met1.
place shift nfet_01v8_lvt 43.2 38.5 w 10 l 0.5 nf 8 topc 0 botc 1
flatten -doinplace shift
isolated_well shift 1.2
for {set k 0} {$k <= 8} {incr k 2} {
    bare_column shift $k
    rect li [expr {[column shift $k] - 0.085}] [expr {$dev(shift,top) - 0.2}] [expr {[column shift $k] + 0.085}] [ring_line shift top]
}
set strap_y 38.5
hwire m1 [lindex $dev(shift,well) 0] [expr {[column shift 7] + 0.115}] $strap_y
mcon [lindex $dev(shift,well) 0] $strap_y

# D1: gate pads strapped, joined to the riser
lassign $dev(shift,botpad) low high
set y [expr {($low + $high) / 2.0}]
path li 0.17 $d1_x 33.0 $d1_x $y
hwire m1 $d1_x [expr {[gate shift 8] + $dev(shift,pad)}] $y 0.23
mcon $d1_x $y

# G: mirror gates to the tap ring's left side
hwire m1 [expr {[gate mirror 2] + $dev(mirror,pad)}] [ring_line shift left] $gate_y 0.23
mcon [ring_line shift left] $gate_y

# VDDA: the right pfet ring and the mirror's ring to the deep n-well's tap
set y [expr {[ring C3P bottom] + 1.0}]
mcon [ring_line C3P right] $y
hwire m1 [ring_line C3P right] [lindex $dev(shift,well) 0] $y 0.23
mcon [lindex $dev(shift,well) 0] $y

set y $dev(mirror,y)
mcon [ring_line mirror right] $y
hwire m1 [ring_line mirror right] [lindex $dev(shift,well) 0] $y 0.23
mcon [lindex $dev(shift,well) 0] $y

# ---- shift sink XM7, right-aligned above the level shifter ----
set sink_right 47.8
place sink nfet_01v8 [expr {$sink_right - ($sink_length + 0.29) / 2.0 - 0.145}] \
    [expr {[lindex $dev(shift,well) 3] + 0.4 + 0.35 + 0.56 + $sink_width / 2.0}] \
    w $sink_width l $sink_length topc 1 botc 0
# G: drain (right column) down to the level shifter's tap ring
set x [column sink 1]
vwire m1 $x [ring_line shift top] [expr {$dev(sink,bottom) + 0.3}] 0.23
hwire m1 [ring_line shift right] $x [ring_line shift top] 0.23
mcon [ring_line shift right] [ring_line shift top]
# VSSA: source to the ring, the ring to the trunk
rect li [expr {[column sink 0] - 0.085}] [ring_line sink bottom] [expr {[column sink 0] + 0.085}] [expr {$dev(sink,bottom) + 0.2}]
set y [expr {($dev(sink,bottom) + $dev(sink,top)) / 2.0}]
mcon [ring_line sink right] $y
hwire m1 [ring_line sink right] 49.55 $y 0.23
mcon 49.55 $y
# VBN: gates from the riser
lassign $dev(sink,toppad) low high
set y [expr {[ring sink top] + 0.3}]
rect m1 [expr {[gate sink 1] - 0.115}] $low [expr {[gate sink 1] + 0.115}] $y
path m1 0.23 [gate sink 1] $y 48.95 $y
mcon 48.95 $y
path li 0.17 48.95 11.0 48.95 $y

# ---- supplies ----
# VSSA: one trunk on li along the right edge
vwire li 49.55 0.5 49.5 0.3

# VDDA: from the left pfet ring down past the plate's via to the switch row's
# n-well, then on to the pair's deep n-well
set x 22.3
set y [expr {[ring C2P bottom] + 0.5}]
path li 0.17 [ring_line mirror left] $dev(mirror,y) $x $dev(mirror,y) $x [lindex $dev(pair,well) 3]
path li 0.17 [ring_line C2P left] $y $x $y
path li 0.17 $x 20.5 [ring_line S1P left] 20.5

# ---- ports ----
port VDDA m1 37.0 $dev(mirror,y)
port VSSA m1 49.45 $chop_y
port VBN m1 48.95 10.5
port PH1 m1 0.1 16.9
port PH1B m1 0.1 21.9
port PH2 m1 0.1 16.3
port PH2B m1 49.9 22.5
port RSTI m1 49.9 16.9
port RSTIB m1 49.9 21.9
port CHOP m1 49.9 $b1
port CHOPB m1 49.9 $b2
port VSTART m1 49.9 19.5
port PLATE m5 25.0 49.0
port OUT m3 1.0 30.0

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
