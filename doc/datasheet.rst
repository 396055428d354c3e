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
with the data. At the DRAM, rx_gain raises the common-gate output to about +-0.44 V, and six StrongARM
slicers in two half-rate banks compare it with thresholds from a replica-current resistor ladder. The
strobe passes through its own front end, a CML to CMOS converter that compares its two inputs
directly, a delay line with four quarter-UI coarse settings ahead of a 6-bit fine line, and the clock
buffer that drives the slicer clock spine of all 16 lanes.

The logic trains the slice by itself from cold. It balances the drivers and trims every slicer's
offset, centres the strobe over a whole UI with the middle slicers, trains each lane's ladder tap and
outer trims and then its middle trims on data, centres the strobe on all three eyes of every lane, and
aligns bank and word before a lockstep check. Idle keeps every code, so a wake needs no retraining.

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
   * - c0, c1, d0 to d5, clken
     - DRAM
     - coarse setting (0 to 3), fine strobe code, slicer clock enable
   * - qe0 to qe2, qo0 to qo2
     - DRAM
     - SR-latch outputs of banks E and O (low, middle, high threshold)

4. Logic
========

The logic (bq_top) serves 16 DQ lanes and the strobe. It is built as one DQ slice, bq_lane, hardened
once and placed once per lane, under a small top that holds one sequencer for every lane, the register
block, the serialiser's slot counter with the shared PRBS7 generator, the shared lockstep reference and
the strobe lane's own module, bq_strobe. It runs on the word clock (100 MHz, or 50 MHz in half speed),
the 200 MHz serialiser clock, each lane's own strobe clock from its spine tap (lane_clk, 800 MHz, which
is the slicer clock itself and stops while the slicer clocks are gated), the strobe lane's clock (sclk)
and the divided strobe clocks (sclk/8 in bq_strobe and lane_clk/8 in each lane). Its ports towards the
controller and the analog slice are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - width
     - function
   * - tx_word, tx_valid, tx_ready
     - 512, 1, 1
     - 16 Gray symbols a lane a word, symbol 0 sent first, with a handshake
   * - train_req, idle_req, wake_req
     - 1 each
     - cold training (pulse), idle (level) and wake (pulse)
   * - reg_we, reg_addr, reg_wdata, reg_rdata
     - 1, 8, 16, 16
     - register port on the word clock
   * - tx_msb, tx_lsb
     - 128 each
     - binary driver planes, 8 symbols a 200 MHz cycle
   * - tx_en, tx_bal
     - 1 each
     - driver tails on, driver balanced
   * - rx_zero, rx_zcode, rx_tap, rx_trim
     - 1, 4, 48, 480
     - ladder references to mid, impedance code, tap and trims of every lane
   * - strobe_coarse, strobe_fine, clk_en
     - 2, 6, 1
     - strobe codes and slicer clock enable
   * - sclk, lane_clk
     - 1, 16
     - the strobe lane's clock and each DQ lane's bank clocks from its spine tap
   * - rx_q
     - 96
     - slicer latch outputs of every lane, captured on the lane's own clock
   * - rx_word, rx_valid
     - 512, 1
     - recovered words at the DRAM side
   * - mode_half, trained, busy, error_flag, error_lane, error_slicer, error_phase, cycles, phase
     - 1 to 16
     - mode in effect and training status

Training runs in six phases while the strobe runs. OFFSET balances the drivers, ties the ladder's
outer references to mid and searches every trim. STROBE coarse sweeps the middle slicers over the
joined scale of coarse setting times 30 plus fine code, each coarse setting over the fine codes that it
adds, and takes the centre of the widest window with both edges inside the sweep. THRESHOLD trains each
lane's tap and outer trims on PRBS7Q. It then finds the crossing of the alternating pattern of levels 1
and 2 from the line, by a bisection from the centre towards the end of the scale with more room, for the
first code at which most middle slicers of all lanes and both banks decide otherwise than at the centre,
and searches the middle trims there on two steady patterns one symbol apart. STROBE fine centres the
joint window of all three eyes of every lane over the coarse window and 12 codes on either side of it,
ALIGN sets the bank and word slips from a marker word, and CHECK runs PRBS7Q in lockstep. No register
has to be set for training, because the crossing and the windows are all found on the line and the fine
step is never assumed.

