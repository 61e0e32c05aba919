* VSTART, one rule for every bench (design review R2): 0.65 V + 0.41 vdd
* (1.314 V at ss_cold, 1.388 V at tt, 1.462 V at ff_hot), centred on each
* corner's follower range; a plain vdd - X rule cannot centre it at every
* corner, since the range's bottom does not move with the supply and its top
* does (sizing notes, "Follower range"; sizing/follower_range.py).
.param vstart={0.65 + 0.41 * vdd}
