# Block shares

Run folders in the layout that `make budget-shares` leaves in build/shares, made by `make_cases.py`,
for `model/budget.py --shares`. Each holds a noise run (post.log of benches/noise_split.py at ff
and ss) and an offset_shares run (run.log of four mismatch samples at tt).

In the typical case the blocks' offsets over the four samples, less the nominal -1 uV, are Gm
+-0.3 mV, int1 +-0.04 mV and the DAC +-0.02 mV in alternating patterns, and the front 0.01, 0.01,
0.01 and -0.03 mV. The all-at-once offset is their sum, except for 0.2 uV more in the third sample.

| Case | Content | Expected |
|---|---|---|
| typical | as above, noise worst at ff for Gm, DAC and chains and at ss for int1, the rest and switches | noise Gm 15.5, int1 0.31, DAC 0.02, rest 0.006, chains 6.5, switches 7.1 uV; offset sigma Gm 0.3464, int1 0.04619, DAC 0.02309, front 0.02, all 0.3628 mV; worst residual 0.15 uV |
| garbled_noise | vn_gm_uv at ss reads 14x | refused |
| zero_noise | vn_dac_uv at ff is 0 | refused |
| missing_offset | sample 3 prints no offset_dac_mv | refused |
| garbled_offset | offset_gm_mv of sample 2 reads -0.3.01 | refused |
| no_spread | every sample is the first | refused: no mismatch in the samples |
| one_sample | a single sample | refused |
| noise_only | no offset_shares run | refused |
