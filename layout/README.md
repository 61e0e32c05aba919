# Sensor plate and shield

Every sensor cell sits under a 50 × 50 µm met5 plate (net PLATE). The shield
(net OUT, driven by the cell's follower) lies below it. The shield has two
jobs. It must hold the plate's capacitance to substrate and to other nets
(C_Xg) low. It must also keep the drawn plate-to-shield capacitance (C_drawn)
at or below 55 fF, so that the bench capacitor C_shield − C_drawn stays
positive over the whole 60-100 fF range. `plate_shield.py` (gdstk) draws the
plate, the shield and the plate's via, and writes GDS under `build/plate/`.

## Chosen shape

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

## Extracted capacitance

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

## Plate include for the benches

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
`test_plate_inc.py` holds the script's tests (pytest).

## Drawing the transistors

The transistor part of `sensor_cell` will be drawn by one Magic Tcl script,
using nothing but the kit's device generators. The script will read
`build/plate/plate_shield.gds` and place every device with
`magic::gencell sky130::<device> <instance> w .. l .. nf ..` at a box set in
µm. It will wire the devices on li, met1 and met2 with `paint` and the
contact types, put the plate's via stack and OUT's via3 in place, label every
port in the top cell, and write `build/gds/sensor_cell.gds` for signoff. A
common-centroid pair is made of separate single-finger instances in an ABBA
row, wired by the script. The same goes for the mirror and its chopper. The
NMOS pair and the buffer's follower sit in an isolated p-well. The script
draws it by placing the nfet with its guard ring (the body tap) and then
running `sky130::deep_nwell_draw` on a box around it, which paints the deep
n-well and its n-well ring with taps.

This flow was tried on a throwaway test cell, using an nfet_01v8 (w 2, l 1)
in a deep n-well, a pfet_01v8_lvt (w 1, l 0.35) and two cap_mim_m3_1. The
layout was flattened, labelled and run with `signoff run --only drc,lvs`
against a four-device schematic. LVS matched every device and port. The
isolated p-well was extracted as its own net (the nfet's body), the deep
n-well as another net, and the MIM with its top plate first. These traps were
found:

- `cap_mim_m3_1` is clamped to w = l = 2 µm (8 fF before the perimeter),
  with only a line on stderr, unless `wmin 1 lmin 1` are passed to gencell.
  The DRC minimum is 1 µm. A 1.5 µm MIM (about 5.6 fF) was drawn this way,
  matched in LVS and passed DRC.
- `box values` returns internal units (0.005 µm), while bare numbers given
  to `box` are lambda (0.01 µm). Always give `um`.
- `deep_nwell_draw` on a box 0.67 µm clear of the nfet's guard ring on two
  sides and 3.1 µm on the others failed nwell.6 in KLayout and nwell.5a/7 in
  Magic on the near sides. A box 4.3 µm clear passed.
- The wells are extracted as plain capacitors, with no voltage dependence and
  no leakage. The deep n-well of 13.9 × 16.2 µm gave 21 fF from the p-well
  (the nfet's body) to the deep n-well and 32 fF from the deep n-well to
  substrate. The first loads whatever the body is tied to, such as the OTA's
  tail, or the buffer's output for its follower.
- A pfet_01v8_lvt at w = 1 µm gets gate met1 pads of 0.071 µm², below m1.6
  (0.083 µm²) in both decks. The gate wiring must widen them.
- With nf > 1, each finger's gate has its own contacts, and Magic extracted
  one gate net per finger. The script must strap them.
- The generator names each subcell by a hash of its parameters (the same on
  every run). The .mag and GDS can therefore stay in build/, rebuilt from the
  script.
- Labels inside the plate_shield subcell are not top-cell labels. The cell
  script must flatten plate_shield or label PLATE and OUT again in the top
  cell.
- With no substrate tap, `signoff extract` names the substrate
  `untied_substrate` and ties it to ground through 1 mΩ. In the cell, the
  VSSA taps take that role.
