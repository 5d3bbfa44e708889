# Pertherm

Pertherm is a thermally biased ring-oscillator temperature probe for IHP SG13G2 (sg13_lv MOS,
1.14 to 1.26 V, -40 to 125 C), for a processor's adaptive voltage and frequency scaling loop. A
diode-connected PMOS stacked on a diode-connected NMOS across the supply leaves a small
overdrive after both thresholds, which magnifies their drift with temperature; a mirror copies
that current, at 1x or 4x by pin, into a current-starved ring whose frequency then carries the
temperature. A ring of plain inverters loaded with the kit's MIM capacitors carries the supply.
The conversion control counts both rings over one window and shifts the counts out; an
estimator calibrated per part at 25 C and 100 C turns the two counts into a temperature and a
supply. Between conversions the probe is powered down: BIAS_EN cuts the bias cell and mirror
from the supply, and a start-up leg restarts the mirror's replica loop at each wake. A
real-number SystemVerilog model of both rings, fitted per corner to block simulations, carries
the records that are too long for transistors.

```
 VDD ─┬──────────────┬───────────────────────────────┬──────────┐
      │              │                               │          │
  pt_pdn ─VDDB─► pt_bias ─VX─► pt_mirror ─VBP,VBN─► pt_tring ─► pt_tbuf ─TCLK─┐
  (header;      (diode PMOS    (input leg copies    (5 pt_tcell,   (NAND2 with   │
   VX VBN T     on diode       the bias PMOS;       + starved      BIAS_EN,      │
   to VSS,      NMOS)          4 diode units,       pt_tnand;      inverter)     │
   VBP to VDD)                 3 out by RANGE) ─T─► tapped at                    │
  pt_start ◄──── T                ▲ RANGE           stage 2) ▲ EN                │
  (start-up leg VBP─►VBN)         │               pt_rring ─► pt_buf ─RCLK───────┤
      ▲ BIAS_EN                   │               (pt_rcell: inverter + MIM)     │
      └─────────── BIAS_EN, RANGE, EN from pt_ctrl ◄────────────┐                │
                                                                │                ▼
   pt_ctrl (one per chain): bias_en, ring_en, range,  ◄── clk rst_n start   pt_head (one per
   window 256 / 4096 clk, wake, ring-off, settle,         win_long range_hi probe): 2 x 16-bit
   drain ─► busy                                          bias_on           counters, 36-bit
                                                                            frame, scan chain
```

The conversion control is SystemVerilog on sg13g2_stdcell in two parts: pt_ctrl sequences a
conversion, and one pt_head beside each probe's analog blocks counts its rings and holds its
frame. Several probes placed at a die's hot spots share one pt_ctrl and one scan chain, and a
single probe is pt_probe, pt_ctrl with one pt_head.

Leaf cells are xschem schematics (`xschem/`: the bias cell, mirror, ring stage and enable stage,
reference stage, both ring buffers, the power-down cell pt_pdn and the start-up leg pt_start); the
levels above them are hand-written SPICE (`spice/`); the drawn core is written in Magic Tcl
(`layout/`: pt_bias with the mirror's input leg interleaved, pt_mirror, and the ring pt_tring
assembled by abutment from pt_tcell and pt_tnand); the logic is `rtl/`; benches are plain ngspice
decks (`bench/`); the measurement scripts and the project's own rule script (LU.b and wide-metal
spacing) are `pertherm/`; tests are `tests/`. Documents in `doc/`: the stage note (the ring's stage,
its shared starving pair and its sensitivity), the device characterisation note, the conversion
control note, the place and route note (doc/flow.md), the two-probe chain record (doc/chain.md,
written by `make chain`), the record of ring stops after power-down (doc/stops.md, written by `make
stops`), the corner crossings, the design review table (doc/design_review.rst) and the design
failures.

## Results

The table gives the worst figure over the three corners (typical tt 1.2 V 27 C; slow_cold ss 1.14 V
-40 C; fast_hot ff 1.26 V 125 C) and, where the row says so, over -40, 27 and 125 C at each corner.
Every figure comes from one run, CI on a clean clone of commit 719f024 (`.ci/run`, which runs `make
check`: `signoff run signoff/pertherm.toml` and `signoff run signoff/pertherm_core.toml` side by
side). The commits after it change documents only. In that run the bias cell, mirror and temperature
ring are their extracted layouts (Magic, capacitance only, the bias cell with its parallel fingers
joined by pertherm/merge_fingers.py), and the reference ring, both ring buffers and the
power-down cells pt_pdn and pt_start are schematic. The model rows read the model's parameter
files of `make model` at commit e18ac94, fitted per sample to the run's own block simulations
(design failure 42).