A coarse sweep that starts and ends inside one eye, with a single crossing between and no whole
window, joins its two end runs through the bank swap, one unit interval apart. The line then shows one
crossing only, so the unit interval cannot be measured. It is taken midway between the least value that
keeps the next crossings outside the sweep and the scale's span less four codes, and the fine sweep of
such a training wraps at the ends by the same value. No case of the model bench at slow, tt or fast
meets this, because the scale spans 1.63, 1.67 and 1.25 UI there. Every code is judged on at least
8 whole entries of its own decisions (128 symbols, the whole PRBS7Q period) after the gap that a code
change costs and the entry dropped behind it, so a strobe code dwells 12 word clocks and an outer trim
code 10. A trim that ends at code 0 or 31 without a crossing, a window with an edge outside its sweep
and a phase's time-out each raise the error flag, which names lane, slicer and phase. Idle stops
accepting words, lets every accepted word reach the DRAM side and then gates the driver tails and the
slicer clocks, keeping bias and codes. Wake enables the drivers balanced for one word clock, so that
their tails are restored before the planes' symbols go out, sends a 2-word strobe preamble and a marker word, releases
the strobe-domain dividers a fixed number of strobe edges later and checks 16 words in lockstep.

The sequencer steps every lane's training datapath at once. Each bq_lane keeps its own event counts,
trims, tap, trim-search and sweep records and error count, and returns its flags of the kind that the
phase asks for (a trim at a rail, an outer trim without a clean middle, a lockstep mismatch) and whether
it saw an error at the strobe code under test. The sequencer keeps what the lanes share: the state, the
dwell epochs and their measurement, the strobe window over all lanes and which lane has none. Register
reads reach one lane's fields through the address, and only that lane drives its read data.

Only the capture and the 1:8 stage run at the strobe rate, on the lane's own clock. Bank E's decisions
are captured on the rising edge and bank O's on the falling edge, each a whole bank period after its
own sample, so the slicer's clock-to-q has a strobe period. Each bank shifts 1:8 and loads a hold
register every eighth strobe period. Bank O counts on its own falling edge, half a period behind bank E,
so its load is a whole-period path. The divided clock falls at that load and rises four strobe periods
later, in the middle of the holds' stable window, and writes the lane's FIFO (4 entries of 16 symbols).
At full rate one entry is written every eighth strobe period. In half speed one entry is written every
sixteenth: in data it holds the later sample of each repeated pair, and while training it holds the
second 16 of the word's 32 distinct symbols, which the lockstep reference skips as well. The bank slip
starts an entry on bank O, the word slip moves it by strobe periods, and in half speed a fourth slip
bit moves it by one entry of the pair. Slips and strobe codes change only while the strobe stands: a
code change gates the slicer clocks for two word clocks, so the dividers stop and no clock pulse is cut
short, and ALIGN starts from a fresh release so that the slips alone say where an entry begins. The
mode changes only once the strobe side has stopped writing. The shifts, holds and FIFO memory carry no
reset.

bq_strobe holds the one synchroniser of the divider release and the training epoch for every lane. Its
synchronised release leaves a flip-flop on the strobe lane's clock and reaches every lane's divider
within a strobe period, so every lane and the strobe lane write each entry on the same strobe period.
bq_strobe keeps a divider equal to the lanes' and a FIFO of the entries' epoch tags, whose Gray write
pointer crosses into the word clock, and decides for every lane when an entry is read. The lanes keep
only their FIFO memory and pointers. In lockstep the reader starts with one entry seen, so an entry is
read at least a whole entry before the write that overwrites its slot: the capture bench measured 10.0
to 19.4 ns at every phase of the word clock in steps of half a strobe period (tests/logic/capture_test.sh,
RTL).

