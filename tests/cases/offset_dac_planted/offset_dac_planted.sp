Deliberate planted case: the offset bench with a 1 uA excess in the DAC's +1 current, nominal devices

.param planted=0
.param planted_dac=1u

* Sinks 1 uA more from vgn whenever qup is high, beside the DAC's own output
gplant vgn 0 qup 0 {planted_dac/vdd}

.include ../../../benches/offset.inc
.end
