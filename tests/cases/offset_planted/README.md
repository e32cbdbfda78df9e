# Planted offset

`offset_planted.sp` is the offset bench with a 1.00 mV source in series with vp
and nominal devices. The bench must report `vos_mv` within 0.05 mV of 1.00
(`planted_error_mv` at most 0.05). Run it from the project root:

    signoff sim signoff/keyread.toml offset_planted --corner tt

At tt it reports 0.999 mV (`planted_error_mv` 0.0012). The Gm is fed from
the column, and the DAC's own term is near zero on nominal devices.