Each lane's transmit word crosses from the word clock into a clk200 register on the clk200 edge that
coincides with the next word clock edge, a declared two-cycle path, and turns on by the symbols of each
slot. PRBS7Q is generated on the clk200 side from one PRBS7 period shared by every lane (each lane's
seed is a phase of it), so only data words, markers and the alternating pattern cross, and half-speed
training needs no wider crossing for its 32 symbols a word. The lockstep reference reads the same shared
period on the word clock.

The logic goes through the kit's stock OpenROAD flow in two runs by one script (``make flow``,
flow/run.sh). The first hardens bq_lane once through the flow's BLOCKS (flow/bq_lane/config.mk, with
its abstract's typical view beside slow and fast), and the second places it 16 times under bq_top
(flow/config.mk), both timed at the slow and fast library corners (1.08 V and 125 C, 1.32 V and -40 C)
with a 5 % derate early and late and the stock repairs on. In the lane, rx_q's input delay is the
slicer's q against the lane's own clock: 0.90 ns latest (settled at 2 mV at slow) and 0.25 ns earliest
(fast), from the slicer timing bench of the clean-clone run of commit 5061a84, bank O from the falling
edge. Each bank is captured a whole bank period after its sample, and every crossing between the lane
clocks, sclk, the divided clocks and wclk is bounded by set_max_delay without clock latency, with its
hold check cut and its reason beside it in the constraints. The script stops both runs within its own
budget, so their CPU time is counted in the whole run. Global routing keeps most of Metal2 for pin
access, because the first detailed-routing pass's markers sat on cell pins where Metal2 had been
filled (Bunquat design failures, section 5).

The logic misses its flow rows. In a run outside sign-off on three threads (RTL of commit a945cf9) the
lane took 9.4 CPU minutes, routed to 0 markers after 4 iterations, and had -0.182 ns of setup at slow
and -0.059 ns of hold. The top, with the 16 transmit planes still flat in it (20,783 instances), took
56.1 CPU minutes, routed to 0 after 11 iterations in two calls, and had -2.230 ns of setup at slow,
+0.007 ns of hold and 7 electrical violations (3 capacitance, 4 fanout). The transmit planes are
already a module of their own (bq_tx_lane) for a third hardened slice. On one thread in the flow's
final configuration the lane took 7.9 CPU minutes, with -0.195 ns of setup on the half-period path into
bank O's own count and -0.248 ns of hold on rx_q into bank O, and the top 50.9, with -1.04 ns of setup on
the lanes' flags into the sequencer. The top's -2.2 ns came from its constraints, which matched the
lanes' pins by their short names and so timed the held settings at a strobe period. Under sign-off in
the clean-clone run of commit df63192 the script stopped both runs at its 40-minute budget. The
attempts stand in ``signoff/pending``.

5. Registers
============

The register port runs on the word clock with an 8-bit address and 16-bit data, reads are combinational, and every address not listed reads as zero.

