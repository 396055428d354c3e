==========================
Bunquat design review
==========================

1. Scope
========

The plan was reviewed before any circuit existed, by readers who were given only the specification and
the plan and worked concrete cases through it. Their findings R1 to R11 were folded into the architecture.
A second reading of the plan found cases S1 to S5. Their fixes changed the architecture, so the changed
plan was reviewed once more in the same way, which gave findings V1 onwards. Each finding is listed with
its failing case, its severity, the fix, the test or run that covers it and its status. Severity A stops
the lane or fails a row at some corner. Severity B costs margin or measures the wrong thing.

2. Findings of the first review
===============================

The table below gives R1 to R11 and where each stands.

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 27 20 12

   * - id
     - failing case
     - sev.
     - fix
     - test or run
     - status
   * - R1
     - Offset training with the driver gated saw the outer references at full threshold and trimmed at
       1 mA of CG current instead of 4 mA.
     - A
     - rx_ladder has a zero input that ties the outer references to mid. OFFSET runs with the driver
       balanced (bal) and the strobe running.
     - model and logic bench, nominal cold training at three corners
     - logic bench on the synthetic parameter set: nominal training flags nothing, trims inside 2 to 29
       (passed); model bench at three corners: nominal cold training flags nothing at slow (model bench) and at tt and fast (lane runs)
   * - R2
     - Threshold training ran before the strobe was centred, so at slow with E at its budget edge no
       outer trim was error-free.
     - A
     - Phase order OFFSET, STROBE coarse, THRESHOLD, STROBE fine, ALIGN, CHECK.
     - model, cold training at slow with E at both ends and +-20 ps skew
     - model cases cold_full_early and cold_full_late (strobe moved by -65 and +65 ps) with skews of up
       to +-20 ps on lanes 1 to 15: passed at slow (model bench)
   * - R3
     - Half-speed training found codes on a repeated-symbol eye that are wrong at full rate.
     - A
     - Training always runs at the line rate with repetition off.
     - model, half-speed training then switch and wake at full rate
     - model case half_train_wake_full: passed at slow (model bench)
   * - R4
     - Series code switches in the input legs pushed Zin past 115 ohm at slow.
     - A
     - Fixed rppd legs with no switch. Each code leg has its own CG finger, selected at its gate.
     - rxfe bench at three corners, codes 0, default and 15
     - met: 89.9 to 107.7 ohm at the reset code (schematic)
   * - R5
     - The DC stack at slow did not fit 1.14 V.
     - A
     - Gain moved from the CG stage to rx_gain, no enable in series with the driver tails, stack terms
       printed.
     - driver and lane benches print the stack terms
     - lane bench prints the stack terms; heavy pad 0.337 V at slow (schematic)
   * - R6
     - Outer thresholds from a replica of the settled level sat above the real eye centre, so threshold
       training saturated.
     - A
     - rx_ladder gains a 3-bit tap code for the main cursor. Trims re-budgeted to 8 mV steps and
       +-75 mV range.
     - ladder at three corners, slicer bench step and range
     - tap and outer trims trained on the model from the ladder and trim tables that the
       characterisation measures at each corner (model bench, char_threshold_* and char_trim_*)
   * - R7
     - The fine delay line alone could not reach E over its corner spread.
     - A
     - A coarse step of 0.5 UI ahead of the 6-bit fine line.
     - delay bench, coarse step at three corners
     - superseded by L2: four coarse settings a quarter UI apart (delay bench, coarse_step1_ps to
       coarse_step3_ps); the model's cases at both ends of E's spread: passed at slow (model bench)
   * - R8
     - Idle stopped the strobe, and the strobe-domain divider lost alignment. An asynchronous clock gate
       could pass a runt pulse.
     - A
     - Glitch-free gate clocked by the strobe, divider held and released after a preamble, ALIGN phase.
     - model wake with either sign of rx_s2c offset, logic bench idle and wake
     - model cases wake_full_s2c_high, wake_full_s2c_low, wake_half_s2c_high and wake_half_s2c_low:
       passed at slow (model bench); logic bench lockstep_wake_full and lockstep_wake_half passed
   * - R9
     - The driver bench loaded the pins with an ideal termination of its own and hid a starved driver.
     - B
     - Driver pins loaded by 50 ohm a side returned to rx_cgfe's input voltage at the corner.
     - driver bench at three corners
     - met: level ratio 0.984 to 0.993 (schematic), pins at 0.40 to 0.50 V, the rxfe bench's pad voltages
   * - R10
     - The constant-gm bias has a zero-current state.
     - A
     - Start-up circuit, and every bench holding rx_cgfe starts from a supply ramp.
     - rxfe and lane benches after a ramp
     - lane bench ramps its supplies and prints the constant-gm current (25.7 uA at slow)
   * - R11
     - A wake bench running the whole transmitter through 500 ns of idle costs 27 CPU minutes a corner.
     - B
     - The wake bench holds only the analog path, fed by sources through real impedances.
     - wake bench time
     - wake bench holds only the analog path: 161 to 171 CPU seconds a corner (signoff sim at each
       corner)

3. Cases of the second reading
==============================

