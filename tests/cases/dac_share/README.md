# DAC share cases

Logs of the population testbench (model/keystats_tb.sv) for the reader of its quantizer counts
(model/harness.py) and the DAC share (benches/loop_parameters.py). counts.log is the log of a
noisy run of the typical parameters on one zero-input column, 20 reads, seed 5. The others are
that log edited by hand.

| File | Content | Expected |
|---|---|---|
| counts.log | 163,520 counted cycles, 22,692 at +1 and 22,722 at -1 | shares 0.1388 and 0.1390 |
| missing.log | no down_cycles line | refused |
| garbled.log | up_cycles written as 22,692 | refused |
| repeated.log | counted_cycles twice | refused |
| overcounted.log | 142,692 cycles at +1, so more at +1 and -1 than counted | refused |
