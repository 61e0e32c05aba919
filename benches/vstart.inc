* VSTART, one rule for every bench: 0.8 vdd - 4 mV (1.292 V at 1.62 V,
* 1.436 V at tt, 1.580 V at ff_hot). The staircase starts near the OTA's
* balance point (OUT = D1), which climbs with the supply; the 1.98 V end is
* held there for tracking at ff_hot. At 1.62 V two corners bound the rule:
* at ff, 85 C the follower's top is lowest and linearity falls as VSTART
* rises, and at ss_cold the step at the hold's entry grows as VSTART falls.
.param vstart={-0.004 + 0.8 * vdd}
