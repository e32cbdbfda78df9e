# Noise shares

Integrated input-noise files in the form that `benches/noise.sp` writes (ASCII raw, one point),
made by `make_cases.py`, for `benches/noise_split.py`.

| File | Content | Expected |
|---|---|---|
| shares.txt | Gm pair 3 uV (its thermal 2 uV and flicker 2.24 uV as sources), int1 pair 2 uV, one bridge chain 4 uV and one bridge switch 1 uV | row 3.61 uV (sqrt of 13), chains 4 uV, switches 1 uV, drive 0, total 5.48 uV |
| unbalanced.txt | the same shares with the total doubled | refused: the shares do not add up |
| garbled.txt | the variable count is not a number | refused |
