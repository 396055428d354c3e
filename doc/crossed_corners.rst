==========================
Bunquat crossed corners
==========================

1. Corners
==========

The sign-off corners move process, supply, temperature and passives together. The slow corner is ss
transistors at 1.14 V and 100 C with res, cap and hbt at wcs, and the fast corner is ff transistors at
1.26 V and 0 C with all three at bcs. The specification allows any supply from 1.14 to 1.26 V and any
temperature from 0 to 100 C, and the kit's passives vary independently of its transistors. The four
crossings below were therefore run on each block testbench.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - supply
     - temperature
     - res and cap
     - hbt
   * - slow_cold
     - ss
     - 1.14 V
     - 0 C
     - wcs
     - wcs
   * - fast_hot
     - ff
     - 1.14 V
     - 100 C
     - bcs
     - bcs
   * - ss_bcs
     - ss
     - 1.14 V
     - 100 C
     - bcs
     - wcs
   * - ff_wcs
     - ff
     - 1.26 V
     - 0 C
     - wcs
     - bcs

2. Run
======

Every figure in this document comes from the schematic netlists of the blocks, with the kit's models,
junction areas and estimated wire loads. Nothing is extracted. The configuration
bench/crossed/crossed.toml (kind models) holds the four corners, the block testbenches and rows with
the specification's limits. It includes no locked limits file and sits outside signoff/, so CI does
not run it and a miss gates nothing. The whole set runs with ``make crossed-corners``, which calls

.. code-block:: sh

   signoff sim bench/crossed/crossed.toml driver rxfe slicer wake delay_hold delay -j 1 --out build/crossed

and one testbench at one corner runs with
``signoff sim bench/crossed/crossed.toml BENCH --corner NAME``. Each testbench runs once a corner.
The slicer row carries no mismatch samples here, so the slicer testbench runs with nominal devices and
its offset is the systematic part alone. The whole set takes about 100 CPU minutes, of which the delay
testbench takes about 80.

3. Summary
==========

The rows are summarised below against the specification's limits. Only the strobe delay line misses
a row, and at slow_cold it stops passing the strobe at its heaviest settings (section 9).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - level_ratio
     - >= 0.92
     - 0.990
     - 0.988
     - 0.985
     - 0.992
   * - input_impedance
     - 85 to 115 ohm
     - 103.7
     - 93.3
     - 92.7
     - 104.2
   * - slicer_offset (nominal devices)
     - <= 10 mV
     - 0.44
     - 0.15
     - 0.15
     - 0.15
   * - wake_first_symbol
     - >= 90 %
     - 92.9
     - 99.9
     - 101.7
     - 94.3
   * - delay_step
     - <= 8 ps
     - no figure
     - 3.99
     - 5.38
     - 9.38, missed
   * - delay_range_early
     - >= 150 ps
     - no figure
     - 117.1, missed
     - 156.3
     - 270.0
   * - delay_range_late
     - >= 150 ps
     - no figure
     - 113.8, missed
     - 151.8
     - 252.8

4. Driver
=========

The driver testbench (tx_predrv twice, tx_drv and tx_bias into the receiver's input voltage behind
50 ohm a side) gives the figures below. The receiver voltage follows the supply, so it is 0.40 V at
1.14 V and 0.50 V at 1.26 V.

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - level_ratio
     - 0.990
     - 0.988
     - 0.985
     - 0.992
   * - level 0, 1, 2, 3 (mV)
     - -115.4, -38.6, 38.5, 115.0
     - -128.1, -43.0, 42.9, 127.7
     - -110.2, -37.1, 37.0, 109.8
     - -170.0, -56.8, 56.7, 169.4
   * - pad voltage at level 3, heavy side (V)
     - 0.232
     - 0.200
     - 0.229
     - 0.253
   * - tail drain voltage (V)
     - 0.155
     - 0.122
     - 0.142
     - 0.179
   * - switch drain-source voltage (V)
     - 0.077
     - 0.078
     - 0.087
     - 0.074
   * - tail current (mA)
     - 4.48
     - 5.70
     - 4.76
     - 6.65
   * - predriver supply (mA)
     - 1.68
     - 2.07
     - 1.76
     - 2.17
   * - driver supply (mA)
     - 0.92
     - 1.18
     - 0.98
     - 1.25
   * - predriver swing (mV)
     - 688
     - 708
     - 604
     - 882
   * - predriver delay (ps)
     - 46.6
     - 41.8
     - 42.9
     - 43.0
   * - output edge, 20 to 80 % (ps)
     - 39.2
     - 50.1
     - 46.8
     - 34.3
   * - tail restore after enable (ns)
     - 1.40
     - 1.20
     - 1.52
     - 0.95

