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

ck8_p/ck8_n (50 ohm) -> ck_rx -> dcc (7-bit) -> ck_buf -> clk8g_p/n -> duty_det
rst_n -> rst_sync (clk8g) -> div2 -> clk4g_i/q -> div2 -> clk2g -> logic (rtl/)
tail_dac -> ibias -> driver taps and replica
```

The lane trains itself. After rst_n the logic (`rtl/`, SystemVerilog on clk2g) runs a chopped binary search of the corrector code on the duty detector, then of the tail code on the swing replica, and then sends PRBS-7 or the user's words. Its registers and bring-up sequence are in `doc/logic.rst`, and the link model that it is trained on in CI is in `doc/model.rst`.

## Results

Each lane run first measures the corner's own blocks (the corrector's curve over every code, the duty detector, the replica's curve and its path's time constant), builds the model from them, lets the logic find the codes on that model in Icarus under cocotb, and then runs the whole transistor lane with the codes found. The lane carries PRBS-7 through the pads, the 1 m channel model and the bench receiver with every block of its data path and clock path as transistors. A transient run proves no low error rate, and ngspice's devices are silent in transient, so the lane reports how many bits it compared: 254, two PRBS-7 periods, in a window that opens once the bias, the pads and the far-end common mode have settled.

Lane figures come from bench `lane` on the schematic (RESULTS_RUN).

RESULTS_TABLE

Energy counts the supply of the data path, clock path, duty detector, replica and tail reference, and leaves out the gearbox flops' own supply and the bench. The model rows compare the statistical model's PRBS-7 eye, built from pulse responses of the corner's own front end through the channel's S-parameters, with the transistor lane on the same pattern.

The logic bench (`gialt/logic_bench.py`, model, no corners) closes the logic's loops around the plant model in 16 cases and runs a reset test in Icarus. It gives 0 failures, 16 cases passed, the unreachable input duty flagged, and 0 unknown output bits after reset. The logic synthesises in Yosys with no latch and no multiple driver (`make rtl`).

DCC_TEXT

![channel loss](doc/img/channel_loss.png) ![eye at tt](doc/img/eye_tt.png)

Every row that is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list.

## Use

The project needs ngspice 45, Icarus Verilog 13, Yosys 0.69 with read_slang, Verilator 5, the ASAP7 PDK under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which is installed on the design machines and is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Run the lane at the typical corner and print its figures:

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
make lane
```

Other targets run one bench at the typical corner (`make model`, `make dcc`, `make logic`), or longer checks outside CI whose results are recorded in `doc/notes/` (`make lane-step`, `make crossed`).

Run every test, regenerate the channel and the presets, synthesise the logic, run the whole sign-off and print the open items (this is what CI runs):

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
| `rtl/` | the logic in SystemVerilog, its generated preset package and the Yosys script |
| `verif/` | the cocotb cases of the logic bench and the training harness |
| `model/` | the plant model of the two loops and the statistical link model |
| `gialt/` | the lane, model, dcc and logic benches, block measurements and PRBS generators |
| `standin/` | behavioural stand-ins, used only to debug the lane outside sign-off |
| `signoff/` | sign-off configuration, locked limits and the open items |
| `doc/` | design review, design notes and plots |
| `tests/` | pytest tests, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