.. list-table::
   :header-rows: 1
   :widths: 10 14 8 10 10 48

   * - address
     - name
     - bits
     - access
     - reset
     - meaning
   * - 0x00
     - STATUS
     - 11:0
     - R
     - 0x00e0
     - bit 0 trained, bit 1 busy, bit 2 error flag, bit 3 half speed in effect, bit 4 tx_ready,
       bits 7:5 phase (7 when idle or done), bits 10:8 FIFO occupancy as the word clock sees it,
       bit 11 FIFO underflow (held until reset)
   * - 0x01
     - ERROR
     - 9:0
     - R
     - 0x0000
     - bits 3:0 lane, bits 6:4 slicer (0 to 5 in rx_trim order, 7 for the strobe or a time-out),
       bits 9:7 phase (0 OFFSET, 1 STROBE coarse, 2 THRESHOLD, 3 STROBE fine, 4 ALIGN, 5 CHECK,
       6 wake)
   * - 0x02
     - MODE
     - 0
     - RW
     - 0x0000
     - half speed when set, taken at the next wake or training request
   * - 0x03
     - COARSE_STEP
     - 5:0
     - RW
     - 0x001e
     - coarse step K of rx_dly in fine codes, used by the next training
   * - 0x04
     - STROBE
     - 7:0
     - RW, not while busy, written only while the slicer clocks are gated
     - 0x0020
     - bits 5:0 fine code, bits 7:6 coarse setting
   * - 0x05
     - IMPEDANCE
     - 3:0
     - RW, not while busy
     - 0x0008
     - impedance code of rx_cgfe
   * - 0x06
     - SLIP
     - 9:0
     - RW, not while busy, written only while the slicer clocks are gated
     - 0x0000
     - bit 0 bank slip (word starts on bank O), bits 3:1 word slip in strobe periods, bit 4 the
       entry of a half-speed pair, bits 9:5 latency in word clocks from the transmit word to the
       registered marker (read only)
   * - 0x07
     - TRAIN_TIME
     - 15:0
     - R
     - 0x0000
     - word clocks of the last training that finished without error
   * - 0x08
     - WAKE_TIME
     - 15:0
     - R
     - 0x0000
     - word clocks of the last wake that finished without error
   * - 0x09
     - ACCEPTED
     - 15:0
     - R
     - 0x0000
     - words accepted at tx_word, modulo 65536
   * - 0x0a
     - DELIVERED
     - 15:0
     - R
     - 0x0000
     - words delivered at rx_word with rx_valid, modulo 65536
   * - 0x0b
     - UNIT_INTERVAL
     - 7:0
     - R
     - 0x0000
     - twice the distance in fine codes from the coarse centre to the crossing that the last training
       found, about one unit interval (0 until a training has found it)
   * - 0x0c
     - COUNTED
     - 4:0
     - R
     - 0x001f
     - fewest entries of 16 symbols that any code of the last training counted
   * - 0x0d
     - CROSSING
     - 7:0
     - R
     - 0x0000
     - strobe code at which the last training searched the middle trims (bits 5:0 fine code, bits 7:6
       coarse setting)
   * - 0x10 + L
     - TAP
     - 2:0
     - RW, not while busy
     - 0x0004
     - ladder tap code of lane L (0 to 15)
   * - 0x20 + 2L
     - TRIM_E
     - 14:0
     - RW, not while busy
     - 0x4210
     - trims of lane L, bank E: bits 4:0 qe0, bits 9:5 qe1, bits 14:10 qe2
   * - 0x21 + 2L
     - TRIM_O
     - 14:0
     - RW, not while busy
     - 0x4210
     - trims of lane L, bank O: bits 4:0 qo0, bits 9:5 qo1, bits 14:10 qo2
   * - 0x40 + L
     - LANE_ERRORS
     - 7:0
     - R, a write clears
     - 0x0000
     - words of lane L with a slicer mismatch in the lockstep checks of CHECK and wake,
       held at 0xff

6. Training and wake
====================

