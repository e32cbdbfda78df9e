Offset bench with a planted 1.00 mV input offset on nominal devices

.param planted=1m
.param planted_dac=0

.include ../../../benches/offset.inc
.end
