# Logta

Logta is a fully differential telescopic amplifier IP on SKY130 for the
baseband of a low-IF receiver, whose mixer output common mode moves with its
gain setting. Two complementary telescopic cores share the outputs: an
NMOS-input core (nfet_01v8_lvt) for the upper end of the input common-mode
range and a PMOS-input core (pfet_01v8_lvt, n-well on vdd) for the lower end.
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

## 2 Results at tt

The figures below are from the schematic at tt (1.80 V, 27 C), taken by
`signoff run signoff/logta.toml` at commit 2d85769. The last column gives
the row's state over the four corners of the limits (tt, ss_cold, ss_hot,
ff_hot) in the same run.

| row | limit | at tt | all corners |
|---|---|---|---|
| gain, 0.72 to 0.92 V, both modes | >= 55 dB | 59.5 to 62.9 dB | missed: 42.6 dB at ff_hot, 0.72 V |
| ugf, LP high | >= 10 MHz | 21.7 to 35.4 MHz | met, 15.4 MHz worst |
| speed_ratio, 0.80 V | >= 1.3 | 1.98 | met, 1.98 worst |
| phase_margin, both modes | >= 60 deg | 78.4 to 87.3 deg | met, 77.6 deg worst |
| cm_phase_margin, three regions, both modes | >= 55 deg | 61.0 to 76.8 deg | met, 59.9 deg worst |
| settling, each edge | <= 400 ns | 223 and 254 ns | met, 326 ns worst (ss_hot) |
| function_typical | 0 errors | 0 | met |
| function | 0 errors | 0 | missed: 12 at ff_hot |
| power, LP high, 0.80 V | <= 0.36 mW | 0.111 mW | tt only |
| power_full, LP low (reported) | none | 0.166 mW | tt only |
| offset sigma, 30 samples (stretch) | <= 3 mV | 3.32 mV, missed | tt only |
| noise, 1 kHz to 10 MHz (stretch) | <= 150 uVrms | 59.8 uVrms | tt only |
| model_ugf, logic_* | | not built | |

The project adds rows of its own, from the design reviews, to the same
configuration.

| row | limit | at tt | all corners |
|---|---|---|---|
| window_end_gain, both cores on at 0.75 and 0.86 V | >= 55 dB | 62.1 to 62.7 dB | missed: 53.4 dB at ff_hot |
| window_end_phase_margin | >= 60 deg | 78.4 to 84.3 deg | met |
| gain_fast_low_supply, ff, 85 C, 1.71 V | >= 55 dB | (ff only) | missed: 40.1 dB at 0.72 V |
| feedback_phase_margin, step bench loop | >= 60 deg | 84.9 to 88.3 deg | met, 84.3 deg worst |
| handover_cm, output common mode at a hand-over | <= 10 mV | 27.2 mV, missed | missed: 33.3 mV at ff_hot |
| hysteresis, each comparator | 10 to 16 mV | 14.2 and 14.3 mV | met, 12.8 to 15.3 mV |
| trip_guard, 30 mismatch samples | <= 17 mV | 18.7 mV, missed | tt only |
| trip_edges, 30 mismatch samples | 0 | 2 in one sample, missed | tt only |
| function_mismatch, 8 mismatch samples | 0 errors | up to 60, missed | tt only |

Every row that is not met, and every part that is not built yet, is listed
with its figure in `signoff/pending`. Design failures met so far are kept in
`doc/design_notes.rst` and the review findings in `doc/design_review.rst`.

## 3 Set-up

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A,
`libs.tech/combined` models), Python 3.11 or later with NumPy, GNU make, and
`signoff`, the sign-off command installed on the design machine. Two
commands cover daily use:

```
make sim      # gain, UGF and phase margin against ICM, LP high
make test     # extractor, function-check and Makefile tests
```

`make sim CORNER=ss VDD=1.71 TEMP=-40` runs another corner (CORNER is one of
tt, ss, ff, sf, fs, VDD 1.6 to 2.0 V, TEMP -55 to 125 C). `make sweep
MODE=full` repeats the sweep with LP low and `make step` runs the closed-loop
step bench. `make sim` at tt took 46 s of wall time and 41 s of one core
(`time make sim`, commit 761b175).

## 4 Sign-off

Sign-off is `signoff run signoff/logta.toml`, which runs every bench under
`bench/` at every corner of the locked limits and judges each row. Its last
line is the verdict, and only SIGNOFF PASS is signed off. While rows or
parts stay in `signoff/pending` the verdict is at best SIGNOFF OPEN. CI
(`.ci/run`) installs what it uses, runs `make test`, runs `signoff run` on
every configuration in `signoff/` and prints `signoff/pending`.

One bench at one corner runs with
`signoff sim signoff/logta.toml BENCH --corner tt`.

## 5 Sources

| path | contents |
|---|---|
| `circuit/` | one subcircuit a file: logta, core, ncore, pcore, ncmfb, pcmfb, bias, cmp, windet, select |
| `bench/` | ngspice decks: ac, acends, speed, cmloop, step, function, power, offset, noise |
| `scripts/measure.py` | gain, UGF, phase-margin and settling extractors shared by the benches and `make sim` |
| `scripts/function_check.py` | error count of the function bench |
| `scripts/run_bench.py` | runs one bench outside sign-off, for the make targets |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `tests/` | tests of the extractors on RC networks simulated in ngspice |
| `doc/` | design review table and design notes |

The netlists are maintained by hand. The first cut of the core, CMFB and
bias files was laid out from sizing tables by a formatting script that is
not kept.
