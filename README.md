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
3c6507d (79.1 minutes, 226.4 CPU minutes) unless the table names another run. Where a cell gives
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
| smallest eye height, slow, extracted | 40 mV | 120.1 mV at slow | lane bench, rx_cgfe extracted | met |
| smallest eye width, slow, extracted | 0.35 UI | 0.585 UI at slow | lane bench, rx_cgfe extracted | met |
| untrimmed level ratio | 0.92 | 0.984 slow, 0.990 tt, 0.993 fast | driver bench, schematic | met |
| input impedance at reset code, 800 MHz | 85 to 115 ohm | 106.8 slow, 97.8 tt, 89.8 fast | rxfe bench, rx_cgfe extracted | met |
| input impedance of the drawn block (its own configuration) | 85 to 115 ohm | 106.8 slow, 97.8 tt, 89.8 fast (code 0: 120.7, 110.9, 102.0; code 15: 97.6, 89.2, 81.8) | rxfe bench in bunquat_cgfe.toml, extracted | met |
| DRC and LVS of the drawn block | no error, match | no DRC violation; LVS 65 devices and 11 ports match; area 66,043 um2; the planted missing gate contact caught by LVS | bunquat_cgfe.toml | met |
| slicer offset after trim, 30 samples | 10 mV | 3.66 mV worst of 30 samples (untrimmed up to 52.9 mV) | slicer bench, schematic with mismatch | met |
| first symbol after 500 ns idle | 90 % | 99.8 % slow, 98.6 % tt, 98.4 % fast | wake bench, rx_cgfe extracted | met |
| cold training, full rate and half speed | 8192 word clocks | full rate slow 3587, tt 3589, fast 3587; half speed slow 3580, tt 3584, fast 3580 (nominal cases; all 13 cases passed at every corner) | model bench, model | met |
| wake with kept codes, each mode | 64 word clocks | full rate 30, 31, 30; half speed 29, 30, 29 (slow, tt, fast; a mode switch into half speed 50 to 52) | model bench, model | met |
| model against transistors, eye height | 20 % | slow 4.5 %, tt 11.0 %, fast 13.5 % | lane bench, model and rx_cgfe extracted | met |
| energy, tt, full rate | 35 pJ/bit | 15.16 pJ/bit | lane bench, rx_cgfe extracted | met |
| stretch: energy | 20 pJ/bit | 15.16 pJ/bit | lane bench, rx_cgfe extracted | met (gates nothing) |
| stretch: error-rate estimate | 1e-12 | slow 10^-15.6 | model bench, model (1 mV rms noise, 2 ps rms jitter, +-20 ps skew, 20 mV offset sigma) | met (gates nothing) |
| strobe delay step | 8 ps | 7.58 ps slow, 7.62 ps tt, 5.86 ps fast | delay bench, schematic | met |
| strobe delay range, early and late | 150 ps | 227.8 and 214.4 ps slow, 220.5 and 213.4 ps tt, 167.2 and 158.9 ps fast | delay bench, schematic | met |
| rx_gain outer step (own row) | 0.97 | 0.989 to 0.991 over slow, tt and fast | gain bench, schematic, rx_cgfe extracted | met |
| rx_gain incremental gain at the outer level over the centre's (own row) | 0.94 | 0.973 to 0.976 over slow, tt and fast | gain bench, schematic, rx_cgfe extracted | met |
| rx_gain -3 dB into six slicers (own row) | 1.6 GHz | 1.90 GHz slow, 2.69 GHz fast | gain bench, schematic, rx_cgfe extracted | met |
| slicer settled 5 mV after its clock edge, slow (own row) | 400 ps | 848 ps (600 tt, 433 fast) | slicer timing bench, schematic (clean-clone run of commit 5061a84) | unmet (pending, four attempts on a rebuild recorded) |
| slicer sampling function, peak to 10 % after it, slow (own row) | 60 ps | 88.5 ps (69.8 tt, 48.0 fast) | slicer timing bench, schematic (clean-clone run of commit 5061a84) | unmet (pending) |
| slicer threshold's memory of the last decision (own row) | 4 mV | 2.6 mV slow, 0.55 tt, 0.23 fast | slicer timing bench, schematic (clean-clone run of commit 5061a84) | met |
| replayed 0 0 0 3 0 segment decided right (own row) | yes | yes at slow, tt and fast | slicer timing bench, schematic (clean-clone run of commit 5061a84) | met |
| logic bench around the model | 0 failures, flag raised | 0 failures, unreachable offset flagged (lane 5, qo2, OFFSET) | logic bench, model on the synthetic parameter set | met |
| logic reset test in Icarus | no unknown output | 0 unknown output bits | logic bench | met |
| OpenROAD flow, slack and violations | 0 ns, 0 | the flow bench has a 50-minute limit on one thread (its budget), which the flow cannot meet; a run outside sign-off (RTL of commit 0b27d82, one thread) reached the end of global routing after 44.9 CPU minutes with setup -0.945 ns and hold -2.012 ns at slow (rx_q into the bank captures behind a 2 ns strobe tree), and its detailed routing had 5,207 markers at 30 % of the first iteration 17 minutes later | flow bench; flow run outside sign-off, logic after global routing | unmet (four attempts recorded) |

