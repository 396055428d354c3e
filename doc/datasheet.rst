=====================
Bunquat datasheet
=====================

1. Description
==============

Bunquat is the write-data slice of a DRAM interface on IHP SG13G2 1.2 V CMOS. Each of its 16 DQ lanes
carries PAM4 at 1.6 GBd (3.2 Gb/s), and one strobe at 800 MHz clocks the receivers of all lanes. The
signalling is differential and current-mode, with a cascode split across the channel in the manner of
Esper-Chain, Tobajas and Sarmiento ("Differential current mode serial link for 2 Gb/s in GaAs
technology", Microelectronics Journal 33, 2002, section 2). The controller's driver is a pair of
current switches, weighted 2:1, that pull current out of the pads. The DRAM's receiver is a
common-gate stage that supplies this current through the line and turns it into voltage across its
loads. The line therefore swings only about +-75 mV a side, and both ends are matched to 100 ohm.

The transmitter serialises two binary planes (MSB and LSB) from 200 MHz to 1.6 Gb/s in a retimed 2:1
stage and a quarter-rate 4:1 multiplexer clocked by eight 400 MHz phases. The strobe is a replica of
the data path on the odd phases with a fixed 1010 pattern, so it leaves the controller in quadrature
with the data. At the DRAM, rx_gain raises the common-gate output to about +-0.38 V, and six StrongARM
slicers in two half-rate banks compare it with thresholds from a replica-current resistor ladder. The
strobe passes through its own front end, a CML to CMOS converter, a delay line with a 0.5 UI coarse
step and a 6-bit fine line, and the clock buffer that drives the slicer clock spine of all 16 lanes.

2. Modes and clocks
===================

The clock plan is the same in both modes, as the table shows.

.. list-table::
   :header-rows: 1

   * - item
     - full rate
     - half speed
   * - symbol rate, UI
     - 1.6 GBd, 625 ps
     - 0.8 GBd, 1250 ps
   * - word clock
     - 100 MHz, 16 symbols a word
     - 50 MHz, each symbol sent twice
   * - ck400 (8 phases, 45 degrees apart) and ck200
     - 400 and 200 MHz
     - unchanged
   * - strobe
     - 800 MHz, 0.5 UI after the data
     - unchanged

Symbols are Gray-coded (00, 01, 11, 10 from the lowest level up). The driver planes carry the binary
bits b1 = g1 and b0 = g1 xor g0, so the differential pad current is -6, -2, +2 and +6 mA for levels
0 to 3.

3. Lane ports
=============

The analog ports of one lane and its strobe are listed below. Codes and enables are CMOS levels.

.. list-table::
   :header-rows: 1

   * - port
     - side
     - function
   * - ck400_0 to ck400_7, ck200_0, ck200_180
     - controller
     - clock phases from 50 ohm sources
   * - m0 to m7, l0 to l7
     - controller
     - MSB and LSB planes at 200 MHz, launched on c200
   * - iref_tx, iref_rx
     - both
     - 50 uA bias references
   * - bal, en
     - controller
     - driver balance for offset training, driver enable (idle)
   * - dqp, dqn, dqsp, dqsn
     - both
     - data and strobe pads
   * - z0 to z3
     - DRAM
     - receiver impedance code, reset value 1000
   * - zero, k0 to k2
     - DRAM
     - ladder references to mid, threshold tap code
   * - te0_0 to to2_4
     - DRAM
     - 5-bit trims of the six slicers
   * - c, d0 to d5, clken
     - DRAM
     - coarse step, fine strobe code, slicer clock enable
   * - qe0 to qe2, qo0 to qo2
     - DRAM
     - SR-latch outputs of banks E and O (low, middle, high threshold)

4. Code ranges
==============

The trained codes and their ranges are given in the following table. Figures are schematic results of
the block benches at tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - code
     - bits
     - range
     - step
   * - impedance z3..z0
     - 4
     - 112 to 89 ohm at tt (code 0 to 15), reset 1000 gives 98.2 ohm
     - about 1.5 ohm
   * - ladder tap k2..k0
     - 3
     - 148 to 254 mV of outer threshold at tt, 208 mV at code 4
     - 15 mV
   * - slicer trim t4..t0
     - 5
     - +-84 mV (slow) to +-114 mV (fast), code 16 nominal zero
     - 5.4 mV (slow) to 7.3 mV (fast)
   * - strobe fine d5..d0
     - 6
     - +-161 ps (fast) to +-223 ps (slow) about code 32
     - 4.7 to 7.4 ps
   * - strobe coarse c
     - 1
     - 289 ps (fast) to 347 ps (slow)
     - one step

5. Results
==========

The rows of the specification and their status are tabled in the README. The lane bench also prints
the figures below, from the same sign-off run on the schematic, over the 127 checked symbols. At fast
a later whole run gave 127 error-free symbols, an eye of 97.2 mV and 0.45 UI, 16.8 pJ/bit, a latency of
9 symbols (5.86 ns), codes 0, 32 and tap 3, and a heavy-side receiver pad of 0.407 V.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
   * - latency, launch to decision
     - 9 symbols, 6.01 ns
     - 9 symbols, 6.12 ns
   * - strobe codes chosen (coarse, fine), ladder tap
     - 0, 60, 1
     - 1, 34, 0
   * - fine step and coarse step of the strobe path
     - 6.58 ps, 372.8 ps
     - 6.76 ps, 384.9 ps
   * - best eye of the probe run (48 symbols)
     - 93.7 mV
     - 75.5 mV
   * - smallest eye at the chosen instant, width
     - 80.1 mV, 0.40 UI
     - -19.3 mV, 0 UI
   * - load drop of the common-gate stage, heavy side
     - 0.241 V
     - 0.231 V
   * - common-gate drain to source
     - 0.427 V
     - 0.403 V
   * - heavy-side pad at the receiver
     - 0.380 V
     - 0.337 V
   * - heavy-side pad at the driver
     - 0.349 V
     - 0.314 V
   * - constant-gm current a unit
     - 27.9 uA
     - 25.7 uA

The eye at the slicer input at tt and its height against the sampling offset are plotted below, from
the same run (schematic, 127 symbols, drawn by the plots target of the Makefile).

.. image:: eye_tt.png

.. image:: eye_scan_tt.png

The channel's loss against frequency comes from the channel bench at tt.

.. image:: channel_loss.png

At slow the probe run found a 75 mV eye, but the strobe codes that reach it wrap by a whole UI and add
the coarse step, and the lane's eye at the resulting instant is closed. The R_z drop printed by that run
had its sign reversed, and is left out here.

6. Power
========

Supply power of one DQ lane with the whole strobe path at tt and full rate is given below, from the
lane bench's supply currents over the 127 checked symbols (schematic). The driver tails of data and
strobe (about 6 mA each) are drawn through the receivers, so they appear in the receiver supplies.

.. list-table::
   :header-rows: 1

   * - supply
     - contents
     - mW
   * - vddclk
     - tx_clkbuf
     - 1.7
   * - vddtx
     - data serialisers, muxes, predrivers, driver bias
     - 5.1
   * - vddtxs
     - strobe mux, predrivers and driver bias
     - 4.1
   * - vddrx
     - data front end, gain, ladder, slicers, data driver tails
     - 14.7
   * - vddrxs
     - strobe front end, gain, rx_s2c, rx_dly, rx_clkbuf and spine, strobe driver tails
     - 18.7
   * - total
     - 13.8 pJ/bit at 3.2 Gb/s
     - 44.1

Half speed and idle were not simulated, so no power is given for them.

7. Training, wake and area
==========================

Training and wake are carried out by the logic on the word clock, and their times come from the link
model. Neither the logic nor the model exists yet, so no training or wake time is given here. No block
is drawn yet, so no area is given either. Both stand open in the project's pending list.

8. Known limitations
====================

The following items are below their budgets in the architecture, though no row of the specification
reads them directly.

- rx_gain has a gain of about 2.8, so the outer levels at the slicers are about +-0.38 V rather than
  +-0.5 V. The ladder's thresholds are scaled to match.
- The slicers resolve a 10 mV input in 466 to 576 ps at slow, against a 300 ps budget. The SR latches
  are read half a strobe period after the decision.
- 1/gm of the common-gate stage is about 31 % of the input impedance instead of under 20 %. The
  impedance still meets 100 ohm +-15 % at every corner, at the reset code.
- The strobe path from rx_s2c to the slicer clocks is 1.25 to 1.91 ns long (2 to 3 UI) instead of
  1 UI. The coarse step, the fine range and the bank swap still cover a whole UI at every corner.
- The heavy-side driver pad sits at 0.23 V at slow, below the 0.30 V of the first budget, which lowers
  the driver current to 4.7 mA. The level ratio stays at 0.98.