Training and wake times come from the link model at each corner (model bench, in the clean-clone
sign-off run of commit df63192, where the bench at fast passed its time limit and printed no figure;
the fast column comes from a signoff sim of the model bench at fast on the sources of commit b34a06b,
with 0 listed misses and 897 CPU seconds). The model takes its parameters from block runs at
the same corner, on the extracted rx_cgfe and the schematics of the other blocks, and states its noise
and jitter (1 mV rms at the slicer input, 2 ps rms of clock jitter, +-20 ps of lane skew and 20 mV rms
of untrimmed slicer offset on lanes 1 to 15). Each training and wake figure is that of its mode's
nominal case (no strobe shift, the model's own rx_s2c sign). The other eleven cases (the strobe at both
ends of its spread, mode switches after odd and even word counts, wake with either sign of rx_s2c
offset) are printed with their own figures. At tt the two cases with the strobe 65 ps early flag lane
12's qo1 in THRESHOLD and are listed misses. Every strobe code change gates the slicer clocks for two
word clocks, and every code counts 8 whole entries after the gap and the dropped entry, so the strobe
phases take about 3,170 word clocks. A wake into half speed whose marker shows the pair one entry off
takes one more release of the divider, 47 word clocks in the model's mode-switch cases. The word clocks
of the nominal cold training are given below.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
   * - cold training, full rate (limit 8192)
     - 4143
     - 4165
     - 4143
   * - cold training, half speed (limit 8192)
     - 4154
     - 4158
     - 4154
   * - wake, full rate (limit 64)
     - 29
     - 30
     - 29
   * - wake, half speed (limit 64)
     - 28
     - 29
     - 28
   * - fewest symbols counted at one code
     - 128
     - 128
     - 128
   * - error-rate estimate, log10
     - -24.3
     - -307.5
     - -413.0

A training trace of lane 0 at tt (codes against word clocks) is plotted below. It was drawn from the
model bench of the run of commit 9a1ec51, before the re-cut, and has not been redrawn.

.. image:: training_tt.png

7. Code ranges
==============

The codes that the logic trained for lane 0 at each corner, and the range of each code from the block
runs, are given in the following table (the same run, rx_cgfe extracted).

.. list-table::
   :header-rows: 1

   * - code or figure
     - slow
     - tt
     - fast
   * - coarse setting
     - 2
     - 1
     - 1
   * - fine code
     - 42
     - 61
     - 62
   * - ladder tap
     - 2
     - 5
     - 5
   * - trims qe0 qe1 qe2
     - 16 17 20
     - 16 17 17
     - 17 16 16
   * - trims qo0 qo1 qo2
     - 15 17 19
     - 17 17 18
     - 16 16 17
   * - impedance code
     - 8
     - 8
     - 8
   * - fine step, mean (ps)
     - 6.97
     - 6.81
     - 5.11
   * - trim step, middle slicer, mean of 30 samples (mV)
     - 5.51
     - 7.09
     - 7.42
   * - high threshold at tap 0 and 7 (mV)
     - 137 to 244
     - 120 to 209
     - 130 to 234
   * - aperture after cke and cko (ps)
     - 100.5, 101.8
     - 74.6, 74.7
     - 57.1, 56.8

The trim step row is the exception to the table's run: it is the mean over 30 mismatch samples of
the middle slicer's step, (threshold at code 31 less threshold at code 0) / 31, from the slicer bench
(schematic, signoff sim of commit 4d34240, one corner a run). The same run gives the residual offset
at the code the logic's trim search reaches as 5.13, 6.59 and 7.18 mV worst at slow, tt and fast, and
the untrimmed offset as up to 49.4, 52.6 and 54.9 mV.

8. Results
==========