Each case below held for the plan. Its fix is in the architecture now, and the parts that are not built
yet carry the rule in their pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 27 20 12

   * - id
     - failing case
     - sev.
     - fix
     - test or run
     - status
   * - S1
     - A word written just before an idle request is cut off at the line, or left in the FIFO until
       wake, because idle gated everything at the next word boundary.
     - A
     - Stop accepting words at the request and drain serialiser, line, deserialiser and FIFO for a fixed
       count before gating.
     - logic bench, last word before idle is read at the DRAM side
     - logic bench idle_drain, with a write in the same clock as the idle request: passed
   * - S2
     - Full-rate alignment fixes the word position modulo 16 symbols, so after an odd number of words a
       switch to half speed joins halves of two words.
     - A
     - In half speed the half-word position is taken from a marker word after the wake preamble.
     - model, full rate to half speed after odd and even word counts
     - marker word after every wake preamble; model cases full_to_half_odd and full_to_half_even:
       passed at slow (model bench)
   * - S3
     - With bal on, the driver pairs amplify their own offset (about 12.5 mV at the slicer), which the
       middle trims absorb and which vanishes once data flows.
     - A
     - THRESHOLD retrains the middle trims on PRBS7Q. The model adds a balanced-driver offset.
     - model, middle trims after THRESHOLD; slicer offset row
     - built; the model carries the balanced driver's offset as measured (char_balanced_offset_mv,
       0.56 mV at tt), and the middle trims are retrained on data (see V2)
   * - S4
     - One strobe clocks 96 slicers, but rx_clkbuf was sized and tested for six.
     - A
     - rx_clkbuf drives 48 slicer clocks a bank plus 200 fF of spine wire. The lane bench loads it with
       the other 15 lanes' slicer clock devices, and its energy counts the whole spine.
     - lane bench at three corners, delay bench
     - built in rx_clkbuf and the lane bench
   * - S5
     - The strobe sweeps (+-16 fine codes, one coarse setting) are narrower than a good eye, so healthy
       lanes raise the error flag.
     - A
     - Both strobe phases sweep both coarse settings joined with the bank swap into one sweep of a whole
       UI. Training grows to about 4300 word clocks.
     - model, cold training at three corners flags nothing
     - built with four coarse settings (L2) and the two end runs joined one UI apart; model bench at
       three corners: nominal cold training flags nothing at slow (model bench) and at tt and fast (lane runs)

4. Findings on the changed plan
===============================

