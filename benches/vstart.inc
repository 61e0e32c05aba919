* VSTART, one rule for every bench: 0.0819 V + 0.7567 vdd (1.308 V at ss_cold,
* 1.444 V at tt, 1.580 V at ff_hot). The staircase then starts near the OTA's
* balance point (OUT = D1), which climbs with the supply, while the whole
* window [VSTART - 0.5 V, VSTART + 30 mV] stays below the follower's top.
* The slope puts the low-supply end 6 mV under the earlier rule (0.115 V +
* 0.74 vdd) and keeps the high-supply end: the reset that ends in a PH2 leaves
* Y a few mV higher at ss_cold, where the follower's top would otherwise take
* C_eff out of its band.
.param vstart={0.0819 + 0.7567 * vdd}