Note that fast_hot leaves the tails the least drain voltage (122 mV, against 141 mV at the slow
corner), because the fast devices carry the most current into the lowest receiver voltage. The level
ratio is unaffected.

5. Receiver front end
=====================

The rxfe testbench ramps the supply, applies the driver's common-mode current and reads the
differential input impedance of rx_cgfe at 800 MHz. Its figures are listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - impedance, default code (ohm)
     - 103.7
     - 93.3
     - 92.7
     - 104.2
   * - impedance, code 0 (ohm)
     - 118.9
     - 105.9
     - 105.5
     - 119.4
   * - impedance, code 15 (ohm)
     - 93.8
     - 85.1
     - 84.4
     - 94.4
   * - constant-gm current (uA)
     - 19.0
     - 37.7
     - 34.5
     - 22.6
   * - pad voltage (mV)
     - 331
     - 510
     - 424
     - 457

The constant-gm current spans 19.0 to 37.7 uA over the crossings, against 25.7 to 29.1 uA over the
sign-off corners. The impedance still stays inside the sign-off corners' own span (89.9 to 107.7 ohm)
because the bias holds the transconductance rather than the current.

6. Slicer
=========

The slicer testbench runs the trim search at zero input and then bisects the offset at five trim
codes. The search resolves 0.29 mV, so 0.15 mV is the smallest offset that it prints. The figures are
given below.

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - offset before trim (mV)
     - 0.44
     - 0.15
     - 0.15
     - 0.15
   * - offset after trim (mV)
     - 0.44
     - 0.15
     - 0.15
     - 0.15
   * - trim code chosen
     - 16
     - 16
     - 16
     - 16
   * - trim step (mV)
     - 7.56
     - 6.16
     - 5.43
     - 7.33
   * - trim range below code 16 (mV)
     - 115.4
     - 97.6
     - 83.8
     - 115.1
   * - trim range above code 16 (mV)
     - 118.9
     - 93.5
     - 84.7
     - 112.2
   * - offset at code 16, signed (mV)
     - -0.44
     - -0.15
     - -0.15
     - -0.15

The trim step stays below 8 mV at every crossing, so a trimmed offset is held within 4 mV wherever
the untrimmed offset lies inside the trim range.

7. Wake
=======

The wake testbench runs the data path from the predrivers to the slicer inputs twice, one copy gated
for 500 ns and one held balanced, and compares the first symbol after idle with the same symbol in the
balanced copy. As the logic does it, the gated copy's driver is enabled and balanced at the wake's word
clock, and its first symbol is launched a word clock later as bal falls. The figures below come from
``signoff sim bench/crossed/crossed.toml wake`` on the sources of commit 08f9a25. The closest corner
is slow_cold, where the line's common mode is still recovering from idle when the first symbol
leaves.

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - first symbol against reference (%)
     - 92.9
     - 99.9
     - 101.7
     - 94.3
   * - level 3 first symbol, reference (mV)
     - 120.6, 129.4
     - 243.4, 243.6
     - 98.4, 96.7
     - 353.6, 375.1
   * - level 0 first symbol, reference (mV)
     - 116.5, 125.4
     - 245.7, 245.9
     - 97.6, 96.0
     - 354.4, 376.0
   * - settled level 3, level 0 (mV)
     - 309.2, 308.9
     - 361.0, 360.7
     - 274.0, 273.7
     - 495.1, 494.6
   * - path delay (ps)
     - 2780
     - 2693
     - 2717
     - 2714
   * - constant-gm current (uA)
     - 20.7
     - 41.2
     - 36.3
     - 25.7
   * - simulated time (ns)
     - 1384
     - 1384
     - 1384
     - 1384

