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

Every figure below comes from the schematic (kit devices with junction areas and estimated wire loads),
from the whole sign-off runs (`bash .ci/run` on clean clones) of commits c5b55f5 and 80dbed7, which agree to the digit where both finished; the fast lane figure is from the second, whose lane run limit is 90 minutes. No block is drawn
yet, so nothing comes from an extracted layout, and the link model does not exist yet. Rows marked
unmet stand in `signoff/pending` with their reason.

| row | limit | figure | source | status |
|---|---|---|---|---|
| error-free PRBS7Q, typical | 127 symbols at tt | 58 symbols, then 3 errors in 127 (320 bits simulated) | lane bench, schematic | unmet |
| error-free PRBS7Q, every corner | 127 symbols | tt 58, slow 32, fast 127 | lane bench, schematic | unmet |
| smallest eye height, slow, extracted | 40 mV | -19.3 mV at slow (80.1 mV at tt) | lane bench, schematic (no layout yet) | unmet |
| smallest eye width, slow, extracted | 0.35 UI | 0 UI at slow (0.40 UI at tt) | lane bench, schematic (no layout yet) | unmet |
| untrimmed level ratio | 0.92 | 0.984 slow, 0.990 tt, 0.993 fast | driver bench, schematic | met |
| input impedance at reset code, 800 MHz | 85 to 115 ohm | 107.7 slow, 98.2 tt, 89.9 fast | rxfe bench, schematic | met |
| slicer offset after trim, 30 samples | 10 mV | 3.66 mV worst (0.15 to 3.66) | slicer bench, schematic with mismatch | met |
| slicer offset before trim | printed | up to 52.9 mV over 30 samples (19.9 mV rms) | slicer bench, schematic with mismatch, `signoff sim --samples 30` | printed |
| first symbol after 500 ns idle | 90 % | not measured | wake bench not built | unmet |
| cold training, wake, each mode | 8192, 64 word clocks | not measured | logic and model not built | unmet |
| model against transistors | 20 % | not measured | model not built | unmet |
| energy, tt, full rate | 35 pJ/bit | 13.8 pJ/bit | lane bench, schematic | met |
| stretch: energy | 20 pJ/bit | 13.8 pJ/bit | lane bench, schematic | met (gates nothing) |
| stretch: error-rate estimate | 1e-12 | not measured | model not built | unmet |
| strobe delay step | 8 ps | 7.25 ps worst (slow) | delay bench, schematic | met |
| strobe delay range, early and late | 150 ps | 161.2 and 162.3 ps worst (fast) | delay bench, schematic | met |
| logic bench, unreachable offset, reset test | 0 failures, flag, 0 unknown | not measured | logic not built | unmet |
| OpenROAD flow, slack and violations | 0 ns, 0 | not measured | logic not built | unmet |

The lane's eye at typical is open at the slicer input (80 mV and 0.40 UI at the trained instant), yet
bank O's outer slicers make three errors in 127 symbols: inner levels of +-150 mV cross references of
+-169 mV, because the ladder tap and the trims are not trained on the slicers' own decisions yet. The strobe codes, the ladder tap and the trims of the
lane come from its own probe run (a short PRBS7Q run at default codes and a run of the strobe path), not
yet from training on the link model. The trims stay at code 16.

## Commands

Run the lane at typical (PRBS7Q through the transistor lane, pads and channel; about 35 minutes):

    make lane

Build everything and pass the tests, including the whole sign-off (this is what `.ci/run` calls):

    make check

The project needs `signoff`, the sign-off command of this machine, with ngspice 45 and the IHP SG13G2
PDK under `$PDK_ROOT`. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`. The C++ tools need g++ and FFTW
(Debian's libfftw3-dev) and the plots need gnuplot. Both commands install these Debian packages where
they are missing, and `make check` takes about an hour on 8 cores.

## Layout of the repository

| folder | contents |
|---|---|
| ip/tx, ip/rx, ip/ch | one subcircuit a file, and the parents tx_lane, rx_lane, channel and lane |
| bench | sign-off decks and the lane bench program; bench/blocks holds block benches |
| tools | measurement library (PRBS7Q, waveform tables, eye, level ratio, channel check) |
| tests | tests of the tools; tests/cases holds inputs the project writes |
| signoff | the configuration, the locked limits and the pending list |
| doc | datasheet, design review, design failures and plots |
