# Bunquat

Bunquat is the write-data slice of a DRAM interface on IHP SG13G2 1.2 V CMOS: 16 DQ lanes and a strobe
carrying PAM4 at 1.6 GBd (3.2 Gb/s a lane). It uses differential current-mode signalling with a cascode
split across the channel. The controller's driver is the current-switching half and the DRAM's
common-gate receiver is the transimpedance half, so the line carries current rather than voltage swing,
after R. Esper-Chain, F. Tobajas and R. Sarmiento, "Differential current mode serial link for 2 Gb/s in
GaAs technology", Microelectronics Journal 33 (2002), section 2.

```
 word 32b  +-------------+ 8b/plane +--------+ 4b +--------+ CMOS +-----------+ CML +--------+  pad
 --------->| 16:8 (RTL)  |--------->| tx_ser2|--->| tx_mux4|----->| tx_predrv |---->| tx_drv |--+
           +-------------+  MSB,LSB +--------+    +--------+      +-----------+     | 4 + 2mA|  |
  ck400 x8, ck200 x2 -> tx_clkbuf;  iref -> tx_bias -> tails                        +--------+  |
  strobe: tx_mux4 (odd phases, 1010) -> tx_predrv x2 -> tx_drv                ch_esd, ch_rlgc,   |
                                                                              ch_step, ch_esd    |
 q x6  +-----------+ cke/cko +-----------+   +--------+   +--------+   +---------+             |
 <-----| rx_slicer |<--------| rx_clkbuf |<--| rx_dly |<--| rx_s2c |<--| rx_gain |<- rx_cgfe (strobe)
       | + SR latch|  spine  +-----------+   +--------+   +--------+   +---------+
       +-----------+<--- rx_gain <--- rx_cgfe (data) <-----------------------------------------+
             ^ thresholds from rx_ladder (replica of the driver current, tap code)
```

## Results

Every figure below comes from the whole sign-off run of `bash .ci/run` on a clean clone of commit
df63192 (86.5 minutes, 343.6 CPU minutes) unless the table names another run. That run ended in
SIGNOFF FAIL: the model bench at fast did not finish within its 30-minute limit while other runs
shared the machine, so the four training rows had no figure at fast and the trim-polarity fault could
not be judged. Its limit is now 45 minutes (about 15 CPU minutes a corner). The latest clean-clone run,
of commit 304a425 (79.3 minutes, 372.8 CPU minutes), ended in SIGNOFF OPEN with every failure on the
pending list and the model bench finished at every corner; its figures are named only where a row
cites that run. The block rows gave the same figures as in the clean-clone run of commit 3c6507d. Where a cell gives
slow only, the run printed tt and fast too but their lines were not kept. The input stage rx_cgfe is drawn: its figures come from
its extracted layout (capacitance only, parallel fingers merged, the wire resistances of the layout
script in series). The other blocks are schematics (kit devices with junction areas and estimated wire
loads), and training comes from the link model, as the source column says. The lane runs on the codes
that the logic found when it trained on the model at the same corner, from block runs that the same
bench makes first. Rows marked unmet stand in `signoff/pending` with their reason and attempts.

