Input-referred offset of the Gm cell, int1 and the DAC for one mismatch sample

.param mc_mm_switch=1
.param planted=0

* DAC window and clock period, from the clockgen bench at tt
.param window=22.6n
.param period=50n

.include offset.inc
.end
