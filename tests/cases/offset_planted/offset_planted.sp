Offset bench with a planted 1.00 mV input offset on nominal devices

.param planted=1m
.param window=22.6n
.param period=50n

.include ../../../benches/offset.inc
.end