| row | limit | figure | source | status |
|---|---|---|---|---|
| error-free PRBS7Q, typical | 127 symbols at tt | 127 symbols (304 bits simulated) | lane bench, rx_cgfe extracted | met |
| error-free PRBS7Q, every corner | 127 symbols | slow 127, tt 127, fast 127 | lane bench, rx_cgfe extracted | met |
| smallest eye height, slow, extracted | 40 mV | 120.2 mV at slow | lane bench, rx_cgfe extracted | met |
| smallest eye width, slow, extracted | 0.35 UI | 0.585 UI at slow, as the span of sampling instants over which the smallest eye stays open at some threshold, the threshold free to move with the instant (the opening at one fixed level, such as the trained threshold, is narrower) | lane bench, rx_cgfe extracted | met |
| untrimmed level ratio | 0.92 | 0.984 slow, 0.990 tt, 0.993 fast | driver bench, schematic | met |
| input impedance at reset code, 800 MHz | 85 to 115 ohm | 106.8 slow, 97.8 tt, 89.8 fast | rxfe bench, rx_cgfe extracted | met |
| input impedance of the drawn block (its own configuration) | 85 to 115 ohm | 106.8 slow, 97.8 tt, 89.8 fast (code 0: 120.7, 110.9, 102.0; code 15: 97.6, 89.2, 81.8) | rxfe bench in bunquat_cgfe.toml, extracted | met |
| DRC and LVS of the drawn block | no error, match | no DRC violation; LVS 65 devices and 11 ports match; area 66,043 um2; the planted missing gate contact caught by LVS | bunquat_cgfe.toml | met |
| slicer offset after trim, 30 samples at each corner | 10 mV | at the code the logic's trim search reaches: 5.13 mV slow, 6.59 tt, 7.18 fast, worst of 30 samples each (untrimmed up to 49.4, 52.6 and 54.9 mV) | slicer bench, schematic with mismatch (signoff sim of commit 4d34240, one corner a run; the same figures in the clean-clone run of commit 304a425) | met |
| first symbol after 500 ns idle | 90 % | 99.8 % slow, 98.6 % tt, 98.4 % fast | wake bench, rx_cgfe extracted | met |
| cold training, full rate and half speed | 8192 word clocks | full rate slow 4143, tt 4165; half speed slow 4154, tt 4158 (nominal cases, every code counting 128 symbols); at fast no figure in that run (time-out); a signoff sim of the model bench at fast on the sources of commit b34a06b gave 4143 and 4154 | model bench, model | met at slow and tt; fast met in the signoff sim only |
| wake with kept codes, each mode | 64 word clocks | full rate 29 slow, 30 tt; half speed 28, 29; fast 29 and 28 in the signoff sim above; a mode switch into half speed 47 | model bench, model | met at slow and tt; fast met in the signoff sim only |
| model against transistors, eye height | 20 % | slow 8.0 %, tt 11.0 %, fast 13.1 % | lane bench, model and rx_cgfe extracted | met |
| energy, tt, full rate | 35 pJ/bit | 15.16 pJ/bit | lane bench, rx_cgfe extracted | met |
| stretch: energy | 20 pJ/bit | 15.16 pJ/bit | lane bench, rx_cgfe extracted | met (gates nothing) |
| stretch: error-rate estimate | 1e-12 | slow 10^-24.3 | model bench, model (1 mV rms noise, 2 ps rms jitter, +-20 ps skew, 20 mV offset sigma) | met (gates nothing) |
| strobe delay step | 8 ps | 7.58 ps slow, 7.62 ps tt, 5.86 ps fast | delay bench, schematic | met |
| strobe delay range, early and late | 150 ps | 227.8 and 214.4 ps slow, 220.5 and 213.4 ps tt, 167.2 and 158.9 ps fast | delay bench, schematic | met |
| rx_gain outer step (own row) | 0.97 | 0.989 to 0.991 over slow, tt and fast | gain bench, schematic, rx_cgfe extracted | met |
| rx_gain incremental gain at the outer level over the centre's (own row) | 0.94 | 0.973 to 0.976 over slow, tt and fast | gain bench, schematic, rx_cgfe extracted | met |
| rx_gain -3 dB into six slicers (own row) | 1.6 GHz | 1.90 GHz slow, 2.69 GHz fast | gain bench, schematic, rx_cgfe extracted | met |
| slicer settled 5 mV after its clock edge, slow (own row) | 400 ps | 848 ps (600 tt, 433 fast) | slicer timing bench, schematic (clean-clone run of commit 5061a84) | unmet (pending, four attempts on a rebuild recorded) |
| slicer sampling function, peak to 10 % after it, slow (own row) | 60 ps | 88.5 ps (69.8 tt, 48.0 fast) | slicer timing bench, schematic (clean-clone run of commit 5061a84) | unmet (pending) |
| slicer threshold's memory of the last decision (own row) | 4 mV | 2.6 mV slow, 0.55 tt, 0.23 fast | slicer timing bench, schematic (clean-clone run of commit 5061a84) | met |
| replayed 0 0 0 3 0 segment decided right (own row) | yes | yes at slow, tt and fast | slicer timing bench, schematic (clean-clone run of commit 5061a84) | met |
| logic bench around the model | 0 failures, flag raised | 0 failures in 9 cases, unreachable offset flagged (lane 5, qo2, OFFSET) | logic bench, model on the synthetic parameter set | met |
| logic reset test in Icarus | no unknown output | 0 unknown output bits | logic bench | met |
| OpenROAD flow, slack and violations | 0 ns, 0 | under sign-off on one thread the script stopped both runs at its 40-minute budget (39.5 CPU minutes, the lane 8.8 of them, the top in detailed routing), so no slack was printed; a run outside sign-off on three threads (RTL of commit a945cf9) finished both: lane 9.4 CPU minutes, setup -0.182 ns and hold -0.059 ns at slow; top 56.1 CPU minutes with the transmit planes flat, setup -2.230 ns at slow, hold +0.007 ns; both routed to 0 markers | flow bench; flow run outside sign-off | unmet (five attempts recorded) |

