* VSTART, one rule for every bench: 0.115 V + 0.74 vdd (1.314 V at ss_cold,
* 1.447 V at tt, 1.580 V at ff_hot). The staircase then starts near the OTA's
* balance point (OUT = D1), which climbs with the supply, while the whole
* window [VSTART - 0.5 V, VSTART + 30 mV] stays below the follower's top.
.param vstart={0.115 + 0.74 * vdd}