The changed plan (S1 to S5) was read by one more reviewer who had only the specification and the plan.
The table gives the findings and their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 27 20 12

   * - id
     - failing case
     - sev.
     - fix
     - test or run
     - status
   * - V1
     - The drain count of S1 (pipeline latency plus 2, about 4 word clocks) is short. The transmit
       stages, line, 1:8 stage and a two-flop pointer synchroniser give 5 to 6 word clocks at full
       rate, the lanes differ by up to one word of slip, and the writer keeps filling the FIFO with
       filler until the gate.
     - A
     - Count words accepted against words delivered. Stop the writer at the word boundary after the
       last word, let reads run until the synchronised pointers show empty, then gate. At wake, hold
       reads until the FIFO is back at its trained occupancy. Bench case with a write and the idle
       request in the same clock.
     - logic bench
     - logic bench idle_drain: passed
   * - V2
     - Trimming the middle slicers on data (S3) cannot see both vertical edges of a healthy middle eye,
       because the eye's half height (60 mV or more) is close to the trim range (+-75 mV).
     - A
     - Trim the middle slicers at the zero crossing of an alternating +1/-1 pattern sampled 0.5 UI from
       the trained centre, where the driver pairs switch fully, averaging rising and falling
       crossings. The slicer bench reads its offset at the code this search chooses.
     - model, middle trims after THRESHOLD; slicer bench
     - changed: the alternating pattern off its crossing read a flat 50 % and settled on the lower
       edge, so two passes with a steady pattern one symbol apart are averaged. With the strobe's
       duty error of 112 ps at slow each bank sat 56 ps off its crossing, and a pass ran out of trim
       range (lane 12, qo1), which the new rx_s2c removes. The slicer bench still reads its offset at
       the code of its own search.
   * - V3
     - Two coarse settings 312.5 ps apart and a fine range of +-150 ps leave two 12.5 ps gaps in the
       joined sweep, and up to 75 ps with a 20 % coarse spread. An eye edge can fall in a gap.
     - A
     - Fine range of +-190 ps or more at every corner (beyond the specification's +-150 ps), the coarse
       step measured from the overlap of the two settings, and edges taken from both banks' records.
     - delay bench, model cold training at three corners
     - closed by L2: quarter-UI coarse settings overlap the fine range by more than four codes
       (span 1.57 UI at tt, delay bench), and the join through the bank swap is in the logic
   * - V4
     - STROBE fine at +-40 codes spans only +-188 ps with a 4.7 ps step, narrower than a wide middle eye
       at fast, so the flag fires on a good lane.
     - A
     - Set the STROBE fine span in picoseconds (about +-0.4 UI, up to +-54 codes). Training grows to
       about 4700 word clocks.
     - model, cold training at fast
     - the fine span is 0.4 UI, set from the UNIT_INTERVAL register; model bench at fast: tt and fast trained without a flag (lane runs)
   * - V5
     - The spine is a lumped 200 fF in the benches. Spread over 1.3 mm of thin metal it is about 170 ohm,
       so the far lane's clock lags the near lane's by about 44 ps, which one strobe code cannot serve.
     - B
     - Route the spine on a thick top metal, model it as distributed RC in the lane bench with the lane
       at the far tap, and add its delay to the model's skew.
     - lane bench, model
     - lane bench carries the spine as a distributed RC with the lane at the far end

5. Findings on the first lane
=============================

The first transistor lane was reviewed from its netlists, benches, runs and failure notes. Findings L1 to
L10 changed the plan, one more reading of the changed plan gave N1 to N5, and W1 came from the wake row
against the link budget. The table gives each finding with its test and latest result. Figures come from
the schematic unless the table says otherwise, and each names its run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 27 20 12

   * - id
     - failing case
     - sev.
     - fix
     - test or run
     - status
   * - L1
     - At tt bank O's outer slicers erred 3 times in 127 with an 80 mV eye, because the ladder tap came
       from a probe of the levels, the trims stayed at 16 and the reference pair compresses.
     - A
     - Tap and outer trims trained on decisions (THRESHOLD on the model), and the model's thresholds
       measured on transistors against tap and trim code, compression included.
     - lane at three corners on trained codes, with each slicer's margin; the model's threshold table
     - met: on trained codes with the drawn rx_cgfe the lane carried 127 of 127 symbols at slow, tt
       and fast, with every threshold within 11.3 mV of its eye's centre (clean-clone sign-off run of
       commit 0b27d82); in the run of commit 9a1ec51 it erred after 122 at slow, through the slow
       slicer of B1, which is not yet rebuilt. The threshold table is printed by the model bench
   * - L2
     - A whole-UI strobe sweep needed +-190 ps of fine range, which the fine line could not give within
       8 ps steps at slow.
     - A
     - Four coarse settings a quarter UI apart (30 fine-code units each) ahead of the fine line, on
       eight starved stages, so that coarse and fine cover 1 UI plus four fine steps at every corner.
     - delay bench at three corners (span, coarse steps, delay_step and both ranges)
     - met at three corners: worst fine step 7.58 ps at slow, 7.62 ps at tt and 5.86 ps at fast,
       ranges 227.8/214.4, 220.5/213.4 and 167.2/158.9 ps (clean-clone sign-off run of commit 9a1ec51).
       The coarse steps of 30.1 codes and the spans of 1.57 UI at tt and 1.65 UI at slow were read in
       delay bench runs made before commit 419370a ran the four coarse settings at once, the slow one
       in a `signoff sim` run at six strobe periods a code. Missed at crossed corners (Bunquat crossed
       corners, section 3)
   * - L3
     - The strobe's duty error moves bank O against bank E, so one code centres one bank only.
     - A
     - Each bank's clock measured apart in the model's table (strobe_e, strobe_o), training centres the
       joint window, and the lane prints each bank's eye and the spacing.
     - lane at three corners (eye_e, eye_o, bank_spacing_ps); strobe bench
     - met: bank spacing 620.6 ps at tt, 630.5 at slow and 630.2 at fast after the rx_s2c redesign (lane runs), each bank's eye printed
   * - L4
     - Trims trained on a lane with a drawn offset add that offset on the transistor lane, which has
       none.
     - A
     - Lane 0 of the model is nominal. Its codes drive the transistor lane, and lanes 1 to 15 carry the
       drawn offsets and skews.
     - lane bench prints lane 0's codes; model_agreement on lane 0
     - built; lane 0's codes printed by the model and lane benches at three corners
   * - L5
     - The lane cost about 5 CPU seconds a bit, and CI near 40 minutes.
     - B
     - No probe run, a start from the operating point with 10 ns of settling, and KLU in the lane's
       deck.
     - lane bench prints cpu_seconds_per_bit; CI time in the README
     - missed: 5.58 CPU seconds a bit at slow, 5.82 at tt and 6.46 at fast, counting the whole bench,
       of which the block runs take 800 to 1,000 CPU seconds a corner (clean-clone sign-off run of
       commit 9a1ec51), in pending (lane_cpu_per_bit)
   * - L6
     - The model's error rate ignored the slicer's metastable window.
     - B
     - The smallest input resolved within half a strobe period is measured for each bank, and the model
       counts inputs inside it as errors.
     - model bench prints char_metastable_mv at three corners; ber_log10 includes it
     - met: 4.06 mV at slow, measured; below 0.05 mV at tt and fast, extrapolated from a 2 mV input (model bench)
   * - L7
     - The trim step was measured at zero reference only.
     - B
     - The characterisation measures the trim step of each slicer position at its own reference.
     - model bench prints char_trim_step_low/middle/high_mv at three corners
     - met: trim steps of 5.8, 6.0 and 6.0 mV at tt for the low, middle and high positions, each at its own reference (model bench)
   * - L8
     - The README's test time and the run limits grew with the lane's cost.
     - B
     - Follows L5. CI's time is recorded in the README.
     - README
     - the README records the last clean-clone run's time
   * - L9
     - Thirteen design decks ran from no target, the lane program's run() was 161 lines, and the
       channel repeated 296 instances with no generator named.
     - B
     - The design decks are gone (their findings are in the design failures), the lane program is
       split into its stages, and the channel nests its sections.
     - reading; channel bench before and after
     - met: bench/blocks removed, the lane program split into stages, and the channel's loss (4.00031 dB) and pulse agree to the printed digit before and after nesting (channel bench at tt)
   * - L10
     - The lane read its eye at the slicer clock's edge, but the StrongARM decides over an aperture
       after it.
     - A
     - The characterisation finds each bank's effective sampling instant with a step at the slicer
       input moved in time. The model samples there and the lane reads its eyes there.
     - model bench prints char_aperture_e_ps and char_aperture_o_ps at three corners
     - met: aperture 74.8 and 75.1 ps at tt, 101 ps at slow and 57 ps at fast (model bench); the lane reads its eyes there
   * - N1
     - Sweeping every coarse setting over 64 fine codes would take 8192 word clocks for the two strobe
       phases alone.
     - A
     - Each coarse setting sweeps only the fine codes it adds (64 - 30 - 4 to 63), at 8 word clocks a
       code.
     - model bench prints cold training phase by phase at three corners
     - met: 3021 word clocks at slow (OFFSET 153, STROBE coarse 1335, THRESHOLD 676, STROBE fine 783, ALIGN 9, CHECK 65); tt and fast in the whole sign-off run
   * - N2
     - The strobe delay is not coarse plus fine, and agreement on eye height cannot see a threshold or
       an instant off centre.
     - A
     - The model's strobe phase comes from a table of every coarse setting against every fine code.
       The lane prints the trained instant's and each threshold's distance from the transistor eye's
       centre, each held to a quarter of the model's eye by rows of the project's own.
     - lane at three corners (instant_distance, threshold_distance); make model-levels-check
     - met: instant distance 0.030, 0.042 and 0.054 and threshold distance 0.155, 0.092 and 0.104 of
       the model's eye at slow, tt and fast (clean-clone sign-off run of commit 9a1ec51, rx_cgfe
       extracted). make model-levels-check (a `signoff sim` lane run at tt on the sources of commit
       de03502, on a copy whose model reads its levels 10 % high, with the drawn rx_cgfe) gave a
       threshold distance of 0.443, so the row catches it. The same run also missed model agreement
       (22.8 %) and error-free symbols (1 of 127)
   * - N3
     - A 4-deep FIFO overflows in half speed.
     - A
     - 8 entries with Gray pointers, and the occupancy at wake set for each mode.
     - logic bench half_speed_traffic, model cases full_to_half_odd and full_to_half_even
     - met: logic bench half_speed_traffic passed on the synthetic set; model cases full_to_half_odd and full_to_half_even passed at slow
   * - N4
     - CI could not fit 30 minutes with the model runs, a 65-transient delay sweep and the faults.
     - B
     - The delay bench and the model's strobe table run one transient a coarse setting with the fine
       code stepped.
     - CPU time of each bench from a whole run
     - partly: the delay bench runs one transient a coarse setting, but costs about 15 CPU minutes a corner, and the model's strobe table about 450 CPU seconds
   * - N5
     - The drawn input stage's wires carry 5.5 to 6.3 mA, and a capacitance-only extraction hides
       their resistance.
     - B
     - Line-current wires sized in the layout script, which prints each one's width, resistance and
       worst current (pin to CG source 0.307 and 0.377 ohm a side, 0.225 ohm from the loads to vdd).
       Every deck that instantiates rx_cgfe carries them as series elements, checked against the
       script's table by ``make layout``.
     - rxfe of the drawn block at slow with the wire resistances in place
     - met: 106.8 ohm at slow, 97.8 at tt and 89.8 at fast (bunquat_cgfe.toml, sign-off run of commit e423212, extracted)
   * - W1
     - Read against a long run's level, the wake row measures intersymbol interference and fails with a
       perfect wake.
     - B
     - The first symbol after 500 ns of idle is compared with the same symbol after 500 ns of the
       driver balanced.
     - wake bench at three corners, both amplitudes and the ratio
     - met: 98.7 % slow, 96.6 % tt, 95.6 % fast (wake bench, clean-clone sign-off run of commit
       9a1ec51, rx_cgfe extracted)