| row | limit | figure | netlist | bench |
|---|---|---|---|---|
| sensitivity | >= 0.3 %/K | 0.331 %/K at fast_hot (typical 0.495, slow_cold 0.803) | extracted | tsense |
| sensitivity (core) | >= 0.3 %/K | 0.331 %/K at fast_hot (typical 0.496, slow_cold 0.804) | extracted core, bias cell finger by finger | tsense (deck bench/tsense_core.sp, signoff/pertherm_core.toml) |
| sensitivity_stretch | >= 0.5 %/K | 0.331 %/K at fast_hot, missed (stretch, gates nothing) | extracted | tsense |
| tring_low_mhz | 1 to 400 MHz | 2.67 MHz at slow_cold -40 C; 55.8 MHz at fast_hot 125 C | extracted | rings |
| tring_high_mhz | 1 to 400 MHz | 10.32 MHz at slow_cold -40 C; 235.6 MHz at fast_hot 125 C | extracted | rings |
| rring_mhz | 20 to 300 MHz | 52.9 MHz (slow_cold 125 C) to 123.9 MHz (fast_hot -40 C) | schematic (reference ring) | rings |
| range_ratio | 3.6 to 4.4 | 3.83 (slow_cold 27 C) to 4.22 (typical and fast_hot, 125 C) | extracted | rings |
| ratio_bow (project row) | -1 to +1 % | -2.55 % slow_cold, +1.24 % fast_hot, +0.31 % typical: out of reach after three attempts, on signoff/pending | extracted | tratio |
| tring_mismatch_low / _high | <= 4 % | 3.51 % / 2.73 % (30 samples at typical) | extracted | tmc |
| idd_sampling_high | <= 150 uA at typical | 87.0 uA | extracted | supply |
| startup | <= 10 us | 0.81 us at slow_cold (typical and fast_hot 0.087 us) | extracted | startup |
| function_typical | <= 1.5 LSB | 0.46 LSB (one high-range conversion from power-down at 100 MHz) | extracted + pt_probe RTL | probe |
| function_corners | <= 1.5 LSB | 0.62 LSB at slow_cold; fast_hot 0.40, typical 0.46 | extracted + pt_probe RTL | probe |
| frame_flags / frame_flags_restart | 0 / 0 | 0 / 0 at every corner | extracted + pt_probe RTL | probe, restart |
| restart (project row) | <= 1.5 LSB | 0.70 LSB at fast_hot, bias_on high; slow_cold 0.23, typical 0.06 | extracted + pt_probe RTL | restart |
| tap_low_v (project row) | <= 0.1 V | -0.0008 V at slow_cold, the highest of 6 mismatch samples (lowest -0.0023 V) | extracted | tap |
| tap_low_v_corners (project row) | <= 0.1 V | -0.0005 V at typical; slow_cold -0.0008, fast_hot -0.0007 | extracted | tap |
| startup_leg (project row) | <= 0.05 % | 2.2e-5 % at fast_hot (typical 2.6e-6, slow_cold 2.1e-6), worse of both ranges | extracted core, power-down cells schematic | leg |
| header_drop (project row) | <= 2 mV | 1.39 mV at fast_hot (typical 0.45, slow_cold 0.05) | extracted core, power-down cells schematic | leg |
| startup_trip_margin (project row) | >= 100 mV | 225 mV at slow_cold (T 0.559 V, trip 0.334 V); typical 279, fast_hot 370 | extracted core, power-down cells schematic | leg |
| wake (project row) | <= 64 clk cycles (WAKE_CYCLES) | 32.8 clk cycles at slow_cold after 20 ns of power-down, 24.7 from the BIAS_EN-low operating point; typical 6.7 / 5.7, fast_hot 3.7 / 1.6 | extracted core, power-down cells schematic | wake |
| idle_ua (project row) | <= 0.1 uA at typical | 0.0076 uA | extracted core, power-down cells schematic | idle |
| idle_ua_fast_hot (project row, printed) | <= 0.1 uA | 1.24 uA at fast_hot, missed (stretch, gates nothing): 0.96 uA of it is the header's leakage | extracted core, power-down cells schematic | idle |
| idd_bias (printed, no row) | none | 39.1 uA at typical, high range (26.9 uA in the low range), bias on with the rings stopped | extracted core, power-down cells schematic | leg |
| estimate_1v2 | <= 5 C | 4.70 C at fast_hot (sample 4); slow_cold 2.63, typical 0.29 (10 samples each) | model, fitted to block runs (bias cell, mirror, ring extracted; the rest schematic) | model |
| estimate_supply | <= 10 C | 7.35 C at slow_cold (sample 5); fast_hot 5.11, typical 0.94 | model, as above | model |
| estimate_1v2_stretch | <= 3 C | 4.70 C at fast_hot, missed (stretch, gates nothing) | model | model |
| model_agreement | <= 2 % | 1.83 % at slow_cold; fast_hot 0.77, typical 0.62 | model against extracted rings at six unfitted points | model (unseeded) |
| estimate_1v2_transistor (project row) | <= 5 C | 2.87 C at fast_hot; slow_cold 1.83, typical 1.00 | extracted core rings, each corner's part calibrated at 25 C and 100 C | accuracy |
| estimate_supply_transistor (project row) | <= 10 C | 8.80 C at fast_hot; slow_cold 7.11, typical 3.25 | as above | accuracy |
| logic_bench / logic_reset | 0 / 0 | 0 failures of 6930 checks (3438 in a chain of one head, 3492 in a chain of four) / 0 unknown outputs of 25 | pt_ctrl and pt_head RTL around the model | logic |
| flow_routed | 0 | 0 violations in either design (router check and antennas of the final design) | pt_ctrl and pt_head, each through the kit's OpenROAD flow | flow |
| flow_setup_slack / flow_hold_slack | >= 0 ns | 1.0717 ns (pt_head, slow) / 0.1143 ns (pt_head, fast), 5 % derate; pt_ctrl 1.7182 / 0.1211 ns | as above | flow |
| flow_ring_clock / flow_derate | <= 2.5 ns / >= 5 % | 2.5 ns / 5 % | read back from the flow's timer | flow |

