Input-referred offset and full scale of the Gm cell, int1 and the DAC for one mismatch sample

.param planted=0
.param planted_dac=0

.include offset.inc
.end