6. Findings on the complete lane
================================

The complete lane (logic, model, drawn input stage and flow) was reviewed from its netlists, RTL,
constraints, flow settings, model, characterisation, benches and documents, with short single-block
runs at slow. Findings B1 to B14 changed the plan, and one more reading of the changed plan gave P1 to
P5. The logic's re-cut answers B9 to B14, P4 and P5; the others are owed by the slicer, model and strobe
delay work and stand open. Figures come from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 27 20 12

   * - id
     - failing case
     - sev.
     - fix
     - test or run
     - status
   * - B1
     - At slow the slicer's q rises 416 to 524 ps after a 95 ps clock edge at 26 mV, and its input
       counts from 43 to 143 ps after the edge, so a 0 0 0 3 0 input turned bank E's high decision.
     - A
     - Trim off the integrating nodes, precharge and buffers sized anew, a local clock inverter a lane.
     - slicer timing bench at three corners with the segment replayed; lane at slow
     - open: the slicer timing bench stands (rows slicer_q_settle, slicer_sampling_width, slicer_memory,
       slicer_replay). The product slicer settles 848 ps after its edge at 5 mV and its sampling
       function falls to 10 % 88.5 ps after its peak at slow, both pending; memory 2.6 mV; the replayed
       0 0 0 3 0 segment is decided right at three corners (clean-clone run of commit 5061a84, schematic). A
       rebuild with the trim behind the reference gates reached 436 ps but was not taken in (Bunquat
       design failures, section 6)
   * - B2
     - The model decides on the sign of one sample at a point and drops the slicer's t0 and tau.
     - A
     - A sampling function and a resolution time against the capture edge, per position.
     - model tests with known answers; decision agreement
     - open
   * - B3
     - Eye-height agreement and the distances passed while the lane erred.
     - B
     - The model decides lane 0's 127 symbols and each decision is compared with the lane's.
     - a project row on disagreements at three corners
     - open
   * - B4
     - Noise and jitter are constants at every corner, and the model's residual exceeds the margin a
       1e-12 estimate needs.
     - B
     - Noise per corner from .noise and the slicer's S-curve, jitter from the strobe stages.
     - model bench at three corners
     - open
   * - B5
     - rx_gain's pair is barely degenerated, so the outer level is compressed.
     - B
     - Degenerate to about 150 ohm and win the gain back in rx_gain.
     - gain bench (rx_gain behind the extracted rx_cgfe into six slicers) at three corners; model and
       lane benches
     - met on the schematic: rx_gain became loop-held followers over 225 ohm of degeneration with a
       mirrored output; outer step 0.989 to 0.991, outer gain ratio 0.973 to 0.976 and -3 dB at 1.90 GHz at slow
       (gain bench in the clean-clone sign-off run of commit 3c6507d, three corners); noise at the slicer input 1.06 mV at slow
       against the 1 mV budget
   * - B6
     - rx_dly is open loop and misses at the crossings, and drifts about 150 ps for 25 C.
     - A
     - A delay-locked master on a logic-held DAC code.
     - DLL bench; crossed corners; drift target
     - open
   * - B7
     - At slow the driver's tail sits where its current moves about 3 mA a volt.
     - B
     - Wider switches and longer tails.
     - driver bench with the offset; lane on two chips
     - open
   * - B8
     - The lane deck has ideal supplies, one ground for both chips and unloaded slicer outputs.
     - B
     - Each chip's supply and ground through package R and L, a return path, q loaded.
     - lane in CI; skewed-chip target
     - open: the slicer timing bench loads each q with its capture flop's D and 200 um of wire; the
       lane deck does not yet, nor has it two chips
   * - B9
     - The FIFO's 8 x 770 bits were written on the 800 MHz strobe: about 7,640 strobe sinks, a tree
       2.1 to 2.5 ns deep, 110,842 cells and no finished routing.
     - A
     - Only the bank captures, the 1:8 shifts and the hold registers run on the strobe (1,647 flops:
       bank E on the rising edge, bank O on the falling edge). The FIFO (4 entries of 770 bits, one
       read port), the half-speed pairing and the epoch tags run on the divided strobe, sclk/8.
     - flow bench (strobe-domain sinks, flip-flops and cells after synthesis); logic bench
     - partly: the strobe holds 1,651 flip-flops (786 on its rising, 865 on its falling edge) against
       about 7,640, and the design 10,929 flip-flops and 126,947 cells after synthesis, 68,937 of them
       ABC's buffers (flow run outside sign-off on one thread, RTL of commit 0b27d82); the logic bench
       passes on the synthetic set; the flow did not finish on one thread (attempt 4 in Bunquat design
       failures, section 5), so flow_setup, flow_hold and flow_violations stay pending
   * - B10
     - The transmit word crossed from wclk to clk200 over two trees 2 ns apart.
     - B
     - A clk200 register taken on the edge that coincides with the next wclk edge, a declared
       two-cycle path. PRBS7Q is generated on the clk200 side, so only data, markers and the
       alternating pattern cross.
     - flow slack at slow and fast
     - open: the word crossing is declared as a two-cycle path; the flow's slack is not measured, because the
       flow did not finish on one thread
   * - B11
     - rx_q's input delay was counted from the mean clock arrival and was 0.25 ns against a 480 to
       560 ps clock-to-q; no uncertainty; strobe codes changed while the divider ran, and the model
       accepted 100 ps clock pulses.
     - B
     - rx_q timed from the strobe port with the slicer's clock-to-q, each bank captured on its own
       edge a whole bank period after its sample, a clock uncertainty. A strobe code change gates the
       slicer clocks for two word clocks with the code moved in between, so the divider stands; ALIGN
       starts from a fresh release. Host writes of strobe codes and slips are taken only while the
       clocks are gated. The model counts every slicer clock period shorter than a strobe period.
     - flow; capture bench (tests/logic/capture_test.sh); model cases at three corners
     - partly: the capture bench passes 9 of 9 (560 and 300 ps clock-to-q, with and without the bank
       slip, bank O read half a period early caught); the model counts no short slicer clock period in
       the 13 cases at three corners (model bench, clean-clone run of commit 0b27d82); the flow shows
       -2.012 ns of hold on rx_q behind a 2 ns strobe tree, which the constraints now expose
   * - B12
     - The flow skipped repairs on global-route parasitics, placed without routability at 70 %, and
       ignored slew, capacitance and fanout violations and unconstrained endpoints.
     - B
     - Stock repairs and routability on, utilisation about 50 %, detailed routing to its end, those
       counts printed and held at 0 by a row of the project's own.
     - flow bench
     - open: stock repairs, routability and utilisation about 50 % are set and the counts printed, with the
       row flow_electrical; the flow did not finish on one thread, so the row is pending
   * - B13
     - The logic bench's parameter set said "corner synthetic" and was called typical; every model
       case had to pass for a training row to have a figure.
     - B
     - The set is called synthetic everywhere (tests/cases/link_synthetic.params). The training and
       wake rows read the nominal case of each mode, and every other case is printed with its verdict,
       a failing one as a listed miss.
     - logic and model benches
     - met: the logic bench prints that its set is synthetic; the model bench printed the nominal cases'
       word clocks (3587 to 3589 full rate, 3580 to 3584 half speed) and 0 listed misses at three corners
       (clean-clone run of commit 0b27d82)
   * - B14
     - The whole .ci/run took 125 minutes on 8 cores; the characterisation, the delay bench and the
       flow dominated.
     - A
     - A CPU budget of about 150 minutes. .ci/run prints the whole run's wall and CPU minutes, every
       bench prints its CPU seconds, and make check tabulates them after the sign-off.
     - CPU minutes of the whole run printed
     - partly: .ci/run prints the whole run's wall and CPU minutes and make check tabulates every bench's CPU
       seconds; the figures of the clean-clone run are in the README; the budget of 150 CPU minutes is
       not met (ci_time in signoff/pending)
   * - P1
     - Raising rx_cgfe's load drops too much at 5.5 mA with 50 mV of ground offset.
     - A
     - rx_cgfe's load stays 50 ohm or less at slow; rx_gain wins its own gain back.
     - driver and lane benches print the stack at slow with the offset
     - partly: rx_cgfe's load is unchanged and rx_gain wins its gain in its own stage (centre gain
       2.97 at slow against 2.91 before); the stack with the ground offset waits for the lane on two
       chips
   * - P2
     - A replica spanning 1.4 to 1.9 ns straddles 1.5 strobe periods and can lock on 2T.
     - A
     - Replica between T/2 and 3T/2 at every crossing and code, a lock detector.
     - DLL bench from both ends of the code range
     - open
   * - P3
     - Idle gates the strobe, so a held code holds the control and not the delay.
     - A
     - The loop stops while the strobe is gated and re-acquires after wake.
     - drift target; wake in the model with the re-acquisition counted
     - open
   * - P4
     - In half-speed training the line carried 32 distinct symbols a 50 MHz word, the receive side
       wrote an entry every 10 ns for a reader every 20 ns, and the word crossing carried 16 symbols.
     - A
     - One entry of 16 symbols every 16 strobe periods in training as in data: the second 16 of the
       word's 32 symbols while training, the later sample of each repeated pair in data. The 32
       symbols come from the clk200 side's shared PRBS7 period, and the lockstep reference skips the
       16 that are not written. At the end of half-speed training the receive side restarts with the
       divider held to switch to the later samples, and a wide marker word ends its first half on
       level 2, so ALIGN tells the two halves apart.
     - logic bench (cold_training_half, half_speed_traffic, lockstep_wake_half); model cases in half
       speed at three corners
     - met in the model: cold training in half speed 3580 to 3584 word clocks, half_train_wake_full and
       both full_to_half cases pass at three corners (model bench, clean-clone run of commit 0b27d82);
       logic bench cases pass on the synthetic set
   * - P5
     - A DLL in every deck would add up to 2 us a deck, and the flow's 20 minutes on 8 cores may be
       160 CPU minutes, so the CI budget does not close.
     - B
     - Decks start from the DLL's code; the flow budgeted at 50 CPU minutes on the one thread that
       sign-off gives it.
     - CPU seconds of each bench printed
     - open: the flow costs well over its 50 CPU minutes on one thread at about 80,000 instances (flow_cpu in
       signoff/pending)

