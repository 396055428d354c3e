=========================
Bunquat design failures
=========================

1. Transmitter
==============

Each failure met while the transmitter was designed is listed with its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - block
     - failure and cause
     - fix
   * - tx_mux4
     - A three-transistor clocked stack per branch switched its shared node in 150 to 200 ps, and its
       floating stack nodes shared charge, giving about 40 ps of pattern-dependent jitter.
     - Each branch is a driver plus two transmission gates, with the stop gate on the driver side so the
       middle node is refreshed before the start gate opens.
   * - tx_mux4
     - Pre-gating the start edge with NOR and NAND gates cost about 150 ps at slow with 5 fF of wire on
       each gate net.
     - Dropped.
   * - tx_mux4
     - y and yb were skewed by 40 to 76 ps because the shared node rose slowly through the weak pmos
       path.
     - Stronger drivers, wider pmos gates and a cross-coupled pair ahead of the outputs (skew now
       6.6 ps at most).
   * - tx_clkbuf
     - Odd phases arrived 13 ps early because they drive one mux and even phases drive two.
     - A dummy gate load of one mux on c1, c3, c5 and c7 (phase spread now 3.8 ps).
   * - tx_drv
     - Tail restore after en rose took over 7 ns with a 400 uA replica fed from a weak pmos reference.
     - Reference raised to 200 uA and replica to 800 uA (restore 1.0 to 1.5 ns).
   * - tx_predrv
     - Enabling the predriver tails kicked nb by 9 mV and moved the driver current by about 15 % for
       several ns.
     - The predriver tails sit behind an RC from nb.
   * - tx_bias
     - nb from the bare 50 uA diode was too soft, and restore stretched to 6 ns.
     - nb comes from a 400 uA diode through a 1:8 pmos mirror, decoupled by 3.9 pF.
   * - tx_bias
     - The mirror chain ran 28 % high at fast through channel-length modulation.
     - Longer pmos (1 um) and a 0.12 V drop that brings the reference drain near nb (+13 % left).
   * - tx_drv
     - Equal MSB and LSB switch widths cut the level ratio to 0.91 at slow.
     - Switches scaled 2:1, with dummy gates to keep the predriver loads equal.
   * - tx_predrv
     - The first bal legs set a mid level so low that the driver's common-mode current fell to 3.2 mA
       at slow.
     - Smaller bal legs (0.25 mA a side) give 4.7 mA, as in data mode.

2. Channel
==========

The channel's failures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - block
     - failure and cause
     - fix
   * - ch_rlgc
     - The first section modelled skin loss with R-L pairs whose corners reached 2 MHz, so a section's
       inductance at low frequency was 7.6 nH against 0.4 nH at 800 MHz. In the lane the pads crept for
       nanoseconds after every transition and the PAM4 eye closed at the receiver. The cause was 4 dB of
       loss at 800 MHz over a 360 ps line with only 4 ohm of DC resistance, which is not a physical
       trace.
     - The channel is now a 120 ps package and a 2.24 ns FR4 stripline board trace of 16 ps sections,
       with a skin corner at 40 MHz and a roughness factor for the rest of the loss. The DC resistance
       is 4.5 ohm a line, a section's inductance at 1 MHz is within 11 % of its value at 800 MHz, and
       the receiver's step reaches 95 % within 1.1 ns of its 50 % point.
   * - ch_rlgc
     - Dielectric branches roughly halved the channel's simulation speed.
     - Two dielectric branches, accepting a 7 % ripple of the loss tangent from 200 MHz to 5 GHz.
   * - bench
     - The first reflection figure (13.5 %) mixed the lossy line's rising input impedance with the echo
       of the step.
     - A reference line without the step, and the difference of the two transmitter pads.
   * - channel_check
     - The first comparison showed 0.7 % of peak difference from ringing at the cut end of the
       transient record.
     - The record is continued smoothly to zero in the padding (0.04 % now).

3. Receiver
===========

