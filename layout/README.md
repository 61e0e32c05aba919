# Sensor cell layout

The sensor cell is drawn by one Magic script, `sensor_cell.tcl`. It reads the
plate and shield that `plate_shield.py` writes (the default `filled` shape),
flattens them into the cell `sensor_cell`, places every transistor and the MIM
with the kit's device generators (`magic::gencell sky130::...`), and paints
the wiring, vias and wells in µm. Nothing is routed automatically. The GDS is
built, never committed:

```
sh layout/build.sh          # build/gds/sensor_cell.gds
sh layout/build.sh plate    # also signoff extract and build/plate.inc
signoff run signoff/sensor_cell.toml
klayout -zz -r layout/png.py    # doc/sensor_cell_layout.png
```

Each device is generated away from the cell, measured there (its diffusion,
guard ring and gate pads, read back with `select area`), and then moved so
that its diffusion is centred on the place given in the script. Source and
drain columns and gate pads are found from that measurement, the finger
pitch (L + 0.29 µm) and the pad width, so the wiring follows the generator's
drawing rather than copied numbers. Where a contact column or a guard ring
side would sit next to Y, the device is flattened into the cell and the
column's contacts are redrawn over a short length, or the ring side is
removed. The whole cell lies within the 50 × 50 µm plate.

Three sizes that follow the schematic are variables at the top of the
script: the MOS capacitor's width (`cm_width`, 1.3 µm) and the shift sink's
width and length (`sink_width` 0.42 µm, `sink_length` 4.5 µm). The drawing
follows a change of any of them, and the sink has room for W 1.68 µm, L 16 µm
above the level shifter. With the sink at W 1.68, L 16 the script gives a
layout that is clean in both DRC decks (LVS then fails until the schematic
has the same size).

![sensor cell layout](../doc/sensor_cell_layout.png)

## Floorplan

Places are diffusion centres in µm, with the plate from 0 to 50 µm in x and y.

| block | devices as drawn | place | notes |
|---|---|---|---|
| input pair | XM1, XM2: one nfet_01v8, nf 6, w 7, l 4, fingers dummy B A A B dummy | (17.0, 6.0) | deep n-well, p-well tap to TAIL, all gate pads on top |
| tail | XM5: nfet_01v8, nf 2, w 8, l 4 | (43.4, 5.8) | |
| MOS capacitor | XCM: nfet_01v8_lvt, w `cm_width`, l 1 | (27.6, 14.43) | under the Y spine, its gate pad on it |
| C_S | cap_mim_m3_1, w = l = 1.2 (wmin, lmin 1) | cell centre (32.6, 14.45) | capm from 31.27 to 32.47, fill opened from 29.1 to 36.2 by 11.8 to 16.4 |
| S1, S2, SR | three transmission gates, nfet below pfet | x 23.7, 26.3, 28.9; y 18.5 and 20.5 | PLATE between S1 and S2, Y between S2 and SR |
| plate via | met2 riser, via2, via3 | (25.0, 25.0) | lands on the met4 island under the plate's via4 |
| chopper | four transmission gates, OUT\|DB, DB\|D1, D1\|DA, DA\|OUT | x 24.6 to 32.4; y 30.0 and 32.0 | |
| mirror | XMB, XMA: one pfet_01v8_lvt, nf 2, w 2, l 4, columns DB VDDA DA | (28.5, 36.5) | in the chopper's n-well |
| level shifter | XM6: nfet_01v8_lvt, nf 8, w 10, l 0.5 | (43.2, 38.5) | own deep n-well, p-well tap to G |
| shift sink | XM7: nfet_01v8, w `sink_width`, l `sink_length` | (45.51, 46.78) | right end at x 47.8 for any length |

The pair is a common-centroid row in one generated device. The two A
fingers (Y) share the middle drain column (D1), and the B fingers (OUT) and
the dummies sit outside them, so D1 is a single column and Y's gate pads lie
between OUT pads. The dummies have gate, source and drain on OUT, so LVS
drops them. D1's column keeps one contact at its bottom end, from which D1
leaves downwards. The mirror needs no common centroid, because chopping
removes its offset, and as two fingers beside each other it keeps DA and
DB short. The generator's `w` is the width of one finger: the pair's two
fingers each of w 7 give W 14.