8. Strobe delay line
====================

The delay testbench runs the strobe path (rx_s2c, rx_dly and rx_clkbuf with the slicer clock loads)
once for each coarse setting and steps the fine code every four strobe periods. Its figures are
listed below. At slow_cold the testbench reports errors and prints no row figures. It still prints
the delay of every code and the largest step of each coarse setting, which are used here and in
section 9.

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - largest fine step, coarse setting 0, 1, 2, 3 (ps)
     - 11.6, 10.6, edge lost, edge lost
     - 3.99, 4.11, 4.10, 4.06
     - 5.38, 5.41, 5.47, 5.33
     - 9.38, 8.97, 8.60, 24.95
   * - smallest fine step, any setting (ps)
     - none
     - 3.41
     - 4.47
     - -9.84
   * - range below and above code 32 (ps)
     - none
     - 117.1, 113.8
     - 156.3, 151.8
     - 270.0, 252.8
   * - coarse steps 1, 2, 3 (ps)
     - none
     - 110.4, 109.2, 107.7
     - 147.6, 144.0, 141.3
     - 246.0, 224.9, 203.0
   * - coarse steps 1, 2, 3 (fine codes)
     - none
     - 30.08, 30.10, 30.05
     - 30.19, 30.15, 30.09
     - 30.06, 30.04, 30.02
   * - contiguous span (UI)
     - none
     - 0.89
     - 1.17
     - 1.80
   * - path delay, coarse 0 and code 32 (ps)
     - none
     - 1749
     - 2540
     - 2224
   * - rx_s2c, rx_dly, rx_clkbuf delay (ps)
     - none
     - 170, 1347, 232
     - 280, 1904, 356
     - 147, 1887, 191
   * - cke and cko duty (%)
     - none
     - 52.6, 48.1
     - 52.7, 48.3
     - 51.6, 48.8
   * - cke to cko skew (ps)
     - none
     - -1.8
     - -1.6
     - -0.7
   * - rx_s2c, rx_dly, rx_clkbuf supply (mA)
     - none
     - 0.33, 2.91, 2.67
     - 0.26, 2.59, 2.43
     - 0.36, 2.21, 2.97

9. Delay line failure and fix
=============================

The fine step is the unit load's charge divided by the current of a starved stage, so the step and
the range both scale with C/I. The stages take their current from a constant-gm reference. Its
current falls as the mobility rises at low temperature and as the square of its rppd resistor. At the
sign-off corners these terms cancel, because the slow corner is hot with wcs resistors and the fast
corner is cold with bcs resistors. At the crossings they add.

The delay_hold testbench holds the strobe path at coarse setting 3 and fine code 63, the heaviest
load, and reads the stage current and the swing of every heavy node over the last two strobe periods.
Its figures are below. The sign-off corners were run with the same testbench by ``--corner slow_cold
--at temp=100`` (slow) and ``--corner fast_hot --at vdd=1.26 --at temp=0`` (fast).

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - stage current (uA)
     - 277
     - 291
     - 194
     - 387
     - 335
     - 224
   * - swing of the first heavy node (mV)
     - 1224
     - 1392
     - 1143
     - 1248
     - 1257
     - 1296
   * - swing of the last heavy node (mV)
     - 1253
     - 1400
     - 2
     - 1269
     - 1282
     - 8
   * - least heavy-node swing (mV)
     - 1224
     - 1380
     - 2
     - 1248
     - 1257
     - 8
   * - cke swing (mV)
     - 1201
     - 1319
     - 0
     - 1187
     - 1201
     - 0

