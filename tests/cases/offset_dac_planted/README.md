# Planted DAC mismatch

`offset_dac_planted.sp` is the offset bench on nominal devices with one extra
current source beside the DAC's vgn output. It sinks 1 uA from vgn whenever
qup is high, so the +1 charge per window grows by 1 uA times the window and
the -1 charge stays as it is.

At the threshold +1 and -1 come equally often, so the excess shifts the
input-referred offset by

    vos_dac_mv = -duty * 1 uA / (2 * Gm)

where `duty` is the window share that the bench measures on the clock
generator and Gm is the transconductance that the bench derives from the
DAC's metered current and the spread of its +1 and -1 balances (`gm_ms`). The
sign is negative because a larger +1 sink needs a larger vin to balance. The
bench prints this as `vos_dac_expected_mv`, and must report `vos_dac_mv`
within 0.05 mV of it (`planted_error_mv` at most 0.05). Run it from the
project root:

    signoff sim signoff/keyread.toml offset_dac_planted --corner tt

At tt the window is 20.99 ns of the 50 ns cycle and Gm is 0.462 mS, so the
expected shift is -0.454 mV. The bench reports -0.457 mV
(`planted_error_mv` 0.0023).
