# Design failures

Each failure met while building Ebetrace, with its cause and its fix. Rows
that stay unmet are listed in `signoff/pending` with their figures. The
attempts recorded against them are at the end of this page. Figures of the
revised cell come from `signoff sim signoff/ebetrace.toml BENCH --corner C`
and `signoff run signoff/ebetrace.toml` on 2026-12-22, or from the scratch
cell runs named with them (the cell with ideal clocks through kit inverters,
run outside the project).

## Integrator OTA, sensor cell, bias

1. **Mirror pfet_01v8_lvt W 4 L 2 gave 42.7 dB of DC gain in the middle of
   the range.** Cause: the mirror's output conductance (VA about 11 V at
   L = 2) dominated. Fix: L = 4, W = 6: 45-46 dB, phase margin still ≥ 68°.
2. **Trials that did not widen the follower's range at ss_cold.** A pair at
   L = 8 gave 3 dB more gain, but its input capacitance grew and the range's
   bottom fell back. A mirror at L = 8 raised VSG and lowered the range's top
   by about 0.1 V. An nfet_01v8_lvt pair lost 4 dB of gain and gained no
   range. Kept: pair nfet_01v8 W 4 L 4 (body at the tail), mirror
   pfet_01v8_lvt W 6 L 4.
3. **A VSTART rule of the form vdd − X could not suit every corner.** At
   ss_cold X = 0.40 V gave 9.4 % linearity error at the cell; at ff_hot
   X = 0.30 V gave 5.9 %. Cause: the range's bottom does not move with the
   supply, its top does. Fix: VSTART = 0.65 V + 0.41·vdd, centred on each
   corner's range (benches/vstart.inc).