At slow_cold the heavy nodes can no longer finish their ramps within half a strobe period. The swing
falls from 1146 mV at the first heavy node to under 3 mV at the last, the strobe edge dies inside the
line and cke stops toggling. In the delay testbench the delay stops rising near fine code 45 of coarse
setting 2 and near code 17 of coarse setting 3, and no cke edge is found from code 56 and code 25
onwards. Below that, the mean fine step at coarse setting 0 (code 63 less code 0, over 63) is 10.2 ps.
At ff_wcs the line passes every code, but the mean step is 8.3 ps, and at coarse setting 3 the steps
reach -9.8 and +24.9 ps where d5, d4 and d3 switch their loads (codes 32, 48 and 56). At fast_hot the
mean step is 3.7 ps, which gives ranges of 117 and 114 ps.

The limits allow a spread of the fine step of about 1.7 to 1, from 8 ps at the slowest corner down to
4.7 ps (150 ps over 32 codes) at the fastest. The measured mean step spans 3.7 to 10.2 ps over the
crossings, 2.8 to 1. The fix is a stage current that follows the unit load rather than the mobility.
A switched-capacitor reference built from the same MIM unit and clocked by the strobe sets
I = n C V f, so the step no longer depends on the cap corner, the mobility or the resistor. A bandgap
voltage over an rppd resistor is the simpler alternative, but the kit's resistor and MIM ranges with
the supply range still give about 1.6 to 1, which leaves almost no margin. The delay testbench also
needs a longer code slot for the slow crossings. At slow_cold the path delay reaches 3.9 ns, while
the next code arrives 3.45 ns after each measured edge, so from code 46 of coarse setting 1 the
testbench reports the edge still in the line and gives no figures.

10. Attempts at a tracking reference
====================================

The stage current that a 6 ps mean step needs, divided by the kit's MIM corner factor (1.1 at wcs, 0.9
at bcs), is 262 to 302 uA at all seven corners, so the step follows the unit MIM and nothing else. A
reference whose current goes as 1/R or as a MOS current cannot follow it, because the kit's wcs
raises resistors and MIMs together. Replacing part of the constant-gm reference's rppd with rsil to
cancel its temperature term was estimated from the same needed-current figures to narrow the spread
from 2.8 to 1 only to 2.3 to 1, so it was not built.

Two references clocked by the strobe were then tried, as attempts 2 and 3 at this miss (attempt 1 is
the line of section 8). Each charges 96 unit MIMs to vdd/4 through a common-gate device once a strobe
period, and the packets land on a PMOS diode that is mirrored into the stages' bias. In attempt 3 the
gate reference of the packet device takes its current from the reference itself rather than from the
constant-gm. Both were screened with a short testbench of the delay testbench's strobe, loads and codes
at coarse setting 0, with the codes held until the bias settled. That testbench reproduces the delay
testbench on the present line at tt within 0.3 ps (220.2 and 213.6 ps against 220.5 and 213.4). The
screened ranges are given below. They are predictions from held codes, not row figures, and the delay
testbench itself was not run on either attempt.

.. list-table::
   :header-rows: 1

   * - corner
     - attempt
     - stage current (uA)
     - early range (ps)
     - late range (ps)
   * - tt
     - 2
     - 324
     - 173.3
     - 172.1
   * - fast_hot
     - 2
     - 337
     - 132.7, missed
     - 126.2, missed
   * - slow_cold
     - 2
     - 261
     - about 264 (step about 8.2 ps, missed)
     - not read
   * - ff_wcs
     - 2
     - 374
     - 167.2
     - 156.5
   * - fast_hot
     - 3
     - 314
     - 133.9, missed
     - 130.7, missed
   * - slow_cold
     - 3
     - 320
     - about 228 (mean step 7.1 ps)
     - about 202

Both attempts still miss at fast_hot by about 12 %, where the reference current is about 15 % above
its value at the slow corner, so a temperature term remains in the packet's end voltage. The
reference also takes 40 to 60 ns to settle from the operating point, longer than the delay testbench
allows before code 0, and it loses its current while the strobe is stopped in idle, which the 20 ns
wake preamble would not restore. Neither attempt was taken into the product. The line of section 8
stays, with its misses at the crossings listed in section 3.
