# Gialt

Gialt is a 16 Gb/s NRZ transmitter lane for the uplink of a pixel-detector readout chip, in ASAP7 FinFETs at 0.7 V. It takes a 32-bit word at 500 MHz, serialises it through a CMOS double-data-rate tree and three CML 2:1 muxes, and drives 1 m of low-mass flex cable through a three-tap nMOS CML driver. The half-rate clock is distributed in CMOS and drives the CML muxes' clocked switches directly, so no CML clock buffer burns static current, and a replica bias holds the muxes' swing at 0.6 of vdd whatever the resistors' spread. A duty-cycle corrector removes the duty distortion that this CMOS clock brings.

It is a pre-layout design on the PDK's predictive models. Every block of the data path and the clock path is a hand-written transistor subcircuit in `cells/`.

```
word[31:0] @500 MHz
  gearbox output flops (kit DFFHQNx1, clk2g)       8 x 2 Gb/s
  8:4 CMOS DDR muxes (clk2g)                       4 x 4 Gb/s
  4:2 CMOS DDR muxes (clk4g_i even, clk4g_q odd)   2 x 8 Gb/s
  tap-alignment latches (clk8g)                    pre, main, post, 1 UI apart
  3 CML 2:1 muxes, clocked switches (clk8g)        16 Gb/s
  nMOS CML driver, segmented tails, 50 ohm loads, pad 150 fF
  1 m flex (14 dB at 8 GHz)  ->  bench receiver, 100 ohm, 150 fF

ck8_p/ck8_n (50 ohm) -> ck_rx -> dcc (7-bit) -> ck_buf -> clk8g_p/n -> duty_det
rst_n -> rst_sync (clk8g) -> div2 -> clk4g_i/q -> div2 -> clk2g -> logic (rtl/)
tail_dac -> ibias -> driver taps and replica
```

The lane trains itself. After rst_n the logic (`rtl/`, SystemVerilog on clk2g) runs a chopped binary search of the corrector code on the duty detector, then of the tail code on the swing replica, and then sends PRBS-7 or the user's words. Its registers and bring-up sequence are in `doc/logic.rst`, and the link model that it is trained on in CI is in `doc/model.rst`.

## Results

Each lane run first measures the corner's own blocks, one simulation after another (the duty detector, the corrector's curve from every eighth code and every code where the duty loop can come to rest, the replica's curve and its path's time constant), builds the model from them, lets the logic find the codes on that model in Icarus under cocotb, and then runs the whole transistor lane with the codes found. The lane carries PRBS-7 through the pads, the 1 m channel model and the bench receiver with every block of its data path and clock path as transistors. A transient run proves no low error rate, and ngspice's devices are silent in transient, so the lane reports how many bits it compared: 254, two PRBS-7 periods, in a window that opens once the near end has settled and crossed the channel. The channel and the bench receiver start charged to the pads' settled common mode, and the channel is joined to the pads 4.5 ns after power-up, so no power-up wave travels the line, and the window opens at 11.02 ns. The transistors run until the last compared bit has left the pads (20.93 ns), and a second run of the channel and receiver alone, driven by the pads' recorded waveform, gives the far end to 26.90 ns.

Every row of the specification, with its figure at each corner, the run that made it and whether it comes from the model, the schematic or a layout, is in the datasheet (`doc/datasheet.rst`), whose row tables `make datasheet` writes from a whole sign-off run. The tables below are a summary.