The lane bench runs the transistor lane with lane 0's trained codes through pads and channel over 152
PRBS7Q symbols (8 ahead, 127 checked, 17 behind). rx_cgfe is its extracted layout (capacitance only,
parallel fingers merged) behind the wire resistances of section 10, and the other blocks are
schematics with estimated wire loads. The eye height is the lowest level above a threshold less the
highest below it at the trained sampling instant, over the 127 checked symbols. The eye width is the
span of sampling instants over which the smallest eye stays open at some threshold, the threshold
free to move with the instant, so the opening at one fixed level (the eye's centre or the slicer's
trained threshold) is narrower. Its figures at each corner, from the clean-clone sign-off run of
commit 0b27d82, are given below.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
   * - error-free symbols of 127
     - 127
     - 127
     - 127
   * - bits simulated
     - 304
     - 304
     - 304
   * - latency (symbols)
     - 9
     - 9
     - 9
   * - smallest eye height (mV)
     - 61.9
     - 73.7
     - 84.8
   * - smallest eye width (UI)
     - 0.442
     - 0.472
     - 0.487
   * - bank E eye (mV, UI)
     - 61.9, 0.447
     - 94.6, 0.520
     - 84.8, 0.487
   * - bank O eye (mV, UI)
     - 83.2, 0.495
     - 73.7, 0.472
     - 108.6, 0.535
   * - bank spacing (ps)
     - 632.3
     - 623.7
     - 628.6
   * - model's eye height (mV)
     - 68.3
     - 82.5
     - 100.1
   * - model agreement (%)
     - 10.2
     - 12.0
     - 18.0
   * - instant distance (ps, over model width)
     - 8.5, 0.030
     - 18.0, 0.060
     - 22.0, 0.070
   * - threshold distance (mV, over model height)
     - 10.5, 0.154
     - 9.4, 0.113
     - 11.3, 0.112
   * - energy (pJ/bit)
     - 12.43
     - 14.29
     - 17.34
   * - constant-gm current (uA)
     - 28.5
     - 27.9
     - 32.0
   * - CPU seconds a bit, whole bench
     - 3.55
     - 3.78
     - 4.33

At slow the lane carried all 127 symbols on the codes that the re-cut logic trained (strobe coarse 2,
fine 42, tap 2, trims 16 16 16 15 17 17). In the run of commit 9a1ec51 it erred after 122, at bank E's
high slicer, whose latch is too slow at slow for a level 3 that follows three level 0 symbols. That
slicer is not yet rebuilt, so the margin of that decision is not known. The same lane on the schematic
input stage carried 127 symbols at every corner, with eyes of 69.3 mV at slow, 79.3 mV at tt and
88.5 mV at fast (sign-off run of commit 86fa864).

The slicer's timing comes from the slicer timing bench: one slicer of each position on rx_ladder at
tap 4 and trim 16, clocked by rx_clkbuf through the clock spine at its far end, each input from 440
ohm and 30 fF, each q into its capture flop's D through 200 um of wire. Figures are the worst of the
three positions (schematic, clean-clone sign-off run of commit 5061a84, which gave the same figures
as signoff sim of the bench at each corner). q settles at 90 % of a rise or 10 % of a fall.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
   * - slicer clock edge, 20 to 80 %
     - 95 ps
     - 73 ps
     - 58 ps
   * - q at 50 %, 2 / 5 / 20 mV of overdrive
     - 776 / 727 / 650 ps
     - 546 / 511 / 460 ps
     - 390 / 368 / 336 ps
   * - q settled, 2 / 5 / 20 mV
     - 897 / 848 / 771 ps
     - 634 / 600 / 548 ps
     - 454 / 433 / 401 ps
   * - sampling function, peak to 10 % after it / before it
     - 88.5 / 84.1 ps
     - 69.8 / 64.7 ps
     - 48.0 / 65.6 ps
   * - threshold's change with the last decision
     - 2.6 mV
     - 0.55 mV
     - 0.23 mV
   * - replayed 0 0 0 3 0, '3' decided high with its input falling 125 ps after the peak
     - yes
     - yes
     - yes

The budgets at slow are 400 ps for q settled and 60 ps after the peak; both are missed (section 11).

The eye at the slicer input at tt and at slow, and the eye height against the sampling offset at tt,
are plotted below (rx_cgfe extracted, drawn by the plots target of the Makefile from the lane runs of
the sign-off run of commit 9a1ec51, not redrawn from the run above).

.. image:: eye_tt.png

.. image:: eye_slow.png

.. image:: eye_scan_tt.png