The model bench also prints the estimate with the transistor-minus-model residual at its six
unfitted points added to the model, which no row reads: 7.98 C at fast_hot at 1.2 V and over
supply, 4.28 / 7.25 C at slow_cold and 2.72 / 3.91 C at typical (the same run). The direct
reading on the transistors, which the rows take, is lower at 1.2 V. The accuracy record (`make
accuracy`, doc/accuracy.md, on a fresh clone of commit dd31035, the circuit of the CI run) reads
44 points a corner and nine points of three mismatch samples at fast_hot: its worst errors of the
nominal parts are those of the CI bench, 2.87 C at 1.2 V and 8.80 C over supply at fast_hot
(7.11 C over supply at slow_cold), and a mismatch sample at fast_hot reads 9.46 C over supply
(design failure 35).

Power-down. The probe rests with BIAS_EN low between conversions: pt_pdn's header (100 um /
0.13 um) cuts the bias stack and the mirror's input leg from VDD, VX, VBN and T are pulled to
VSS and VBP to VDD, and the analog blocks then draw 0.0076 uA at typical (1.24 uA at fast_hot).
pt_ctrl raises bias_en at a start and waits WAKE_CYCLES (64 clk cycles, 0.64 us at 100 MHz) from
its rise before ring_en; the wake bench's slowest wake is 32.8 cycles, at slow_cold after 20 ns of
power-down, where pt_start's leg restarts the mirror's replica loop (review R16, R26; design
failures 40 and 41). The probe bench converts from power-down and the restart bench back to back
with bias_on high, so the function rows cover both modes at every corner. The ring is tapped at
stage 2's output, whose low level is 0 V within a millivolt at every corner and over mismatch,
where the enable stage's output fell only to 0.45 to 0.50 V at slow_cold (review R22). Stops at
twelve phases of one period at typical and slow_cold (`make stops` on a fresh clone of a0bb4d8,
doc/stops.md, outside CI) drew at most 0.27 nA in pt_tbuf 1 us after the bias cut and gave no
TCLK edge after it. In 11 of the 24 stops TCLK rose once between EN's fall and the cut, as EN low
drives every stage high. The frame is loaded before ring_en falls and the next start clears the
counters, so such an edge counts nothing.