The project's own rows hold the trained instant and every slicer's threshold to a quarter of the
model's eye on the transistor lane: instant 0.001 to 0.015 and threshold 0.090 to 0.119 over the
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
lists a failing one as a miss; none failed in that run. The logic bench runs on tests/cases/link_synthetic.params, a synthetic parameter set made from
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
these Debian packages where they are missing. `.ci/run` ends with one line that gives the whole run's wall time and CPU minutes (user and system,
children included), for the CPU budget of about 150 minutes in Bunquat architecture, section 7, and
`make check` prints every bench's CPU seconds after the sign-off (build/bin/bench_cpu, also `make
bench-cpu`). In the clean-clone run of commit 3c6507d the benches cost the CPU seconds below.

| bench | slow | tt | fast |
|---|---|---|---|
| lane (block runs, training on the model, transistor lane) | 1093 | 1150 | 1268 |
| model (block runs, training and cases) | 793 | 781 | 815 |
| delay (four coarse settings) | 1386 | 1417 | 1352 |
| slicer (30 mismatch samples, tt only) | | 537 | |
| wake | 157 | 172 | 169 |
| gain | 17 | 16 | 14 |
| slicer timing (clean-clone run of commit 5061a84) | 728 | 696 | 687 |
| driver, rxfe, logic | about 8, 2 | about 8, 2, 10 | about 8, 2 |
| flow (one thread) | | timed out at its 50-minute limit; it prints no CPU line then | |
| fault rerun: trim polarity (model bench) | 633 | 549 | 621 |
| fault reruns: equal tails (driver bench, three corners), saturated trim (logic) | | about 28 in all, 10 | |

The CPU seconds that the benches print add up to about 217 CPU minutes without the flow, and
`time` gave the whole run 79.1 minutes of wall time and 226.4 CPU minutes (user 224.0, system 2.3),
against the budget of 150 for the whole run (ci_time in `signoff/pending`). The two figures leave no
room for the flow's 50 minutes on one thread, so one of them does not count what it seems to; which
one was not found. The delay bench (about 1,400 CPU
seconds a corner against 300) and the block runs inside the model and lane benches (about 650 a
corner, against a characterisation of 300) are the largest levers left. The clean-clone run of
commit 5061a84, which added the slicer timing bench (about 35 CPU minutes over its three corners),
took 80.3 minutes of wall time and 262.0 CPU minutes (user 259.6, system 2.4, from `time`): inside
CI's 120 minutes, far over the budget of 150 CPU minutes.
The logic goes through the kit's stock OpenROAD flow with `make flow` (flow/run.sh with
flow/config.mk and the constraints flow/bq_top.sdc, work in build/flow), which prints the flip-flop and cell counts after synthesis, then setup and hold slack at the slow and
fast corners, the routing violations, the slew, capacitance and fanout violations, the unconstrained
endpoints, the strobe domain's sinks and the flow's CPU minutes; sign-off runs the same script as its
flow bench, on one thread.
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
| rtl, tb | the logic in SystemVerilog, and its reset test in Icarus |
| flow | the OpenROAD flow script of the logic, its configuration, constraints, hooks and figure reader |
| model | the link model around the Verilated logic, and its parameter file |
| bench | sign-off decks, the block characterisation, the strobe delay program that runs its deck once a coarse setting, the lane, model, logic and power bench programs, and the configurations outside CI (crossed, power) |
| tools | measurement library (PRBS7Q, waveform tables, eye, level ratio, channel check) and the finger merge of extracted netlists |
| tests | tests of the tools, the model, the characterisation, the bench programs and the flow's figure reader; planted faults; tests/cases holds inputs the project writes |
| layout | the layout script of rx_cgfe and the plot of a drawn block |
| signoff | the configurations (bunquat.toml for the lane, bunquat_cgfe.toml for the drawn input stage), the locked limits and the pending list |
| doc | datasheet, design review, design failures, crossed corners and plots |
