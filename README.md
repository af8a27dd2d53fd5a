# Logta

Logta is a fully differential telescopic amplifier IP on SKY130 for the
baseband of a low-IF receiver, whose mixer output common mode moves with its
gain setting. Two complementary telescopic cores share the outputs: an
NMOS-input core (nfet_01v8_lvt) for the upper end of the input common-mode
range and a PMOS-input core (pfet_01v8_lvt, n-well on vdd) for the lower end.
The PMOS core's cascodes are regulated: one booster amplifier per side holds
the shared input-drain node at a reference that follows vocm, so the core
keeps its gain where its pair has only about 0.1 V of Vsd.
A window detector compares the input common mode with Vref- and Vref+ and
turns the cores on and off by series switches at the rail ends of their
legs, so no gate bias line ever leaves its bias. Each core and its
common-mode feedback is split into a and b segments of equal current
density. With LP high both cores run on their a segments inside the window,
which keeps gm and supply current flat. With LP low both run at full
current there, for a higher unity-gain frequency. Outside the window one
core runs alone at full current. The output common mode is held at vocm
(0.84 V) by both proportional CMFB loops acting on the shared output.
Each detector line passes a comparator decision only after a short
deglitch filter, and once it has changed it holds its new state for a
hold-off of about 550 ns, during which it also forces its comparator's
latch, so that the kick of the hand-over it causes cannot undo it.

## 1 Block diagram

```
                 vrefn vrefp                                                lp
                   |     |                                                   |
   inp ----+--->[ windet: 2 x cmp, deglitch, hold-off ]--n_sel, p_sel-->[ select ]
   inn ----+                                                                 |
           |                     en, full and complement lines               |
           |      +----------------------------------------------------------+
           |      v
           +-->[ core: ncore + ncmfb (a, b)  |  pcore + pcmfb (a, b) ]---> outp, outn
                  ^  gate bias lines                       ^ vocm
   ibias ------>[ bias ]------------------------------------+
```

The blocks are one ngspice subcircuit a file under `circuit/`. The table
below gives the top-level ports in the order of the `logta` subcircuit.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | differential input, 0.72 to 0.92 V common mode |
| outp, outn | output | differential output, 1 pF each, common mode at vocm |
| vocm | input | output common-mode reference, gate load only |
| vrefn, vrefp | input | window thresholds (0.775 and 0.830 V in the benches) |
| ibias | input | 10 uA bias current into the block |
| lp | input | 1 selects low power in the window |
| n_sel, p_sel | output | detector state, ICM above Vref- and ICM below Vref+ |

## 2 Results

The sign-off figures come from one sign-off run, `signoff run
signoff/logta.toml` in the clean-clone CI at commit 7196c99, with the four
core cells extracted from their layouts (capacitance only) and the bias,
detector and select blocks on the schematic. The schematic column comes
from `signoff sim signoff/logta.toml` with `--schematic --samples 0` on
every bench at the four corners at commit b4bf8cb, before the comparator
was rebuilt and the hold-off was added, and is kept for comparison with
the extracted core. The detector's rows have no figure there, because
that run's comparator is not the present one. The model figures are the
fitted Verilog-A model's own, from the model bench of the sign-off run.
Each row gives its worst figure over the corners of the limits (tt
1.80 V 27 C, ss_cold 1.71 V -40 C, ss_hot 1.71 V 85 C, ff_hot 1.89 V
85 C) and where it falls.