The link model's error-rate estimate at tt against a shift of every trained strobe, with the noise,
jitter, skew and offset of section 6, is plotted below (worst lane, model bench of the run of commit
9a1ec51, not redrawn). The
estimate stays below 1e-12 from -55 to +70 ps of shift, in steps of 5 ps.

.. image:: bathtub_tt.png

The channel's loss, from the channel bench at tt, is plotted below.

.. image:: channel_loss.png

9. Power
========

Supply power of one DQ lane with the whole strobe path at tt and full rate is given below, from the
lane bench's supply currents over the 127 checked symbols (sign-off run of commit 9a1ec51, rx_cgfe
extracted). The driver tails of data and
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
     - 20.2
   * - total
     - 14.28 pJ/bit at 3.2 Gb/s
     - 45.7

Supply power in each mode was simulated at tt on the whole transistor lane with ``make power-modes``
(bench/power/power.toml, outside CI, run on the sources of commit 419370a), with the schematic blocks and
the extracted rx_cgfe, on lane 0's codes trained at tt (coarse 1, fine 61, tap 5, impedance 8, trims 16
17 17 and 17 17 18). Each mode is one run of 141 ns from the operating point, and each supply's power
is its mean over the 100 ns from 40 to 140 ns. Idle is entered at 20 ns as the logic enters it, with
en and clken falling on one word clock edge while ck400, ck200 and the PRBS7Q planes keep running. The
power of each mode is given below.

.. list-table::
   :header-rows: 1

   * - supply
     - full rate (mW)
     - half speed (mW)
     - idle (mW)
   * - vddclk
     - 1.66
     - 1.66
     - 1.66
   * - vddtx
     - 5.06
     - 4.87
     - 1.70
   * - vddtxs
     - 4.07
     - 4.07
     - 0.71
   * - vddrx
     - 14.69
     - 14.71
     - 6.36
   * - vddrxs
     - 20.21
     - 20.21
     - 7.30
   * - total
     - 45.69
     - 45.52
     - 17.73
   * - energy a bit
     - 14.28 pJ at 3.2 Gb/s
     - 28.45 pJ at 1.6 Gb/s
     - none

Full rate and half speed each carried 127 UIs without a symbol error in these runs, and in idle the
strobe and both slicer clocks stopped. In idle vddrx and vddrxs were still falling slowly (6.43 to 6.31
mW over the window), so the idle total is about 0.1 mW above its settled value. The bias, the
constant-gm references and the transmit clock buffers stay on in idle (section 4). At a wake the
drivers are enabled balanced for one word clock, in which the tail gates, pulled to ground in idle,
return to 90 % within 0.64 to 1.03 ns at fast, tt and slow (wake bench waveforms, schematic, sources
of commit 08f9a25), so the first symbol leaves with its tails restored. The
logic's power was not estimated: the flow's report has no switching activity of the design.

10. Area
========

rx_cgfe is drawn (layout/rx_cgfe.py, built by ``make layout``). It occupies 476.3 x 138.7 um (66,043
um2, rx_cgfe.area_um2 of the sign-off run of the drawn block in the clean-clone run of commit 9a1ec51),
of which the bias sits above the middle of the row. In that run the block had no DRC violation, LVS
matched 65 devices and 11 ports, and the extracted block's input impedance at the default code was 106.8
ohm at slow, 97.8 at tt and 89.8 at fast (85 to 115 ohm). The other analog blocks are not drawn yet.
The re-cut logic holds 10,929 flip-flops and about 58,000 standard cells after synthesis (126,947 with
the buffers that ABC places and the floorplan removes), and about 80,000 placed instances after the
repairs and the clock tree (flow run outside sign-off on one thread, RTL of commit 0b27d82; the flow has
not finished, so no routed area is given). The sequencer is its largest part, about 37 % of the generic cells,
ahead of the 16 lanes' statistics and the FIFO (4 entries of 770 bits). Before the re-cut the logic held
110,842 cells after the clock tree in 1.80 mm2 (clean-clone run of commit 9a1ec51).

