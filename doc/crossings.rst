Crossings and mismatch
======================

The locked corners pair slow devices with the cold end and a high supply with the hot end. The
specification's ranges also allow the other pairings, so every block's shortest bench and the
+-0.25 mV decision were run once, outside CI, at the three locked corners and at three crossings.
``make crossings`` runs them from crossings/crossings.toml, which includes signoff/keyread.toml and
adds these corners:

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

Every figure below comes from one run of ``make crossings`` on the tree that holds the PTAT core
for the Gm's tail, int2's halved capacitors and the narrower CMFB sensing devices of int1 and int2
(2026-12-22, 04:29 to 06:21, build/crossings-blocks.txt and build/crossings-decide.txt). The
Gm cell and int1 come from their extracted layouts and the other blocks from their schematics. The
block run also drew 30 mismatch samples of the sampled rows at each of the six corners.

Blocks at the corners and crossings
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Row or figure
     - Limit
     - tt
     - ss
     - ff
     - cold_slow
     - hot_fast
     - hot_typical
   * - bridge drop (V)
     - 0.34 to 0.46
     - 0.408
     - 0.390
     - 0.429
     - 0.397
     - 0.410
     - 0.406
   * - bridge common mode (V)
     - 0.3825 to 0.5175
     - 0.458
     - 0.438
     - 0.481
     - 0.444
     - 0.461
     - 0.456
   * - bridge drive phase margin (deg)
     - 45 or more
     - 66.6
     - 59.8
     - 72.0
     - 72.2
     - 61.6
     - 69.8
   * - Gm transconductance (mS)
     - 0.375 to 0.625
     - 0.480
     - 0.439
     - 0.526
     - 0.547
     - 0.401
     - 0.425
   * - Gm floor margin below vcmg (mV)
     - 
     - 178
     - 259
     - 96
     - 220
     - 151
     - 122
   * - Gm common-mode phase margin (deg)
     - 45 or more
     - 62.1
     - 62.4
     - 60.6
     - 56.6
     - 64.4
     - 61.0
   * - int1 phase margin, differential (deg)
     - 55 or more
     - 92.0
     - 97.9
     - 87.4
     - 89.3
     - 92.9
     - 88.3
   * - int1 phase margin, common mode (deg)
     - 45 or more
     - 64.9
     - 65.5
     - 64.4
     - 58.5
     - 68.8
     - 64.3
   * - input noise, Gm and int1 (uV)
     - 25 or less
     - 15.8
     - 14.2
     - 16.7
     - 13.0
     - 19.0
     - 18.4
   * - input noise with the bridge (uV)
     - 
     - 18.2
     - 17.4
     - 18.6
     - 15.3
     - 22.9
     - 21.7
   * - VFS (mV)
     - 3.5 to 9.0
     - 6.00
     - 6.02
     - 6.63
     - 6.39
     - 5.98
     - 6.13
   * - offset sigma, 30 mismatch samples (mV)
     - 0.4 or less
     - 0.292
     - 0.304
     - 0.281
     - 0.297
     - 0.288
     - 0.291
   * - DAC window (ns)
     - 
     - 20.99
     - 21.73
     - 22.07
     - 21.73
     - 20.68
     - 19.85
   * - DAC common-mode charge (fC)
     - 5 or less
     - 0.19
     - 0.29
     - 0.78
     - 0.43
     - 0.28
     - 0.02
   * - DAC common-mode charge, mean and 3 sigma of 30 samples (fC)
     - -5 to 5
     - -3.11 to 3.34
     - -3.95 to 3.83
     - -2.66 to 3.57
     - -4.60 to 4.40
     - -2.29 to 2.67
     - -2.52 to 2.72
   * - int2 phase margin, differential and common mode (deg)
     - 55 and 45 or more
     - 88.5, 55.3
     - 89.9, 57.9
     - 87.8, 62.6
     - 88.0, 59.3
     - 89.4, 66.8
     - 88.7, 60.7
   * - int2 settling error (%)
     - 0.1 or less
     - 0.029
     - 0.010
     - 0.068
     - 0.017
     - 0.016
     - 0.032
   * - comparator decision time, slowest case (ns)
     - 
     - 0.61
     - 1.97
     - 0.42
     - 2.13
     - 0.60
     - 0.76
   * - comparator margin to the window (ns)
     - 0 or more
     - 3.44
     - 1.34
     - 2.53
     - 1.18
     - 3.74
     - 4.43
   * - clock non-overlap (ns)
     - 1 or more
     - 1.77
     - 1.65
     - 1.30
     - 1.65
     - 1.90
     - 2.25
   * - power-up settling (us)
     - 5 or less
     - 0.66
     - 1.03
     - 0.49
     - 0.60
     - 0.88
     - 0.70