Lane figures come from bench `lane` of `signoff run signoff/gialt.toml` on the schematic with the wire loads of the final muxes and the driver doubled, in the CI run of commit cc1987a, which ended SIGNOFF OPEN with the four planted faults caught. Its lane figures are those of the run of 9778d98, the first run in which each segment of the side taps reaches its pair through a switch closed by its code bit (doc/notes/drv_tap.rst, Off segments that followed the data).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| codes found by the logic (dcc, tail, pre/post) | 66, 24, 2/18 | 67, 13, 2/18 | 66, 37, 2/18 | |
| bit errors over bits compared | 0 / 254 | 0 / 254 | 0 / 254 | 0 errors, 254 bits or more |
| eye height at the bench receiver (mVppd) | 88.5 | 79.1 | 96.8 | 40 or more |
| eye width (UI) | 0.875 | 0.891 | 0.891 | 0.5 or more |
| energy (pJ/bit), a row at tt only | 0.88 | 0.72 | 1.11 | 1.9 or less at tt (stretch 1.2) |
| statistical model's PRBS-7 eye against the lane, height (%) | 4.4 | 2.9 | 5.0 | 20 or less (model) |
| statistical model's PRBS-7 eye against the lane, width (%) | 1.8 | 3.5 | 3.5 | 20 or less (model) |
| IBIS-AMI model's PRBS-7 eye against the lane, height (%) | 2.7 | 1.3 | 3.0 | 20 or less (model) |
| IBIS-AMI model's PRBS-7 eye against the lane, width (%) | 1.8 | 1.8 | 0.0 | 20 or less (model) |
| largest difference between the two compared periods (mV) | 1.27 | **2.09** | 1.87 | 2 or less (own row) |
| tail current against the swing loop's aim (%) | 1.05 | 0.67 | 0.53 | 3 or less (own row) |
| mid-bit dip at the pads (% of the settled swing) | 2.45 | 3.41 | 1.90 | 5 or less (own row) |
| 4:2 to tap-latch crossing margin (ps) | 33.0 | 46.0 | 22.6 | 10 or more (own row) |
| CML mux output time constant (ps), bench cml_mux | 6.92 | 9.03 | 5.33 | 10 or less (own row) |
| CML mux idle-pair kick against reference paths (% of the differential swing), bench cml_mux | 2.90 | 2.73 | 3.43 | 5 or less (own row) |

Energy counts the supply of the data path, clock path, duty detector, replica and tail reference, and leaves out the gearbox flops' own supply and the bench. The lane feeds five block groups from supplies of their own, and the energy is the sum of their power while the compared bits leave the driver (same CI run, schematic):

| Group power (mW) | tt | ss | ff |
|---|---|---|---|
| driver taps, loads and pads | 5.62 | 4.58 | 6.97 |
| final CML muxes and cml_bias | 5.50 | 4.38 | 7.03 |
| clock receiver, corrector and buffers | 1.08 | 0.90 | 1.33 |
| reset synchroniser, dividers, DDR muxes and tap latches | 0.26 | 0.21 | 0.30 |
| duty detector, tail_dac, replica and reference | 1.71 | 1.41 | 2.11 |
| sum | 14.16 | 11.48 | 17.74 |
 The model rows compare the statistical model's PRBS-7 eye, built from pulse responses of the corner's own front end through the channel's S-parameters, with the transistor lane on the same pattern. The IBIS-AMI rows take the corner's column of `ibis/gialt.ibs` and the C++ transmitter with the trained taps through the same channel, in pyibis-ami, and measure the eye in the same way. In this run it reads 1.3 to 3.0% above the transistors, with the IBIS file written again by bench ibis from the present driver at tt, ss and ff. With an older file and driver it read 4 to 14% high, because one C_comp can't hold the driver's port admittance below about 3 GHz (doc/notes/ami.rst).

The logic goes through the stock OpenROAD flow of the asap7 platform (bench `flow`, layout, same CI run): 3,213 cells on a 30.9 µm square die, 18.97 ps worst setup slack and 14.35 ps worst hold slack over the slow and fast corners with a measured 5.000% derate, and 0 route violations (doc/notes/flow.rst).

The logic bench (`gialt/logic_bench.py`, model, no corners) closes the logic's loops around the plant model in 16 cases and runs a reset test in Icarus. One of the cases ties the logic's tap buses bit by bit to the lane's pins at the reset, every preset and every legal pre and post, and counts the states whose units at the lane differ from the registers or from 64. It gives 0 failures, 17 cases passed, the unreachable input duty flagged, 0 unknown output bits after reset and 0 such tap states. The logic synthesises in Yosys with no latch and no multiple driver (`make rtl`).

The model bench (model, same CI run) estimates the eye height at 1e-12 with 0.5 ps rms jitter and 1 mV rms noise at 60.6 mVppd at tt on the 1 m channel (limit 30) and 27.0 mVppd on the 18 dB channel with its preset of 1 pre and 21 post units (stretch limit 20). These are estimates from the model, not error rates of the transistors.

The dcc bench (schematic, same CI run) measures the duty detector at its corner with the detector loading clk8g and the corrector's curve at every code where the duty loop can come to rest (every eighth code elsewhere), trains the logic's duty loop on them, and then simulates the code found with the transistor detector in place. A second run steps through every code at 35% or 65% input for the narrowest phase, on the clock path alone, and runs the four codes of the narrowest phases again with every load of the lane in place to see that none loses a pulse.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| duty error after training, 45% / 55% input (ps) | 0.01 / 0.13 | 0.07 / 0.13 | 0.20 / 0.19 | 2 or less |
| codes found, 45% / 55% input | 92 / 40 | 92 / 41 | 92 / 40 | |
| detector time constant (ns) | 8.0 | 10.1 | 6.1 | 5 or more (architecture) |
| narrowest corrector output phase over every code, 35% / 65% input (ps) | 28.3 / 29.0 | 35.2 / 33.9 | 27.5 / 28.6 | 30 or more (own row), **unmet** |