4. **SR at L = 2 µm lifted Y by about 76 mV above VSTART when it opened, at
   tt.** Cause: the channel charge of the long reset switch, released onto Y
   (C_Y' about 34 fF), which pushed Y into the compressed top of the follower
   range; in the first row run the first step came out about 1.5 times the
   eighth. Fix: L = 0.5 µm (about 15 mV); hold droop stays at 0.12-0.22 mV
   over 4 µs on the cell bench.
5. **Cell bench: a PH2 source ramped over 240 ns instead of 1 ns.** Cause: a
   wrong PWL corner in the unit bench. Fix: corrected, and the cell bench's
   figures were run again after it.

## Clock generator and bezel driver

6. **Non-overlap 5.05 ns at ff_hot, too near the 5 ns budget.** Cause: the
   turn-on delay stage's pfet 0.42/4 was too short. Fix: L = 6: 6.3 ns.
7. **Bezel fall margin short of 3 ns (1.97 ns, then 2.77 ns at ff_hot).**
   Cause: the long-pfet delay stage drove only a minimum inverter (about
   1.8 fF), so its length hardly delayed anything. Fix: the next stage got a
   0.84/1 pfet (about 7 fF of gate): 5.97 ns at ff_hot.
8. **PH/PHB skew of 0.73-0.88 ns at ss_cold.** Cause: the split into the true
   and complement drivers came straight from the delay chain's slow edge.
   Fix: a minimum inverter before the split: 0.14-0.21 ns.

## Controller and benches

9. **The co-simulated controller's outputs stayed low for the whole run.**
   Cause: its reset is asynchronous on the falling edge of rst_n, and a bench
   that holds rst_n low from time zero gives Icarus no edge, so every
   register stayed unknown (x) and the DAC bridges showed 0. Fix: the bench
   drives rst_n high, pulses it low at 50-100 ns and releases it
   (benches/frame_ctrl.inc).
10. **The first droop figure of the row bench was 16 mV at tt.** Cause: the
    post script took each cell's output from the start of the first readout
    slot, the very edge where EN falls and the plate returns to OUT, so the
    hold's own 6 mV settling counted as droop. Fix: droop runs from the end of
    the first slot to the end of the last (design review R15 compares the
    first slot against the last); 0.39 mV at tt after the fix.

## Revised cell (chopped mirror, level-shifted diode)

11. **The level shift that widened the follower's range moved the OTA's
    balance point away from the staircase at ff_hot.** The first shifter
    (nfet_01v8_lvt W 16 L 0.5 under a W 12 L 8 mirror) made the input
    capacitance flat within 1 fF over the whole window at ss_cold, but
    D1 then sat one lvt VGS above VDD − VSG at every corner, and the
    systematic OUT − Y at S2's opening rose to 2.5 mV at ff_hot. The shield
    figure went from 5.3 mV (no shift) to 20.7 mV there. Cause: the systematic
    offset of a five-transistor follower is about (VD1 − OUT)/A, and the
    shift raises VD1 at every corner while only ss_cold needs it. Fix: the
    smallest shift (W 80 at 50 nA), a mirror of W 2 L 4, and a VSTART rule
    that starts the staircase nearer the balance point (0.115 V + 0.74 vdd):
    shield 3.1 / 3.1 / 11.2 mV at tt / ss_cold / ff_hot.
12. **A large mirror behind the level shifter left a slow settling tail in
    PH2.** With W 12 L 8 the shifter drove about 0.5 pF of mirror gate from
    50 nA (a pole near 0.5 MHz), and OUT − Y at S2's opening still moved by
    1-2 % of the step afterwards. Fix: the mirror is W 2 L 4, which chopping
    allows because its offset and 1/f noise cancel (0.32-0.81 %).
13. **Readouts of equal fingers differed by 3-5 mV and the hold figure rose
    to 2 mV at tt.** Cause: the output buffer's sink had been widened with
    the bias unit (four W 8 L 4 copies, 9 fF of gate-drain overlap), so every
    AOUT step kicked VBN. VBN also biases the cell tails, and a tail current
    step moves a floating Y by Cgs1/C_Y times the pair's VGS change. Fix: the
    sink is four W 4 L 1 devices (3.7 µA, about 4 fF of overlap). The first
    try at W 2 L 1 gave only 1.8 µA and slewed (113 mV error at the sample).
14. **C_eff taken from the 1 fF cell's mean step varied 37-42 fF between
    corners.** Cause: the step also carries each transfer's offset and
    injection charge, which is larger at ff_hot. Fix: C_eff is solved from the
    cell-output Vsense of the 0.5 and 1.0 fF cells, in which charge common to
    both cancels (36.9 / 37.5 / 38.5 fF at ff_hot / tt / ss_cold, ratio 1.04).
15. **The n = 16 transfer count read 14 at ss_cold.** Cause: it was counted
    on the 1.5 fF cell, which leaves the follower's range after about ten
    transfers at n = 16 (the specification keeps only 0.5 fF linear there),
    so its late steps fall under the counting threshold. Fix: the count at
    n = 16 is taken on the 0.5 fF cell. That cell then counted 17 at
    ss_cold: its output moves 6.7 mV in the first hold cycle, and the
    threshold, a third of the mean of all falls, had been pulled down to that
    size by the small moves of the hold. The threshold is now half the median
    fall (16 at every corner; the planted extra transfer still adds a full
    step).
16. **A pair of W 28 L 4 did not lower the mismatch figure.** It gave
    21.5 mV against 20.1 mV at W 14 L 4 in the mismatch bench, although the
    same change took a cell-only run with ideal clocks from 15.0 to 10.1 mV.
    Cause, in part: the larger pair raised C_eff by about 5 fF. Kept
    W 14 L 4. Both figures were read before the hold's chopper edge, where
    the mirror's mismatch had not cancelled (item 20). A better-matched shift
    sink (W 1.68 L 16 in place of W 0.42 L 4) brought the figure to 19.9 mV
    there; its share proved negligible, and the drawn W 0.42 L 4 stays.
17. **The clock generator bench was voided when CHOP never toggled.** Cause:
    a failed measurement that later lines used stops the run. Fix: the bench
    lists those measurements in `may_fail` and prints failing figures.
18. **Scratch cell runs started in parallel shared one folder** and gave
    the same figures for different sizes. Fix: each run has its own folder;
    the affected figures were run again.
19. **The extracted cell lost Vsense at ss_cold.** On the first drawn cell the
    row bench gave 128.7 mV at ss_cold against 162.7 mV on the schematic.
    Cause: Y's wiring had 7.1 fF to nets that do not follow it (VSSA, D1,
    VDDA), the plate has 10 fF to substrate against the benches' 8 fF, and OUT
    coupled 29.6 fF to the OTA's high-impedance nodes (D1, G, DA, DB), which
    also slowed the follower (settling 1.64 % at ff_hot). Capacitors deleted by
    group from the extracted netlist showed each share (cell bench, ss_cold and
    ff_hot). Fix: the layout was reworked (Y on a met2 spine between OUT
    walls over OUT strips, the pair drawn with one D1 column, the OTA's nodes
    gathered at one corner): Y's loss 1.63 fF, OUT to the OTA's nodes 6.6 fF.
    The MOS capacitor went from W 1.8 to W 1.3 to give the plate's extra
    capacitance back. Row bench on the extracted cell: 164.7 mV at ss_cold,
    shield 8.9 mV at ff_hot, C_eff 36.5-38.1 fF.
20. **The mismatch figure rose to 23.7 mV on the extracted cell, and the
    chopper seemed to cancel little of the mirror's mismatch.** A 10 mV gate
    offset on one mirror device moved the output by 38 mV, against 205 mV for
    one pair device. Cause: the bench read the cell 3 ns before the PH1 rise
    that starts the hold, which is also the chopper's eighth edge. The
    isolated Y follows each step of OUT at a chopper edge through its
    bootstrapped capacitance, and these steps cancel only when the chopper is
    back in the state in which SR released Y. At the bench's instant it was
    one state away. Fix: the bench reads the cell at the hold's first SAMPLE
    fall, where the readout takes it. The same mirror offset then moves the
    output by 6 mV, and the figure is 17.2 mV (30 samples, tt). A second
    cell sharing the front end gave the same sigma for the difference of the
    two outputs (24.9 mV at the old instant), so the figure is cell-to-cell.
