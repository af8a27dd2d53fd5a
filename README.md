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

## 1 Block diagram

```
                 vrefn vrefp                        lp
                   |     |                          |
   inp ----+--->[ windet: 2 x cmp, deglitch ]--n_sel, p_sel-->[ select ]
   inn ----+                                                       |
           |                     en, full and complement lines     |
           |      +------------------------------------------------+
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

The figures below come from one sign-off run, `signoff run
signoff/logta.toml` at commit 86f2be0 in the clean-clone CI, with the four
core cells extracted from their layouts (capacitance only) and the bias,
detector and select blocks on the schematic. Each row gives its worst
figure over the four corners of the limits (tt 1.80 V 27 C, ss_cold
1.71 V -40 C, ss_hot 1.71 V 85 C, ff_hot 1.89 V 85 C) and the corner where
it falls. No whole schematic run was made at this commit, so the schematic
column gives single-bench runs where they were made and says so where they
were not.

| row | limit | worst, extracted | where | schematic | state |
|---|---|---|---|---|---|
| gain, 0.72 to 0.92 V, both modes | >= 55 dB | 62.2 dB | ff_hot, LP high | not run at this commit | met |
| ugf, LP high | >= 10 MHz | 19.4 MHz | ss_hot | not run at this commit | met |
| speed_ratio, 0.80 V | >= 1.3 | 1.84 | ss_hot | not run at this commit | met |
| phase_margin, both modes | >= 60 deg | 71.7 deg | ss_hot, LP low | not run at this commit | met |
| cm_phase_margin, three regions, both modes | >= 55 deg | 60.5 deg | ff_hot, LP low | not run at this commit | met |
| settling, each edge | <= 400 ns | 471.9 ns | ss_hot | 336.3 ns at ss_hot (step bench alone) | missed |
| function_typical | 0 errors | 0 | tt | not run at this commit | met |
| function | 0 errors | 0 | every corner | not run at this commit | met |
| power, LP high, 0.80 V | <= 0.36 mW | 0.252 mW | tt | on the schematic, as the row asks | met |
| power_full, LP low (reported) | none | 0.357 mW | tt | on the schematic | reported |
| offset sigma, 30 samples (stretch) | <= 3 mV | 2.32 mV | tt | | met |
| noise, 1 kHz to 10 MHz (stretch) | <= 150 uVrms | 56.6 uVrms | tt, LP high, 0.80 V | | met |
| model_ugf, logic_* | | not built | | | open |

The project adds rows of its own, from the design reviews, to the same
configuration. They are judged the same way.

| row | limit | worst, extracted | where | state |
|---|---|---|---|---|
| ugf_flatness, LP high | <= 1.2 | 1.16 | ss_cold | met |
| window_end_gain, both cores at 0.75 and 0.86 V | >= 55 dB | 65.8 dB | ff_hot | met |
| window_end_phase_margin | >= 60 deg | 71.7 deg | ss_hot | met |
| gain_fast_low_supply, ff, 85 C, 1.71 V | >= 55 dB | 61.5 dB | ff, 1.71 V | met |
| feedback_phase_margin, step bench loop | >= 60 deg | 68.5 deg | ff_hot | met |
| handover_cm | <= 10 mV | 23.2 mV | ss_hot | missed |
| hysteresis, each comparator | 10 to 16 mV | 10.49 to 12.2 mV | ff_hot | met |
| trip_guard, 30 samples | <= 17 mV | 13.5 mV | ss_cold | met |
| trip_edges, 30 samples | 0 | 0 | every corner | met |
| function_mismatch, 8 samples | 0 errors | 24 | ff_hot | missed |
| cmfb_target_error | -5 to 5 mV | 4.65 mV | ff_hot | met |
| cmfb_target_mismatch, 30 samples, 3 sigma | -20 to 20 mV | -18.4 mV | tt | met |
| cmfb_target_mismatch_full, 30 samples, 3 sigma | -20 to 20 mV | -14.7 mV | tt | met |

After this run the deglitch filter went back to 50 ns (commit 843228f),
which the PMOS core's larger input charge dummies allow. Single-bench runs
on the extracted core at that commit gave 427.0 ns of settling at ss_hot
and 402.4 ns at ss_cold, and the function bench no error at the four
corners with `handover_cm` at 23.2 mV worst (ss_hot). The other rows were
not run again.

Every row that is not met, and every part that is not built yet, is listed
with its figure in `signoff/pending`. Design failures are kept in
`doc/design_notes.rst`, the review findings in `doc/design_review.rst`, the
core devices' Vds - Vdsat at the binding cases in `doc/margins.rst`, and
the crossing corners' results in `doc/crossings.rst`.

## 3 Drawn core

`layout/core.py` draws the four core cells with klayout.db from placement
tables written per cell: input pairs common-centroid with dummies at the
row ends, the a and b segments interleaved, the CMFB pairs, tail and load
mirrors and the diodes they copy matched the same way, every device in
fingers of its netlist's width, body taps inside each row, and one metal-2
track per net over each row with a metal-3 trunk per net. Every port is
labelled on metal 3 in the cell's top. `signoff run signoff/core.toml` at
commit 86f2be0 gave the results below, with zero DRC errors in both decks,
an LVS match for every cell and the planted n-well fault caught by DRC.

| cell | size (um) | area (um2) |
|---|---|---|
| ncore | 45.5 x 114.9 | 5228 |
| pcore | 109.1 x 142.4 | 15535 |
| ncmfb | 83.2 x 146.4 | 12187 |
| pcmfb | 78.8 x 70.6 | 5559 |

The extracted core meets `gain` at tt, ss_cold and ff_hot, 62.2 dB worst
at ff_hot with LP high. The pictures are `doc/layout_ncore.png`,
`doc/layout_pcore.png`, `doc/layout_ncmfb.png` and `doc/layout_pcmfb.png`.

![pcore](doc/layout_pcore.png)

## 4 Set-up

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A,
`libs.tech/combined` models), Python 3.11 or later with NumPy and the
`klayout` module, KLayout, Magic and netgen, GNU make, and `signoff`, the
sign-off command installed on the design machine. The user commands are
listed below.

| command | does | wall time |
|---|---|---|
| `make sim` | gain, UGF and phase margin against ICM, LP high | not timed at this commit |
| `make sweep MODE=full` | the same sweep with LP low | as `make sim` |
| `make step` | closed-loop step bench | not timed at this commit |
| `make layout` | draws the four core cells into `build/layout`, pictures into `doc/` | 1.3 s |
| `make pex` | extracts the cells (capacitance only) and reruns the ac and step benches on them at tt | not timed at this commit |
| `make margins` | Vds - Vdsat of every core device at the binding cases (`doc/margins.rst`) | 34 s |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI | see `doc/crossings.rst` |
| `make test` | extractor, function-check and Makefile tests | 9.4 s, 46 tests |

`make sim CORNER=ss VDD=1.71 TEMP=-40` runs another corner (CORNER is one of
tt, ss, ff, sf, fs, VDD 1.6 to 2.0 V, TEMP -55 to 125 C). The times were
taken on this machine at commit 86f2be0 (`make layout` and `make test`
in the CI run), and the margins at commit e0dd9c1.

## 5 Sign-off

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
empty HOME it took 31 min 17 s on 8 cores at commit 86f2be0 (SIGNOFF PASS
for `core`, SIGNOFF OPEN for `logta`). Planted faults (`tests/faults/`) are applied to a
copy by the fault check: a crossed b pair in the NMOS core must fail
`speed_ratio`, and an n-well cut short in the layout must fail DRC.

One bench at one corner runs with
`signoff sim signoff/logta.toml BENCH --corner tt` (add `--schematic` for
the schematic core).

## 6 Sources

The sources are laid out as the table shows.

| path | contents |
|---|---|
| `circuit/` | one subcircuit a file: logta, core, ncore, pcore, ncmfb, pcmfb, bias, cmp, windet, select |
| `bench/` | ngspice decks: ac, acends, speed, cmloop, targets, match, step, function, trip, power, offset, noise; `states.sp` (operating-point state), `open_loop.sp`, `closed_loop.sp` and `loop_alone.sp` (shared set-ups); `crossings.toml` |
| `layout/core.py` | draws ncore, pcore, ncmfb and pcmfb on klayout.db |
| `scripts/measure.py` | gain, UGF, phase-margin, flatness, settling and trip extractors |
| `scripts/function_check.py` | error count of the function bench |
| `scripts/margins.py` | writes `doc/margins.rst` |
| `scripts/run_bench.py` | runs one bench outside sign-off, for the make targets |
| `signoff/` | sign-off configurations, the copies of the locked limits, the pending list |
| `tests/` | tests of the extractors on RC networks simulated in ngspice; planted faults |
| `doc/` | design review, design notes, device margins, crossing results, layout pictures |

The netlists are maintained by hand. The first cut of the core, CMFB and
bias files was laid out from sizing tables by a formatting script that is
not kept, and the placement tables of `layout/core.py` are written by hand.