| row | limit | schematic, b4bf8cb | sign-off run | model | state |
|---|---|---|---|---|---|
| gain, 0.72 to 0.92 V, both modes | >= 55 dB | 60.99 dB, ff_hot, LP high | 62.22 dB, ff_hot, LP high | 62.24 dB, ff_hot | met |
| ugf, LP high | >= 10 MHz | 21.81 MHz, ss_hot | 19.39 MHz, ss_hot | 19.23 MHz, ss_hot | met |
| speed_ratio, 0.80 V | >= 1.3 | 1.77, ss_hot | 1.84, ss_hot | | met |
| phase_margin, both modes | >= 60 deg | 74.6 deg, ss_hot, LP low | 71.7 deg, ss_hot, LP low | 73.7 deg, ss_hot | met |
| cm_phase_margin, three regions, both modes | >= 55 deg | 67.5 deg, ff_hot, LP low | 60.2 deg, ff_hot, LP low | | met |
| settling, each edge | <= 400 ns | 271.2 ns, ss_hot | 389.4 ns, ss_hot | | met |
| function_typical | 0 errors | 0, tt | 0, tt | | met |
| function | 0 errors | 0, every corner | 0, every corner | | met |
| power, LP high, 0.80 V | <= 0.36 mW | 0.252 mW, tt | 0.261 mW, tt | | met |
| power_full, LP low (reported) | none | 0.357 mW, tt | 0.366 mW, tt | | reported |
| offset sigma, 30 samples (stretch) | <= 3 mV | not run | 2.23 mV, tt | | met |
| noise, 1 kHz to 10 MHz (stretch) | <= 150 uVrms | 56.1 uVrms, tt | 56.6 uVrms, tt | | met |
| model_ugf, five ICM points, both modes | <= 15 % | 2.16 %, ss_cold; ff_hot stopped (see below) | 1.94 %, ss_cold | | met |
| logic_bench, logic_reset | 0 failures, 0 unknowns | | 0, 0 | | met |
| logic_slack, logic_route | >= 0 ns, 0 violations | | 0.161 ns, 0 | | met |

The project adds rows of its own, from the design reviews, to the same
configuration. They are judged the same way.

| row | limit | schematic, b4bf8cb | sign-off run | state |
|---|---|---|---|---|
| ugf_flatness, LP high | <= 1.2 | 1.17, ss_cold | 1.16, ss_cold | met |
| window_end_gain, both cores at 0.75 and 0.86 V | >= 55 dB | 65.5 dB, ff_hot | 65.8 dB, ff_hot | met |
| window_end_phase_margin | >= 60 deg | 74.6 deg, ss_hot | 71.7 deg, ss_hot | met |
| gain_fast_low_supply, ff, 85 C, 1.71 V | >= 55 dB | 60.3 dB | 61.5 dB | met |
| feedback_phase_margin, step bench loop, 0.21 pF MIM across each feedback resistor | >= 60 deg | 72.3 deg, ff_hot | 68.4 deg, ff_hot | met |
| handover_cm | <= 10 mV | 16.3 mV, ff_hot | 18.0 mV, ff_hot | missed |
| hysteresis, each comparator | 10 to 16 mV | | 12.9 to 14.5 mV, each trip point 6.4 to 7.3 mV from its reference | met |
| hysteresis_mismatch, 30 samples | >= 8 mV | | 8.75 mV, ff_hot | met |
| decision_time, ss_hot | <= 40 ns | | 38.7 ns | met |
| holdoff, 30 samples | 350 to 850 ns | | 422 to 746 ns | met |
| trip_guard, 30 samples | <= 17 mV | | 12.9 mV, tt | met |
| trip_edges, 30 samples | 0 | | 0, every corner | met |
| hold_edges, 8 samples, both modes | 0 | | 1 in 3 of 32 runs | missed |
| function_mismatch, 8 samples | 0 errors | not run | 0, every sample | met |
| cmfb_target_error | -5 to 5 mV | 5.60 mV, ss_hot | 4.65 mV, ff_hot | met (sign-off run) |
| cmfb_target_mismatch, 30 samples, 3 sigma | -20 to 20 mV | not run | -19.5 mV, tt | met |
| cmfb_target_mismatch_full, 30 samples, 3 sigma | -20 to 20 mV | not run | -16.0 mV, tt | met |

The hysteresis and trip points are those of the trip bench without
mismatch at the four corners. The trip points lie almost symmetrically
about each reference, so a rising input common mode trips about 7 mV
above the reference and a falling one about 7 mV below it.

