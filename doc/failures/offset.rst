Offset bench
============

The figures below come from ``signoff sim signoff/keyread.toml offset offset_dac_planted
offset_planted --corner tt -j 2``, except where another run is named. Both runs simulate the
netlists as signoff runs them, with the Gm cell and int1 extracted and every other block as
schematic.

DAC term weighted as if q were never 0
--------------------------------------

The offset bench finds three balances on the front end, with the DAC dumping, at +1 and at -1,
each with the window held open. It placed the loop's threshold at the first balance plus the duty
times the mean of the other two's departures from it. That holds only if q were +1 or -1 in every
cycle at the threshold, each half the time. Near its threshold the three-level quantizer holds q
at 0 in most cycles. With p the share of cycles at +1, and as many at -1, the threshold is
b0 + duty p ((b_up - b0) + (b_dn - b0)).

Without noise the loop at its threshold sits at q = 0 in every cycle, so p is taken from the noisy
model on a column at zero input, 20 reads (``dac_share`` in benches/loop_parameters.py). It is
0.139 at tt, 0.130 at ss and 0.143 at ff (share_up and share_down of ``signoff sim
signoff/keyread.toml offset_dac_planted --corner tt,ss,ff -j 2``). The bench uses the tt value at
every corner and prints it as ``dac_share``. On nominal devices at tt the DAC term (vos_dac_mv) is
now -0.00033 mV, against -0.0012 mV from the same balances with a share of one half. Over the 30
mismatch samples its sigma is 0.00053 mV and its largest value 1.6 uV, so the share moves no row.
offset_sigma is 0.360 mV, and the planted input offset is found within 0.00033 mV.

A planted check that shared the assumption
------------------------------------------

The planted DAC case adds a sink of 1 uA on vgn whenever qup is high. Its expected answer was
-duty x 1 uA / (2 Gm), the bench's own weighting, so the check tested only the arithmetic.

The expected answer now comes from the whole loop. The case runs the planted deck, measures the
model's loop and noise parameters at its corner, and finds the model's threshold input with and
without 1 uA more in its +1 current (``idac_up_excess_a``). Each threshold is the input at which
the share of ones among the decided reads of a column of inputs crosses one half. The expected DAC
offset is the negative of the shift. Run alone on the header and netlists of the tt run above,
the case took 60 s of CPU, of which the deck took about 40 s and the model 5 s.

At tt the deck reported -0.127 mV and the whole loop -0.213 mV, so offset_dac_planted_error
missed its 0.05 mV with 0.087 mV. The threshold moves by 215 uV, and there the planted loop spends
0.232 of its cycles at +1 and as many at -1 (planted_share_up and planted_share_down), where the
zero-input column gives 0.139. The bench's weighting with 0.232 gives -0.212 mV, so the weighting
holds and the share does not: the share grows with the input that the loop cancels. The DAC term
of a mismatch sample stays within 1.6 uV of zero, close to the zero-input column, while the
planted 1 uA moves the threshold by 0.2 mV.

The deck's DAC term is linear in its share, so the case now takes it at the planted loop's own
share at the planted threshold, and compares that with the whole loop. In ``signoff sim
signoff/keyread.toml offset_dac_planted --corner tt`` this gives -0.212 mV against -0.213 mV, an
error of 0.0014 mV. The check still fails a deck whose balances miss the planted sink, count it
twice or have their sign wrong. The offset bench keeps the zero-input share for its own rows.

Bracket lost with the PTAT core
-------------------------------

With the Gm's tail from the bias block's PTAT core, every offset run took four times its CPU
(173 s against 46 s for sample 1 at tt, one ngspice run alone). The servo op still landed within
a few nV of the balance, but the dc sweep that took both ends of the 0.2 uV bracket held y1 at
its negative rail (-1.414 V) at all three points, so the bench took the whole +-50 mV range and
bisected it in 20 more ops a state, each stepping gmin. The sweep starts each point from the last
one's solution, and there it kept the other side's solution. Each end of the bracket is now an op
of its own, which gives y1 of -30 mV and +30 mV at the two ends, ten gmin-stepped ops a run in
place of 68, and the same balances within 5 nV (offset bench, sample 1 at tt, run by hand with
signoff's start-up file). Over the 30 samples at tt the offset sigma is 0.292 mV
(``signoff sim signoff/keyread.toml offset --corner tt``, extracted core).
