* plate and shield alone, for extraction and DRC: no devices
.subckt plate_shield PLATE OUT
.ends plate_shield
