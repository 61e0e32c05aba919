Design review findings
======================

The row was reviewed twice. The first round read the plan before any
circuit existed (R1-R16). The second read the first cut's measured figures
and revision 2 of the plan (R17-R29). Both are recorded in "Ebetrace design
review of the plan", and each fix is written into "Ebetrace architecture"
or the specification. The table below restates every finding with its
severity, judged from its failing case: high where a specified row fails or
the row misbehaves, medium where a margin or a check is missing, low where
only the structure of the project is concerned.

Figures come from ``signoff sim signoff/ebetrace.toml BENCH --corner C``,
2026-12-22, commit 8e2ce4e, on the drawn revised cell (chopped mirror,
level-shifted diode, MIM beside a MOS capacitor), which the row's
configuration simulates from its extraction, unless a row names the first
cut or the schematic. Paper budget
figures come from ``python3 sizing/budget.py``, 2026-12-22. "Open" names the
key in ``signoff/pending``. The attempts made on each open row are recorded
with the design failures.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - The plan's staircase equation had the wrong sign, so the model and
       the synthetic staircases would have risen with n.
     - medium
     - Vout(n) = VSTART + n·ΔY plus the error term, with ΔY < 0.
     - ``tests/test_vsense.py`` (``test_staircase_falls_with_n``). Row
       readouts fall with C_f (894 to 361 mV at tt for 0.2 to 1.5 fF).
   * - R2
     - At ss_cold a standard-Vt mirror tops the follower out near 1.0 V,
       below VSTART. The shield is then not bootstrapped and the first step
       grows to about three times the others.
     - high
     - Mirror in pfet_01v8_lvt, with a level-shifted diode since revision 2.
       VSTART = 0.115 V + 0.74·vdd.
     - ``sizing/follower_range.py``, ``row.step_ratio_pct``,
       ``row.out_minus_y_mv``. First step 4.4-11.4 % (a stretch row, 11.4 % at
       ff_hot). The flat range
       is carried by R22.
   * - R3
     - The OTA's finite gain leaks Y toward its balance point every
       transfer, about 5 % of Vsense at 46 dB.
     - medium
     - 54 dB is out of a 5-transistor OTA's reach at this current, so the
       loss is carried in the Vsense budget.
     - ``ota_pm.gain_db`` (33-34 dB at Y = VSTART, 45-46 dB at
       VSTART − 0.5 V) and ``row.vsense_mv``, which meets 150 mV at every
       corner (164.7 mV at ss_cold). Open, ``ota_gain_54db``.
   * - R4
     - At ss_cold a small MIM capacitor spreads about +18 %, not the
       ±11.5 % assumed, so the island capacitance is larger there.
     - medium
     - The island capacitance is budgeted at ss_cold with the kit's
       formula.
     - ``row.vsense_mv`` at ss_cold (164.7 mV) and ``row.ceff_ff`` held in
       35.2-38.72 fF (rows ``ceff_min``, ``ceff_max``): 38.1 fF at
       ss_cold. Met.
   * - R5
     - A shielded plate keeps 15-19 fF to the substrate, which would take
       Vsense to about 110 mV once drawn.
     - high
     - The plate's capacitance to fixed nodes counts in C_eff. Benches load
       the plate with 15 fF until it is drawn, and the MIM was made smaller.
     - The drawn cell's extraction gives 10.2 fF from the plate to other
       nets with an OUT-tied met3 fill under the plate, and the row's
       benches simulate the extracted cell: ``row.vsense_mv`` 164.7 mV at
       ss_cold. Met.
   * - R6
     - A bench C_shield placed beside a drawn plate-to-shield capacitance
       would double it, with noise, settling and leak doubling too.
     - high
     - C_shield is the total. Benches add C_shield − C_drawn, with C_drawn
       from a generated include held by a rebuilt check.
     - ``benches/plate.inc`` is generated from the drawn cell's extraction
       (C_drawn 54.96 fF) and held equal by the rebuilt check of
       ``signoff/sensor_cell.toml``. The row, cell, shield and mismatch
       benches add C_shield − C_drawn to the extracted cell. Met.
   * - R7
     - The plan's own noise terms at ff_hot summed above 2 mV.
     - high
     - The sum is written out and every term is taken to its floor (see
       R17).
     - ``sizing/budget.py``: 6.02 mV at ff_hot on the first cut;
       ``model.noise_mv`` 3.47 mV at ff_hot (2026-12-23). Out of reach,
       printed as unmet, ``ebetrace:spec:noise`` (see R17).
   * - R8
     - The input pair's gate capacitance couples its noise onto the
       floating Y, which a .noise of the OTA alone misses.
     - high
     - Pair gate capacitance budgeted against Y's, and a .noise of the
       whole cell with Y floating made a model term.
     - ``benches/cell_noise.sp`` (``onoise_hold_y_*``: 1.45 mV at tt) and
       the term "gate coupling onto Y" of ``sizing/budget.py`` (2.86 mV at
       n = 8, tt), and the model's term of the same name (1.85 mV at tt).
       Open, ``ebetrace:spec:noise``.
   * - R9
     - The offset is multiplied by 20-26, so the OTA offset must stay below
       about 0.8 mV, and the mirror's lvt devices dominate it.
     - high
     - Offset budget restated, mirror area from the lvt coefficient (see
       R19).
     - ``mismatch`` bench, 30 fixed seeds, read at the hold's first SAMPLE
       fall: 17.3 mV at tt (2026-12-23; first cut 45.2 mV). Met. The architecture's
       14 mV is open, ``offset_budget_14mv``.
   * - R10
     - A residual of OUT − Y at S2's opening is multiplied by the shield's
       ratio every transfer and fails the shield row.
     - medium
     - PH2 settling and phase margin checked at C_shield = 100 fF.
     - ``shield.dvout_mv`` (8.0 mV at ff_hot), ``ota_pm.pm_deg`` at
       100 fF with the drawn cell's plate and OUT wiring (at least 73.0°),
       ``cell.settle_pct``. Tightened by R21.
   * - R11
     - At ss_cold in the middle of the range the transmission gates are
       nearly off, so S1 and the mux settle far too slowly.
     - high
     - lvt PMOS in S1, S2 and the mux. SR in standard Vt and long, for
       leakage.
     - ``sizing/tg_ron.py`` (S1 and S2 at most 156 kΩ, mux at most 83 kΩ
       at ss_cold) and ``readout.settle_err_mv``. Met.
   * - R12
     - Y has no DC path with SR open, so an operating point of the cell is
       set by gmin. A failed ``.meas`` kept an old value.
     - medium
     - Y tied through at least 1 GΩ at both ends of its range. A deck
       prints a failing figure when a measurement is missing.
     - ``ota_pm`` prints its operating point. ``tests/test_ota_pm_fault.py``
       applies ``tests/faults/ota_pm_no_crossing.patch`` and expects
       ``pm_deg`` = −1e6. ``benches/cell_noise.sp`` prints 1e6 for a failed
       run.
   * - R13
     - The row top had no per-cell output for the shield capacitor and the
       cell figures.
     - low
     - ``ebetrace_row`` has SHIELD0..7.
     - ``row`` and ``shield`` benches.
   * - R14
     - EN and RST edges outside PH1 would give n ± 1 transfers.
     - high
     - PH1 = CLK high. EN and RST change on the rising CLK edge.
     - ``row.n_steps`` and ``row16.n_steps`` (rows ``transfers``,
       ``transfers_n16``), ``clkgen.ph2_pulses``, and the planted fault
       ``tests/faults/extra_transfer.patch``, which fails ``spec:transfers``.
   * - R15
     - Hold droop at ff_hot through a minimum reset switch could reach
       tens of millivolts over the readout.
     - medium
     - SR in standard Vt, L = 0.5 µm.
     - ``row.droop_mv`` (row ``droop``): 1.05 / 0.57 / 0.92 mV at ss_cold
       / tt / ff_hot (``signoff sim signoff/ebetrace.toml row --corner C``,
       2026-12-23), not leakage but the Y step that starts the hold. The
       2.06 mV at ff_hot before was mostly the readout's AOUT steps
       kicking VBN through the buffer's sink, now filtered (design failures,
       item 22). Met.
   * - R16
     - Near VSTART, S1 conducts through its PMOS, and the bezel must not
       fall before that device has opened.
     - medium
     - The bezel chain falls at least 3 ns after PH1B rises, at ff_hot.
     - ``clkgen.bezel_fall_margin_ns`` (row ``bezel_fall_margin``): 6.1 ns
       at ff_hot. Met.
   * - R17
     - At ff_hot the noise terms reach 2.06-2.42 mV, and the plan let the
       row be recorded out of reach too early.
     - high
     - The kT/C bound is written out (architecture, §6 risk 1). Every term
       goes to its floor, and the row is out of reach only after analysis
       and three recorded attempts.
     - ``sizing/budget.py`` before drawing (first cut 3.81, 4.82 and
       6.02 mV at ss_cold, tt and ff_hot); ``model.noise_mv`` (``signoff sim
       signoff/ebetrace.toml model --corner C``, 2026-12-23, readout band
       from 10 kHz): 2.73 / 3.10 / 3.47 mV, its kT/C terms alone 1.56 /
       1.74 / 1.92 mV, the pair's gate coupling 1.61 / 1.85 / 2.08 mV.
       The finding holds: the pair's 270 fF to the tail, ten times C_Y,
       makes Y follow the tail node's noise while it floats. Five attempts
       and the analysis are in the design failures (Output noise): every
       way of lowering it costs PH2 settling, tracking or the mismatch row.
       Out of reach within the specification's cell, printed as unmet,
       ``ebetrace:spec:noise``.
   * - R18
     - SAMPLE fell on the edge where SEL changes, so an ADC holding on
       SAMPLE's fall may take the next cell.
     - high
     - SEL changes on the rising edge, SAMPLE falls on the falling edge
       250 ns later, and benches read AOUT at SAMPLE's fall.
     - ``row.hold_margin_ns`` (row ``hold_margin``): 250.1 ns at worst.
       The controller bench checks the order (``ctrl.failures`` = 0), and
       ``readout.settle_err_mv`` reads AOUT at SAMPLE's fall (0.38 mV at
       ff_hot, 2026-12-23). Met.
   * - R19
     - The first cut's offset is 45.2 mV σ at tt, about 1.6 mV of OTA
       offset times 21.
     - high
     - The mirror is chopped every transfer and the pair is sized for
       σVos at most 0.45 mV.
     - ``mismatch`` bench: 17.3 mV at tt, met; before the hold's chopper
       edge the mirror's share had not cancelled (23.7 mV there).
       ``ota_pm`` in both chop states (at least 73.0°). ``clkgen.chop_edges``, ``chop_edge_ns`` and
       ``chop_still_max_mv`` hold the toggle's timing and its rest state,
       and the planted fault ``tests/faults/chop_stuck.patch`` fails
       ``spec:chop_edges``.
   * - R20
     - The island capacitance moves 27 % between ss_cold and ff_hot, which
       turns Vsense margin at ss_cold into noise at ff_hot.
     - high
     - A small MIM beside a strong-inversion MOS capacitor, spread at most
       1.10.
     - ``row.ceff_ff`` within 35.2-38.72 fF at every corner: 38.1 / 37.0 /
       36.5 fF at ss_cold / tt / ff_hot, a ratio of 1.04 (first cut 1.24).
       Met.
   * - R21
     - The shield row reaches 14.95 mV at ff_hot, from 1.5-1.8 mV of
       systematic OUT − Y.
     - high
     - Systematic tracking at most 1 mV and PH2 settling at most 0.3 % at
       every corner.
     - Rows ``ph2_settling`` (0.25-0.27 %) and ``tracking`` (−0.60 to
       0.97 mV), met since the shift sink went to L 4.5 (``signoff sim
       signoff/ebetrace.toml cell --corner C``, 2026-12-23), and
       ``shield_margin`` (8.0 mV at ff_hot), met. The specification's 15 mV
       shield row is met.
   * - R22
     - At ss_cold the follower's input capacitance is flat over only
       0.32-0.375 V of a 0.5 V swing and climbs to 10-60 fF at the ends.
     - high
     - The mirror's diode is level-shifted, or an equivalent.
     - ``sizing/follower_range.py``: flat within 1 fF over 0.80-1.20 V at
       ss_cold against the 0.81-1.34 V window. Open, ``follower_flat_range``,
       with three attempts.
   * - R23
     - Benches drove CLK and the controller's outputs into the analog blocks
       from ideal sources.
     - medium
     - Kit inverters between them.
     - CLK, EN, RST and SEL reach the row through two kit inverters in the
       row, cell, shield, mismatch and clock generator benches. Checked by
       reading the decks.
   * - R24
     - The lock lacked the main function at typical and the logic's bench
       and slack rows.
     - medium
     - ``vsense_tt``, ``logic_bench``, ``logic_reset``, ``flow_setup``,
       ``flow_hold`` and ``flow_violations`` are locked.
     - ``ctrl.failures`` and ``ctrl.unknown_outputs``: 0 and 0, met. The
       ``flow`` command bench (``sh flow/run_flow.sh``, stock OpenROAD flow
       on sky130_fd_sc_hd, slow and fast Liberty, 5 % derate; ``signoff sim
       signoff/ebetrace.toml flow``, 2026-12-22): setup slack 147.4 ns, hold
       slack 0.185 ns, 0 violations, met. The routed netlist passes the
       controller's bench (``make gate-sim``, zero delay: 74 passed,
       0 unknown outputs).
   * - R25
     - Project files cited the plan, review IDs and issues, and the review
       table was not where the specification asks for it.
     - low
     - A style pass, and this table in place of the earlier one.
     - Reading.
   * - R26
     - Chopping the pair on the floating Y pulls C_gd·(Y − V_diode) off Y at
       every swap, about 19 mV at VSTART at ss_cold, and Vsense falls to
       113-133 mV.
     - high
     - Only the mirror is chopped. The pair keeps its roles and is sized for
       offset.
     - ``cell.swap_step_mv`` (3.1 / 6.3 / 9.9 mV at ss_cold / tt / ff_hot,
       on the schematic, the same in every transfer, so it cancels in
       Vsense) and ``row.vsense_mv`` at ss_cold (164.7 mV).
   * - R27
     - The reset and S2 kT/C land on Y's own capacitance, not on C_eff,
       so the plan's noise terms were low.
     - medium
     - Weights corrected (architecture, §2 "Two weights").
     - ``sizing/budget.py`` (reset 0.59 mV, S2 0.55 mV per transfer at
       ff_hot, first cut). Its charge view puts S2 at 1.41 mV, since OUT
       follows Y in PH2 and C_shield then lies across S2. The model weighs
       reset and S2 by C_Y and S1 by C_f + C_eff (``model.noise_mv`` run at
       every corner, terms in the model's notes): reset 0.43 mV, S2
       1.08 mV at ff_hot after 8 transfers.
   * - R28
     - A low OTA noise at S2's opening needs a bandwidth at which 22 % of
       the step is unsettled, and three noise terms were missing.
     - high
     - Bandwidth at the settling limit (at least 3.5 MHz at the slowest
       corner), lower OTA noise per µA, and the terms at S1's opening, of
       the pair's gate coupling and of the readout in hold added.
     - ``benches/cell_noise.sp`` and ``sizing/budget.py`` (every term), the
       ``shield`` bench, and ``model.noise_mv`` with every term at every
       corner (``signoff sim signoff/ebetrace.toml model``, 2026-12-23).
       Out of reach within the specification's cell, printed as unmet,
       ``ebetrace:spec:noise`` (see R17).
   * - R29
     - At ss_cold the plain follower and a 10 fF MIM take C_eff to about
       42 fF and Vsense to about 146 mV.
     - high
     - Follower range fixed first, MIM at most 6 fF, MOS capacitor at least
       13 fF, junction and follower spreads counted.
     - ``row.vsense_mv`` at ss_cold (164.7 mV), ``row.ceff_ff`` (38.1 fF at
       ss_cold) and ``sizing/follower_range.py``. MIM 1.2 µm (about 3.6 fF
       at tt), MOS capacitor W 1.3 L 1 (about 11 fF), leaving room for the
       drawn plate's 10 fF and Y's wiring.

Not covered by any test yet: the first-step reference after SR opens (the
row bench takes step 1 from the end of reset, as the specification defines
it), substrate coupling, and the row's 1/f noise beyond the paper budget's
low band.