No code loses a pulse at any corner from 35% to 65% input: a minimum-phase stage inside the corrector holds a phase narrower than about 45 ps at ss (34 ps at tt) at that width, where the second rise line used to swallow it. The row holds every corner to the 30 ps that the dividers, tap latches and reset synchroniser need at ss, and it is unmet at tt and ff by 1.0 to 2.5 ps after three recorded attempts, because the stage's width is a gate delay that spreads about 2:1 from ss to ff. The loads need 22 ps at tt and 18 ps at ff, which the phases there clear. The design notes of dcc and ck_buf give the three attempts. The corrector's range from code 64 is at least 15.07 ps each way, monotonic, with a worst step of 0.300 ps at every corner with 45% and 55% input (bench dcc_curve, run by hand, doc/notes/dcc.rst).

The driver bench (schematic, same CI run) measures the corner's replica, lets the logic find the tail code on it, and then runs the three CML muxes, the driver and its pads into 100 ohm with 150 fF a side at every post setting from 0 to 22 units with pre off. The driver_rl bench takes the driver at the same code and the 1 m preset's taps through an ac run with its pads.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| tail code found by the logic | 24 | 13 | 37 | |
| launch swing with taps off (Vppd) | 0.398 | 0.366 | 0.432 | 0.32 or more |
| de-emphasis at post 22 (dB) | 9.84 | 9.80 | 9.84 | 9.0 or more |
| largest step between adjacent settings (dB) | 0.828 | 0.831 | 0.827 | 1.0 or less |
| de-emphasis with taps off (dB) | 0.019 | 0.113 | 0.095 | 0.5 or less |
| return loss, worst from 10 MHz to 8 GHz (dB), worst at 8 GHz | 10.02 | 9.38 | 10.37 | 8.0 or more |
| driver pair's off side at the trained code, taps off (% of the tail) | 0.013 | 0.131 | 0.001 | 2 or less (own row) |
| tail_dac span, code 63 over code 0 | **1.77** | **1.61** | **1.82** | 1.9 or more (own row) |
| trained code's distance from the nearer end code | 24 | 13 | 26 | 8 or more (own row) |

The crossed bench (`gialt/crossed_bench.py`, schematic, same CI run) runs once at each of the four crossed conditions, at a locked corner with `at` settings: slow and cold (ss at -30 C), fast and hot at low supply (ff at 85 C and 0.665 V), slow with low passives (ss with res_scale 0.85 and cap_scale 0.90) and fast with high passives (ff with res_scale 1.15 and cap_scale 1.10). One run measures the main CML mux with its bench deck, trains the tail code on the condition's replica and measures the driver at it, sweeps the corrector at 45% and 55% input, and runs the duty detector and the serialiser deck.

| Figure | ss cold | ff hot | ss low passives | ff high passives | Limit |
|---|---|---|---|---|---|
| final mux swing (V) | 0.411 | 0.414 | 0.391 | 0.448 | 0.3 or more |
| main mux time constant (ps) | 8.18 | 6.58 | 8.00 | 6.39 | 10 or less |
| main mux idle-pair kick (%) | 3.14 | 2.44 | 3.09 | 2.67 | 5 or less |
| tail_dac span, code 63 over code 0 | **1.71** | **1.76** | **1.75** | **1.75** | 1.9 or more |
| trained tail code's margin (codes) | 17 | 28 | 27 | 14 | 8 or more |
| driver's off side at the trained code (%) | 0.002 | 0.117 | 0.652 | 0.001 | 2 or less |
| launch swing after the swing loop (Vppd) | 0.364 | 0.399 | 0.395 | 0.396 | 0.32 or more |
| corrector range, smallest end at 45% and 55% input (ps) | 15.52 | 15.69 | 15.47 | 15.54 | 15 or more |
| corrector step, largest read (ps) | 0.275 | 0.262 | 0.341 | 0.284 | 0.35 or less |
| corrector codes that lose a pulse | 0 | 0 | 0 | 0 | 0 |
| 4:2 to tap-latch crossing margin (ps) | 37.9 | 29.5 | 41.3 | 24.3 | 10 or more |
| serialiser bit errors | 0 | 0 | 0 | 0 | 0 |
| wrong duty detector decisions | 0 | 0 | 0 | 0 | 0 |