7. Findings on the re-cut logic and the linear gain stage
=========================================================

The landed lane of commit 15976b1 was reviewed from its netlists, RTL, constraints, flow settings,
benches and configuration, with short runs of one block at slow and the project's own flow at one and
four lanes on one thread. Findings S1 to S5 concern the slicer, C1 to C5 the benches and CI's cost, H1
to H7 the logic and its flow, and one more reading of the changed plan gave Q1 to Q6. The logic's
hardened slice answers H1 to H7, C1, Q1 and Q6; the others are owed by the slicer, strobe delay, model
and two-chip work and stand open. Figures come from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 27 20 12

   * - id
     - failing case
     - sev.
     - fix
     - test or run
     - status
   * - S1
     - The 31 trim sinks a side double the slicer's integrating nodes.
     - A
     - The trim as a small third input pair from a per-slicer DAC.
     - slicer timing bench; 30-sample offset run
     - open
   * - S2
     - The SR stage and its wire take 382 of the slicer's 846 ps at slow.
     - A
     - Inverters sized for the SR's gates, q buffered for its wire and flop.
     - slicer timing bench, the drive's end against q's settle
     - open
   * - S3
     - Regeneration takes 316 ps with tau 71 ps.
     - B
     - A latch sized for its nodes.
     - slicer timing bench
     - open
   * - S4
     - The clock edge at the tails is 92 to 95 ps at slow.
     - B
     - A local clock stage per lane.
     - slicer timing bench, the edge
     - open
   * - S5
     - No data decision at slow sits near the threshold, so the settle row guards training and the
       capture window.
     - C
     - The rows stay; the capture margin at 2 mV is printed.
     - slicer timing bench
     - open
   * - C1
     - On a time-out sign-off kills the flow bench's process group, so its tools' CPU is never counted
       in the whole run's figure.
     - A
     - flow/run.sh stops its own flow before the bench's limit, reaps its tools, prints its CPU and
       fails.
     - whole run's CPU minutes in the README
     - partly: flow/run.sh runs both flows under its own budget (42 minutes), stops and reaps them
       there and prints their CPU minutes, so the whole run's figure counts them; the flow's CPU
       is over its 40 minutes (flow_cpu in signoff/pending)
   * - C2
     - delay_step and both ranges read coarse setting 0 only.
     - A
     - Rows over every setting that the logic selects.
     - delay bench at three corners
     - open
   * - C3
     - The model's strobe table simulates every code of every setting, nine times a run.
     - B
     - Every fourth code plus code 63 and two check codes, interpolated.
     - characterisation tests; model bench
     - open
   * - C4
     - The trim-polarity fault reruns the model bench at three corners.
     - B
     - A project row at tt alone.
     - fault caught at tt
     - open
   * - C5
     - slicer_timing runs its slow-only runs at every corner.
     - B
     - Those runs at slow alone.
     - slicer timing bench
     - open
   * - H1
     - One lane of the flat logic took 46.2 CPU minutes through the flow on one thread, four lanes
       106.9, so no flat cut of 16 lanes closes.
     - A
     - bq_lane hardened once with the stock flow's BLOCKS and placed 16 times under bq_top.
     - flow bench prints both runs and their CPU minutes
     - partly: the lane took 9.4 CPU minutes through the flow and the top 56.1 with the transmit
       planes still flat (flow run outside sign-off on three threads, RTL of commit a945cf9); the flow rows stay pending
   * - H2
     - 633 flip-flops and 3,183 cells a lane and 7,088 shared in flat synthesis.
     - B
     - One sequencer stepping every lane's training datapath, register reads through the address,
       the lane's transmit planes in the slice so the shared serialiser keeps only slots, flags and the
       PRBS7 ring.
     - cells and flip-flops printed by the flow; training counts at three corners
     - partly: bq_lane 3,048 cells and 559 flip-flops, bq_tx_lane 204 and 48, bq_top's own logic
       6,789 cells (Yosys on the typical library), against about 2,500, 550 and 6,000; cold training
       4143 to 4168 word clocks at three corners
   * - H3
     - Detailed routing's first pass leaves about 0.35 markers an instance and each later pass
       re-routes most of the die.
     - B
     - The cause found in the router's report first.
     - flow bench prints each iteration's violations
     - met: the first pass's Metal2 markers sit on cell pins, where global routing had filled 48.7 % of
       Metal2 and 7.7 % of Metal4; with Metal2 kept for pin access the first pass fell from 4,632 to
       2,444 markers and detailed routing from 41.5 to 17.4 CPU minutes on the flat logic at one lane
       (Bunquat design failures, section 5); in the hardened cut the lane routes to 0 after 4
       iterations and the top after 11 (flow run outside sign-off on three threads, RTL of commit a945cf9)
   * - H4
     - rx_q reached the bank captures at the end of a strobe tree of 1.67 to 2.08 ns at slow, past the
       slicers' q window.
     - A
     - Each lane's captures on its own bank clocks inside bq_lane, rx_q's input delay from the slicer's
       q at each corner: 0.90 ns latest (settled at 2 mV, slow) and 0.25 ns earliest (fast, below the
       336 ps at 20 mV by the measured slope), slicer timing bench of the clean-clone run of commit
       5061a84.
     - flow bench; capture bench at 900 and 250 ps
     - partly: the captures sit on the lane's own tree of 115 sinks (57 rising, 58 falling), and the
       lane's hold is -0.059 ns at slow, -0.050 at fast (flow run outside sign-off on three threads, RTL of commit a945cf9); the capture bench passes at 900 and
       250 ps
   * - H5
     - In lockstep (START = 2) slot n was read at the word clock just before entry n + 4 overwrote it.
     - A
     - The reader starts with one entry seen (START = 1).
     - capture bench: the read's lead over the overwrite at 16 phases of the word clock, and a
       planted reader one entry late
     - met: 10.0 to 19.4 ns at every phase, against a floor of one entry (10 ns), met exactly at half of the phases; the planted late
       reader falls to 0 ns at half of the phases and is caught (capture bench, RTL)
   * - H6
     - A training request from READY changed mode_half on the edge that dropped the divider's run
       request, while the strobe side still wrote.
     - B
     - The mode and the transmit width change when the hold is done, with the divider stopped and the
       FIFO empty.
     - logic bench: training requested from READY into each mode, then 256 words compared
     - met: retrain_ready_to_half and retrain_ready_to_full pass (logic bench, synthetic set)
   * - H7
     - due to due_o was a half-period path, -0.07 ns at slow for one lane.
     - B
     - Bank O counts on its own falling edge and arms its own load.
     - flow slack; capture bench
     - partly: the capture bench passes with bank O's own count; the lane's setup at slow is -0.182 ns
       (flow run outside sign-off on three threads, RTL of commit a945cf9), not yet read path by path
   * - Q1
     - A code that loses two words to its gate sees 96 of 127 PRBS7Q symbols.
     - B
     - Each code counts 8 whole entries after the gap and the dropped entry: strobe dwells of 12 word
       clocks, outer-trim dwells of 10, phase time-outs of 3328 for the strobe sweeps.
     - logic and model benches print the fewest symbols that a code counted and the counts
     - met: 128 symbols at every code; cold training 4166, 4168 and 4166 word clocks at full rate and
       4158, 4161 and 4158 in half speed at slow, tt and fast (model bench, signoff sim at each corner on
       the sources of this change)
   * - Q2
     - Codes 0 and 63 never run at settings 1 to 3.
     - A
     - Codes 0, 32 and 63 at every setting for the ranges.
     - delay bench at three corners
     - open
   * - Q3
     - The trim pair at 0.229 mV per mV needs +-328 mV of DAC.
     - B
     - A wider trim pair.
     - trim range at slow and fast
     - open
   * - Q4
     - The bench shares lacked the DLL bench.
     - B
     - The DLL bench with its own share.
     - CPU seconds of every bench
     - open
   * - Q5
     - No bench gives the slicer's shortest clock-to-q at fast.
     - B
     - One short fast run at outer-level overdrive.
     - slicer timing bench at fast
     - open: the flow takes 0.25 ns from the slope of the 2 to 20 mV runs until that run exists
   * - Q6
     - A block abstract with slow and fast views only, and 17 copies putting a slicer-less strobe lane
       in a DQ slice.
     - C
     - A typical view for the block; 16 copies, and the strobe lane's logic its own module (bq_strobe).
     - flow bench
     - met in the flow's structure: the lane's abstract is written at typical beside slow and fast,
       16 copies are placed, and bq_strobe is its own module in the top

