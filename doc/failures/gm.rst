Gm cell design failures
=======================

The figures below are schematic figures from the gm_cmfb bench, as it ran
when each failure was found.

PMOS cascode in triode at ff
----------------------------

The cascode gate is taken from the tail node through a diode-connected
low-threshold PMOS, so the pair's drain-source voltage equals that device's
extra overdrive over the cascode's. With the first level shifter (4/1) the pair
took about 0.18 V more than it needed, and at ff, where the tail node sits near
0.97 V, the cascodes were left 70 mV into triode. We widened the level shifter
to 12/1, which moves that voltage to the cascodes. At ff the pair now keeps
73 mV and the cascodes 106 mV of saturation margin.

Output common mode 38 mV above vcmg
-----------------------------------

The first CMFB sensing pairs (4/2) ran in strong inversion with about 18 uS
each. The CMFB sinks also had to carry about 10 % more than their nominal 5 uA,
because the fixed sinks sit at a lower drain voltage than the bias diode. The
common mode settled 38 mV high at tt and 63 mV high at ff. We widened the
sensing devices to 16/1 and drew the CMFB sinks at 17/6, slightly above the
unit. The common mode is now within 12 mV of 0.55 V at every corner.

Fixed sinks close to the edge of saturation
-------------------------------------------

The NMOS cascode gate diode (2/6) left the sinks with 0.2 V, only 70 to 80 mV
above vdsat. A weaker diode (1.4/6) raises the sink drains to about 0.35 V and
the margin to 130 mV or more, while the NMOS cascodes keep 160 mV.

Saturation row on device names
------------------------------

The saturation row read each device's vds and vdsat by name, which the extracted netlist does not
keep. It was replaced by a measure on nets alone. gm_alone holds the outputs at vcmg, opens the
CMFB at its operating point and sweeps the outputs down. The floor is the output level at which
the sink node follows a tenth of the output's move, so the NMOS cascode's gain has fallen to
about ten. The decide bench compares that floor with the lowest output common mode of the
conversion (the gm_headroom row).

Transconductance below its range at the hot, fast crossing
----------------------------------------------------------

With the host's bias following the high_po sheet, the Gm's tail current falls about 12 % with res
high, and the near-weak-inversion pair loses gm with temperature. At ff, 85 C, 1.62 V with res high
the gm_alone bench gave 0.356 mS (make crossings), below the 0.375 mS floor of the project's own
row, and 0.610 mS at ss, -40 C with res low. The spread is 1.7 to 1, more than the row's 1.67 to 1,
so no centring of the tail current meets both ends. The full scale follows the same gm/Id and stays
in its range (5.3 to 7.0 mV), and the noise row holds, so the crossing stands in signoff/pending
with its figure. A tail current that tracks absolute temperature would close it.

Between -40 and 85 C the pair's gm/Id falls roughly as the square root of absolute temperature
(0.0527, 0.0464 and 0.0425 mS per uA of ib_gm at ss, tt and ff in gm_alone). Three biases were
tried on a copy of the project, with gm_alone on the extracted Gm at tt, ss, ff and the three
crossings (``signoff sim crossings/crossings.toml``):

.. list-table::
   :header-rows: 1

   * - Bias of the Gm's tail
     - Result
   * - all of ib_gm from the host, tail centred anew
     - the spread of 1.7 to 1 is wider than the row's 1.67 to 1, so no centring meets both ends
   * - all of ib_gm from a constant-gm core (1:4 low-threshold PMOS in weak inversion over
       17 kOhm of high_po, with a start-up branch)
     - the core's current ran from 0.67 to 1.40 times its tt value between ss and ff, twice the
       swing that the pair needs
   * - half from the host and half from the same core, ib_dac 6 % higher to hold the full scale
     - 0.398 mS at hot_fast and 0.587 mS at cold_slow (0.493 at tt), every block row met at the six
       corners, but power-up grows from 0.91 to 3.2 us at ss and the Gm floor rises by 38 mV at ff,
       which leaves the gm_headroom row an estimated 35 mV

The third bias mends the row in the block benches, but its start-up and its floor were costly.
The bias block now feeds the whole of ib_gm from a PTAT core seeded with a tenth of ibias, which
needs no start-up branch, with n diffusion as its resistor. gm_alone gives 0.401 mS at hot_fast
and 0.547 mS at cold_slow (0.480 at tt), the floor margin at ff falls from 123 to 96 mV, and
power-up at ss grows from 0.90 to 1.15 us. The variants on the way are in the bias design
failures. The core has not yet run in the whole-circuit benches (decide, model and keystats, and
the crossings' decisions), so the row stays in signoff/pending until they have.

Common-mode loop phase margin of 46 degrees at cold_slow
--------------------------------------------------------

The CMFB loop has its dominant pole at the outputs, where int1's Cint, int1's inputs and the DAC
sit, and the next pole at cmc. With the diode at 16/6 and the two CMFB sinks at 17/6, cmc carried
1.65 pF of gate for 85 uS of diode gm, a pole near 8 MHz. At cold_slow (ss, 1.62 V, -40 C, res and
cap low) the bias is at its highest and Cint at its smallest, so the loop crossed at 6.4 MHz, and
that pole alone took 38 degrees. gm_cmfb on the extracted layout gave 46.3 degrees there and 52.0 to
57.6 at the other five corners. The sink nodes behind the NMOS cascodes (0.68 mS of cascode gm
into about 0.2 pF) lie near 500 MHz, and the poles beyond cmc cost about 4 degrees together.

We redrew the mirror at L = 3 with twice the width, xdc and xdx at 32/3 and xcsp and xcsn at 34/3,
each as two fingers, so the CMFB sinks keep their 102 um2 and their threshold mismatch. The diode's
gm rises to 124 uS on the same gate, which puts the cmc pole near 12 MHz. gm_cmfb, extracted, now
gives 56.3 degrees at cold_slow (6.9 MHz) and 60.6 to 64.3 at tt, ss, ff, hot_fast and hot_typical.
gm_alone's gm_ms and floor_margin_mv are unchanged to 0.1 mV. The common-mode error
(vcm_out_v against vcmg_v) moves from -11.6 to -9.4 mV at cold_slow and from +9.2 to +10.0 mV at ff.

The price is the CMFB sinks' higher gm/Id, 1.43 times, which raises their share of the offset and
noise. The offset bench at tt over 30 samples, on the old wiring with the new sizes and so on the
same draws, gave 0.359 mV against 0.360 mV (the samples moved by 0.031 mV rms). On the new layout
it gives 0.377 mV, because the extraction lists the devices in another order and the same seeds
land on other devices. Over 100 samples it gives 0.336 mV, against 0.332 mV for the 16/6 mirror
(Key readout design, Extracted netlists). The noise row rises by 0.3 to 0.5 uV at every corner
(19.98 uV at hot_fast).

Two other changes were tried at cold_slow on the old extraction with edited sizes:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - sensing devices halved to 8/1
     - 49.4 degrees. The sensing pairs run near weak inversion, where gm follows the current
       rather than the width, so the crossover fell only from 6.4 to 5.9 MHz
   * - sensing tail doubled to 20 uA, sensing devices and both diodes doubled
     - 56.0 degrees with the same loop gain, but 10 uA more from vdd and a wider
       sensing well. The shorter mirror gives the same margin for no current