Two probes in one chain were read on transistors at typical by `make chain` (outside CI, on a fresh
clone of commit a0bb4d8; the chain record, doc/chain.md), with the bias cell, mirror and temperature
ring extracted, head 0 at 27 C and head 1 at 77 C, both converting from power-down. Both frames
came out of one 72-bit scan in head order, each within 0.51 LSB of its own probe's rings, with no
flag bit wrong. Four model probes in one chain, each calibrated from its own frames (`python3 -m
pertherm.model_chain` at f1f3402, run by the tests), were estimated within 0.09 C at -40 to 125 C.

The drawn core: pt_bias 2980.6 um2, pt_mirror 1189.2 um2, pt_tring 768.0 um2 (signoff run
signoff/pertherm_core.toml in the same CI run), each with zero DRC errors in the kit's deck and an
LVS match, the ring with its tap on stage 2 and pt_mirror with T as a pin. Plots of the three
cells are in doc/ (layout_pt_bias.png, layout_pt_mirror.png, layout_pt_tring.png). The corner
crossings (outside CI, `make crossings` on a fresh clone of a0bb4d8) are in doc/crossings.md.

Four planted faults, each a patch in tests/faults/ applied to a copy, are [[fault]] entries of
the two configurations, and the same run caught all four. A range switch's gate on VDD failed
range_ratio (1.00 at slow_cold, 27 C), a starver drawn at 1.3 um failed the drawn core's LVS, the
window gating the ring counter's middle carry failed logic_bench (44 failures), and the
reference inverters' NMOS stack at twice its length failed model_agreement (8.0 % at typical).

