# Design failures

Each failure met while building Ebetrace, with its cause and its fix. Rows
that stay unmet are listed in `signoff/pending` with their figures; the
attempts recorded against them are at the end of this page.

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
