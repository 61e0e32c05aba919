Design review findings
======================

The row was reviewed three times. The first round read the plan before any
circuit existed (R1-R16). The second read the first cut's measured figures
and revision 2 of the plan (R17-R29). The third read the drawn cell, the
model, the flow and the documents, and revision 3 of the plan (R30-R54). All
are recorded in "Ebetrace design review of the plan", and each fix is
written into "Ebetrace architecture" or the specification. R55 and R56 were
found later, by a power-up run and a row run at ff, 1.62 V, 85 °C, and are
recorded with the design failures. The
table below restates every finding with its severity, judged from its
failing case: high where a specified row fails or the row misbehaves, medium
where a margin or a check is missing, low where only the structure of the
project is concerned.

The table names the rows and benches that cover each finding; their
figures are in the README's results table, from one CI run. Figures quoted
here are those of one-off runs, each named with its run: the first cut,
trials on copies, and ``python3 sizing/budget.py`` (2026-12-22) for the
paper budget. "Open" names the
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
       VSTART = 0.8·vdd − 4 mV.
     - ``sizing/follower_range.py``, ``row.step_ratio_pct`` (the stretch
       row ``first_step``) and ``row.out_minus_y_mv``. The flat range is
       carried by R22.
   * - R3
     - The OTA's finite gain leaks Y toward its balance point every
       transfer, about 5 % of Vsense at 46 dB.
     - medium
     - 54 dB is out of a 5-transistor OTA's reach at this current, so the
       loss is carried in the Vsense budget.
     - ``ota_pm.gain_db`` and ``row.vsense_mv``, which meets its row at
       every corner. Open, ``ota_gain_54db``.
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
       benches simulate the extracted cell (``row.vsense_mv``). Met.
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
     - ``row.droop_mv`` (row ``droop``, the hold alone) and
       ``row.hold_entry_droop_mv`` (from S2's last opening, see R37). The
       figure was never leakage: first the readout's AOUT steps kicking VBN
       (design failures, item 22), then the Y step that starts the hold.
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
       ss_cold against the 0.79-1.32 V window. Open, ``follower_flat_range``,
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
     - ``cell.swap_step_mv`` (the same in every transfer, so it cancels in
       Vsense) and ``row.vsense_mv`` at ss_cold.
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
     - ``row.vsense_mv`` and ``row.ceff_ff`` at ss_cold (rows ``vsense``,
       ``ceff_min``, ``ceff_max``) and ``sizing/follower_range.py``. MIM
       1.2 µm (about 3.6 fF at tt), MOS capacitor W 1.3 L 1 (about 11 fF),
       leaving room for the drawn plate's 10 fF and Y's wiring.

   * - R30
     - The model had no term for the OTA's noise that SR's opening freezes
       on Y. The charge through SR in reset is about 93 µV on 1 pF at tt,
       several mV at AOUT, against a reset term of 0.39 mV.
     - high
     - A reset-instant term from a ``.noise`` run of the charge through SR
       in the state just before it opens (``benches/model_reset.sp``,
       sequences PH1, PH2 and a soft PH2). A soft reset was sized
       (``sizing/soft_reset.py``) and not built, see the design failures,
       Output noise.
     - ``model.noise_mv`` (term ``reset_instant``) and ``make model-reset``,
       a seeded transient of the term whose spread is 1.05 / 1.09 / 1.10
       times the ``.noise`` figure at ss_cold / tt / ff_hot.
       Open, ``ebetrace:spec:noise``.
   * - R31
     - S2's and SR's kT/C were taken on Y alone and the OTA's error and Y's
       noise at S2's opening were summed as separate terms, although they
       are one charge.
     - high
     - Every sampling event is the ``.noise`` of the charge through the
       switch that opens: SR and S2 divided by C_Y (SR by the island when
       it opens in a PH2), S1 by C_f + C_eff.
     - ``model.noise_mv`` (terms ``s2_event``, ``s1_event``) and the
       model's tests (``tests/test_model.py``).
   * - R32
     - The model's noise decks loaded VBN with one cell, where the row has
       eight tails and the buffer's sink filter.
     - medium
     - ``benches/model_vbn_load.inc`` puts seven more cells and the output
       buffer on VBN in every noise deck.
     - ``model.noise_mv``. The charge through SR fell from 92.9 to 80.7 µV
       at tt (reset held in PH1).
   * - R33
     - The model's agreement compared Y before the last S2 opening times a
       gain with the cell bench, not AOUT at SAMPLE's fall.
     - high
     - The model carries the hold entry and the gain from Y to AOUT, and
       the model bench runs its own row decks at n = 4, 8 and 16 and reads
       AOUT at SAMPLE's fall.
     - ``model.vsense_err_pct`` and the project rows
       ``model_agreement_n4`` and ``model_agreement_n16``.
   * - R34
     - The planted bias fault failed the model's agreement only because the
       model doubled the bias change.
     - medium
     - The follower's gain is taken from the transfers, so the model follows
       the slip (n = 8 agreement 1.5 % under the fault at tt). The fault is
       caught by the row it breaks, the row current.
     - ``[[fault]]`` ``tests/faults/bias_diode_narrow.patch``, failing
       ``spec:current``.
   * - R35
     - The readout depended on the cell read before: the mux's charge kicked
       the selected OUT by 65-69 mV at ff_hot, Y followed, and AOUT fell on
       the sink, so a 1.5 fF cell read after a 0.2 fF one read 17.8 mV low.
       The readout bench used ideal stand-ins for the cells and SEL.
     - high
     - Every slot starts from the same state. The mux's own turn-on delay
       times a preset window (MUXOUT and AOUT to VSSA, also while MEN is
       low), then a divider window (MUXOUT at about 0.44 vdd while AOUT comes up
       behind it), and only then connects the cell, so AOUT always settles
       upward on the follower. The readout bench runs the eight extracted
       cells with the controller.
     - Project rows ``readout_order`` (default finger order) and
       ``readout_settling`` (the adverse order 0.2, 1.5, 0.5, 1.0 fF twice),
       each against the cell's settled reading, and ``vsense_adverse``,
       ``linearity_adverse``, ``droop_adverse``, ``break_before_make``,
       ``break_before_make_men``, ``men_off`` and ``buffer_current``.
   * - R36
     - No wire load on the cells' routes to the mux, on MUXOUT, SEL or VBN.
       With 50 fF a route, linearity and the readout degrade at ff_hot.
     - high
     - Route loads from a floorplan of the drawn row. Not built yet.
     - Open, ``route_loads``.
   * - R37
     - The hold's first PH1 was still settling at slot 0, and the droop
       figure started at the first SAMPLE fall, which hid it. Cell 0 sat on
       the mux through the frame.
     - high
     - One idle cycle before slot 0, the mux enable MEN from the
       controller, high over the eight slots only, and a droop figure from
       S2's last opening. That figure shows a step at the hold's entry of
       up to 20 mV at ff_hot, level dependent, which the hold keeps: Y in
       the PH1 state sits higher than at S2's opening, as in every
       transfer's PH1. Vsense, linearity and the model carry it.
     - ``row.hold_entry_droop_mv`` (open, ``ebetrace:spec:hold_entry_droop``),
       ``row.droop_mv`` from the first SAMPLE fall, the controller's bench
       (MEN and the 2 + n + 1 + 8 frame).
   * - R38
     - The first step was 12.8 % at ff_hot, because transfer 1's PH1 lacked
       S2's opening, the CHOP edge and the bezel's rise.
     - medium
     - Reset ends with a PH2 (EN rises one cycle before RST falls), SR opens
       inside it and S2 opens at its end, so transfer 1 starts as every
       other.
     - ``row.step_ratio_pct`` (stretch row ``first_step``), met at every
       corner.
   * - R39
     - At n = 16, cells past the linear range pull the others through a
       shared path.
     - medium
     - Not built yet.
     - Open, ``row16_over_range``.
   * - R40
     - VSTART ± 30 mV misses ``ceff_max`` at ss_cold and tracking at
       ff_hot; the pin has no window.
     - medium
     - The rule's low-supply end moved down (now 0.8·vdd − 4 mV, R56).
       A window and source impedance are not built yet.
     - Open, ``vstart_window``.
   * - R41
     - Tracking and the shield were judged on the 1.0 fF cell, while the
       1.5 fF cell is worse at ff_hot.
     - medium
     - Not built yet.
     - Open, ``worst_finger``.
   * - R42
     - The wiring is extracted at nominal for every corner, while the kit's
       high setting takes C_eff out of its band at ss_cold.
     - high
     - Not built yet.
     - Open, ``corner_extraction``.
   * - R43
     - Cells cannot be placed side by side, and bare plates at a legal
       pitch couple enough to break linearity.
     - high
     - Not built yet (a driven guard, tracks through the cell and the
       drawn array).
     - Open, ``drawn_array``.
   * - R44
     - The drawn cell's own configuration admits C_eff far outside the
       band.
     - medium
     - Not built yet.
     - Open, ``cell_ceff_band``.
   * - R45
     - The chopped mirror is two adjacent fingers without a common centroid
       or dummies.
     - medium
     - Not built yet.
     - Open, ``mirror_abba``.
   * - R46
     - ``make`` failed on a fresh clone, and ``make model-sweep`` needed
       matplotlib, which nothing installed.
     - low
     - The row target builds the layout first, and CI installs matplotlib.
     - ``.ci/run`` and ``make`` on a clean clone.
   * - R47
     - The routed controller was simulated only at zero delay.
     - medium
     - Not built yet.
     - Open, ``gate_level_delays``.
   * - R48
     - Documents disagreed with CI and with each other.
     - low
     - Figures come from one CI run, named once in each document; the
       review table names rows rather than repeating their figures.
     - Reading.
   * - R49
     - After a frame the row idles at its full current.
     - medium
     - Not built yet (power-down).
     - Open, ``power_down``.
   * - R50
     - A last reset PH2 with SR closed to its end would open S2 and SR in an
       undefined order, and the CHOP count and clear were unstated.
     - high
     - SR is released inside the reset PH2 by a delayed, latched stage in
       the clock generator, after S2 has closed and well before PH2 ends.
       CHOP's clear is released with SR and returns when EN falls, so a
       frame has n CHOP edges, the first at transfer 1's PH1, and the hold
       keeps transfer n's state.
     - Project rows ``sr_after_s2``, ``sr_before_ph2_fall``,
       ``chop_clear_margin``, ``chop_hold_clear``, ``sr_reclose``,
       ``chop_edges`` and ``chop_still`` (``benches/clkgen.sp``).
   * - R51
     - A met5 guard beside a met3 OUT sheet takes C_drawn above 60 fF.
     - high
     - Not built yet.
     - Open, ``drawn_array``.
   * - R52
     - After power-down the buffer's sink filter needs tens of µs.
     - medium
     - Not built yet (power-down).
     - Open, ``power_down``.
   * - R53
     - An idle-current figure without the bias pin's current would pass
       while the row still draws 1 µA from the host.
     - medium
     - Not built yet (power-down).
     - Open, ``power_down``.
   * - R54
     - A met row could have been let miss with recorded attempts.
     - low
     - Rows once met stay met. The reset that ends in a PH2 took C_eff
       out of its band at ss_cold by 0.01 fF, and the VSTART rule was
       moved rather than the row.
     - ``signoff run signoff/ebetrace.toml``.
   * - R55
     - After power-up Y floats near 0.07 V and the OTA is off; the reset
       leaves its tail charging, and the first frame read 117 mV at
       ss_cold.
     - high
     - RST high in reset and while idle.
     - ``powerup_vsense``; the controller bench's idle check.
   * - R56
     - At ff, 1.62 V, 85 °C the rule's 1.308 V start sits near the
       follower's top; linearity 3.25 %.
     - high
     - VSTART = 0.8·vdd − 4 mV: 1.292 V at 1.62 V, 1.580 V at 1.98 V.
     - ``linearity_ff_1v62``; ``sizing/follower_range.py`` at the crossings.

Not covered by any test yet: the first-step reference after SR opens (the
row bench takes step 1 from the end of reset, as the specification defines
it), substrate coupling, and the row's 1/f noise beyond the paper budget's
low band.
