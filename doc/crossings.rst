Crossings and mismatch
======================

The locked corners pair slow devices with the cold end and a high supply with the hot end. The
specification's ranges also allow the other pairings, so every block's shortest bench and the
+-0.25 mV decision were run once, outside CI, at three crossings. ``make crossings`` runs them
from crossings/crossings.toml, which includes signoff/keyread.toml and adds these corners:

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - cold_slow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - hot_fast
     - ff
     - 1.62 V
     - 85 C
     - high
   * - hot_typical
     - tt
     - 1.62 V
     - 85 C
     - typical

Every figure below comes from one run of ``make crossings`` on this tree (build/crossings-blocks.txt
and build/crossings-decide.txt), with the Gm cell and int1 from their extracted layouts and the
other blocks from their schematics. The block run also drew the 30 mismatch samples of the
sampled rows, at tt.

Blocks at the crossings
-----------------------

.. list-table::
   :header-rows: 1

   * - Row or figure
     - Limit
     - cold_slow
     - hot_fast
     - hot_typical
   * - bridge drop (V)
     - 0.34 to 0.46
     - 0.397
     - 0.410
     - 0.406
   * - bridge common mode (V)
     - 0.3825 to 0.5175
     - 0.444
     - 0.461
     - 0.456
   * - bridge drive phase margin (deg)
     - 45 or more
     - 72.2
     - 61.5
     - 69.7
   * - Gm transconductance (mS)
     - 0.375 to 0.625
     - 0.610
     - **0.356**
     - 0.398
   * - Gm floor below vcmg (mV)
     -
     - 200
     - 179
     - 139
   * - Gm common-mode phase margin (deg)
     - 45 or more
     - 46.5
     - 57.7
     - 53.3
   * - int1 phase margin, differential (deg)
     - 55 or more
     - 81.4
     - 87.4
     - 81.9
   * - int1 phase margin, common mode (deg)
     - 45 or more
     - 45.2
     - 58.2
     - 52.0
   * - input noise, Gm and int1 (uV)
     - 25 or less
     - 12.1
     - 19.7
     - 18.6
   * - input noise with the bridge (uV)
     -
     - 14.5
     - 23.4
     - 21.8
   * - VFS (mV)
     - 3.5 to 9.0
     - 5.50
     - 6.52
     - 6.32
   * - DAC window (ns)
     -
     - 21.7
     - 20.7
     - 19.8
   * - DAC common-mode charge (fC)
     - 5 or less
     - 0.66
     - 0.08
     - 0.23
   * - int2 phase margin, differential and common mode (deg)
     - 55 and 45 or more
     - 92.3, 60.2
     - 92.4, 72.3
     - 92.1, 65.0
   * - int2 settling error (%)
     - 0.1 or less
     - 0.007
     - **0.463**
     - **0.185**
   * - comparator margin to the window (ns)
     - 0 or more
     - 1.17
     - 3.72
     - 4.42
   * - clock non-overlap (ns)
     - 1 or more
     - 1.65
     - 1.90
     - 2.25
   * - power-up settling (us)
     - 5 or less
     - 0.46
     - 0.89
     - 0.74

Two of the project's own rows are missed, both at the hot crossings, and both stand in
signoff/pending with these figures:

* The Gm cell's transconductance falls to 0.356 mS at hot_fast, against 0.610 mS at cold_slow.
  ibias follows the high_po sheet (12 % low with res high), and the near-weak-inversion pair
  loses gm with temperature. The spread is wider than the row's, so no centring meets both
  ends. VFS follows the same gm/Id and stays in its range, and the noise row holds
  (doc/failures/gm.rst).
* int2 settles to 0.46 % at hot_fast and 0.19 % at hot_typical. A larger OTA current was tried
  and not kept (doc/failures/int2.rst).

The bridge's own noise terms, which are stretch rows, also exceed the budget's allocations at the
hot crossings (chains 9.6 uV at hot_fast, switches 9.2 uV at hot_typical).

The whole circuit at the crossings
----------------------------------

The decide bench converted cell 0 at +0.25 mV and -0.25 mV at each crossing, with the logic in
Icarus (build/crossings-decide.txt). Every conversion gave the right bit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - cold_slow
     - hot_fast
     - hot_typical
   * - cycles at +0.25 and -0.25 mV
     - 200 or fewer
     - 128, 128
     - 140, 142
     - 139, 139
   * - correct bit
     - 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - Gm headroom through the conversion (mV)
     - 0 or more
     - 145, 142
     - 152, 153
     - 105, 105
   * - supply current (mA)
     -
     - 0.90
     - 0.52
     - 0.66

Offset over 300 mismatch samples
--------------------------------

``make mismatch`` runs the offset bench over 300 mismatch samples at tt, with fixed seeds (1 to
300), on the extracted Gm cell and int1 of the mirrored layouts with the merged extraction
(build/mismatch.txt, run with this revision's circuits and offset bench, which weights the DAC's
states by a share of 0.139). Every finger of the drawn input pairs draws its own mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - 300 samples at tt
   * - input-referred offset sigma, Gm, int1 and DAC (mV)
     - 0.4 or less
     - 0.299 (95 % interval 0.277 to 0.325)
   * - its Gm and int1 part, sigma (mV)
     -
     - 0.299
   * - its DAC part, sigma (mV)
     -
     - 0.00045
   * - offset range over the samples (mV)
     -
     - -0.930 to 0.708
   * - VFS range over the samples (mV)
     -
     - 5.71 to 6.25
   * - DAC common-mode charge, mean and 3 sigma (fC)
     - -5 to 5
     - -2.99 to 3.20

The 95 % interval takes the samples' sigma through the chi-square quantiles of 299 degrees of
freedom, and its upper end stays below the specification's 0.4 mV. The first 30 samples, which CI
draws, give 0.360 mV, and the first 20, which the key statistics' dies take, 0.357 mV. The DAC's
part is small because +1 and -1 use the same sink and source, so only the switches can tell them
apart, and because the loop spends only 0.139 of its cycles at each of them at its threshold.