21. **The planted fault on the level shifter's gate no longer reached the
    row.** Cause: the row's configuration simulates the sensor cell from its
    layout, so a patch of the OTA's schematic changes nothing there, and the
    phase-margin bench still gave 82.8 degrees with it. Fix: the planted
    circuit fault is now the output follower's body tied to VSSA
    (`tests/faults/follower_body_on_rail.patch`), which the vsense row
    catches (143.8 mV at ss_cold).
22. **Cell 4 read 3.3-3.6 mV below cell 0, which has the same finger, and
    the hold droop missed at ff_hot (2.06 mV).** Cause: the readout's largest
    AOUT step (cell 3 to cell 4, 602 to 1143 mV at ff_hot) kicked VBN through
    the buffer sink's gate-drain overlap. VBN also biases every cell's tail,
    and each floating Y follows its tail, so every cell's output sat 3.5 to
    4.2 mV low at the next SAMPLE fall and recovered over about 1 µs. The
    values of each cell at the eight SAMPLE falls of one row run
    (`signoff sim signoff/ebetrace.toml row --corner ff_hot`, 2026-12-23,
    waveform read slot by slot) showed the dip at slot 4 in all eight
    outputs. Fix: the sink's gates sit behind a 1.3 MΩ poly resistor and a
    6.7 pF MOS capacitor in the buffer. The same runs at ss_cold / tt /
    ff_hot: droop 1.05 / 0.57 / 0.92 mV, cell 0 against cell 4 1.6 / 1.1 /
    0.8 mV, readout settling 0.36 / 0.37 / 0.38 mV (it was 0.86 mV at
    ss_cold). A 2 pF capacitor had left the readout settling at 1.07 /
    1.13 mV at ss_cold / ff_hot, and 2 pF with 0.3 MΩ at 0.83 / 0.80 mV. The
    filter's time constant is about 9 µs, so the buffer's current settles
    about 45 µs after IBIAS is applied. Runs apart on copies of the row's run
    folder at tt, before the fix, gave the same split: with the buffer's
    sinks on an ideal copy of VBN, cell 0 read 1.33 mV above cell 4 in place
    of 3.27 mV; with the mux's input fed from an ideal copy of cell 0's
    output through reset and transfers, 2.75 mV.

## Revision 3: reset in a PH2, readout preset, model

Figures from `signoff sim signoff/ebetrace.toml BENCH --corner C`,
2026-12-23, on the extracted cell, in work trees of the frame, the readout
and the model before they were merged, unless an item names the merged row.