CI wall time: 1740 s (commit 719f024, `.ci/run`'s last line, 8 cores, nothing else running on the
machine), within the 1800 s aimed at. CI on a clean clone of dd34564, whose later records, documents
and one datasheet test changed nothing that the benches simulate, gave every figure of the table to
the last digit in 1647 s (spec check 1217 s, faults 406 s), and CI on a clean clone of 4d374b5,
whose decks leave their pause-and-resume loop when a transient stalls, gave them again in 1627 s
(spec check 1203 s, faults 403 s). CI on clean clones of e7b6d96 and 639b38a, whose commits after
4d374b5 change documents and comments only, gave the worst figure of every row as the Results table
gives it, in 1867 s and 1854 s (spec check 1382 s and 1392 s, faults 464 s and 438 s), over the 1800
s aimed at. In the run of 719f024 the whole probe's spec check took 1264 s and its fault run 456 s,
with the drawn core's sign-off (107 s over its checks, 92 s of them its spec check) beside them. The
runs add up to about 179 run-minutes (151 in the whole probe's spec check, 3.4 in the core's, 24.6
in the faults). The spec check ends with the restart runs, which signoff starts after every locked
row's runs (at 523 s); the project's rows for the tap, leg, wake and idle current add 11.7
run-minutes between them. The following table gives each bench's runs in that CI run, the time of
one run (from its run folder's first and last file times, with the other runs sharing the 8 cores)
and its run-minutes.

| bench | runs | time of one run | run-minutes |
|---|---|---|---|
| tsense | 3 | 53 s at fast_hot, 89 s at slow_cold, 75 s at typical | 3.6 |
| rings | 9 | 31 to 121 s | 10.8 |
| tratio | 3 | 69 s at fast_hot, 132 s at slow_cold, 95 s at typical | 4.9 |
| tmc | 30 | 18 to 25 s | 10.4 |
| supply | 1 | 91 s | 1.5 |
| startup | 3 | 111 s at fast_hot, 85 s at slow_cold, 96 s at typical | 4.9 |
| probe | 3 | 644 s at fast_hot, 263 s at slow_cold, 374 s at typical | 21.4 |
| restart | 3 | 708 s at fast_hot, 543 s at slow_cold, 587 s at typical | 30.6 |
| model | 33 | 35 to 50 s a seeded sample, 196 to 359 s an unseeded run | 33.9 |
| accuracy | 3 | 240 s at fast_hot, 410 s at slow_cold, 274 s at typical | 15.4 |
| tap | 9 | 6 to 12 s a corner, 41 to 42 s a sample at slow_cold | 4.7 |
| leg | 3 | 5 to 8 s | 0.3 |
| wake | 6 | 45 to 72 s | 5.6 |
| idle | 2 | 25 s at typical, 40 s at fast_hot | 1.1 |
| logic | 1 | 14 s | 0.2 |
| flow | 1 | 108 s (pt_ctrl and pt_head side by side) | 1.8 |
| tsense (core) | 3 | 41 s at fast_hot, 90 s at slow_cold, 75 s at typical | 3.4 |

The planted faults add the rings at every corner and temperature (9 runs, 11.2 run-minutes),
the unseeded model runs (3 runs, 13.2 run-minutes) and the logic bench, each after a rebuild of
the netlists and layout.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this kind of machine (`signoff help`).
It runs the project's benches at the typical, slow_cold and fast_hot corners, with a fixed-seed
mismatch run where matching matters, and holds each figure to the locked limits
(`signoff/pertherm.limits.toml`, included by `signoff/pertherm.toml`). Its last line is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, `signoff/pending`, which CI prints: every row not yet met, with its figure and
reason, and every part of the specification not built yet.

## Commands

- `make typ`: the whole probe at typical (pt_analog in transistors, pt_probe in Icarus through
  d_cosim; one high-range conversion from power-down at a 100 MHz clk, its frame decoded from
  scan_out).
- `make check`: the test command. It builds the netlists and the logic, runs the project's own
  tests (pytest: the measurement scripts, the model's equations, the estimator, the logic
  bench's command script, the chain's decoding, a chain of four model probes read through
  pt_ctrl in Icarus and estimated head by head, and the own rule script), runs
  `signoff run signoff/pertherm_core.toml` (the drawn core) and `signoff run
  signoff/pertherm.toml` whole side by side (the core's report is printed after the whole
  probe's), and prints `signoff/pending`. `.ci/run` installs what
  it needs and calls it.

Other targets: `make corners RANGE=lo|hi` (one bias range at the three corners), `make mc` (the
mismatch bench over 30 samples), `make mc-split` (its spread split by cell, 16 samples), `make
netlist`, `make layout` (draws the core with Magic and extracts it, capacitance only, then joins
pt_bias's parallel fingers for the whole-probe benches), `make layout-png` (the layout plots in
doc/, from pertherm/layout_png.py), `make crossings` (the corner crossings, outside CI). `make
model` fits the ring model's parameters at the three corners (`model/params/*.par`, generated and
committed; bench `model_shape`, about 15 minutes on 3 cores): a dc sweep of the starve current and
fifteen ring points over temperature and supply at each corner (the Model note, doc/model.md). `make
flow` runs pt_ctrl and pt_head, side by side, through the kit's OpenROAD flow (doc/flow.md). `make
stops` stops the temperature ring at twelve phases of one period at typical and slow_cold, cuts the
bias 1.28 us later and reads the tap buffer's supply current and TCLK 1 us and 100 us after the cut
(bench `stops`, outside CI), and writes `doc/stops.md` (generated by pertherm/stops.py, committed).
`make chain` reads two probes in one chain at typical (bench `chain`: two pt_analog in transistors,
each with its own pt_head, under one pt_ctrl, head 1 at 50 K above head 0, one conversion and the
72-bit read) and writes `doc/chain.md` and `doc/chain_scan.png` (generated, committed), in about 15
minutes of one core. `make datasheet` writes the datasheet from `doc/datasheet.md.in`, with the
noise bench run at the three corners (seconds) and the model's figures and plots computed from
`model/params`. `make sweep` writes the model's surface over supply and temperature at every corner
(`doc/sweep.csv`), the model bench's transistor points beside it (`doc/sweep_points.csv`, about 3
minutes on 3 cores) and their summary (`doc/sweep.md`). `make accuracy` reads the estimate on
transistors over more points than CI's bench (pertherm/accuracy.py, bench `accuracy_record`): at
typical, slow_cold and fast_hot, 1.2 V from -40 to 125 C in steps of 15 C and 1.14 to 1.26 V in
steps of 20 mV at five temperatures, 44 points a corner, and nine points of each of three mismatch
samples at fast_hot, each part calibrated from its own counts at 25 C and 100 C, 1.2 V. It writes
the accuracy record, `doc/accuracy.md` with `doc/accuracy_points.csv` and `doc/accuracy_error.png`
(generated, committed), and fails where a point failed; ACCURACY_JOBS (8) sets its parallel runs
(the committed record took 743 s with 8 on a fresh clone, alone on the machine, its netlists and
layout built first).

The datasheet is `doc/datasheet.md`.
