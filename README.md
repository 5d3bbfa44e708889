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
scripts are `pertherm/`; tests are `tests/`. Block notes: docs/devchar.md (threshold against
length, the bias pair's lengths), docs/pt_ctrl.md (the conversion control), docs/review.md (the
review findings and what shows each handled), docs/failures.md (design failures, cause and fix).

## Results

RESULTS_TABLE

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