24. The row benches refused the first runs of the new frame ("EN must rise
    one period before RST falls"). Cause: `make test-rtl` compiles its own
    copy, and the row's d_cosim model in build/rtl was the old controller.
    Fix: `make rtl` before the row benches (make's row and signoff targets
    depend on it).
25. SR released 52-106 ns into the reset PH2: Y ended reset 12 mV above
    VSTART at tt and ff_hot, and transfer 1's PH2 settling rose to 0.48 /
    0.59 %. Cause: a later release lets Y settle fully to its level with
    SR's own charge on it, nearer the follower's top. Fix: release 21-43 ns
    after PH2 rises (about five of SR's time constants after S2 closes).
26. CHOP resting low in reset: transfer 1's settling 0.44 % at ff_hot,
    because the two mirror states' OUT − Y differ by about 0.09 mV and
    transfer 1 started in the other one. Fix: CHOP rests high (taken from
    QB).
27. SR's drivers at L 4 for slower edges: Y ended reset 27 mV high and the
    settling reached 0.71 %. Reverted.
28. CHOP toggled into the hold (n + 1 edges): the step at the hold's entry
    did not change (20.4 mV at ff_hot either way). Reverted to n edges, the
    hold keeping transfer n's state.
29. The early SR release took C_eff at ss_cold to 38.731 fF against the
    band's 38.72 fF on the merged row, since Y ends reset about 3.5 mV
    higher there. A smaller MOS capacitor (W 1.2, on a copy of the
    extracted netlist) gave 37.84 fF but tracking at ff_hot 1.011 mV. Fix:
    the VSTART rule's low-supply end 6 mV lower (0.0819 V + 0.7567 vdd, the
    high-supply end unchanged): 38.62 fF, tracking −0.63 / 0.09 / 0.99 mV.
30. Readout preset with MUXOUT and AOUT to VSSA only: kicks of −316 to
    −526 mV on the selected OUT, readout errors of 1.0-1.8 mV, and at
    ss_cold VBN dipped 2.6 mV and moved the unselected cells by 9 mV. Fix:
    a second window sets MUXOUT to a fraction of vdd before the cell
    connects (0.46 vdd first, about 0.44 vdd as built, which left the
    adverse order's worst slot 0.87 mV off its settled value at tt in place
    of 1.00 mV).
31. A pull-up of MUXOUT gated at VSTART: 0.66 V at ss_cold but 1.49 V at
    ff_hot (the lvt threshold and the follower's gate charge), kicks of
    +217 mV and errors near −2 mV. Fix: a divider to a fraction of vdd,
    which tracks the bottom of the cells' range (0.49-0.51 vdd for 1.5 fF
    at n = 8).
32. The divider's switches at L 0.15 leaked and held the selected cell 5 mV
    high at ff_hot. Fix: L 1 switches and an L 0.5 MUXOUT pulldown.
33. Buffer sink of two devices: AOUT fell too slowly after an upward kick
    (1.51 mV at ff_hot); four devices read worse (1.12 mV). Fix: three.
34. A `dc` sweep after `tran` in the row deck restarted the co-simulated
    controller and voided the run. Fix: a replica mux and buffer whose
    input climbs in 20 mV steps during the transient gives the DC transfer.
35. An interlock with no float time between the divider and the cell: AOUT
    was 130 mV short when the cell connected, and the follower's gate
    charge kicked the cell +57 mV (1.9 mV error). L 8 divider stages gave
    2-3 mV errors and 3.6 mV droop at ss_cold. Both reverted.
36. MEN's fall raced the preset against channel 7's turn-off (0.009 ns at
    tt). Fix: MENB delayed by two L 1 inverters (0.68-1.38 ns).
37. Model: the follower's gain from operating points fell from 0.991 to
    0.983 under the planted bias fault while the transfers' gain stayed at
    0.993, so the model doubled the slip. Fix: the gain is taken from the
    transfers of the two block-run cells.
38. Model: a fit over transfers 2 to 4 of an n = 4 run extrapolated badly
    (14 % off at n = 8 under the fault). Fix: an n = 8 block run, transfers
    2 to 8.
39. Model: the noise shares' parser was quadratic in the device count and
    stalled with eight cells on VBN. Made linear (same output on three
    logs).

## Power-up

40. The first frame after power-up gave Vsense 118.5 / 116.7 mV at ss_cold
    on the cells with C_shield 60 / 100 fF, against 150 mV, and one readout
    was 272 mV off the second frame's (165.6 / 160.8 mV). At tt and ff_hot
    the first frame still met the row. Cause: until the first reset Y
    floated near 0.07 V with the OTA off, and SR was closed for only about
    0.8 µs of the frame's reset. The pair's tail, in its isolated p-well,
    and D1 charge from the mirror's current over several µs, so the tail
    was still rising when SR opened and pulled the floating Y up through
    the pair's gate, by about 70 mV in the reset PH2 and 130 mV more over
    the first transfers. Every row bench starts from an operating point
    with the OTA biased, so none of them showed it. Fix: the controller
    holds RST high in reset and while idle, so SR holds Y at VSTART from
    power-up and again from the end of each frame's last slot. The first
    frame then reads within 0.19 mV of the second at ss_cold (160.8 mV),
    and the row bench at ss_cold moved by 0.01 mV. Runs: `signoff sim
    signoff/ebetrace.toml powerup --corner C` and `row --corner ss_cold`,
    2026-12-23, before and after the change (the power-up row,
    `powerup_vsense`).

## Linearity at hot, low supply

41. The row's linearity at ff, 1.62 V, 85 °C was 3.25 % against 3 %, with
    the 0.5 fF point 13 mV under the line; at the three corners it was
    0.71-1.51 %. Cause: the VSTART rule, a function of the supply alone,
    gave 1.308 V at 1.62 V, near the top of the follower's range at that
    crossing. The mirror's output device (pfet_01v8_lvt W 2 L 4 at 1 µA)
    needs more VSD at hot, so the OTA's DC gain at Y = 1.30 V is 26.5 dB
    there against 34.1 dB at ss_cold (follower sweep on the schematic).
    The 0.2 and 0.5 fF cells stay near the top all frame and lose part of
    each step. The row bench ran only at the three corners, and ff_hot is
    at 1.98 V. The row `linearity_ff_1v62` now runs it. A lower start at
    1.62 V helps this crossing but raises ss_cold's step at the hold's
    entry, a listed miss, which grows as Y falls (6.96 mV at 1.308 V).
    Attempts on the rule's 1.62 V end, with its 1.98 V end held at 1.580 V
    for tracking at ff_hot (row bench, `signoff sim signoff/ebetrace.toml
    row --corner C`, with `--at vdd=1.62 --at temp=85` at the crossing,
    2026-12-24):
    1. 1.268 V: 2.31 %, but the hold-entry droop at ss_cold 8.20 mV
       (+18 %), over the tenth by which a listed miss may grow. Left out.
    2. 1.283 V: 2.65 %, hold-entry droop 7.71 mV (+10.8 %). Left out.
    3. 1.292 V, taken (VSTART = 0.8·vdd − 4 mV): 2.87 %, hold-entry
       droop 7.43 mV (+6.8 %).
    A wider lvt mirror widens the top (W 6 L 4: 35.6 dB at 1.30 V) but
    raises D1 by about 0.15 V and OUT − Y at ff_hot by 1-1.6 mV, past the
    tracking row; a standard-Vt mirror pulls D1 down to 0.66 V and the top
    with it. Neither was drawn. The margins are small at both ends of the
    rule's 1.62 V range, about 1.286 to 1.297 V. The clean-clone CI run at
    c9a3c50 (2026-12-24) gives 2.87 % at the crossing and meets every row
    it met before; noise moved from 3.25 to 3.26 mV at ss_cold and the
    hold-entry droop to 7.4 / 12.1 / 20.3 mV at ss_cold / tt / ff_hot.

## Rows with recorded attempts

Figures on the extracted cell come from `signoff sim signoff/ebetrace.toml
BENCH --corner C` (2026-12-22, commit 8e2ce4e, and for the figures marked
2026-12-23 that day, after the buffer's sink filter and the shift sink at
L 4.5).

### PH2 settling (`ph2_settling`, at most 0.3 % of the step)

Met since 2026-12-23: 0.25 / 0.26 / 0.27 % at ss_cold / tt / ff_hot
(extracted cell, shift sink at L 4.5, attempt 5). Before that the best was
0.20 / 0.36 / 0.42 %.

1. Mirror W 12 L 8 behind the W 16 shifter: 1.1-2.3 % (scratch cell runs).
2. Mirror W 2 L 4, shifter W 80 at 50 nA: 0.25 / 0.47 / 0.75 % (scratch),
   0.29 / 0.56 / 0.87 % on the real front end, schematic.
3. Shifter current raised four times (sink W 1.68 L 4): 0.41 / 0.63 % at
   tt / ff_hot, but the shield figure at ff_hot rose to 16.4 mV, over the
   specification's 15 mV. Reverted.
4. Reworked layout (OUT kept off D1 and G): 0.20 / 0.36 / 0.42 %.
5. Less shifter current: the sink's length swept from L 4 to 6 on copies of
   the extracted cell's run folders (cell bench, every corner, 2026-12-23).
   At ff_hot the figure was 0.42, 0.34, 0.27, 0.34, 0.40, 0.50 and 0.57 % at
   L 4, 4.25, 4.5, 4.75, 5, 5.5 and 6; at ss_cold it rose steadily from 0.20
   to 0.37 %. L 4.5 was drawn and extracted: 0.25 / 0.26 / 0.27 %.

The tail is the level shifter's pole on the mirror gate. Attempt 3 made the
shifter faster and the figure worse at ff_hot; attempt 5 went the other way.
The figure is the largest change of OUT − Y from S2's opening to the end of
the next PH1, and below L 4.5 one sign of that change sets it, above L 4.5
the other, so it has a minimum near L 4.5 at ff_hot. The margin is small
(0.27 against 0.3 %). A smaller mirror
(W 1 L 2 or W 1.5 L 3, a quarter or half of the gate) left the settling at
ff_hot at 0.81-0.82 % on the schematic and raised the shield figure to
16.3 and 13.4 mV.

### Tracking (`tracking`, mean OUT − Y at S2's opening within ±1 mV)

Met since 2026-12-23: −0.60 / 0.10 / 0.97 mV at ss_cold / tt / ff_hot
(extracted cell, shift sink at L 4.5, the PH2 settling section's attempt 5).
Before that the best was −0.56 / 0.16 / 1.06 mV.

1. W 16 shifter, VSTART 0.65 V + 0.41 vdd: 2.5 mV at ff_hot.
2. Same, VSTART 0.115 V + 0.74 vdd: 1.15 mV at ff_hot.
3. W 80 shifter, mirror W 2 L 4: 1.30 mV at ff_hot on the schematic, 1.06 mV
   on the reworked layout.
4. VSTART at ff_hot raised from 1.58 to 1.60 V (run folder of the cell and row
   benches at ff_hot with the value changed): 0.90 mV, but settling rose to
   0.49 % and linearity from 1.95 to 2.31 %. Not taken.
5. Shift sink at L 4.5 (less shifter current, so D1 sits lower at ff_hot):
   0.97 mV at ff_hot. L 5 and 6 gave 0.88 and 0.76 mV but settling 0.40 and
   0.57 %.

The margin is small (0.97 against 1 mV). The loop gain is 33-46 dB over the
window, 34 dB at its top, where the mirror's output device is near triode, so
more margin needs more gain at the top (see the OTA loop gain below).

### Shield margin (`shield_margin`, at most 10.5 mV)

Met on the extracted cell: 0.70 / 4.95 / 8.03 mV at tt / ss_cold / ff_hot
(shift sink at L 4.5; 1.2 / 4.7 / 8.9 mV at L 4). On the schematic the best had been 11.2 mV at ff_hot (20.7, 10.1 and 11.2 mV
over three attempts). The reworked layout removed most of OUT's coupling to
the OTA's nodes, which had slowed the follower.

### Hold droop (`droop`, at most 2 mV)

Met: 0.38 / 0.53 / 0.58 mV at ss_cold / tt / ff_hot on the merged row with
its idle cycle before slot 0 and the readout preset (2026-12-23); 1.05 / 0.57
/ 0.92 mV after item 22, and 0.56 / 1.40 / 2.06 mV before it.

1. Sink from W 8 L 4 copies: 2.03 mV at tt, 2.41 mV at ff_hot.
2. Sink W 4 L 1: 1.35 mV at tt, 2.41 mV at ff_hot.
3. Better-matched shift sink (W 1.68 L 16): 1.18 mV at tt, 2.35 mV at
   ff_hot.
4. Reworked layout: 2.06 mV at ff_hot.
5. Buffer sink behind its own filter (item 22): 0.92 mV at ff_hot.

Most of the figure was not leakage. The readout's AOUT steps kicked VBN and
every floating Y with it (item 22). What then remained was mostly the
hold's start, settling through slot 0, which the idle cycle before slot 0
now takes out of the slots (the hold-entry droop below counts it).

### Hold-entry droop (`hold_entry_droop`, at most 2 mV)

Missed: 7.0 / 12.3 / 20.3 mV at ss_cold / tt / ff_hot (row bench, merged
row, 2026-12-23); 7.4 / 12.1 / 20.3 mV under the VSTART rule of item 41
(clean-clone CI run at c9a3c50, 2026-12-24). The figure runs from S2's last opening, so the hold's
first PH1 and its idle cycle count. It is a step, not a drift: from the
first SAMPLE fall to the last the cells move 0.4-0.6 mV (the droop row).
In PH1, which the hold keeps, Y sits above its level at S2's opening by an
amount that depends on the cell's level (+12.2 / +9.7 / +4.1 / −2.3 mV for
0.2 / 0.5 / 1.0 / 1.5 fF at tt), and it returns in every transfer's next
PH2. The readouts hold it, so Vsense and linearity count it, and the model
carries it as its hold entry.

1. CHOP toggled into the hold (n + 1 edges): 20.4 mV at ff_hot, unchanged.
2. A hold in the PH2 state: the clock generator holds PH2 while EN and RST
   are both low, so the last transfer's S2 never opens and the bezel stays
   low (a scratch copy of the clock generator, `signoff sim
   signoff/ebetrace.toml row --corner C`, tt and ff_hot, 2026-12-23). The
   hold-entry droop fell to 3.5 / 4.9 mV at tt / ff_hot, but the readout
   rows failed: the readout's kick on OUT now reaches the island through
   C_shield, so a cell read 2.44 / 3.21 mV off its settled value, the hold
   droop rose to 1.84 / 2.91 mV and Vsense fell from 188.1 to 182.6 mV at
   tt. Not taken.

The step is the hold keeping the PH1 state, in which the OTA's operating
point differs from PH2's and Y, floating on the pair's gate, follows it by
K. A hold that keeps the PH2 state removes most of it and gives the readout
a path into the island, so a third attempt needs both, for instance the PH2
hold with the readout's preset taken closer to each cell's level.

### Mismatch (`mismatch`, at most 20 mV sigma)

Met: 17.3 mV at tt on the extracted cell (2026-12-23, item 20). The architecture's 14 mV
budget is still missed (`offset_budget_14mv`). Gate offsets of 10 mV on each
device in turn (the bench's run folder with mismatch off) gave output moves of
205 and 213 mV for the two pair devices, 6 mV for one mirror device in hold,
and under 3 mV for every other device, so the pair's 0.45 mV sigma through
the offset gain of about 21 is the largest term.

1. Mirror chopped, pair W 14 L 4: 20.06 mV (schematic, old instant).
2. Pair W 28 L 4: 21.5 mV (schematic, old instant).
3. Shift sink W 1.68 L 16: 19.93 mV (schematic, old instant); its share is
   below 0.1 mV, so the drawn W 0.42 L 4 stays.
### Output noise (`noise`, at most 2 mV rms at n = 8)

Best: model estimate 3.25 / 3.73 / 4.15 mV at ss_cold / tt / ff_hot
(`signoff sim signoff/ebetrace.toml model --corner C`, 2026-12-23, merged
row with the reset that ends in a PH2 and the readout preset); 3.26 / 3.73
/ 4.15 mV under the VSTART rule of item 41 (clean-clone CI run at c9a3c50,
2026-12-24). This is the
corrected model: the reset-instant term (the OTA's noise that SR's opening
freezes on Y), every sampling event taken from the charge through the
switch that opens, and VBN loaded as in the row. The terms at tt are the
reset instant 2.22 mV, the nine S2 openings 2.15 mV, the eight S1 openings
1.57 mV, the readout in hold 1.28 mV and the pair's 1/f 0.50 mV. The plain
kT/C of SR, S1 and S2 alone gives 1.67 mV at tt.

Attempts 1 to 5 were run on the earlier model, which lacked the
reset-instant term and gave 2.73 / 3.10 / 3.47 mV for the design of that
time. Their figures are that model's.

1. VBN filtered in the bias block (10 MΩ in series, ideal resistor, a
   scratch copy run with `python3 sizing/budget.py --corner tt`): the paper
   sum fell from 3.74 to 3.25 mV, the bias unit's share giving way to the
   resistor's own (0.29-0.46 mV on Y). The cell bench's steps then lost
   their size (ceff_steps_ff 41.2 to 49.7 fF, vsense_cell_mv 186.0 to
   181.6 mV), because each AOUT step kicks the slow VBN and moves every
   floating Y. Not taken.

2. A larger island capacitance: MOS capacitor W 1.7 in place of W 1.3, drawn
   and extracted (a scratch copy, `signoff sim signoff/ebetrace.toml model
   --corner tt` and `row --corner ss_cold`): noise 2.81 mV at tt (reset 0.37,
   S1 1.27, S2 0.91, OTA at S2's opening 0.81, gate coupling 1.61, readout
   1.33 mV), while Vsense at ss_cold fell to 150.6 mV, at its limit, and
   C_eff to 41.7 fF, outside its band. Every term falls with C_eff about as
   Vsense does, so C_eff alone cannot reach 2 mV. Not taken.

3. A smaller pair gate: W 10 L 4 in place of W 14 L 4, drawn and extracted
   (a scratch copy, `signoff sim signoff/ebetrace.toml model --corner tt`,
   `mismatch`, `row --corner ss_cold`, `shield --corner ff_hot`; the trial
   layout was not DRC clean). Noise 3.12 mV at tt: the gate coupling fell
   only from 1.85 to 1.81 mV and the readout from 1.42 to 1.33 mV, while the
   smaller C_eff (36.4 fF at ss_cold, Vsense 172.4 mV) raised every kT/C
   term and the OTA's error at S2's opening rose to 1.02 mV. The mismatch
   figure rose to 22.5 mV, over its 20 mV row. Not taken.

4. A filter capacitor on VBN, 2 × W 40 L 20 nfet_01v8_lvt (about 11 pF) in
   the bias block, 2026-12-23 (the model bench on a scratch worktree at tt,
   then `signoff sim signoff/ebetrace.toml row`, `cell` and `shield` there).
   The bias unit's share went and the noise fell from 3.11 to 2.86 mV at tt
   (5.5 pF gave 2.89 mV, 22 pF 2.85 mV). The row's droop at ff_hot fell from
   2.06 to 1.38 mV and the shield figure was 1.5 / 4.4 / 9.3 mV, within its
   margin, but
   PH2 settling rose from 0.36 / 0.42 % to 0.54 / 0.69 % at tt / ff_hot
   (0.61 % with 5.5 pF, 0.74 % with 22 pF) and the cell's output over 4 µs of
   hold moved 8.0 mV in place of 4.8 mV at ff_hot. VBN now recovers from the
   tails' kicks with a time constant of about 0.55 µs, and every floating Y
   follows the tail current while it does. Not taken, since the noise row
   stays missed and a row already missed gets worse.

5. A load on OUT, a MOS capacitor from OUT to VSSA added to a copy of the
   extracted netlist, 2026-12-23 (the model bench at tt and the cell bench at
   ff_hot on that copy). W 2 L 8 (about 135 fF): 2.74 mV at tt with the
   transistors' Vsense 186.0 to 184.6 mV, but PH2 settling at ff_hot rose
   from 0.42 to 1.83 % and OUT − Y from 1.06 to 1.66 mV. W 4 L 8 and W 8 L 8:
   2.64 and 2.58 mV, with Vsense down to 181.3 and 172.2 mV. The W 8 load
   switched onto OUT only while PH1 is high: 2.38 mV (readout 0.59 mV) but
   Vsense 162.9 mV, since OUT has not settled when S1 opens. On the same
   copy the pair at W 10 (attempt 3's) with the W 2 load gave 2.76 mV with
   Vsense 194.0 mV, but that pair misses the mismatch row. A resistor of
   100 kΩ under each tail device and the bias unit (ideal, on top of
   attempt 4) cut the tail's share by 2.5 times and the gate coupling only
   from 1.58 to 1.50 mV, since the pair's own share is then the larger. Not
   taken.

6. A soft reset, SR weakly on before it opens (`python3
   sizing/soft_reset.py`, 2026-12-23, the charge through SR in each state on
   1 pF). SR's NMOS alone cannot be the soft state: near VSTART it conducts
   about 9 pS, so Y does not follow VSTART and the PMOS's opening freezes the
   whole charge (the model's `ph2_soft` case). With SR's PMOS gate at an
   intermediate level (0.60 V at tt, a time constant near 60 ns, the longest
   that the reset PH2 leaves room for) the charge falls from 89.9 to
   36.7 µV at tt. Scaled into the model's terms this leaves about 3.1 mV at
   tt. Not built: the soft level follows VSTART (0.35-0.85 V by corner), so
   it needs a replica and a driven intermediate level on RSTIB for eight
   cells, and it cannot reach the row.

7. The trade of the pair's width at L 4 (`python3 sizing/pair_trade.py`,
   2026-12-23, copies of the extracted netlist with the pair resized, merged
   frame and model before the readout preset; `sizing/tables/pair_trade.csv`,
   `doc/noise_vs_matching.png`):

   | pair W (µm) | noise tt / ff_hot (mV) | mismatch (mV) | Vsense ss_cold (mV) | PH2 settling ff_hot (%) |
   |---|---|---|---|---|
   | 14 | 3.74 / 4.17 | 17.75 | 162.9 | 0.26 |
   | 10 | 3.56 / 3.93 | 21.62 | 170.3 | 0.40 |
   | 7 | 3.39 / 3.72 | 26.70 | 176.0 | 0.62 |
   | 5 | 3.26 / 3.55 | 32.76 | 179.9 | 0.85 |

   No point meets both the noise and the mismatch rows; W 14 is the only one
   that meets mismatch and PH2 settling, and it stays. The reset-instant
   and readout terms fall with the pair (2.22 to 1.62 mV and 1.32 to
   1.00 mV at tt), the S2 and S1 openings hardly move (2.15 to 2.01 mV and
   1.57 to 1.54 mV).

8. A quieter tail: 100 kΩ under each tail device, the bias unit and the
   buffer's sinks (and 2.33 MΩ under the shift sink), ideal resistors in a
   scratch tree, 2026-12-23. Noise 3.32 mV at tt (reset instant 1.82,
   S2 2.02, readout 1.09 mV), Vsense 167.2 mV at ss_cold, but PH2 settling
   0.43 % at ff_hot. Not taken.

Analysis, in terms of K = C_g/C_Y. While SR or S2 is closed, the pair's
gate capacitance C_g is on Y's side of the switch, and the tail no longer
follows Y at the switch's noise frequencies. An S2 opening then samples the
charge of C_X (shield, plate and finger, about 93 fF) in series with
C_Y·(1 + K), and the charge lands on C_Y alone, so each opening leaves
sqrt(kT·C_X·C_Y(1+K)/(C_X + C_Y(1+K)))/C_Y on Y. For K much larger than
C_X/C_Y (3.4 here) that is sqrt(kT·C_X)/C_Y, 0.72 mV at tt for C_Y =
27.4 fF, twice the plain kT/C of S2. With K about 10 at W 14 the nine
openings give 2.15 mV at tt on their own, above the row, and the pair
cannot shrink below W 14 without missing the mismatch row. The
reset-instant and readout terms grow with K as well. C_Y itself is held by
the C_eff band (Vsense at ss_cold) less the plate's 11.9 fF to fixed nodes.
So within the present plate no point meets the row. A guarded plate, whose
capacitance to substrate falls to about 1 fF, would let C_Y grow by about
10 fF at the same C_eff; the S2 openings would then fall to about 1.6 mV at
tt, and the row has to be judged again on that cell. The row is not
recorded as out of reach until that attempt is made.

### Follower range (`follower_flat_range`)

The window [VSTART − 0.5 V, VSTART + 30 mV] at ss_cold is 0.79-1.32 V; the
input capacitance is flat within 1 fF over 0.80-1.20 V and rises to 9.7 fF
at the top (`python3 sizing/follower_range.py`, 2026-12-24; 0.81-1.34 V and
11 fF under the earlier rules, when the attempts below were made).

1. No shift, tail and bias unit widened (W 16 L 4 from W 8 L 4): bottom of
   the range from 0.90 to 0.80 V, top 1.14-1.20 V.
2. W 16 shifter under a W 12 L 8 mirror: flat over the whole window (within
   0.5-0.9 fF), but tracking and shield failed at ff_hot (item 11).
3. W 80 shifter under the W 2 L 4 mirror (kept): flat to 1.20 V; the small
   mirror's output device leaves saturation first at the top.

### OTA loop gain (`ota_gain_54db`, the architecture's 54 dB budget)

Best: 33.9-35.3 dB at Y = VSTART and 45-47 dB at VSTART − 0.5 V (`ota_pm`,
every corner, clean-clone CI run at c9a3c50 under the VSTART rule of item
41). The gain falls at the top of the range because the mirror's
output device (pfet_01v8_lvt W 2 L 4 at 1 µA, VSG 0.60 V, vdsat 0.31 V at
ff_hot) is then only about 0.08 V out of triode.

1. Mirror L 2 (W 4), first cut: 42.7 dB in the middle of the range (item 1).
2. Pair at L 8: 3 dB more, but the range's bottom fell back (item 2).
3. Wider mirrors at ff_hot, on the schematic cell bench and shield bench
   (2026-12-22, run folders of `signoff sim signoff/ebetrace.toml cell` and
   `shield` at ff_hot with the mirror's size changed): W 4 L 2, W 6 L 2 and
   W 8 L 4 raised the gain at Y = VSTART from 34.0 to 37.4, 38.7 and
   41.1 dB, but the lower VSG also lifted D1, and with it the balance point,
   above the staircase. Mean OUT − Y rose from 1.36 mV to 4.5, 4.6 and
   2.8 mV, and the shield figure from 11.7 mV to 38.0, 38.9 and 24.2 mV.
   Reverted.

The loop gain at the top of the range and the balance point are set by the
same VSG, so more gain needs a mirror that keeps its VSG (and a lower shift)
or a cascode that the chopper's switches leave no headroom for.