The closed-loop benches (step, function, crossing and hold) put the
amplifier in inverting feedback with 200 kOhm res_high_po resistors, a
10 um x 10 um MIM capacitor (about 0.21 pF) across each feedback resistor,
a loop factor of one half and 1 pF on each output. Without the feedback
capacitors the loop rings, and the settling row fails at every corner.

Two schematic figures of the b4bf8cb run miss where the extracted core
meets the row, and sign-off judges these rows on the extracted core. The
NMOS core's loops held the output common mode 5.6 mV above vocm on the
schematic at ss_hot and 0.75 V, against 4.7 mV at most on the extracted
core, for which the bias mirrors were sized to the drawn load fingers
(design note 4.20). At ff_hot that run's model bench stopped, because
one operating point of its transistor sweep came from ngspice's
transient fallback, which `model/bench.py` refuses. The mismatch rows
were not run on the schematic.

The step bench's loop-gain operating points still come from the transient
fallback, which signoff notes (design review F6). Every row that is not
met, and every part that is not built yet, is listed with its figure in
`signoff/pending`. The datasheet (`doc/datasheet.md`, written by `make
datasheet` from the sign-off run) gives every figure by corner. Design
failures are kept in `doc/design_notes.rst`, the review findings in
`doc/design_review.rst`, the core devices' Vds - Vdsat at the binding cases
in `doc/margins.rst`, the crossing corners' results in
`doc/crossings.rst`, and the model's long sweeps in
`doc/model_records.rst`.

## 3 Drawn core

`layout/core.py` draws the four core cells with klayout.db from placement
tables written per cell: input pairs common-centroid with dummies at the
row ends, the a and b segments interleaved, the CMFB pairs, tail and load
mirrors and the diodes they copy matched the same way, every device in
fingers of its netlist's width, body taps inside each row, and one metal-2
track per net over each row with a metal-3 trunk per net. Every port is
labelled on metal 3 in the cell's top. `signoff run signoff/core.toml` in
the clean-clone CI at commit 7196c99 gave the results below, with zero DRC
errors in both decks, an LVS match for every cell and the planted n-well
fault caught by DRC.

| cell | size (um) | area (um2) |
|---|---|---|
| ncore | 45.5 x 114.9 | 5228 |
| pcore | 120.1 x 142.4 | 17109 |
| ncmfb | 83.2 x 146.4 | 12187 |
| pcmfb | 78.8 x 70.6 | 5559 |

The extracted core meets `gain` at tt, ss_cold and ff_hot, 62.2 dB worst
at ff_hot with LP high. The pictures are `doc/layout_ncore.png`,
`doc/layout_pcore.png`, `doc/layout_ncmfb.png` and `doc/layout_pcmfb.png`.

![pcore](doc/layout_pcore.png)

## 4 Model

`model/logta.va` is a Verilog-A model of the whole amplifier, compiled by
OpenVAF, with the same ports as the `logta` subcircuit. Each core segment
is a gm and an output resistance that follow the input common mode, each
core's input-drain node adds its pole (and the PMOS core's booster), the
two proportional CMFB loops act on the one output node with their own
targets, and the segments are selected by tanh functions of the input
common mode around Vref- and Vref+ with the LP input, as in the selection
table. The model has no hysteresis. `model/fit.py` takes its parameters
from op and ac runs of the two cores apart (`model/blocks.sp`) at the corner
in use, and `model/bench.py` compares the fitted model with the whole
amplifier's ac sweep at 0.72, 0.76, 0.80, 0.86 and 0.92 V in both modes.
In sign-off it runs through the extracted core. The model's sweeps and a
slow hand-over under a sine are recorded in `doc/model_records.rst`.

## 5 Control logic