The receiver's failures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - block
     - failure and cause
     - fix
   * - rx_cgfe
     - The first reference resistor gave 50 uA a unit instead of 25 uA, because the unit runs in
       moderate inversion rather than square law.
     - Longer reference resistor (about 3.7 kohm).
   * - rx_cgfe
     - The heavy-side pad at slow was 0.279 V because the CG source sat too low.
     - Larger replica resistor and wider pmos mirror, keeping the replica pmos saturated.
   * - rx_cgfe layout
     - The first drawn version had 0.77 ohm from pin to CG source a side against the 0.5 ohm budget.
       Each 5 um resistor head reached its plate through 30 vias, at 20 ohm each in the worst case.
     - Every resistor head of a common-gate unit is widened into a Metal1 and Metal2 sheet as wide as
       the unit, full of vias. The layout script then gave 0.14 to 0.15 ohm.
   * - rx_cgfe layout
     - Its extraction gave 78.7 ohm at fast (84.4 ohm at code 0, against 103 on the schematic). The
       source lanes that joined the two halves of each leg were 476 um long, and each put 70 to 100 fF
       behind its leg resistor. The 8 um input lanes added 230 to 280 fF. Removing the extracted
       capacitors of one group of nets at a time gave +9.4 ohm for the leg lanes and +2.5 ohm for the
       input lanes.
     - Legs 1 to 3 are two halves, each with its own source node under its unit, so no lane joins them.
       The input lanes are 4 um wide, 2 um apart and without TopMetal1, at 0.29 and 0.36 ohm from pin to
       CG source. The drawn block then gave 89.4 ohm at fast, 97.4 at tt and 106.4 at slow.
   * - rx_cgfe layout
     - With that layout in the lane, the whole sign-off run of commit 1aca041 missed at slow: 90
       error-free symbols of 127, eye 56.6 mV and 0.418 UI (69.3 mV and 0.475 UI on the schematic),
       word errors after training in six model cases, threshold distance 0.383. The extraction put 720
       to 780 fF on each common-gate output and 500 fF on each source. Drain and source stubs ran side
       by side over the whole finger (290 fF from drain to source), and the plates under the lanes
       coupled each output to its neighbours. An ac run at slow gave 232 ohm of transimpedance to the
       slicer input at 800 MHz against 251 ohm on the schematic.
     - Drain and source stubs take opposite halves of each finger, a few 1 um risers cross the bands
       instead of plates, the output lanes are 1 um from their neighbours and end at the outermost leg,
       and the source lanes are 0.5 um wide. Each output then carries about 380 fF and each source
       305 fF, and the same ac run gives 238 ohm (248 ohm with no extracted capacitance at all).
   * - rx_gain
     - Gain 4 at VDD - 0.35 V of output common mode needed a 480 um pair, which cut the level ratio to
       0.88 and the front-end bandwidth to 0.8 GHz.
     - Gain first traded for linearity (gain 2.8, outer step 0.935 at slow). The stage is now a pair of
       loop-held followers over 225 ohm of degeneration with a mirrored output into 440 ohm loads:
       gain 2.97, outer step 0.989 and outer gain ratio 0.973 at slow (gain bench, schematic).
   * - rx_slicer
     - Trim sinks gated directly by the trim bits changed their channel load with the code, and the
       step changed sign as the length grew.
     - The sinks are gated at vdd with a switch at the source.
   * - rx_slicer
     - A switched MOS-capacitor trim spread its step 4.6 to 8.4 mV over corners.
     - Current-sink trim (5.4 to 7.3 mV).
   * - rx_slicer
     - Inverter-driven complementary trim lines coupled to the tail node and gave -50 mV of offset at
       code 16.
     - Single-sided trim with switch gates driven straight from t0 to t4.
   * - rx_slicer
     - The sinks charged the tail node during precharge, so internal nodes reached only 0.8 to 0.9 V at
       slow and decisions became erratic.
     - 2 um precharge devices and an equaliser between the two nodes.
   * - rx_slicer
     - The first NAND latch loaded the StrongARM outputs by its stored state, giving 15 mV of
       hysteresis.
     - Inverters and a set/reset latch with pull-downs and pull-ups.
   * - rx_slicer
     - Weak regeneration at slow: 466 to 576 ps to resolve 10 mV, against a 300 ps budget.
     - Wider tail (8 um) gained about 100 ps. Still open: the latches are read half a strobe period
       after the decision, so the lane does not depend on it, but the budget is unmet.
   * - rx_ladder
     - The mirror drain sat 0.2 V above nb and carried 13 % extra current.
     - A foot resistor that puts the drain near nb at typical.
   * - rx_dly
     - nmos starve devices ran in weak inversion, so a 15 mV kick on their bias changed the current by
       about 50 %.
     - Narrower starve devices and 0.9 pF on both bias nodes.
   * - rx_dly
     - With two heavy nodes, swings could not finish within 625 ps at high codes, compressing the upper
       steps (late range 108 ps at slow).
     - The loads are spread over four heavy nodes.
   * - rx_dly
     - A separate starved coarse line tracked gate delay (402 ps at slow, 1.58 from slow to fast).
     - The coarse step switches unit loads on the fine line's nodes (289 to 347 ps).
   * - rx_dly
     - Unequal detector loads gave unequal steps (4 ps at the 47 to 48 carry), and bits on nodes of one
       polarity made steps alternate between 7.6 and 6.1 ps.
     - The same detector on every heavy node, each bit split between rising and falling nodes.
   * - rx_s2c
     - y was high for 680.5 of 1250 ps at tt and 713.5 ps at slow with the lane's strobe, because each
       input inverter sliced its own side against a replica bias through a slow slope, and only the ip
       side set y.
     - Two mirrored comparators of ip against in, with a keeper that averages their edges (621.5,
       624.0 and 620.5 ps at tt, slow and fast, strobe bench).
   * - rx_s2c
     - With plain inverters after the comparators, both sides' high times came out 16 to 21 ps short,
       because a mirror load's swing is not centred on the inverter threshold.
     - A cross-coupled keeper as strong as its drivers.
   * - rx_s2c
     - A keeper on the first inverters lost edges at +-0.06 V a side at slow.
     - The keeper sits one stage later, where its drivers swing rail to rail (it toggles down to
       +-0.04 V a side at slow).
   * - bench
     - In the clean-clone sign-off run the stepped delay bench gave no figure at slow: at coarse 2 an
       edge of code 58 was still in the eight-stage line when code 59 arrived, 5 ns (four strobe
       periods) a code. A code applied 1.55 ns ahead also read code 32 of coarse 3 1.4 ps short at
       slow, because a switch that has just opened needs more than one falling swing to pump its
       floating plate to rest.
     - 7.5 ns (six strobe periods) a code, applied 2.8 ns ahead (slow: 7.58 ps worst step, ranges
       227.8 and 214.4 ps, span 1.65 UI, 1774 CPU seconds).
   * - rx_clkbuf
     - A strong cross-coupled pair in the phase split latched, and a weak one left cko at 53.8 % duty.
     - A weak pair with the split inverter's nmos upsized.
   * - bench
     - The delay bench took the cke edge after start-up while the line was longer than a period, giving
       a false -15.7 ps step at slow.
     - The bench finds the cke edge of the third input edge near the expected delay.
   * - rx_slicer
     - The offset at the code that training keeps reached 10.1 mV at fast (30 mismatch samples). The
       kit draws one width error for all 16 units of t4, so the step into code 16 could double, and the
       search keeps the highest code still deciding one, a whole step from zero at worst.
     - t4 enables 15 units, so codes 15 and 16 share a threshold and no step grows much past one unit
       (5.1, 6.6 and 7.2 mV at slow, tt and fast).

