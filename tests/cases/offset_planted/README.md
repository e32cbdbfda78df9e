# Planted offset

`offset_planted.sp` is the offset bench with a 1.00 mV source in series with vp
and nominal devices. The bench must report `vos_mv` within 0.05 mV of 1.00
(`planted_error_mv` at most 0.05). Run it from the project root:

    signoff sim signoff/keyread.toml offset_planted --corner tt

At tt it reports 1.000 mV.