`rtl/logta_ctrl.sv` is the control logic for the receiver's digital domain.
It holds the LP register, brings n_sel and p_sel in through two-flop
synchronisers, and counts hand-overs between the three selection regions
(PMOS core alone, both cores, NMOS core alone). Its ports are given in the
table below.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | 50 MHz clock |
| rst_n | input | 1 | reset, asserted low asynchronously, released through a two-flop synchroniser |
| lp_wr | input | 1 | write strobe of the LP register, taken on the rising clock edge |
| lp_in | input | 1 | value written to LP |
| count_clear | input | 1 | clears the hand-over count on the rising edge; a hand-over in the same cycle is not counted |
| n_sel, p_sel | input | 1 each | detector outputs of the amplifier, asynchronous |
| lp | output | 1 | LP register, drives the amplifier's lp pin |
| n_sel_status, p_sel_status | output | 1 each | n_sel and p_sel after the synchronisers |
| handover_count | output | 8 | hand-over count, saturating at 255 |

The registers and their reset values are given in the next table.

| register | reset value | written by |
|---|---|---|
| LP | 1 | lp_wr with lp_in |
| n_sel and p_sel synchronisers | 0 | every clock |
| hand-over count | 0 | a hand-over (counts up to 255), count_clear (clears) |

The logic is checked three ways in sign-off. `bench/logic.sp` runs the
compiled model with `logta_ctrl` in ngspice's `d_cosim` (Icarus), writes LP
both ways, sweeps the source common mode through the window, and checks
that LP reaches the amplifier, that the status bits follow n_sel and p_sel
two clocks later, and that the count matches the hand-overs, saturates and
clears. `scripts/logic_reset.py` runs a reset test in Icarus that counts
the outputs still unknown after reset. `flow/run.sh` takes the logic
through the stock OpenROAD flow on sky130hd (a 70 um square die, slow and
fast library corners with a 5 % derate) and prints the worst slack and the
violation count.

## 6 Commands

The project is set up on a Debian machine that has ngspice 45, the SKY130
PDK under `$PDK_ROOT`, KLayout, Magic, netgen, Icarus Verilog, OpenVAF,
OpenROAD with its flow scripts under `$FLOW_HOME`, and `signoff`, the
sign-off command of the design machine, with these two commands:

```
sudo apt-get install make python3-numpy python3-scipy python3-matplotlib
python3 -m pip install --break-system-packages klayout
```

`make test` then checks the extractors, the function check, the model fit,
the datasheet generator and the control logic's reset test.

The user commands are listed below with their wall time on this machine,
each on one ngspice thread.

| command | does | wall time |
|---|---|---|
| `make sim` | gain, UGF and phase margin against ICM, LP high, schematic | 33 s |
| `make sweep MODE=full` | the same sweep with LP low | as `make sim` |
| `make step` | closed-loop step bench, schematic | 41 s |
| `make layout` | draws the four core cells into `build/layout` | 0.6 s |
| `make pictures` | draws the cells and rewrites their pictures in `doc/` | 1.4 s |
| `make pex` | extracts the cells (capacitance only) and reruns the ac and step benches on them at tt | 6 min 45 s |
| `make model` | fits the Verilog-A model to the schematic blocks and prints it against the transistors | 26 s |
| `make model-records` | the model's ICM sweeps in 2 mV steps and a slow hand-over at every corner (`doc/model_records.rst`) | 32 s |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last sign-off run (`RUN_COMMIT`, `SCHEMATIC_RUN` name its sources) | 4 s |
| `make test` | tests of the extractors, function check, fit, datasheet and reset test | 52 s, 129 tests |
| `make margins` | Vds - Vdsat of every core device at the binding cases (`doc/margins.rst`) | 34 s |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI | see `doc/crossings.rst` |

`make sim CORNER=ss VDD=1.71 TEMP=-40` runs another corner (CORNER is one of
tt, ss, ff, sf, fs, VDD 1.6 to 2.0 V, TEMP -55 to 125 C), and `make model`
takes the same arguments. The times were taken at commit c87c5fc with an
empty HOME (`make datasheet` at dfc4562), the margins at commit e0dd9c1,
`make layout` and `make pictures` at commit ebf88a7 in a working tree, and
`make test` in the clean-clone CI at commit 7196c99. `python3` must be the
system Python that has NumPy, SciPy and matplotlib, or `PYTHON=` names one.

