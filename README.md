# Pertherm

Pertherm is a thermally biased ring-oscillator temperature probe for IHP SG13G2 (sg13_lv MOS,
1.14 to 1.26 V, -40 to 125 C), for a processor's adaptive voltage and frequency scaling loop. A
diode-connected PMOS stacked on a diode-connected NMOS across the supply leaves a small
overdrive after both thresholds, which magnifies their drift with temperature; a mirror copies
that current, at 1x or 4x by pin, into a current-starved ring whose frequency then carries the
temperature. A ring of plain inverters loaded with the kit's MIM capacitors carries the supply.
The conversion control counts both rings over one window and shifts the counts out; an
estimator calibrated per part at 25 C and 100 C turns the two counts into a temperature (the
model and the estimator are not built yet).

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
(`spice/`); the logic is `rtl/`; benches are plain ngspice decks (`bench/`); the measurement
scripts are `pertherm/`; tests are `tests/`. Block notes: docs/stage.md (the temperature ring's stage and its shared starving pair), docs/devchar.md (threshold against
length, the bias pair's lengths), docs/pt_ctrl.md (the conversion control), docs/review.md (the
review findings and what shows each handled), docs/failures.md (design failures, cause and fix).

## Results

Figures from the CI run of `signoff run signoff/pertherm.toml` on a clean clone of commit 760f610
(session of 2026-12-24; the circuits have not changed since), all on the **schematic** (xschem netlists with the kit's junction
areas and estimated wire loads; no layout is drawn yet, no model is built yet). Worst figure
over the three corners (typical tt 1.2 V 27 C; slow_cold ss 1.14 V -40 C; fast_hot ff 1.26 V
125 C) and, where the row says so, over -40, 27 and 125 C at each corner.

| row | limit | figure | where | netlist | bench |
|---|---|---|---|---|---|
| sensitivity | >= 0.3 %/K | 0.310 %/K (typical 0.448, slow_cold 0.705) | fast_hot, 1.2 V | schematic (the row asks for the extracted layout: pending) | tsense |
| sensitivity_stretch | >= 0.5 %/K | 0.310 %/K, missed (stretch, gates nothing) | fast_hot | schematic | tsense |
| tring_low_mhz | 1 to 400 MHz | 3.37 to 50.5 MHz (typical 27 C: 19.7) | slow_cold -40 C / fast_hot 125 C | schematic | rings |
| tring_high_mhz | 1 to 400 MHz | 12.8 to 209.1 MHz (typical 27 C: 79.4) | slow_cold -40 C / fast_hot 125 C | schematic | rings |
| rring_mhz | 20 to 300 MHz | 52.9 to 123.9 MHz | slow_cold / fast_hot | schematic | rings |
| range_ratio | 3.6 to 4.4 | 3.795 to 4.228 | slow_cold 27 C / typical 125 C | schematic | rings |
| tring_mismatch_low | <= 4 % | 3.29 % (30 samples) | typical, 27 C, 1.2 V | schematic | tmc |
| tring_mismatch_high | <= 4 % | 3.12 % (30 samples) | typical, 27 C, 1.2 V | schematic | tmc |
| idd_sampling_high | <= 150 uA | 90.9 uA | typical | schematic | supply |
| function_typical | <= 1.5 LSB | 0.82 LSB | typical | schematic + pt_ctrl RTL (d_cosim) | probe |
| function_corners | <= 1.5 LSB | 0.865 LSB (slow_cold 0.465) | fast_hot | schematic + pt_ctrl RTL (d_cosim) | probe |
| startup | <= 10 us | 1.74 us (typical 0.096) | slow_cold | schematic | startup |
| restart (project row) | <= 1.5 LSB | 0.501 LSB (fast_hot 0.454, slow_cold 0.464) | every corner | schematic + pt_ctrl RTL | probe |
| frame_flags (project row) | 0 | 0 | every corner | schematic + pt_ctrl RTL | probe |
| estimate_1v2, estimate_supply, model_agreement | 5 C, 10 C, 2 % | not built (pending) | | model | model |
| logic_bench, logic_reset | 0, 0 | not wired as a sign-off bench yet (pending); the Icarus bench (0 failed checks) and reset test (0 unknown outputs) pass in the project's tests (tests/test_logic.py) | | RTL | logic |
| flow_* | slack >= 0, 0 violations | not built (pending) | | | flow |

Probe conversions at typical (count against ring frequency times the 5.12 us window): low range
100 (100.50 expected), the back-to-back restart 100 (100.50), high range 407 (406.18); reference
ring 418 (417.98). At slow_cold: 17 (17.21), 17 (17.21), 65 (65.30); reference 278 (278.46). At
fast_hot: 258 (258.45), 258 (258.45), 1073 (1072.53); reference 577 to 579.

CI wall time: 3101 s (52 minutes) on 8 cores, over the aim of 30 minutes (review R9): the probe
bench at fast_hot alone ran about 40 minutes of one core and sets it; `signoff run` took 2798 s for
the rows and the rest for the planted fault. Shortening the probe is open (docs/failures.md).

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
  d_cosim; three conversions, frames decoded from scan_out).
- `make check`: the test command. It builds the netlists and the logic, runs the project's own
  tests (pytest: the measurement scripts, the logic's self-checking bench and reset test), runs
  `signoff run signoff/pertherm.toml` whole and prints `signoff/pending`. `.ci/run` installs what
  it needs and calls it.

Other targets: `make corners RANGE=lo|hi` (one bias range at the three corners), `make mc` (the
mismatch bench over 30 samples), `make netlist`. `make layout`, `make model`, `make datasheet`
and `make sweep` are not built yet: each fails with a one-line message, and its part stands on
`signoff/pending`.