The OTA's own nodes run mostly on li, which couples to the OUT fill less than
half as much as met1 per µm of wire. D1 runs on li along the bottom edge and
up at x 36.5 to the level shifter and the chopper. G, DA and DB are a few
µm long. met3 is used only in the inner 6 µm square (the plate's landing), for
the vias up to the OUT fill and around the MIM. met4 is used only for the
MIM's top plate and its strap to Y. Every device's body tap is tied with
metal.

| supply or port | metal | where |
|---|---|---|
| VSSA | li trunk, label on met1 | right edge, x 49.55, from y 0.5 to 49.5 |
| VDDA | li, label on met1 | from the pair's deep n-well up x 22.3 to the switch row and the mirror, then met1 to the level shifter's deep n-well (label at 37.0, 36.5) |
| PH1, PH2, PH1B | met1 | left edge, y 16.9, 16.3, 21.9 |
| RSTI, VSTART, RSTIB, PH2B | met1 | right edge, y 16.9, 19.5, 21.9, 22.5 |
| CHOPB, CHOP | met1 | right edge, y 27.5, 28.1 |
| VBN | met1 | right edge at the tail, y 10.5, then li up x 48.95 to the sink |
| PLATE | met5 | the plate |
| OUT | met3 | the fill |

Y is kept between OUT metal wherever it runs, because Y follows OUT, so
capacitance from Y to OUT costs no signal. The A gates' pads are joined on
met1 between the OUT pads, with an OUT line above them over the tap ring.
From there Y runs on met2 over the OUT pads and up a spine at x 27.6 to the
switches, with OUT met2 walls 0.14 µm beside it and OUT met1 strips under
it. Magic shields an edge's fringe to the substrate only by metal beside it
on the same layer, so the walls matter more than the strips (on a test
layout extracted with Magic, a met2 line over a 1.2 µm OUT strip kept most
of its capacitance to the substrate, and OUT walls beside it removed nearly
all of it). The MOS capacitor sits under the spine. Its tap
ring stops at the top of its diffusion, and OUT li surrounds its gate pad.
The spine reaches the Y sides of S2 and SR on met2, the space between those
two sides is OUT met1, and an OUT line over SR's gates separates its Y and
VSTART columns. The guard rings of the switches are opened where their Y
and X sides cross them. The MIM's top plate keeps one contact under a small
met4 pad, and its bottom plate is cut back to the 0.14 µm enclosure of
capm.3 with one tab for its via.

The MIM opening in the fill must keep unrelated met3 1.34 µm from capm. An
empty opening raises C_drawn, because the fringe from the fill's edges to the
plate outweighs the area taken out, so the opening's right part holds a VSSA
met3 plate 0.4 µm inside its edges.

## Checks and extracted figures

`signoff run signoff/sensor_cell.toml` (2026-12-22) passes drc (the kit's
KLayout deck and Magic's full rules), lvs, pex, spec, rebuilt and faults.
The planted fault `tests/faults/tail_via_missing.patch` leaves out the via
from TAIL to the tail's drain, and lvs catches it.

The figures below come from `signoff extract signoff/sensor_cell.toml
sensor_cell` (capacitance only, no corner) on 2026-12-22, summed by net
pair. `benches/plate.inc` is written from the same netlist by
`python3 layout/plate_inc.py build/extracted/sensor_cell.spice build/plate.inc --island y`.

| plate to | fF |
|---|---|
| OUT (C_drawn) | 54.96 |
| VSSA, with the substrate | 9.03 |
| VDDA | 0.69 |
| TAIL, G, D1, DA, DB | 0.13, 0.04, 0.02, 0.01, 0.01 |
| every clock line, VBN and VSTART | 0.23 together |
| all nets but OUT and Y (cplate_gnd) | 10.15 |
| Y (inside the island, not in cplate_gnd) | 0.67 |

| net | wiring capacitance, fF | largest parts |
|---|---|---|
| Y | 16.01 | OUT 10.27, TAIL 3.45, VSSA 1.04, PLATE 0.67, VDDA 0.36, D1 0.08, RSTI 0.05, VSTART 0.04, PH2B 0.03 |
| OUT | 149.41 | PLATE 54.96, VSSA 38.61, TAIL 13.41, VDDA 10.46, Y 10.27, D1 2.60, CHOP 2.51, G 2.50, VBN 2.46, CHOPB 2.42 |
| G | 27.46 | VDDA 20.75 (the level shifter's p-well), D1 3.34, OUT 2.50 |
| D1 | 18.96 | VDDA 5.90, VSSA 5.62, G 3.34, OUT 2.60 |

Y's capacitance to nets other than OUT, TAIL and PLATE is 1.63 fF. OUT
couples 6.62 fF to the OTA's high-impedance nodes (D1 2.60, G 2.50, DA 0.76,
DB 0.76). Without the plate and Y, OUT carries 84.2 fF of wiring
(`cout_wire` in `benches/plate.inc`), about 40 fF of it the fill over the
substrate and the wells. The phase-margin bench loads OUT with it.

The row `cell_step` of `signoff/sensor_cell.toml` runs `layout/cell_alone.sp`:
one extracted cell with a 1 fF finger, C_shield 80 fF in all, and ideal clocks
through kit inverters. It prints the fall of OUT over the eighth transfer.
The row's bounds (30 to 45 mV) hold the step near the values below and fail
a cell that does not transfer.

| corner | step8_mv |
|---|---|
| tt | 42.02 |
| ss_cold | 40.74 |
| ff_hot | 41.90 |

The row's configuration (`signoff/ebetrace.toml`) simulates this extracted
cell in every bench that holds a sensor cell; its figures are in the README's
results table.

## Not done

- The ports are not placed for abutment in the row, and the cell has no LEF.
  Antenna rules and density are not checked.
- The shift sink is drawn at W 0.42, L 4.5; the room for W 1.68, L 16 is not
  used yet.

## Plate and shield

Every sensor cell sits under a 50 × 50 µm met5 plate (net PLATE). The shield
(net OUT, driven by the cell's follower) lies below it. The shield has two
jobs. It must hold the plate's capacitance to substrate and to other nets
(C_Xg) low. It must also keep the drawn plate-to-shield capacitance (C_drawn)
at or below 55 fF, so that the bench capacitor C_shield − C_drawn stays
positive over the whole 60-100 fF range. `plate_shield.py` (gdstk) draws the
plate, the shield and the plate's via, and writes GDS under `build/plate/`.

### Chosen shape

In the kit's extraction rules, a met4 sheet is far too strong. met5 over met4
is 68.3 aF/µm², so a full sheet under the plate gives 171 fF. The plate over
open substrate sees 6.3 aF/µm². Every met4 shape that meets 55 fF leaves
about three quarters of the plate open, which puts C_Xg at 19 fF or more
(patch, grid and stripes in the table). The 12 fF budget for C_Xg cannot be met
with met4 alone.

The default shape (`filled`) therefore takes an 8 × 8 µm met4 patch at the
plate centre, with an OUT-tied met3 sheet under the rest of the plate. met5
over met3 is only 19.6 aF/µm², and the sheet hides the substrate. The two
layers are joined by via3 along the 1 µm of met3 that reaches under the patch
edge. This gives C_drawn = 54.0 fF and C_Xg = 7.8 fF. What remains of C_Xg is
the fringe from the plate's outer edge to substrate. A margin outside the plate barely moves it. On the met4
sheet, 1 µm of margin removes 0.6 fF and adds 10 fF of C_drawn. On the met3
fill, it removes 0.6 fF and adds 2.6 fF, which takes C_drawn to 56.6 fF. In a
row, the neighbouring plates and shields will take part of this fringe.

The plate's via4 lands on a 1.18 µm met4 island in a hole at the patch
centre. The cell reaches the plate (X) from met3 inside the patch, and
reaches OUT through via3 anywhere on the patch or the fill.

| item | value |
|---|---|
| plate | met5 (72/20), 0 to 50 µm in x and y, label PLATE (72/5) |
| shield | met4 (71/20) patch, 21 to 29 µm, label OUT (71/5) |
| fill | met3 (70/20) over the whole plate outside 22 to 28 µm, via3 (70/44) to the patch |
| plate via | one via4 (71/44) at (25, 25) µm, on a met4 island with 0.5 µm clearance |
| free for the cell | met1 and met2 anywhere, met3 only inside 22 to 28 µm |

The layer numbers were checked in the kit's KLayout layer table
(`sky130A.lyp`) and in the `calma` lines of Magic's `sky130A.tech`.

For the cell layout, these rules follow from the shape:
- Nothing of the cell goes on met4 outside the patch, or on met3 outside the
  patch's inner 6 µm square. Any such metal faces the plate directly.
- Wiring under the fill is separated from the plate, but couples to OUT.
  Per µm² of wire, met3 over met2 is 86 aF and met3 over met1 is 35 aF.
  Clock lines there load OUT and kick it on every edge, so they should be
  short.
- C_S's met4 top plate, if the cell draws it away from the patch, must be Y.
  The plate's coupling to Y stays inside the island {X, Y}, so it does not
  count in C_eff.
- OUT carries 40 fF to substrate from the fill alone, before the coupling to
  the cell's own wiring. The wire-load budget for OUT is 50 fF.

### Plate alone, extracted

Each shape was written by `plate_shield.py` with the arguments given, then
extracted in two ways. Magic 8.3.629 ran `extract_plate.tcl`, which performs
`gds read`, `extract all` and `ext2spice cthresh 0`, capacitance only. The
second extraction was `signoff extract` on `plate_shield.toml`, whose
schematic holds no device. The two gave the same values to every printed
digit, because signoff's extraction runs the same Magic. The substrate is
`VSUBS` in Magic's netlist and `untied_substrate` in signoff's. DRC was
`signoff run layout/plate_shield.toml -D shape=NAME --only drc`, which runs
the kit's KLayout deck with front end, back end and grid rules, and Magic's
full rules. Density is not judged on a cell. All shapes were run on
2026-12-22.

| shape | arguments | C(PLATE, OUT) fF | C(PLATE, substrate) fF | C(OUT, substrate) fF | DRC |
|---|---|---|---|---|---|
| filled, met3 (chosen) | (defaults) | 53.98 | 7.80 | 40.07 | clean |
| filled, met2 | `--fill met2 --width 16` | 47.55 | 7.80 | 55.67 | clean |
| met4 patch | `--shape patch --width 26` | 51.12 | 19.33 | 9.51 | clean |
| met4 grid | `--shape grid --width 1 --pitch 25 --ring 0.5` | 44.84 | 21.91 | 30.47 | clean |
| met4 stripes | `--shape stripes --width 3 --pitch 25 --ring 1` | 49.53 | 20.69 | 25.06 | clean |
| met4 sheet | `--shape sheet` | 171.15 | 7.80 | 28.39 | clean |
| met4 sheet, 1 µm margin | `--shape margin` | 181.05 | 7.18 | 30.40 | clean |

```
python3 layout/plate_shield.py ARGUMENTS -o build/plate/NAME.gds
PLATE_GDS=build/plate/NAME.gds magic -dnull -noconsole \
    -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract_plate.tcl
signoff extract layout/plate_shield.toml -D shape=NAME --to build/plate/signoff_NAME
```

Among met4-only shapes, a solid patch does best, because every met4 edge under
the plate adds about 47 aF/µm of fringe and shields nothing in Magic's model.
Its C_Xg falls by only 0.09 fF for each fF of C_drawn. A 27 µm patch reached
54.9 fF and 19.0 fF. With the met2 fill, C_drawn falls to 47.6 fF and the
circuit gets met3 over a 14 µm square, but it is left with li and met1
elsewhere. This costs OUT another 15 fF to substrate.

The lvs check of `plate_shield.toml` fails by design, because a layout with no
device has nothing to match. The file is only for extraction and DRC of the
plate alone.

These figures hold for the plate alone. Once the cell is drawn, the plate's
hole and the patch's inner square face the cell's own metal, and the final
C_drawn and C_Xg come from the extracted cell. Magic's capacitances have no
process corner.

### Plate include for the benches

`plate_inc.py` reads a flat extracted netlist, from `signoff extract` or from
Magic's `ext2spice`. From it, it writes a SPICE include with `cdrawn`, the
plate-to-OUT capacitance, and `cplate_gnd`, the plate's capacitance to every
other net. Each of those nets is listed in a comment. Nets named with
`--island` (such as the cell's Y) are listed but left out of `cplate_gnd`.
Pieces of a net that resistance extraction split off (NET__n) count as the
net. The script fails if the file is missing, if a value can't be read, or if
no capacitor joins the plate to the shield.

```
$ signoff extract layout/plate_shield.toml
$ python3 layout/plate_inc.py build/extracted/plate_shield.spice build/plate.inc
* generated by layout/plate_inc.py, do not edit
* from build/extracted/plate_shield.spice
.param cdrawn=53.98f
.param cplate_gnd=7.8f
* PLATE to untied_substrate: 7.8f
```

ngspice reads this include and takes `{cdrawn}` as 53.98 fF.
`tests/test_plate_inc.py` holds the script's tests (pytest).

## Device generator notes

Before the cell was drawn, the flow was tried on a throwaway cell with an
nfet_01v8 (w 2, l 1) in a deep n-well, a pfet_01v8_lvt (w 1, l 0.35) and two
cap_mim_m3_1, checked with `signoff run --only drc,lvs`. LVS matched every
device and port, the isolated p-well was extracted as its own net (the
nfet's body) and the MIM with its top plate first. These traps were found
there and in the cell:

- `cap_mim_m3_1` is clamped to w = l = 2 µm (8 fF before the perimeter),
  with only a line on stderr, unless `wmin 1 lmin 1` are passed to gencell.
  The DRC minimum is 1 µm. A 1.5 µm MIM (about 5.6 fF) was drawn this way,
  matched in LVS and passed DRC.
- `box values` returns internal units (0.005 µm), while bare numbers given
  to `box` are lambda (0.01 µm). Always give `um`.
- `deep_nwell_draw` paints the n-well ring from 0.4 µm outside its box to
  1.03 µm inside it. A box 0.67 µm clear of the nfet's guard ring put the ring
  over the taps and failed nwell.6 in KLayout and nwell.5a/7 in Magic. The
  cell uses 1.2 µm (pair) and 1.5 µm (level shifter), which pass. A deep
  n-well must stay 4.5 µm from any other n-well and 6.3 µm from another deep
  n-well.
- The wells are extracted as plain capacitors, with no voltage dependence and
  no leakage. The deep n-well of 13.9 × 16.2 µm gave 21 fF from the p-well
  (the nfet's body) to the deep n-well and 32 fF from the deep n-well to
  substrate. The first loads whatever the body is tied to, such as the OTA's
  tail, or the buffer's output for its follower.
- A pfet_01v8_lvt at w = 1 µm gets gate met1 pads of 0.071 µm², below m1.6
  (0.083 µm²) in both decks. The gate wiring widens them, and the script
  leaves no minimum pad bare.
- With nf > 1, each finger's gate has its own contacts, and Magic extracted
  one gate net per finger. The script straps them with met1 bars.
- The generator names each subcell by a hash of its parameters (the same on
  every run). The .mag and GDS can therefore stay in build/, rebuilt from the
  script.
- Labels inside the plate_shield subcell are not top-cell labels. The cell
  script flattens plate_shield, erases its labels and labels PLATE and OUT
  again in the top cell.
- With no substrate tap, `signoff extract` names the substrate
  `untied_substrate` and ties it to ground through 1 mΩ. In the cell, the
  VSSA taps take that role.
- `w` is the width of one finger, and LVS adds the fingers of a net.
- Unrelated met3 must stay 1.34 µm from capm (capm.11 in Magic, capm.2b_a in
  KLayout), so the OUT fill cannot come close to the MIM. The bottom plate's
  own met3 may, but a separate VSSA plate in the opening is unrelated met3.
- met3 wider than 3 µm needs 0.4 µm to other met3 (met3.3d), which sets the
  gaps around the opening's VSSA plate.
- A transistor without its lower gate contact (`botc 0`) has a smaller guard
  ring on that side, and its columns can then be extended through the ring
  on met1. The script measures each device instead of assuming a size.
- Magic's extraction counts sidewall coupling out to 8 µm (`sidehalo 8`),
  shielded by shapes in between.
- A flattened device can have a contact column erased and redrawn: erase
  li, mcon, met1 and the contact type (`ndc` or `pdc`) in the column, paint
  the diffusion back, and draw licons at a 0.36 µm pitch (mcon.2 asks
  0.19 µm between mcons) with li 0.08 µm and met1 0.06 µm past the ends.
  LVS sees the same device.
- A guard ring side can be cut the same way, but contacts cut in half
  fail licon.7 and li.5: erase the ring's contacts 0.45 µm beyond the cut.
- Magic's MIM top-plate contact (`mimcc`) must be painted 0.32 µm square.
  A 0.2 µm box gives no via3 in the GDS and leaves the plate unconnected.