The input stage is one row of slices about its axis. Each common-gate unit of 64 fingers has its own
series resistor (rppd, 5 um wide) below and load (5 um wide) above, so the line current passes one via
level between a resistor and the fingers. The four units of each side alternate with those of the other
side (P N N P about the axis, both halves alike), and the halves of impedance legs 1 to 3 and the sinks
follow the same order outwards. Drain and source stubs take opposite halves of each finger, and the
bands between the fingers and the resistors are crossed by a few 1 um risers rather than plates, which
keeps each common-gate output near 380 fF and each source near 305 fF of extracted capacitance. Leg 0 is
one unit a side, on either side of the axis. The plot below shows the layout (``make layout-plot``, from
the GDS of the same commit).

.. image:: layout_rx_cgfe.png

The extraction carries capacitance only, so the layout script prints the resistance of the wires that
carry the line current, and every deck that instantiates rx_cgfe carries them as series elements
(rwire_inp, rwire_inn and rwire_vdd). The resistances use the kit's worst sheet and via values and are
listed below.

.. list-table::
   :header-rows: 1

   * - wire
     - narrowest part
     - resistance (ohm)
     - worst current (mA)
   * - pin inp to common-gate source
     - 4 um lane, unit-wide sheets
     - 0.307
     - 5.1
   * - pin inn to common-gate source
     - 4 um lane, unit-wide sheets
     - 0.377
     - 5.1
   * - common-gate drain to load, each side
     - 1 um risers, unit-wide sheets
     - 0.133
     - 6.3
   * - loads to pin vdd, both sides
     - 6 um lane
     - 0.225
     - 12.6

The drain wires are not carried by the decks, because the drain and load share one net at the cell's
port. At 0.133 ohm they add 0.3 % to the 45 ohm load.

11. Known limitations
=====================

The following items are below their budgets in the architecture, though no row of the specification
reads them directly.

- rx_gain has a gain of about 3.0, so the outer levels at the slicers are about +-0.44 V rather than
  +-0.5 V (gain bench at three corners, schematic). Its noise at the slicer input is 1.06 mV rms at
  slow against the 1 mV budget.
- The slicers resolve small inputs slowly at slow (a metastable window of about 4 mV within half a
  strobe period, characterisation at slow). The model counts inputs inside it as errors.
- 1/gm of the common-gate stage is about 31 % of the input impedance instead of under 20 %. The
  impedance still meets 100 ohm +-15 % at every corner, at the reset code.
- The strobe path from rx_s2c to the slicer clocks is about 2.1 to 2.9 ns long. The coarse settings,
  the fine range and the bank swap still cover a whole UI at every corner.
- The strobe delay line misses its step and range at some crossed corners (Bunquat crossed corners, section 3).
- The lane costs about 3.6 to 4.3 CPU seconds a bit of its measured run, counting its block runs,
  against a budget of 2 (clean-clone run of commit 0b27d82).
- The drawn input stage is one row 476 um long, so its input and output lanes carry about 250 and
  380 fF. Leg 0 is a single unit a side and sits on either side of the axis rather than about it.
- The slicer resolves too slowly at slow: q settles 848 ps after its clock edge at 5 mV against a
  budget of 400 ps, and its sampling function falls to 10 % 88.5 ps after its peak against 60 ps
  (section 8). It turned one decision in the run of commit 9a1ec51; the same kind of segment,
  replayed with its input falling 125 ps after the sampling peak, is decided right at every corner.
- The logic does not yet close the OpenROAD flow. On one thread the hardened lane takes 7.9 CPU
  minutes and the top 50.9, against 40 for both, with -0.195 ns of setup and -0.248 ns of hold in the
  lane and -1.04 ns of setup in the top at slow (run outside sign-off, section 4).
- In half-speed training a code's 128 counted symbols cover 68 of the 127 PRBS7Q positions.