4. Lane
=======

These failures were met when the blocks were first put together in the lane.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - part
     - failure and cause
     - fix
   * - lane bench
     - The first lane run took about 40 CPU seconds a simulated nanosecond for the transmitter alone,
       because the transient's maximum step was 2 ps and 16 kit flip-flops modelled the logic's
       output stage.
     - 25 ps maximum step (the time step still shrinks at every edge) and the planes driven with 70 ps
       edges through 200 ohm, as flip-flop outputs launched on c200 would be.
   * - lane bench
     - Data changed half a cycle before the launching c200 edge, but tx_ser2 holds d6 and d7 in
       latches past the next launch, so the late symbols were overwritten.
     - The planes change 250 ps after the c200 edge, as flip-flop outputs do.
   * - tx_predrv
     - The tail gates sat behind 9.9 kohm and 2.2 pF of gate and filter capacitance, so the driver's
       swing took about 60 ns to build up after the supply ramp.
     - 1.6 kohm, a time constant of about 3.5 ns.
   * - rx_ladder
     - Four 1 pF reference capacitors charged through a 10 kohm string took about 150 ns to settle from
       the supply ramp.
     - The string runs at 100 uA with resistors a quarter of the value, and the capacitors return to
       vdd, to which the references are tied.
   * - rx_ladder
     - The references still settled after 80 ns, because three minimum-size transmission gates in
       series charged each 1 pF reference capacitor.
     - Tap gates eight times wider.
   * - rx_ladder
     - The thresholds were sized for +-0.5 V outer levels, but rx_gain gives +-0.38 V, so the upper
       eye's centre fell below the lowest tap.
     - The spans to mid shrink from 14 to 9.5 steps, putting code 4 at 208 mV.
   * - rx_s2c
     - In the lane at slow the strobe reaches rx_s2c with +-0.12 V a side, half of what the block was
       designed for, because rx_gain's gain is 2.8 and the channel takes 4 dB off the 800 MHz strobe.
       The input inverters' cross-coupled pair held its state and the slicer clocks never started.
     - Coupling capacitors four times larger and a long, narrow cross-coupled pair. rx_s2c now
       toggles down to +-0.08 V a side at slow.
   * - lane bench
     - The strobe delay run stopped after 25 ns, before rx_dly's own bias had started, so two of its
       three chains never toggled.
     - The run lasts 70 ns, and the lane waits 55 ns before data for the same start-up.
   * - lane bench
     - With codes trained on the model, the lane at tt closed bank E and left bank O's eye centre
       103 ps from its instant, because the model's strobe table was 170 ps late for E and 100 ps for
       O. The table joined the strobe's launch run to the stepped runs of rx_dly at one code, and the
       launch run's own line delay read 182 ps longer than the stepped run's. The whole lane at that
       code (coarse 0, fine 32) put cke 2147 ps after rx_dly's input edge, within 4 ps of the stepped
       run.
     - The table joins at rx_dly's input edge of the launch run, which settles over twelve strobe
       periods instead of five. The launch run's own line delay is printed as a check.
   * - lane bench
     - Bank O sampled 95 to 107 ps more than half a strobe period after bank E. The strobe is
       balanced at rx_gain's output (624 of 1250 ps high), but rx_s2c turns it into 680 ps high at tt
       and 737 ps at slow, and rx_dly and rx_clkbuf add up to 50 ps more. The joint window of the
       two banks shrinks by the same amount.
     - rx_s2c compares ip with in in two mirrored differential comparators, and a keeper averages
       their edges. The spacing is now 620.6 ps at tt, 630.5 ps at slow and 630.2 ps at fast (lane
       runs), and the model measures both banks' clocks, so training centres their joint window.
   * - training, slow
     - With the old rx_s2c the logic flagged lane 12's qo1 in THRESHOLD at slow. The middle trims are
       searched at the crossing half a UI from the joint centre, and with 112 ps of duty error each bank
       sat 56 ps off its own crossing. One pass of the search then needed more than the +-86 mV trim
       range once lane 12's drawn offset of -33 mV was added, and the middle trims of every lane came
       out about 38 mV apart by bank, lane 0 included (qe1 at 9, qo1 at 26).
     - Fixed at the cause, with the new rx_s2c. Lane 0's middle trims at slow are now 17 and 16, and
       every model case passes at slow.
   * - lane bench
     - At slow one decision in 127 was wrong with every slicer 30 mV or more clear of its threshold.
       Bank E's high slicer flipped between 625 and 1250 ps after its clock after a long run of level 0,
       and the bench read bank E's latches half a strobe period after the clock edge.
     - The bench reads both banks' latches on the next rising edge of cke, where the deserialiser
       captures rx_q, so bank E has a whole strobe period and bank O half of one (the same run then
       gives 127 error-free symbols). Bank O's half period is the binding one, as in the logic.
   * - lane bench
     - Starting from a supply ramp cost 55 ns of settling before data, about a third of the run.
     - The lane starts from its operating point with KLU and 10 ns of settling. The constant-gm
       current is printed from the run (28.2 uA at tt), and the ramp start-up is shown by the rxfe
       and wake benches.
   * - wake bench
     - The first symbols read 7 % low, because the time step grew long while they crossed the
       channel.
     - Breakpoints every 20 ps over each measured symbol.
   * - wake bench
     - Settled levels at slow read 4 % apart, because rx_cgfe's bias was still settling 100 ns after
       the supply ramp (a time constant of about 36 ns).
     - Data starts at 300 ns.

