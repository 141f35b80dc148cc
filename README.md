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

The lane carries PRBS-7 through the pads, the 1 m channel model and the bench receiver with every block of its data path and clock path as transistors. The codes are set by hand in `netlists/codes.toml`: corrector code 64, tail code 21, and the 1 m preset of 2 pre and 18 post units (main 44), which `channel/preset.py` chose on the channel model for the widest eye at ss. A transient run proves no low error rate, and ngspice's devices are silent in transient, so the lane reports how many bits it compared.

Lane figures come from `signoff run signoff/gialt.toml`, bench `lane`, on the schematic, with 254 bits compared after start-up and flight at each corner.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| bit errors over bits compared | 0 / 254 | 0 / 254 | 0 / 254 | 0 errors, 254 bits or more | schematic, lane |
| eye height at the bench receiver (mVppd) | 19.3 | 9.5 | 39.8 | 40 or more, **unmet** | schematic, lane |
| eye width (UI) | 0.81 | 0.75 | 0.83 | 0.5 or more | schematic, lane |
| energy (pJ/bit) | 0.78 | 0.62 | 0.96 | 1.9 or less at tt (stretch 1.2) | schematic, lane |
| 4:2 to tap-latch crossing margin (ps) | 34.6 | 46.4 | 26.6 | 10 or more (own row) | schematic, lane |
| CML mux output time constant (ps) | 7.6 | 9.7 | 6.6 | 10 or less (own row) | schematic, cml_mux |

Energy counts the supply of the data path, clock path, front end and tail reference, and leaves out the gearbox flops' own supply and the bench.

Block benches run by hand with `signoff sim` give these figures (schematic):

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| launch swing, taps off (Vppd) | 0.396 | 0.347 | 0.428 | frontend |
| de-emphasis, post 22 units (dB) | 9.74 | 9.55 | 9.74 | frontend |
| corrector range from code 64, low / high (ps) | 16.4 / 16.0 | 26.4 / 17.8 | 16.3 / 16.0 | clock_path |
| corrector step near code 64, worst (ps) | 0.256 | 0.303 | 0.260 | clock_path |
| clock edge 20-80%, slowest (ps) | 9.8 | 12.8 | 7.8 | clock_path |

The channel model loses 14.00 dB at 8 GHz over 1 m and 18.00 dB over the longer length (model, `channel/generate.py`). On the channel model the 1 m preset gives an estimated 76.1 mVppd and 0.91 UI at tt and 66.5 mVppd at ss, with an ideal transmitter edge and no jitter or noise (model, `channel/preset.py`).

![channel loss](doc/img/channel_loss.png) ![eye at tt](doc/img/eye_tt.png)

The lane's eye height is the main open item. It is well under both the limit and the channel model's estimate for the same taps, and the eye shows long-run levels that differ by about 20 mV. Every row that is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list.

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
