# Pertherm

Pertherm is a thermally biased ring-oscillator temperature probe for IHP SG13G2 (sg13_lv MOS,
1.14 to 1.26 V, -40 to 125 C), for a processor's adaptive voltage and frequency scaling loop. A
diode-connected PMOS stacked on a diode-connected NMOS across the supply leaves a small
overdrive after both thresholds, which magnifies their drift with temperature; a mirror copies
that current, at 1x or 4x by pin, into a current-starved ring whose frequency then carries the
temperature. A ring of plain inverters loaded with the kit's MIM capacitors carries the supply.
The conversion control counts both rings over one window and shifts the counts out; an
estimator calibrated per part at 25 C and 100 C turns the two counts into a temperature and a
supply. A real-number SystemVerilog model of both rings, fitted per corner to block
simulations, carries the records that are too long for transistors.

```
 VDD ─┬──────────────┬───────────────────────────────┬──────────────────┐
      │              │                               │                  │
  pt_bias ─VX─► pt_mirror ─VBP,VBN─► pt_tring ─► pt_buf ─TCLK─┐        │
  (diode PMOS    (input leg copies    (5 pt_tcell: two         │  pt_ctrl (SystemVerilog,
   on diode       the bias PMOS;       inverters on one        │  sg13g2_stdcell):
   NMOS)          4 diode units,       starving pair;          │  2 x 16-bit counters,
                  3 out by RANGE)      + starved pt_tnand)     │  window 256 / 4096 clk,
                    ▲ RANGE              ▲ EN                  │  36-bit scan-out frame
                    │               pt_rring ─► pt_buf ─RCLK───┘  ◄─ clk rst_n start
                    │               (pt_rcell: inverter + MIM)       win_long range_hi
                    └──────── RANGE, EN from pt_ctrl ◄──────────┘  ─► busy scan_out
```

Leaf cells are xschem schematics (`xschem/`); the levels above them are hand-written SPICE
(`spice/`); the drawn core is written in Magic Tcl (`layout/`: pt_bias with the mirror's input
leg interleaved, pt_mirror, and the ring pt_tring assembled by abutment from pt_tcell and
pt_tnand); the logic is `rtl/`; benches are plain ngspice decks (`bench/`); the measurement
scripts and the project's own rule script (LU.b and wide-metal spacing) are `pertherm/`; tests
are `tests/`. Documents in `doc/`: the stage note (the ring's stage, its shared starving pair and
its sensitivity), the device characterisation note, the conversion control note, the corner
crossings, the design review table (doc/design_review.rst) and the design failures.

## Results