The cut into hardened slices changed the plan's split of modules and clocks (the strobe lane's own
module with the one synchroniser, each lane's clock port, the transmit planes in a slice), so the
changed plan was given to one more reader with only the specification and the plan. Its five findings
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 27 20 12

   * - id
     - failing case
     - sev.
     - fix
     - test or run
     - status
   * - K1
     - The transmit planes and the receive captures were in one slice, although tx_ser2 sits at the
       controller's pads and the slicers at the DRAM's.
     - A
     - The transmit planes are a slice of their own on clk200 (bq_tx_lane), hardened once and placed
       16 times, and bq_lane holds the receive half only.
     - flow bench, both slices' runs
     - partly: bq_tx_lane is its own module on clk200 and bq_lane holds the receive half only; the flow
       does not yet harden bq_tx_lane, whose 16 copies stand flat in the top
   * - K2
     - The release's one-period path from bq_strobe reaches the farthest of 16 slices placed at their
       lanes' pitch, about 2.2 mm, and closes only to about 1.3 mm at slow.
     - A
     - The release passes a relay flip-flop on each lane's own clock beside the lane, and bq_strobe's
       divider takes it a period later to match, so each hop has a strobe period.
     - flow bench, the paths from strobe.strobe_sync to each relay and on to each slice; capture
       bench with the relays
     - partly: the relays are built and the capture bench passes with them; the top's setup at slow is
       -2.230 ns (flow run outside sign-off on three threads, RTL of commit a945cf9), not yet read path by path
   * - K3
     - The release after wake can land a strobe period off the one that ALIGN trained against, when a
       strobe edge sits at the request's transition or drifts across it while idle, and every word is
       then shifted by two symbols.
     - A
     - At full rate the wake's marker may move the slips once, as ALIGN's first marker does, at a cost
       of about 20 word clocks.
     - a model case whose release lands a strobe period late
     - partly: the realignment is built at full rate; in half speed a shifted wake still raises the
       flag and asks for training. No bench yet makes the release land late, because the model's
       synchroniser resolves at a fixed phase and moving the strobe by a whole period changes no
       sampled symbol
   * - K4
     - The word register and the clk200 register that takes it on the coinciding edge sat inside one
       slice, where the top sees only the abstract, so the skew between the top's wclk and clk200 trees
       was checked by neither run.
     - B
     - The word register stays in bq_top, so the two-cycle path from it into the transmit slice's pin
       is timed in the top run with both trees.
     - flow bench, top run
     - built: the word registers stay in bq_top and their paths into the planes are top paths; the
       top's slack is not yet met
   * - K5
     - In half-speed training each entry keeps 16 consecutive symbols of a 32-symbol word, so 8
       entries reach only 68 of the 127 PRBS7Q positions.
     - B
     - Not fixed. Sending one 16-symbol window twice a word, or a window after its predecessor, makes
       the kept halves consecutive only when the receive side keeps the second half. Before ALIGN it
       keeps 16 symbols at any offset, and at offsets past 16 an entry runs into the repeated half, so
       training flagged lane 0's qe0 in THRESHOLD (logic bench, tried and reverted). A continuous line
       keeps every 16-symbol window consecutive, so the next step is more entries a code in half
       speed or an entry of both halves.
     - a logic bench case that counts the PRBS7Q positions reaching the counters at each code
     - open

