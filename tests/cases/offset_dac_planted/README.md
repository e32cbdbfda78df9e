# Planted DAC mismatch

This is a deliberate planted case. `offset_dac_planted.sp` is the offset bench on nominal devices
with one extra current source beside the DAC's vgn output. It sinks 1 uA from vgn whenever qup is
high, so the +1 charge per window grows by 1 uA times the window and the -1 charge stays as it is.
The bench must report the DAC offset (`vos_dac_mv`) that this excess gives the whole loop.

`offset_dac_planted.py` is the command bench of signoff's `offset_dac_planted`. It runs the deck,
then measures the model's loop and noise parameters at the same corner as the keystats bench does
(the deck stands in for the offset bench). The real-number model then reads a column of inputs
with noise, 20 reads each, once with its +1 current as measured and once with 1 uA more
(`idac_up_excess_a`). The threshold of each is the input at which the share of ones among the
decided reads crosses one half, interpolated, first on 16 inputs 0.1 mV apart and then on 64
inputs across the crossing. The expected DAC offset is the negative of the threshold's shift
(`vos_dac_expected_mv`).

The share of cycles that the loop spends at +1 and at -1 at its threshold grows with the input
that the DAC's error makes it cancel: 0.139 on a zero-input column at tt, against 0.232 at the
planted threshold. The deck weights its balances with a fixed share (`dac_share`, the zero-input
value, which holds for a mismatch sample's DAC error of a few nA), and its DAC term is linear in
that share. The bench therefore takes the deck's DAC term at the planted loop's own share
(`vos_dac_at_loop_share_mv`), and `planted_error_mv`, its distance from the whole loop's answer,
must be at most 0.05 mV. A deck whose balances missed the planted sink, counted it twice or had
its sign wrong, or that weighted its states with a share other than the one it prints, fails.
Run it from the project root:

    signoff sim signoff/keyread.toml offset_dac_planted --corner tt

| Figure | Meaning |
|---|---|
| `share_up`, `share_down` | the model's shares of cycles at +1 and -1 on a zero-input column |
| `dac_share` | the share that the offset bench uses (its tt value) |
| `planted_share_up`, `planted_share_down` | the same shares of the planted model at its threshold |
| `threshold_uv`, `threshold_planted_uv` | the two thresholds |
| `vos_dac_mv` | the deck's DAC offset at its own share |
| `vos_dac_at_loop_share_mv` | the same at the planted loop's share |
| `vos_dac_expected_mv`, `planted_error_mv` | the whole loop's answer and the difference |

In `signoff sim signoff/keyread.toml offset_dac_planted --corner tt` (Gm cell and int1 extracted,
the rest schematic) the deck reported -0.127 mV at its share of 0.139 and -0.212 mV at the planted
loop's 0.232, and the whole loop -0.213 mV, an error of 0.0014 mV. The bench took 79 s of CPU, of
which the deck took about 40 s and the model 5 s.