The corrector's step there is read at six steps of one code (both ends and either side of code 64), not over every code.

The mismatch benches (schematic, same CI run) draw a 15 mV sigma threshold offset for every device concerned from 20 fixed seeds, measure each seed in one short run, and close the logic's chopped loop on the model with that seed's figures.

| Figure | Value | Limit |
|---|---|---|
| detector offset before trim, worst seed, 45% and 55% input (ps), tt | 6.29 | stretch row, no limit |
| duty error after the chopped loop, worst seed (ps), tt | 0.246 | 1.0 or less |
| seeds whose duty loop rests on an end code, tt | 0 | 0 (own row) |
| launch swing after the chopped swing loop, worst seed (Vppd), ss | 0.345 | 0.32 or more |
| seeds whose swing loop is flagged, ss | 0 | 0 (own row) |

The swing_mismatch bench first missed its row at 0.297 Vppd with six of 20 seeds flagged, because the replica's reference sink and comparator pair were single devices. They are now unit arrays, as the driver's tail units are (doc/notes/replica.rst).

Every wire load in the final muxes and the driver is doubled in place of a layout (`netlists/wire_scale.sp`), and every figure above is at that setting. `make wire-scale` runs the lane and the dcc bench at every corner with the wire loads single and doubled, and writes how the eye and the duty error move (doc/wire_scale.rst).

![channel loss](doc/img/channel_loss.png) ![eye at tt](doc/img/eye_tt.png) ![eye at ss](doc/img/eye_ss.png) ![eye at ff](doc/img/eye_ff.png)

Every row that is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list.

CI took 28.7 minutes on a clean clone with an empty HOME on this machine's 8 cores (the run of commit cc1987a: set-up and tests 3.6, rows and the crossed runs 17.0, faults 8.1), 30.7 minutes in the run of 9778d98, 19.8 minutes in the run of commit a519723 on a host of the same kind, and 45 minutes on the slower host of the run of 7bf0276, within the 50 that the plan asks. Its bench runs, their starts and CPU times are in doc/notes/ci.rst. The lanes took 10.4 to 11.4 minutes each in the run of cc1987a, 13.0 to 13.9 in that of 9778d98, 7.2 to 7.8 in that of a519723 and 18 to 20 on the slower host, within 25. The four crossed runs took 26.0 CPU minutes in the run of cc1987a, 17.2 on the faster host of a519723 and 42.6 on the slower, against the 40 of the plan's CPU table.

## Use

The project needs ngspice 45, Icarus Verilog 13, Yosys 0.69 with read_slang, Verilator 5, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, g++, the ASAP7 PDK under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which is installed on the design machines and is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Run the lane at the typical corner and print its figures:

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
make lane
```

Other targets run one bench at the typical corner (`make model`, `make dcc`, `make driver`, `make driver-rl`, `make dcc-mismatch`), the swing mismatch bench at ss (`make swing-mismatch`), the logic bench and the logic's routed flow (`make logic`, `make flow`), or longer checks outside CI whose results are recorded in `doc/` (`make lane-step`, `make crossed`, `make wire-scale`). `make channel-write` writes the channel's SPICE views, its Touchstone file and the presets from the channel model (doc/notes/channel.rst). `make ibis` runs bench ibis at tt, ss and ff and writes `ibis/gialt.ibs`, and `make ami` builds the AMI transmitter `ibis/gialt_tx.so` beside it. After a whole sign-off run, `make datasheet RUN="..."` writes the datasheet's row tables and plots from that run's folder.

Check the committed channel views and presets against a fresh run of their generators, run every test, synthesise the logic, run the whole sign-off and print the open items (this is what CI runs):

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
| `gialt/` | the lane, model, dcc, driver, mismatch, ibis, flow and logic benches, block measurements, PRBS generators and the datasheet's generators |
| `ibis/` | the IBIS file (generated by bench ibis), the AMI transmitter's C++ source and its parameter file |
| `flow/` | the logic's configuration, constraints and hooks for the stock OpenROAD flow |
| `standin/` | behavioural stand-ins, used only to debug the lane outside sign-off |
| `signoff/` | sign-off configuration, locked limits and the open items |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | pytest tests, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