Every binding row is met at all six corners. The Gm's
transconductance now spans 0.401 to 0.547 mS, against 0.356 to 0.610 mS on a fixed share of
ibias, because its tail current rises with temperature about as fast as the pair's gm/Id falls
(doc/design.rst, bias contract). Over the 30 mismatch samples its gm reaches 0.641 mS at
cold_slow and falls to 0.379 mS at hot_fast, so the row's range holds the nominal devices with
little room for a die's own spread. VFS follows the ratio of the DAC's current to the Gm's and
stays within 5.98 to 6.63 mV. The row vfs_typical (5.4 to 6.6 mV) applies at tt alone, where it
gives 6.00 mV. The run prints it at ff too, where 6.63 mV lies outside that row's range, and the
row for the other corners (3.5 to 9 mV) holds it.

The bridge's own noise terms, which are stretch rows outside the specification's noise row, still
exceed the budget's allocations at the hot crossings (chains 9.60 uV at hot_fast, switches
9.18 uV at hot_typical).

The whole circuit at the corners and crossings
----------------------------------------------

The decide bench converted cell 0 at +0.25 mV and -0.25 mV at each corner, with the logic in
Icarus (build/crossings-decide.txt). Every conversion gave the right bit, within 134 to 142
cycles, close to the 126 to 147 cycles of the last CI run before these changes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - cold_slow
     - hot_fast
     - hot_typical
   * - cycles at +0.25 and -0.25 mV
     - 200 or fewer
     - 135, 136
     - 134, 134
     - 142, 142
     - 138, 138
     - 135, 136
     - 135, 135
   * - correct bit
     - 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - Gm headroom, lowest of vgp and vgn above the floor (mV)
     - 0 or more
     - 125, 109
     - 209, 209
     - 57, 57
     - 168, 168
     - 119, 121
     - 86, 88
   * - supply current (mA)
     - 1.6 or less
     - 0.704
     - 0.523
     - 0.944
     - 0.890
     - 0.537
     - 0.672
   * - bridge deviation of cell 0 (%)
     - 
     - 0.063
     - 0.065
     - 0.061
     - 0.066
     - 0.062
     - 0.063

The Gm's headroom is least at ff, where the floor of its NMOS cascodes sits highest (0.464 V). The same run prints the row two_mv_cycles against these quarter-mV conversions, since
``--at vin`` sets the input of every row of the bench, and the row's 70 cycles do not apply to them.

Offset over 300 mismatch samples
--------------------------------

``make mismatch`` runs the offset bench over 300 mismatch samples at tt, with fixed seeds (1 to
300), on the extracted Gm cell and int1 (2026-12-22, 04:29 to 05:54, build/mismatch.txt, on the
same tree as the crossings run). Every finger of the drawn input pairs draws its own mismatch, and
so does every device of the PTAT core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - 300 samples at tt
   * - input-referred offset sigma, Gm, int1 and DAC (mV)
     - 0.4 or less
     - 0.319 (95 % interval 0.296 to 0.347)
   * - its Gm and int1 part, sigma (mV)
     -
     - 0.319
   * - its DAC part, sigma (mV)
     -
     - 0.00045
   * - offset range over the samples (mV)
     -
     - -1.071 to 0.945
   * - Gm transconductance, mean and sigma (mS)
     -
     - 0.478 and 0.019 (4.0 %)
   * - VFS range over the samples (mV)
     -
     - 5.27 to 6.78
   * - DAC common-mode charge, mean and 3 sigma (fC)
     - -5 to 5
     - -2.89 to 2.93

The 95 % interval takes the samples' sigma through the chi-square quantiles of 299 degrees of
freedom, and its upper end stays below the specification's 0.4 mV. The first 30 samples, which CI
draws, give 0.292 mV, and the first 20, which the key statistics' dies take, 0.325 mV. On the
tree before the PTAT core and int2's halved capacitors the same 300 seeds gave 0.299 mV. The DAC's part is small
because +1 and -1 use the same sink and source, so only the switches can tell them apart, and
because the loop spends only 0.139 of its cycles at each of them at its threshold. The Gm's own
spread grew from about 2.3 % to 4.0 %, because the core's small devices add their mismatch to the
tail current, and VFS follows it (doc/design.rst, bias contract).