5. Logic and model
==================

These failures were met while the logic and the link model were built and closed around each other.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - part
     - failure and cause
     - fix
   * - bq_seq
     - STROBE coarse flagged healthy lanes when the eye straddled both ends of the joined scale,
       because no window had both edges inside the sweep.
     - The two end runs are joined one UI apart through the bank swap.
   * - bq_seq
     - Middle trims searched on an alternating pattern off its crossing saw a flat 50 % and settled
       on the lower edge, 6 mV low for 13 ps of skew.
     - Two passes with a steady 1, 2 pattern one symbol apart, and the mean of their codes.
   * - bq_seq
     - Cold training flagged a middle trim in THRESHOLD at slow and in half speed at tt with every
       register at reset. The crossing was placed half of UNIT_INTERVAL (reset 120 fine codes) from the
       centre, but one UI is about 90, 92 and 122 codes at slow, tt and fast, so at slow it landed about
       15 codes late and lane 0's middle slicers saw 41.7 mV there (44.6 mV at tt, from the other end).
       The same misplacement flagged lane 12's qo1 at tt with the strobe 65 ps early.
     - The crossing is found on the line by a bisection of the alternating pattern (2.9, 1.2 and
       4.2 mV at slow, tt and fast), the fine sweep spans the coarse window, and the register is read
       only.
   * - bq_seq
     - tx_en rose on wake with PRBS7Q already on the planes, so the first symbol left while tx_drv's
       tail gates recharged from ground (about 1.5 ns) and read 2.7 % of its reference at tt (-1.1 %
       at slow, 11.9 % at fast). The wake bench had launched its symbol 10 ns after en.
     - tx_en and tx_bal rise together and tx_bal falls a word clock later, so the tails restore while
       the driver is balanced (99.5, 95.9 and 95.7 % at slow, tt and fast).
   * - bq_seq
     - Revisits of the four overlap codes between coarse settings closed runs and made false windows
       of one to four codes.
     - Each position enters the record once, and the widest window is chosen.
   * - bq_ser16to8, bq_rx_deser
     - Part selects indexed by signals across whole buses took synthesis to 14.5 minutes.
     - Constant selects (95 s).
   * - link harness
     - Training never started after a reset, because train_req arrived while the synchronised
       resets were still asserted.
     - The harness clocks three word clocks after releasing rst_n.
   * - link model
     - With a main cursor of 0.8 the synthetic set's eye was 0.19 UI, so STROBE fine found no joint
       window and 9 of 13 cases flagged.
     - Main cursor 0.85 in the synthetic set (0.34 UI, 13 of 13 cases pass). The logic bench runs on
       this synthetic set (tests/cases/link_synthetic.params), which is made from equations and is
       not characterised at any corner.
   * - characterisation
     - Edge-to-edge numerical jitter of +-4 ps at a 50 ps time step in the strobe runs.
     - 20 ps step.
   * - characterisation
     - The first edge after a code change read up to 5 ps late, because a switch that turns off
       leaves its capacitor's lower node floating.
     - Each code is read from its second rising and falling edges.
   * - characterisation
     - Thresholds taken from the slicer's internal differential missed the trim sinks, up to 80 mV.
     - Thresholds from decisions only.
   * - characterisation
     - The launch check assumed clock buffer and mux delays under half a UI, which fails at slow
       (264 and 387 ps).
     - Each launch is checked against the ck400 edge at tx_clkbuf's input, each stage within a UI.

   * - bq_rx_deser, bq_fifo, flow (attempt 1)
     - In the first flow run the strobe domain missed setup by 1.79 ns before the tree. The FIFO's
       write enable reached about 1,540 sinks through a comparator and ten buffer levels, and the
       strobe-domain reset reached about 7,000 flip-flops.
     - The history and the FIFO memory lost their reset, the compare of the count moved a period ahead,
       and each lane's group of FIFO bits took its own copy of the slot loads, kept apart in synthesis
       (SYNTH_KEEP_MODULES). The epoch leaves the sequencer in Gray code from a flip-flop. The logic
       bench printed the same figures. With the full-effort flow the run reached -0.777 ns of setup
       and -0.092 ns of hold after global routing, and detailed routing was stopped in its first
       iteration at 22,330 markers.
   * - bq_fifo, flow (attempt 2)
     - The request still passed a gate and fanned out to 16 copies within one strobe period.
     - The slot is armed one period ahead in eight flip-flops and copied into 48 groups of 16 bits,
       with the core at 70 % and tree buffers every 200 um. After the tree, setup was -0.466 ns at
       slow (+0.266 ns at fast) and hold -0.055 ns at fast. The worst path was the armed slot's
       48-way buffer tree (0.7 ns) with 0.37 ns of clock skew, in a strobe-domain tree 2.1 to 2.5 ns
       deep. The slow library needs 0.28 to 0.37 ns of setup, so a stage has about 0.6 ns.
   * - bq_fifo, flow (attempt 3)
     - The copies of attempt 2 still needed three buffer levels across the block.
     - A relay stage of six copies sits between the armed slot and the 48 group copies, so no load
       at the strobe rate drives more than eight flip-flops or its own group. The entry is taken two
       stages deeper in the history. In the flow bench of the clean-clone run of commit 9a1ec51, read
       after the tree, the strobe domain reached -0.278 ns and the word clock +0.038 ns, and the worst
       path became the crossing from wclk to clk200 at -0.365 ns, because wclk's tree is about 2 ns
       deeper than clk200's. Hold was -0.069 ns at fast. Sign-off starts every bench with NUM_CORES=1,
       so the flow ran on one thread and timed out at its 80-minute limit in global routing's pin
       access. Taking every core, skipping the repair on global-route parasitics and stopping detailed
       routing after five iterations was tried next and replaced by the stock flow on one thread in
       attempt 4.
   * - bq_rx_deser, flow (attempt 4)
     - With the strobe domain cut to the bank captures, the 1:8 shifts and the holds (1,651 flip-flops
       on sclk) and the stock flow on one thread, the logic (76,912 instances after global routing) reached the
       end of global routing after 44.9 CPU minutes (RTL of commit 0b27d82), with pin access 11.5 minutes
       and the repairs on global-route parasitics 5.5. Setup was -0.945 ns at slow with 900 failing
       endpoints, the worst the hold-load enable's fan-out of about 400 within a strobe period, and hold
       -2.012 ns on rx_q into the bank captures, because the strobe tree spans the die and is about 2 ns
       deep. Detailed routing redid pin access and had 5,207 markers at 30 % of its first iteration 17
       minutes later.
     - The logic is cut into a receive slice (bq_lane) and a transmit slice (bq_tx_lane), each
       hardened once and placed once per lane, with each lane's captures on its own clock beside its
       rx_q pins and bank O's load counted on its own edge (attempt 5 below).
   * - bq_seq, bq_rx_deser
     - With strobe codes changed only behind the slicer clock gate, ALIGN's first marker moved the
       slips by the wrong amount and training failed in ALIGN. Each gate stops the strobe, and with it
       the divider, for a number of strobe periods that is no multiple of eight, so the trained slips no
       longer said where an entry began.
     - ALIGN starts from a fresh release of the divider (ST_HOLD, then ST_PRIME), where the divider
       stands at the preset that the slips give.
   * - bq_seq, bq_rx_deser
     - At slow, cold training with the strobe 65 ps early flagged lane 12's qo1 in THRESHOLD, and
       the STROBE sweeps showed error-free codes marked bad in a pattern of seven to nine codes. Each
       strobe gate left the FIFO empty for two word clocks while the reader went on in lockstep, so it
       read stale entries past the write pointer.
     - Until ALIGN the reader takes an entry whenever one is there (READ_FREE). ALIGN, CHECK and data
       read in lockstep from a fresh release. All 13 model cases then passed at slow, and the trained
       codes matched those of the design before the re-cut (2:42, model eye 68.3 mV).
   * - bq_rx_deser
     - The capture bench lost the first entry after every release with the bank slip set: its first
       bank-O symbol came from a register of the divided domain loaded before the release.
     - A ninth bank-O shift stage is held with the rest, so every symbol of an entry comes from the
       same load.
   * - bq_rx_deser
     - When the run request fell, the divider took its preset on the same strobe edge at which the
       write flag cleared, so the divided clock could rise with the flag still changing.
     - The divider takes its preset a strobe period after the flag has cleared.
   * - bq_rx_deser
     - The first entry assembly assigned parts of one vector in three branches, which synthesis read
       as 768 logic loops.
     - Three whole vectors, one a mode, and a multiplexer.
   * - bq_seq
     - With 8 whole entries a code the strobe sweeps dwell 12 word clocks, and STROBE coarse took 1999
       word clocks at every corner against its time-out of 2048 (model bench at slow).
     - The strobe sweeps' time-outs come from the largest sweep, 256 codes of 13 word clocks (3328).
   * - bq_ser16to8, bq_stats
     - Sending each half-speed training window twice, or after its predecessor, so that 8 entries
       hold 128 consecutive PRBS7Q symbols, flagged lane 0's qe0 in THRESHOLD in the logic bench's
       half-speed cases. Before ALIGN the receive side keeps 16 symbols at any offset in each 32, and
       at offsets past 16 an entry runs into the repeated half.
     - Reverted to the continuous line; the coverage of half-speed codes stays open (review finding
       K5, Bunquat design review, section 7).
   * - flow (attempt 5)
     - Detailed routing's first pass left about 0.35 markers an instance, and each later pass
       rerouted most of the die. On the flat logic at one lane (12,380 instances) Metal2 held 3,911
       of the first pass's 4,632 markers, 2,695 of its shorts and spacing markers centred on a
       Metal2 track in the band of the cells' Metal1 pins: vertical Metal2 runs of one net crossed
       the access vias of another net's pin. Global routing had filled 48.7 % of Metal2 and 7.7 % of
       Metal4 with one adjustment of 0.3 on every layer.
     - Metal2 is kept mostly for pin access by its global-route adjustment (flow/hooks/fastroute.tcl):
       the first pass fell to 2,444 markers with 187 Metal2 shorts, and detailed routing from 41.5 to
       17.4 CPU minutes on two threads. In the hardened cut (flow run outside sign-off on three threads, RTL of commit a945cf9) the lane took 9.4 CPU minutes and
       routed to 0 after 4 iterations, the top 56.1 with the transmit planes still flat (20,783
       instances) and routed to 0 after 11 iterations in two calls. Setup was -0.182 ns in the lane and
       -2.230 ns in the top at slow, hold -0.059 ns in the lane, so the flow rows stay pending. The
       top's figure came from its constraints, which matched the lanes' pins by their short names, so
       the held settings into the lanes were timed at a strobe period; they match full names now. On
       one thread the lane took 7.9 and the top 50.9 CPU minutes, and the router crashed on its second
       call after antenna repair while pin access was skipped for both calls, so it is skipped for the
       first call only (flow/hooks/reuse_pin_access.tcl).