## 7 Sign-off

Sign-off runs `signoff run` on each configuration: `signoff/logta.toml`
judges every row of the locked limits and the project's own rows at every
corner, with the four core cells extracted from their layouts, and
`signoff/core.toml` checks the drawn core alone (KLayout and Magic DRC,
netgen LVS, and the gain row on the extracted core at tt, ss_cold and
ff_hot). The last line is the verdict, and only SIGNOFF PASS is signed off.
While rows or parts stay in `signoff/pending` the verdict is at best
SIGNOFF OPEN. CI (`.ci/run`) installs what it uses, runs `make test` and
`make layout`, runs `signoff run` on every configuration in `signoff/`, the
two side by side, and prints `signoff/pending`. On a clean clone with an
empty HOME it took 58 min 19 s on 8 cores at commit 7196c99 (SIGNOFF PASS
for `core`, SIGNOFF OPEN for `logta` with exactly the rows of
`signoff/pending` open, and every planted fault caught).

Planted faults (`tests/faults/`) are applied to a copy by the fault check,
and each must turn a passing item into a failing one, as the table shows.

| fault | slip | must fail |
|---|---|---|
| `ncore_b_pair_crossed.patch` | the NMOS core's b pair with its drains crossed | `speed_ratio` |
| `nwell_first_row.patch` | the n-well of the PMOS rows stopping at the top of the first row | DRC of `core` |
| `model_b_segment_off.patch` | the NMOS core's b-segment driver tied off, so that segment never turns on | `model_ugf` |
| `logic_single_flop_sync.patch` | one flip-flop in place of the two-flop synchronisers | `logic_bench` |

One bench at one corner runs with
`signoff sim signoff/logta.toml BENCH --corner tt` (add `--schematic` for
the schematic core).

## 8 Sources

The sources are laid out as the table shows.

| path | contents |
|---|---|
| `circuit/` | one subcircuit a file: logta, core, ncore, pcore, ncmfb, pcmfb, bias, cmp, windet, select |
| `bench/` | ngspice decks: ac, acends, speed, cmloop, targets, match, step, function, crossing, trip, hold, power, offset, noise, logic; `states.sp` (operating-point state), `open_loop.sp`, `closed_loop.sp`, `loop_alone.sp` and `function_setup.sp` (shared set-ups); `logic_cosim.sv` (the co-simulation wrapper); `crossings.toml` |
| `layout/core.py` | draws ncore, pcore, ncmfb and pcmfb on klayout.db |
| `model/` | `logta.va`, the fit (`fit.py`, `blocks.sp`), the model bench (`bench.py`, `amp.sp`, `model_ac.sp`) and the records (`records.py`, `records.sp`) |
| `rtl/logta_ctrl.sv` | control logic |
| `flow/` | OpenROAD flow script, configuration and constraints of the control logic |
| `scripts/measure.py` | gain, UGF, phase-margin, flatness, settling, trip and held-input edge extractors |
| `scripts/function_check.py` | error count of the function and crossing benches |
| `scripts/logic_reset.py` | reset test of the control logic in Icarus |
| `scripts/datasheet.py`, `scripts/plots.py` | write `doc/datasheet.md` and its plots |
| `scripts/margins.py` | writes `doc/margins.rst` |
| `scripts/run_bench.py` | runs one bench outside sign-off, for the make targets |
| `signoff/` | sign-off configurations, the copies of the locked limits, the pending list |
| `tests/` | tests of the extractors on RC networks simulated in ngspice, of the function check, the fit and the datasheet generator; the reset test bench; planted faults |
| `doc/` | datasheet, design review, design notes, device margins, crossing results, model records, layout pictures |

The netlists are maintained by hand. The first cut of the core, CMFB and
bias files was laid out from sizing tables by a formatting script that is
not kept, and the placement tables of `layout/core.py` are written by hand.
