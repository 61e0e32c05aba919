# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sensor_cell.tcl
# (from the project's root, after layout/plate_shield.py; layout/build.sh runs both)
drc off
snap internal
locking disable

set shield_gds [expr {[info exists ::env(PLATE_GDS)] ? $::env(PLATE_GDS) : "build/plate/plate_shield.gds"}]
set output [expr {[info exists ::env(CELL_GDS)] ? $::env(CELL_GDS) : "build/gds/sensor_cell.gds"}]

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

    set length [dict get $parameters l]
    set dev($name,nf) [dict get $parameters nf]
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

# source/drain column k (0..nf) and gate k (1..nf), x of their centres
# deep n-well around a device's ring, its tap strapped to VDDA on the left edge
proc isolated_well {name margin y} {
    global dev
    lassign $dev($name,ring) left bottom right top
    box [um [expr {$left - $margin}]] [um [expr {$bottom - $margin}]] [um [expr {$right + $margin}]] [um [expr {$top + $margin}]]
    sky130::deep_nwell_draw
    mcon [expr {$left - $margin - 0.03}] $y
    hwire m1 0.42 [expr {$left - $margin - 0.03}] $y
    via1 0.55 $y
}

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

# met1 column k stretched to y
proc column_stub {name k y} {
    global dev
    set x [column $name $k]
    set edge [expr {$y > $dev($name,top) ? $dev($name,bottom) : $dev($name,top)}]
    rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y
}

# a dummy finger's gate pad tied to its outer column
proc dummy_tie {name k column side} {
    global dev
    set x [column $name $column]
    lassign $dev($name,${side}pad) low high
    set g [gate $name $k]
    set inner [expr {$x < $g ? $x + 0.27 : $x - 0.27}]
    if {$side eq "top"} {
        rect m1 [expr {$x - 0.115}] [expr {$dev($name,top) - 0.15}] $inner $high
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$dev($name,bottom) + 0.15}] $inner $low
    }
}

