# Noise shares

Integrated input-noise files in the form that `benches/noise.sp` writes (ASCII raw, one point),
made by `make_cases.py`, for `benches/noise_split.py`.

| File | Content | Expected |
|---|---|---|
| shares.txt | Gm pair 3 uV (its thermal 2 uV and flicker 2.24 uV as sources), int1 pair 2 uV, one bridge chain 4 uV and one bridge switch 1 uV | row 3.61 uV (sqrt of 13), chains 4 uV, switches 1 uV, drive 0, total 5.48 uV, and no split of the row, since it holds no DAC |
| unbalanced.txt | the same shares with the total doubled | refused: the shares do not add up |
| garbled.txt | the variable count is not a number | refused |
| groups.txt | Gm 3.16 uV (pair 3 uV with its sources, sink 1 uV), int1 2.24 uV (pair 2 uV, a nulling resistor 1 uV), DAC 0.71 uV, bias and host 1.5 uV, and bridge chain 4 uV, switch 1 uV, drive 1 uV | Gm sqrt(10), int1 sqrt(5), DAC sqrt(0.5), other 1.5 uV, row sqrt(17.75), total sqrt(35.75) uV |
| garbled_value.txt | groups.txt with the host resistor's share garbled | refused |