The table gives the worst figure over the three corners (typical tt 1.2 V 27 C; slow_cold ss
1.14 V -40 C; fast_hot ff 1.26 V 125 C) and, where the row says so, over -40, 27 and 125 C at
each corner. The model rows come from `signoff sim signoff/pertherm.toml model --samples 10` at
commit e18ac94 (the model's parameter files of `make model` at that commit). Unless a row says
otherwise, the other figures come from `signoff run
signoff/pertherm.toml` on a clean clone of commit 0fde745 (session of 2026-12-25), where the
bias cell, mirror and temperature ring are their extracted layouts (Magic, capacitance only,
the bias cell with its parallel fingers joined by pertherm/merge_fingers.py) and the reference
ring and buffers are schematic. In that run the probe and restart benches found no operating
point at slow_cold (design failure 27). The fix came in a later commit (36c6838), and the
slow_cold probe and restart figures are from CI's run of commit 73b9a96. CI's own figures are
those printed by `make check`.

| row | limit | figure | netlist | bench |
|---|---|---|---|---|
| sensitivity | >= 0.3 %/K | 0.330 %/K at fast_hot (typical 0.495, slow_cold 0.804) | extracted | tsense |
| sensitivity (core) | >= 0.3 %/K | 0.332 %/K at fast_hot (`signoff sim signoff/pertherm_core.toml tsense --corner fast_hot`) | extracted core, bias cell finger by finger | tsense (deck bench/tsense_core.sp) |
| sensitivity_stretch | >= 0.5 %/K | 0.330 %/K at fast_hot, missed (stretch, gates nothing) | extracted | tsense |
| tring_low_mhz | 1 to 400 MHz | 2.68 MHz at slow_cold -40 C; 56.1 MHz at fast_hot 125 C | extracted | rings |
| tring_high_mhz | 1 to 400 MHz | 10.4 MHz at slow_cold -40 C; 236 MHz at fast_hot 125 C | extracted | rings |
| rring_mhz | 20 to 300 MHz | 52.9 to 123.9 MHz | schematic (reference ring) | rings |
| range_ratio | 3.6 to 4.4 | 3.83 (slow_cold 27 C) to 4.21 (typical and fast_hot, 125 C) | extracted | rings |
| ratio_bow (project row) | -1 to +1 % | -2.52 % slow_cold, +1.39 % fast_hot, +0.25 % typical: unmet, on signoff/pending | extracted | tratio |
| tring_mismatch_low / _high | <= 4 % | 2.96 % / 2.34 % (30 samples) | extracted | tmc |
| tring_mismatch_low / _high | <= 4 % | 3.10 % / 3.24 % (samples 1 to 16, scratch copy of the schematics) | schematic | tmc |
| idd_sampling_high | <= 150 uA at typical | 87.2 uA | extracted | supply |
| startup | <= 10 us | 0.96 us at slow_cold | extracted | startup |
| function_typical | <= 1.5 LSB | 0.21 LSB (one high-range conversion at 100 MHz) | extracted + pt_ctrl RTL | probe |
| function_corners | <= 1.5 LSB | 0.89 LSB at fast_hot; 0.45 LSB at slow_cold (CI run of 73b9a96) | extracted + pt_ctrl RTL | probe |
| restart (project row) | <= 1.5 LSB | 0.42 LSB at fast_hot, 0.27 LSB at typical; 0.23 LSB at slow_cold (CI run of 73b9a96) | extracted + pt_ctrl RTL | restart |
| estimate_1v2 | <= 5 C | 4.62 C at fast_hot (sample 4); slow_cold 2.63, typical 0.28 (10 samples each) | model, fitted to block runs (bias cell, mirror, ring extracted; reference ring schematic) | model |
| estimate_supply | <= 10 C | 7.29 C at slow_cold (sample 5); fast_hot 5.06, typical 0.86 | model, as above | model |
| estimate_1v2_stretch | <= 3 C | 4.62 C at fast_hot, missed (stretch, gates nothing) | model | model |
| model_agreement | <= 2 % | 1.76 % at slow_cold (high range, -40 C, 1.26 V); fast_hot 0.68, typical 0.62 | model against extracted rings at six unfitted points | model (unseeded) |
| estimate_1v2_transistor (project row) | <= 5 C | 7.57 C at fast_hot (high range, -40 C): unmet, on signoff/pending; slow_cold 3.96, typical 2.73 | model with the transistor residual added | model (unseeded) |
| estimate_supply_transistor (project row) | <= 10 C | 7.57 C at fast_hot; slow_cold 7.22, typical 3.82 | model with the transistor residual added | model (unseeded) |
| logic_bench / logic_reset | 0 / 0 | 0 failures of 1696 checks / 0 unknown outputs (`python3 bench/logic/run_logic.py`, commit 50a19c1) | pt_ctrl RTL around the model | logic |
| flow_routed | 0 | 0 violations (router check and antennas of the final design) | pt_ctrl through the kit's OpenROAD flow | flow |
| flow_setup_slack / flow_hold_slack | >= 0 ns | 0.9998 ns (slow) / 0.1155 ns (fast), 5 % derate | as above (`signoff sim signoff/pertherm.toml flow`, commit 8af91b5) | flow |
| flow_ring_clock / flow_derate | <= 2.5 ns / >= 5 % | 2.5 ns / 5 % | read back from the flow's timer | flow |

The drawn core: pt_bias 2980.6 um2, pt_mirror 1189.2 um2, pt_tring 768.0 um2 (signoff run
signoff/pertherm_core.toml --only drc,lvs), each with zero DRC errors in the kit's deck and an
LVS match. Plots of the three cells are in doc/ (layout_pt_bias.png, layout_pt_mirror.png,
layout_pt_tring.png). The corner crossings (outside CI) are in doc/crossings.md.

Four planted faults, each a patch in tests/faults/ applied to a copy, are [[fault]] entries of
the two configurations. A range switch's gate on VDD must fail range_ratio, a starver drawn at
1.3 um must fail the drawn core's sign-off, the window gating the ring counter's middle carry
must fail logic_bench, and the reference inverters' NMOS stack at twice its length must fail
model_agreement. The last gave 8.0 % against the 2 % limit at typical in a hand run of the
model bench on a patched copy (`signoff sim signoff/pertherm.toml model --corner typical
--samples 0`).

CI wall time on 8 cores is printed by `.ci/run` as its last line. The run on a clean clone of
commit 8d4a88d took 4263 s and ended with SIGNOFF PASS for the core and SIGNOFF OPEN for the
whole probe (25 of 27 spec items, both misses on signoff/pending; all three of its planted
faults caught). That is more than twice the 30 minutes aimed at. The two configurations ran
side by side: the core's spec check took 1340 s (the sensitivity deck on the extracted core at
three corners, with the bias cell's 548 fingers as separate devices), the whole probe's spec
check 3029 s (the longest benches are the two probe conversions, with a 0.1 ns maximum step at
a 100 MHz clk, then the range ratio over temperature and the model bench's 33 runs), and its
fault run 1215 s (the mirror's fault reruns the rings at every corner, the reference-ring fault
the unseeded model runs). The run before it, on 4d834d4, took about 61 minutes and failed its
fault check on design failure 32.

Each bench's time for one run is given in the following table. Every time is the wall time of
`signoff sim signoff/pertherm.toml BENCH --corner CORNER -j 1` (the core's tsense through
signoff/pertherm_core.toml) at commit 3190956. Most ran with two or three other simulations
and other work sharing the 8 cores, as in CI; the probe at fast_hot, the accuracy bench at
fast_hot and the model at typical ran on a machine with little else on it. The model bench's
times are per run, taken from its run folders. The supply, logic and flow benches were not
timed.

| bench | runs in CI | time per run | run-minutes in CI |
|---|---|---|---|
| tsense | 3 | 67 s at slow_cold | 3.4 |
| tsense (core) | 3 | 70 s at slow_cold | 3.5 |
| rings | 9 | 73 s at slow_cold, 37 s at fast_hot (one temperature each) | about 9 |
| tratio | 3 | 138 s at slow_cold, 104 s at typical, 62 s at fast_hot | 5.1 |
| tmc | 30 samples | 19 s (typical, 30 samples in 566 s) | 9.4 |
| startup | 3 | 90 s at slow_cold, 111 s at typical, 125 s at fast_hot | 5.5 |
| probe | 3 | 251 s at slow_cold, 586 s at fast_hot | about 20 |
| restart | 3 | 492 s at slow_cold, 544 s at typical, 700 s at fast_hot | 29 |
| model, seeded | 30 samples | 47 to 55 s at slow_cold, 36 to 39 s at typical, 40 to 48 s at fast_hot | about 22 |
| model, unseeded | 3 | 354 s at slow_cold, 201 s at typical, 209 s at fast_hot | 12.7 |
| accuracy | 3 | 411 s at slow_cold (nine ring points, 23 to 103 s each), 221 s at fast_hot | about 15 |

The planted faults add the rings at every corner and temperature (about 9 run-minutes) and the
unseeded model runs (about 13), each after a rebuild of the netlists and layout.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this kind of machine (`signoff help`).
It runs the project's benches at the typical, slow_cold and fast_hot corners, with a fixed-seed
mismatch run where matching matters, and holds each figure to the locked limits
(`signoff/pertherm.limits.toml`, included by `signoff/pertherm.toml`). Its last line is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, `signoff/pending`, which CI prints: every row not yet met, with its figure and
reason, and every part of the specification not built yet.

## Commands

- `make typ`: the whole probe at typical (pt_analog in transistors, pt_ctrl in Icarus through
  d_cosim; one high-range conversion at a 100 MHz clk, its frame decoded from scan_out).
- `make check`: the test command. It builds the netlists and the logic, runs the project's own
  tests (pytest: the measurement scripts, the model's equations, the estimator, the logic
  bench's command script and the own rule script), runs
  `signoff run signoff/pertherm_core.toml` (the drawn core) and `signoff run
  signoff/pertherm.toml` whole side by side (the core's report is printed after the whole
  probe's), and prints `signoff/pending`. `.ci/run` installs what
  it needs and calls it.

Other targets: `make corners RANGE=lo|hi` (one bias range at the three corners), `make mc` (the
mismatch bench over 30 samples), `make mc-split` (its spread split by cell, 16 samples), `make
netlist`, `make layout` (draws the core with Magic and extracts it, capacitance only, then joins
pt_bias's parallel fingers for the whole-probe benches), `make layout-png` (the layout plots in
doc/, from pertherm/layout_png.py), `make crossings` (the corner crossings, outside CI). `make
model` fits the ring model's parameters at the three corners (`model/params/*.par`, generated
and committed; bench `model_shape`, about 15 minutes on 3 cores): a dc sweep of the starve
current and fifteen ring points over temperature and supply at each corner (the Model note,
doc/model.md). `make flow` runs pt_ctrl through the kit's OpenROAD flow (doc/flow.md). `make
datasheet` writes the datasheet from `doc/datasheet.md.in`, with the noise bench run at the
three corners (seconds) and the model's figures and plots computed from `model/params`. `make
sweep` writes the model's surface over supply and temperature at every corner (`doc/sweep.csv`),
the model bench's transistor points beside it (`doc/sweep_points.csv`, about 3 minutes on 3
cores) and their summary (`doc/sweep.md`). `make accuracy` reads the estimate on transistors
over more points than CI's bench (pertherm/accuracy.py, bench `accuracy_record`): at typical,
slow_cold and fast_hot, 1.2 V from -40 to 125 C in steps of 15 C and 1.14 to 1.26 V in steps of
20 mV at five temperatures, 44 points a corner, and nine points of each of three mismatch
samples at fast_hot, each part calibrated from its own counts at 25 C and 100 C, 1.2 V. It
writes the accuracy record, `doc/accuracy.md` with `doc/accuracy_points.csv` and
`doc/accuracy_error.png` (generated, committed), and fails where a point failed; ACCURACY_JOBS
(8) sets its parallel runs (the committed record took 2193 s with 3, beside other runs).

The datasheet is `doc/datasheet.md`.
