# Gialt

Gialt is a 16 Gb/s NRZ transmitter lane for the uplink of a pixel-detector readout chip, in ASAP7 FinFETs at 0.7 V. It takes a 32-bit word at 500 MHz, serialises it through a CMOS double-data-rate tree and three CML 2:1 muxes, and drives 1 m of low-mass flex cable through a three-tap nMOS CML driver. The half-rate clock is distributed in CMOS and switches the tails of the CML muxes directly, so no CML clock buffer burns static current and the mux stack keeps its swing at 0.665 V. A duty-cycle corrector removes the duty distortion that this CMOS clock brings.

It is a pre-layout design on the PDK's predictive models. Every block of the data path and the clock path is a hand-written transistor subcircuit in `cells/`.

```
word[31:0] @500 MHz
  gearbox output flops (kit DFFHQNx1, clk2g)       8 x 2 Gb/s
  8:4 CMOS DDR muxes (clk2g)                       4 x 4 Gb/s
  4:2 CMOS DDR muxes (clk4g_i even, clk4g_q odd)   2 x 8 Gb/s
  tap-alignment latches (clk8g)                    pre, main, post, 1 UI apart
  3 CML 2:1 muxes, clock on tail (clk8g)           16 Gb/s
  nMOS CML driver, segmented tails, 50 ohm loads, pad 150 fF
  1 m flex (14 dB at 8 GHz)  ->  bench receiver, 100 ohm, 150 fF

ck8_p/ck8_n (50 ohm) -> ck_rx -> dcc (7-bit) -> ck_buf -> clk8g_p/n
rst_n -> rst_sync (clk8g) -> div2 -> clk4g_i/q -> div2 -> clk2g
```

## Results

RESULTS_TABLE

## Use

The project needs ngspice 45, the ASAP7 PDK under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which is installed on the design machines and is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Run the lane at the typical corner and print its figures:

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
make lane
```

Run every test, regenerate the channel, run the whole sign-off and print the open items (this is what CI runs):

```
make check
```

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE |
| `netlists/` | levels above the leaf blocks, and the hand-set codes of the lane |
| `benches/` | plain ngspice block benches |
| `channel/` | channel generator and its generated SPICE views |
| `gialt/` | the lane bench, measurements and PRBS generators |
| `standin/` | behavioural stand-ins, used only to debug the lane outside sign-off |
| `signoff/` | sign-off configuration, locked limits and the open items |
| `doc/` | design review, design notes and plots |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