8. Findings of the corner runs on the hardened lane
===================================================

Three faults were found by running the lane's logic, slicer and wake at every corner with every
register at reset, beyond the cases that the project's benches held. Each row gives the failing case,
the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 27 20 12

   * - id
     - failing case
     - sev.
     - fix
     - test or run
     - status
   * - M1
     - The middle-trim crossing sat half of UNIT_INTERVAL (reset 120 codes, one UI only at fast) from the
       centre, so lane 0's middle slicers saw 41.7 mV there at slow.
     - A
     - The crossing found on the line by bisection, the register read only.
     - model bench rows crossing_input_full and crossing_input_half at three corners
     - built: 2.9, 1.2 and 4.2 mV at slow, tt and fast (model on recorded parameters)
   * - M2
     - tx_en rose with symbols on the planes, so the first symbol after idle left with tx_drv's tails
       off (2.7 % at tt).
     - A
     - The driver wakes balanced for one word clock.
     - wake bench at three corners; the model's wake fails a driver sending earlier
     - built: 99.5, 95.9 and 95.7 % (signoff sim)
   * - M3
     - The offset at the trained code reached 10.1 mV at fast, because t4's 16 units moved together and
       doubled the step into code 16.
     - A
     - t4 enables 15 units, one fewer than binary.
     - slicer bench at the search's own code, 30 samples at three corners
     - built: 5.1, 6.6 and 7.2 mV (signoff sim)