The project's own rows hold the trained instant and every slicer's threshold to a quarter of the
model's eye on the transistor lane: instant 0.001 to 0.033 and threshold 0.086 to 0.107 over the
three corners. A row of the project's own holds the flow's slew, capacitance and fanout violations
and unconstrained endpoints at 0; it stands in `signoff/pending` with the flow rows. The lane carried
127 symbols at every corner with the linear rx_gain; the slicer's slow resolution that turned one
decision in the run of commit 9a1ec51 is not yet rebuilt, so the margin of that decision is not known.

On the schematic input stage the lane carried 127 symbols at every corner with eyes of
69.3, 79.3 and 88.5 mV (sign-off run of commit 86fa864). The power per mode comes from the
`make power-modes` run on the sources of commit 419370a, outside CI, with schematic blocks, the extracted
rx_cgfe and lane 0's codes trained at tt. In that run the lane's supply power at tt was 45.69 mW at full
rate, 45.52 mW in half speed and 17.73 mW in idle. The lane bench of the run of commit 9a1ec51 gave
45.7 mW at full rate. `signoff run --release` passes on bunquat_cgfe.toml (SIGNOFF PASS). On bunquat.toml it was started on
commit 9a1ec51 and stopped after its lock check, because a release runs every check (a whole run of the
length given below), and the rows open in `signoff/pending` (the flow's rows) are rows that a release does not allow.

The cold training and wake figures above are those of each mode's nominal case (no strobe shift, the
model's own rx_s2c sign). The model bench prints every other case with its figures and verdict and
lists a failing one as a miss. At tt, cold_full_early and cold_half_early flag lane 12's qo1 in
THRESHOLD; the logic of commit 15976b1 flags the same slicer on the same parameters (model_cases in
`signoff/pending`). Since the logic was cut into hardened slices every code counts 8 whole entries,
so cold training takes about 4,150 word clocks instead of 3,590. In half speed those 128 symbols
cover 68 of the 127 PRBS7Q positions (review finding K5, open). The logic bench runs on tests/cases/link_synthetic.params, a synthetic parameter set made from
equations with a main cursor of 0.85 and not characterised at any corner.

## Commands

Run the lane at typical (block runs, training on the model, then PRBS7Q through the transistor lane,
pads and channel; about 30 minutes):

    make lane

Build everything and pass the tests, including the whole sign-off (this is what `.ci/run` calls):

    make check

The project needs `signoff`, the sign-off command of this machine, with ngspice 45 and the IHP SG13G2
PDK under `$PDK_ROOT`, Verilator and Icarus Verilog, and OpenROAD-flow-scripts under `$FLOW_HOME` with
Yosys, OpenROAD and KLayout for the logic's flow. The drawn input stage needs KLayout's Python module
in `$PYTHON_EXE` (the kit's PCells are placed by layout/rx_cgfe.py) and Magic and Netgen, which `signoff`
runs for DRC, LVS and extraction. `make layout` builds the GDS, prints the resistance of the wires that
carry the line current, checks that the decks carry the same values, extracts the block with
`signoff extract` and merges its parallel fingers (build/bin/netlist_merge) into the netlist that the
benches simulate. `make layout-plot` draws doc/layout_rx_cgfe.png. `signoff run` ends with one verdict line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. The
C++ programs need g++ and FFTW (Debian's libfftw3-dev) and the plots need gnuplot. Both commands install
these Debian packages where they are missing. `.ci/run` prints a line that gives the whole run's wall time and CPU minutes (user and system,
children included), for the CPU budget of about 150 minutes in Bunquat architecture, section 7, then
ends with signoff's verdict lines once more, bunquat.toml's last; and
`make check` prints every bench's CPU seconds after the sign-off (build/bin/bench_cpu, also `make
bench-cpu`). In the clean-clone run of commit 304a425 (the latest, on an otherwise idle machine) the
benches cost the CPU seconds below.

| bench | slow | tt | fast |
|---|---|---|---|
| lane (block runs, training on the model, transistor lane) | 1298 | 1353 | 1503 |
| model (block runs, training and cases) | 887 | 854 | 947 |
| delay (four coarse settings) | 1629 | 1656 | 1655 |
| slicer (30 mismatch samples a corner) | 577 | 674 | 611 |
| slicer timing | 929 | 902 | 875 |
| wake | 189 | 202 | 192 |
| gain | 21 | 22 | 20 |
| driver, rxfe, logic | 14, 3 | 18, 3, 13 | 13, 3 |
| flow (one thread, both runs) | | 2400 (40.0 CPU minutes, stopped at its budget; the lane's run 8.2), printed in minutes, so bench_cpu lists its seconds as missing | |
| fault rerun: trim polarity (model bench) | 870 | 779 | 823 |
| fault reruns: equal tails (driver bench, three corners), saturated trim (logic) | | 35 in all, 14 | |

The benches' own CPU lines add up to 284.4 CPU minutes without the flow and 326.4 with the fault
reruns, and `time` gave the whole run 79.3 minutes of wall time and 372.8 CPU minutes (user 369.4,
system 3.4), which counts the flow's 40.0, because the script stops its own tools before the bench's
limit. The run ended in SIGNOFF OPEN (make check exit 0). The budget is 150 CPU minutes for the whole
run (ci_time in `signoff/pending`), so the run is about 2.5 times over it; the clean-clone run of
commit 84eafea, the first with bunquat.toml signed off last, took 70.0 minutes wall and 301.8 CPU
minutes (user 299.1, system 2.8), make check exit 0, SIGNOFF OPEN, its benches 228.3 CPU minutes
without the flow (the same benches' CPU seconds differ by up to 20 % between runs on this machine); on 2 cores it would exceed
CI's 120-minute wall limit. The delay bench (about 1,650 CPU seconds a corner against 300), the block
runs inside the model and lane benches and the flow are the largest levers left.
The logic is cut into a receive slice, bq_lane, hardened once and placed once per lane, under a small
top. It goes through the kit's stock OpenROAD flow with `make flow` (flow/run.sh, work in build/flow)
in two runs: bq_lane through the flow's BLOCKS (flow/bq_lane/config.mk and flow/bq_lane/bq_lane.sdc),
then bq_top with its 16 copies (flow/config.mk and flow/bq_top.sdc). The script prints each run's
flip-flop and cell counts after synthesis, then setup and hold slack at the slow and fast corners, the
routing markers after each detailed-routing iteration, the slew, capacitance and fanout violations, the
unconstrained endpoints, the strobe sinks and each run's CPU minutes. It stops both runs within its own
budget of 40 minutes (flow/budget.py), so that their CPU time is counted, and then fails. Sign-off runs
the same script as its flow bench, on one thread.
Longer runs outside CI are make targets: `make crossed-corners` (the block benches at
crossed corners, recorded in Bunquat crossed corners), `make power-modes` (the lane's supply power at
full rate, half speed and idle) and `make model-levels-check` (the lane on codes from a model
whose levels read 10 % high). The slicer timing bench replays tests/cases/slicer_replay_segment.sp,
which `python3 tools/replay_segment.py LANE_TXT 100 RUN` cuts from the lane bench's waveform (lane.txt)
at slow.

## Layout of the repository

| folder | contents |
|---|---|
| ip/tx, ip/rx, ip/ch | one subcircuit a file, and the parents tx_lane, rx_lane, channel and lane |
| rtl, tb | the logic in SystemVerilog (bq_lane, the receive slice, and bq_tx_lane, the transmit planes, under bq_top), its reset test and the capture bench in Icarus |
| flow | the OpenROAD flow script of the logic, the configurations and constraints of the lane and the top, hooks, the script's budget and the figure reader |
| model | the link model around the Verilated logic, and its parameter file |
| bench | sign-off decks, the block characterisation, the strobe delay program that runs its deck once a coarse setting, the lane, model, logic and power bench programs, and the configurations outside CI (crossed, power) |
| tools | measurement library (PRBS7Q, waveform tables, eye, level ratio, channel check) and the finger merge of extracted netlists |
| tests | tests of the tools, the model, the characterisation, the bench programs and the flow's figure reader; planted faults; tests/cases holds inputs the project writes |
| layout | the layout script of rx_cgfe and the plot of a drawn block |
| signoff | the configurations (bunquat.toml for the lane, bunquat_cgfe.toml for the drawn input stage), the locked limits and the pending list |
| doc | datasheet, design review, design failures, crossed corners and plots |