6. Open misses
==============

The misses below are still open after the runs named.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - part
     - miss and what is known
     - next step
   * - lane at slow, drawn rx_cgfe
     - With the extracted input stage the lane erred after 90 of 127 symbols at slow in attempts 1 and
       2 (commits 1aca041 and de03502, whole sign-off runs), with the high slicers 13 and 18 mV above
       their eyes' centres (threshold distance 0.383, then 0.313). Attempt 3 compared the model's eye
       with the lane's symbol by symbol at slow. Level 3 read 10 mV high on average in the model, and
       its lowest samples read 219 and 234 mV against 205 and 220 mV in banks E and O, while the other
       levels agreed within 5 mV. The whole compression had been taken from the driver's pin levels and
       applied behind the pulse response, although the slicer levels are evenly spaced, so the top
       segment of the compression (slope 0.81) squeezed the intersymbol interference of level 3. The
       characterisation now fits the share of the compression that acts behind the pulse response, in
       hundredths, for the least error over the data-path run (0 at slow, 0.38 at tt, 0.29 at fast),
       and the check error at slow fell from 9.6 to 1.9 mV rms. The high trims came out at 18 and 18,
       and the threshold distance fell to 0.155 at slow (0.092 at tt, 0.104 at fast), which meets its
       row. The lane at slow still errs after 122 of 127 symbols. At symbol 130 (levels 0 0 0 3 0),
       bank E's high slicer decided 2 with its input 26 mV above its threshold, because its latch takes
       480 to 560 ps to rise at slow and the input falls below the threshold within 125 ps of the
       instant. The model's agreement at fast rose to 18.3 % (limit 20 %), because its outer levels sit
       8 to 12 mV outside the lane's. In the clean-clone run of commit 0b27d82, on the codes that the
       re-cut logic trained (trims 16 16 16 15 17 17), the lane carried all 127 symbols at slow, so the
       row is met, but the slicer's slow latch is unchanged and the decision's margin is not known.
     - The slicer timing bench now replays a bank E 0 0 0 3 0 segment cut from the lane at slow, with
       its input falling through the threshold 125 ps after the sampling peak, and the '3' is decided
       high at three corners. Next: a faster rx_slicer (rx_slicer below) and a model that samples over
       the slicer's integration window.
   * - rx_dly, crossed corners
     - The eight-stage line misses its ranges at fast_hot (117.1 and 113.8 ps), its step at ff_wcs
       (9.38 ps), and passes no strobe at its heaviest settings at slow_cold (attempt 1, Bunquat
       crossed corners, section 3). The step follows the unit MIM alone, and no DC reference can follow
       it because the kit's wcs moves resistors and MIMs together. Attempts 2 and 3 set the stage
       current from charge packets of unit MIMs clocked by the strobe. Screened with held codes,
       fast_hot still read 133 and 126 ps, then 134 and 131 ps, while slow_cold improved to about 228
       and 202 ps in attempt 3 (Bunquat crossed corners, section 10). Neither was taken in.
     - Remove the temperature term left in the packet's end voltage, make the reference settle within
       15 ns and hold its bias while the strobe is stopped, then run the delay testbench at the seven
       corners and the wake testbench.
   * - rx_dly, characterisation
     - Driven by the real strobe in a short run from the operating point, the line read 155 to 182 ps
       slower than in the stepped runs and in the whole lane. The table now joins at the line's
       input, but the launch run's own line delay is still unexplained.
     - Find the cause in the launch run (start-up of the line's bias, or the first edges paired
       wrongly), so that its check agrees.
   * - lane bench, cost
     - The block runs take 800 to 1000 CPU seconds a corner, of which the stepped strobe runs take
       about 450 to 590, so the lane costs 4.6 to 5.9 CPU seconds a bit against about 2 (attempt 1,
       the first lane, about 5; attempt 2, no probe run and a short start-up, 4.6 to 5.2). The lane
       deck alone took 597 CPU seconds at tt for its 304 bits (2.0 a bit) in the compression-split
       run. Attempt 3 raised the deck's time step from 25 to 50 ps on the same deck, which took 668 CPU
       seconds, so the solver's own step control, not the print step, sets the cost. Running the
       independent block runs at once halved the bench's wall time but left its CPU time as it was.
     - The budget is out of reach while every bench makes its own block runs: they alone cost about
       2.9 CPU seconds a bit. Fewer fine codes in the stepped strobe runs would be the next step.
   * - rx_slicer
     - The high slicer at slow resolved a large input more than half a strobe period after its clock
       after a long run of level 0. Bank O has only half a period before the deserialiser captures it.
       Bank O is now captured on its own clock a whole bank period after its sample. The slicer timing
       bench (three positions at tap 4 and trim 16, clocked through rx_clkbuf and the spine, q into its
       capture flop and 200 um of wire) gives q settled 848 ps after the edge at 5 mV at slow (600 at
       tt, 433 at fast) and the sampling function down to 10 % 88.5 ps after its peak at slow (69.8 and
       48.0), against 400 and 60 ps at slow (signoff sim of that bench at each corner, schematic).
     - A rebuild was tried outside the product on a one-slicer bench at slow with a local clock
       buffer (50 ps edge) and a 440 ohm source. Resized StrongARM with the trim moved to a current
       DAC through a resistor in series with each reference gate: q at 50 and 90 % 440 and 481 ps at
       5 mV. q pulled up by a pmos on op itself: 311 and 369 ps, but the threshold moved by up to
       8.3 mV with the last decision at fast. A double-tail latch, one sizing: about 700 ps. A 12 um
       nmos latch, 4 um precharge on op and on (2 um left the falling side low at the next edge and
       gave 5 mV of memory) and two output stages: 411 and 436 ps, memory under 0.6 mV. None was taken
       in: the reference gates behind the trim resistor are kicked unlike the data inputs, so the
       threshold's scale moved with the data source (12 um pairs: 1.66 of the reference's shift from
       440 ohm, 0.83 from 50 ohm); a MIM on the gate moved charge into the ladder's shared tap at each
       code change (10 % of the step left 1.1 ns later); and without it the outer positions read half
       their ladder difference, so training at slow could not reach the high threshold (flag on lane 11,
       qe2, OFFSET). Next: a trim that leaves the reference gates on the ladder's low impedance (a
       small trim pair driven from a per-slicer DAC), kickback cut by cascodes on the input pairs, and
       the characterisation's slicer inputs driven from rx_gain's impedance.