# transmission gate: nfet (gate pad below) under an lvt or standard pfet (pad above),
# left and right source/drain joined on met1
proc tgate {name x y nfet pfet nl pl} {
    place ${name}N $nfet $x $y w 0.42 l $nl topc 0 botc 1
    place ${name}P $pfet $x [expr {$y + 2.0}] w 0.42 l $pl topc 1 botc 0
    foreach k {0 1} {
        set xn [column ${name}N $k]
        set xp [column ${name}P $k]
        set outer [expr {$k ? max($xn, $xp) + 0.115 : min($xn, $xp) - 0.115}]
        set inner [expr {$k ? min($xn, $xp) - 0.115 : max($xn, $xp) + 0.115}]
        rect m1 $outer [expr {$y + 0.1}] $inner [expr {$y + 1.9}]
    }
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

# MIM opening in the fill: unrelated met3 must stay 1.34 um from capm, so
# the bottom plate (VSSA) is widened to cover most of it
box 30.6um 11.8um 36.2um 15.8um
erase m3
rect m3 31.83 12.2 35.8 15.4

# ---- supplies: VDDA on the left and top edges, VSSA on the bottom and right ----
vwire m2 0.55 1.1 49.7 0.5
hwire m2 0.3 48.9 49.45 0.5
hwire m2 1.1 49.7 0.55 0.5
vwire m2 49.45 0.3 48.9 0.5

# ---- input pair: dummy A B B A dummy, isolated p-well with its body at TAIL ----
# columns D1 D1 TAIL OUT TAIL D1 D1; A is XM1 (gate Y), B is XM2 (gate OUT)
place pair nfet_01v8 17.0 6.0 w 7 l 4 nf 6
dummy_tie pair 1 0 top
dummy_tie pair 6 6 top

# gates: A to Y above, B to OUT below
gate_stub pair 2 top 10.95
gate_stub pair 5 top 10.95
hwire m1 [expr {[gate pair 2] - $dev(pair,pad)}] 27.75 10.8
gate_stub pair 3 bot 1.03
gate_stub pair 4 bot 1.03
hwire m1 [expr {[gate pair 3] - $dev(pair,pad)}] [expr {[gate pair 4] + $dev(pair,pad)}] 1.2 0.34
to_shield 17.0 1.2

# drains and sources
foreach k {0 1 5 6} {
    via1 [column pair $k] 8.0
}
hwire m2 [column pair 0] [column pair 6] 8.0
foreach k {2 4} {
    via1 [column pair $k] 4.0
}
to_shield [column pair 3] 6.0

# body tap to TAIL, and TAIL on to the tail device
set x [ring_line pair right]
mcon $x 4.0
hwire m1 [expr {$x - 0.14}] [expr {$x + 0.49}] 4.0 0.23
via1 [expr {$x + 0.36}] 4.0
hwire m2 [column pair 2] 39.3 4.0

isolated_well pair 1.2 6.0

# ---- tail ----
place tail nfet_01v8 39.3 5.8 w 8 l 4 nf 2 topc 1 botc 0
via1 [column tail 1] 4.0
foreach k {0 2} {
    column_stub tail $k 0.55
    via1 [column tail $k] 0.55
    mcon [column tail $k] [ring_line tail bottom]
}

# VBN: tail gates, on to the shift sink above
lassign $dev(tail,toppad) low high
set vbn_y [expr {($low + $high) / 2.0}]
hwire m1 [expr {[gate tail 1] - $dev(tail,pad)}] 46.65 $vbn_y 0.23
via1 46.5 $vbn_y
vwire m2 46.5 $vbn_y 35.2

# ---- switches S1 (plate to OUT), S2 (plate to Y), SR (Y to VSTART) ----
tgate S1 23.7 18.5 nfet_01v8 pfet_01v8_lvt 0.15 0.35
tgate S2 26.3 18.5 nfet_01v8 pfet_01v8_lvt 0.15 0.35
tgate SR 28.9 18.5 nfet_01v8 pfet_01v8 0.5 0.5
rect nwell [expr {[ring S1P left] - 0.18}] [expr {[ring S1P bottom] - 0.18}] \
    [expr {[ring SRP right] + 0.18}] [expr {[ring SRP top] + 0.18}]
foreach {one two} {S1 S2 S2 SR} {
    rect li [expr {[ring ${one}N right] - 0.1}] [ring ${one}N bottom] [expr {[ring ${two}N left] + 0.1}] [expr {[ring ${one}N bottom] + 0.17}]
    rect li [expr {[ring ${one}P right] - 0.1}] [expr {[ring ${one}P top] - 0.17}] [expr {[ring ${two}P left] + 0.1}] [ring ${one}P top]
}

# OUT, X, Y and VSTART along the middle of the row
hwire m1 22.65 [expr {[tg_side S1 0] + 0.1}] 19.5
to_shield 22.8 19.5
hwire m1 [expr {[tg_side S1 1] - 0.1}] [expr {[tg_side S2 0] + 0.1}] 19.5
hwire m1 [expr {[tg_side S2 1] - 0.1}] [expr {[tg_side SR 0] + 0.1}] 19.5
hwire m1 [expr {[tg_side SR 1] - 0.1}] 50.0 19.5

# X up to the plate's via on the met4 island. Its met3 stays within the
# island: any more of it faces the OUT patch and adds to C_drawn.
via1 25.0 19.5
vwire m2 25.0 19.5 24.3
via2 25.0 24.3
rect m3 24.6 23.9 25.4 25.4
via3 25.0 25.0

# Y down to the pair's A gates; no clock line crosses it
vwire m1 27.6 10.65 19.5

# OUT lines between Y and the clock lines below the switches. Y follows OUT,
# so its coupling to them is harmless, while each fF from PH2 to Y moves Y
# by about 35 mV on every transfer; Magic counts sidewall coupling out to 8 um.
hwire m1 0.9 27.1 13.2
to_shield 6.0 13.2
to_shield 20.0 13.2
hwire m1 27.95 36.5 16.0
to_shield 29.0 16.0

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

# wells and substrate
set x [ring_line S1P left]
mcon $x 20.5
hwire m1 0.42 $x 20.5
via1 0.55 20.5
set x [ring_line SRN right]
mcon $x 18.5
hwire m1 $x 49.6 18.5
via1 49.45 18.5

# ---- C_S: MOS capacitor and MIM ----
place cm nfet_01v8_lvt 30.0 13.7 w 1.8 l 1 topc 1 botc 0
lassign $dev(cm,toppad) low high
set y [expr {($low + $high) / 2.0}]
hwire m1 27.45 31.36 $y 0.23
via1 31.2 $y x
vwire m2 31.2 13.2 $y
via2 31.2 13.2
rect m3 31.035 13.0 31.365 13.99
via3 31.2 13.8
foreach k {0 1} {
    column_stub cm $k 12.3
    mcon [column cm $k] [ring_line cm bottom]
}
hwire m1 29.1 49.6 12.3
via1 49.45 12.3

place_cap cs 34.2 13.8 w 1.2 l 1.2 wmin 1 lmin 1
rect m4 31.035 13.55 33.2 14.05
via2 34.8 13.8
via1 34.8 13.8
vwire m1 34.8 12.3 13.8

# ---- level shifter XM6: its own isolated p-well, body at G ----
# columns alternate G (even) and VDDA (odd); gates D1 along the bottom
place shift nfet_01v8_lvt 7.5 40.0 w 10 l 0.5 nf 8 topc 0 botc 1
lassign $dev(shift,botpad) low high
hwire m1 [expr {[gate shift 1] - $dev(shift,pad)}] [expr {[gate shift 8] + $dev(shift,pad)}] [expr {($low + $high) / 2.0}] 0.23
rect m1 7.87 34.2 8.13 $high
via1 8.0 34.2
hwire m2 8.0 14.5 34.2
for {set k 0} {$k <= 8} {incr k} {
    via1 [column shift $k] [expr {$k % 2 ? 38.0 : 42.0}]
}
hwire m2 [column shift 0] 27.145 42.0
hwire m2 0.55 [column shift 7] 38.0
set x [ring_line shift right]
mcon $x 42.0
hwire m1 [expr {$x - 0.14}] 11.63 42.0 0.23
via1 11.5 42.0

isolated_well shift 1.5 40.0

# D1 from the pair up to the level shifter and the chopper
vwire m2 14.5 8.0 35.7

# ---- shift sink XM7 ----
place sink nfet_01v8 25.0 37.5 w 0.42 l 4 topc 0 botc 1
gate_stub sink 1 bot 35.05
hwire m1 [expr {[gate sink 1] - $dev(sink,pad)}] 50.0 35.2
via1 46.5 35.2
column_stub sink 1 42.16
via1 [column sink 1] 42.0
set x [ring_line sink left]
mcon $x 37.5
hwire m1 $x [column sink 0] 37.5 0.23

# ---- chopper: four TGs, OUT|DB DB|D1 D1|DA DA|OUT ----
# C2 (DB-OUT) and C1 (DA-D1) pass on CHOP, C4 (DB-D1) and C3 (DA-OUT) on CHOPB
set step 2.6
foreach name {C2 C4 C1 C3} n {0 1 2 3} {
    tgate $name [expr {32.7 + $n * $step}] 38.5 nfet_01v8 pfet_01v8_lvt 0.15 0.35
}
rect nwell [expr {[ring C2P left] - 0.18}] [expr {[ring C2P bottom] - 0.18}] \
    [expr {[ring C3P right] + 0.18}] [expr {[ring C3P top] + 0.18}]
foreach {one two} {C2 C4 C4 C1 C1 C3} {
    rect li [expr {[ring ${one}N right] - 0.1}] [ring ${one}N bottom] [expr {[ring ${two}N left] + 0.1}] [expr {[ring ${one}N bottom] + 0.17}]
    rect li [expr {[ring ${one}P right] - 0.1}] [expr {[ring ${one}P top] - 0.17}] [expr {[ring ${two}P left] + 0.1}] [ring ${one}P top]
}

hwire m1 31.7 [expr {[tg_side C2 0] + 0.1}] 39.5
to_shield 31.85 39.5
foreach {one two x} {C2 C4 34.0 C4 C1 36.6 C1 C3 39.2} {
    hwire m1 [expr {[tg_side $one 1] - 0.1}] [expr {[tg_side $two 0] + 0.1}] 39.5
    via1 $x 39.5
}
hwire m1 [expr {[tg_side C3 1] - 0.1}] 41.5 39.5
to_shield 41.35 39.5

# gate lines: T1 CHOPB and T2 CHOP above, B1 CHOP and B2 CHOPB below
gate_stub C2P 1 top 42.35
gate_stub C1P 1 top 42.35
hwire m1 [expr {[gate C2P 1] - $dev(C2P,pad)}] 42.15 42.2
hwire m1 31.15 50.0 42.8
gate_stub C2N 1 bot 36.75
gate_stub C1N 1 bot 36.75
hwire m1 31.15 [expr {[gate C1N 1] + $dev(C1N,pad)}] 36.9
gate_stub C3N 1 bot 36.15
hwire m1 [expr {[gate C4N 1] - $dev(C4N,pad)}] 50.0 36.3
foreach name {C4 C3} {
    set x [gate ${name}P 1]
    gate_stub ${name}P 1 top 41.71
    via1 $x 41.55
    vwire m2 $x 41.55 42.8
    via1 $x 42.8
}
set x [gate C4N 1]
gate_stub C4N 1 bot 37.29
via1 $x 37.45
vwire m2 $x 36.3 37.45
via1 $x 36.3
vwire m2 31.3 36.9 42.8
via1 31.3 36.9
via1 31.3 42.8
vwire m2 42.0 36.3 42.2
via1 42.0 36.3
via1 42.0 42.2

# D1 down to the trunk, DA and DB up to the mirror
vwire m2 36.6 35.7 39.5
hwire m2 14.5 36.6 35.7
vwire m2 34.0 39.5 46.5
vwire m2 39.2 39.5 45.7
hwire m2 39.2 42.58 45.7

# substrate (with the sink's ring) and well ties
set x [ring_line C3N right]
mcon $x 38.5
hwire m1 $x 49.6 38.5
via1 49.45 38.5
rect li [expr {[ring sink right] - 0.1}] 37.6 [expr {[ring C2N left] + 0.1}] 37.77
set x [ring C2P left]
rect li $x [expr {[ring C2P top] - 0.3}] [expr {$x + 0.17}] 44.7
mcon [expr {$x + 0.085}] 44.6

# ---- mirror: dummy A B B A dummy, columns DA DA VDDA DB VDDA DA DA ----
place mirror pfet_01v8_lvt 34.0 46.5 w 1 l 4 nf 6 topc 1 botc 0
dummy_tie mirror 1 0 top
dummy_tie mirror 6 6 top
lassign $dev(mirror,toppad) low high
rect m1 [expr {[gate mirror 2] - $dev(mirror,pad)}] $low [expr {[gate mirror 5] + $dev(mirror,pad)}] $high
set x [expr {[gate mirror 2] - $dev(mirror,pad) + 0.4}]
via1 $x [expr {($low + $high) / 2.0}] x
vwire m2 $x 42.0 [expr {($low + $high) / 2.0}]

foreach k {2 4} {
    column_stub mirror $k 44.45
    mcon [column mirror $k] [ring_line mirror bottom]
}
hwire m1 29.6 48.35 44.6
via1 48.2 44.6
vwire m2 48.2 44.6 49.45

foreach k {0 1 3 5 6} {
    via1 [column mirror $k] 46.5
}
hwire m2 [column mirror 0] [column mirror 1] 46.5
hwire m2 [column mirror 5] [column mirror 6] 46.5
vwire m2 42.58 45.7 46.5
vwire m2 [column mirror 0] 46.5 48.6
hwire m2 [column mirror 0] [column mirror 6] 48.6
vwire m2 [column mirror 6] 46.5 48.6

# ---- ports ----
port VDDA m2 0.55 25.0
port VSSA m2 25.0 0.55
port VBN m1 49.9 35.2
port PH1 m1 0.1 16.9
port PH1B m1 0.1 21.9
port PH2 m1 0.1 16.3
port PH2B m1 49.9 22.5
port RSTI m1 49.9 16.9
port RSTIB m1 49.9 21.9
port CHOP m1 49.9 42.8
port CHOPB m1 49.9 36.3
port VSTART m1 49.9 19.5
port PLATE m5 25.0 49.0
port OUT m3 1.0 30.0

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
