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
run by `signoff` at the corner named. No block is drawn yet, so nothing comes from an extracted layout,
and the link model does not exist yet. Rows not met stand in `signoff/pending`.

RESULTS_TABLE

## Commands

Run the lane at typical (PRBS7Q through the transistor lane, pads and channel; about 25 minutes):

    make lane

Build everything and pass the tests, including the whole sign-off (this is what `.ci/run` calls):

    make check

The project needs `signoff`, the sign-off command of this machine, with ngspice 45 and the IHP SG13G2
PDK under `$PDK_ROOT`. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`. The C++ tools need g++ and FFTW
(Debian's libfftw3-dev), which `.ci/run` installs.

## Layout of the repository

| folder | contents |
|---|---|
| ip/tx, ip/rx, ip/ch | one subcircuit a file, and the parents tx_lane, rx_lane, channel and lane |
| bench | sign-off decks and the lane bench program; bench/blocks holds block benches |
| tools | measurement library (PRBS7Q, waveform tables, eye, level ratio, channel check) |
| tests | tests of the tools; tests/cases holds inputs the project writes |
| signoff | the configuration, the locked limits and the pending list |
| doc | datasheet, design review, design failures and plots |
