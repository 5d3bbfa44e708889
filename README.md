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
each corner. Every figure names its run (`signoff sim signoff/pertherm.toml BENCH`, session of
2026-12-24) and its netlist. The figures below were made on the schematic before the bias cell
and mirror were drawn (ring extracted where said). In CI, signoff/pertherm.toml simulates the
extracted mirror and ring and the bias cell's schematic (its finger-by-finger extraction made
CI overrun; signoff/pending), and signoff/pertherm_core.toml the whole extracted core; their
figures are those printed by `make check`.

| row | limit | figure | netlist | bench |
|---|---|---|---|---|
| sensitivity | >= 0.3 %/K | 0.340 %/K at fast_hot (typical 0.509, slow_cold 0.823); SIGNOFF PASS of the core with zero DRC errors, an LVS match and the layout fault caught | extracted core alone (bias cell, mirror, ring); CI's `signoff run signoff/pertherm_core.toml` on a clean clone | tsense (deck bench/tsense_core.sp) |
| sensitivity | >= 0.3 %/K | 0.341 %/K at fast_hot (typical 0.503) | schematic | tsense |
| sensitivity_stretch | >= 0.5 %/K | 0.341 %/K at fast_hot, missed (stretch, gates nothing) | schematic | tsense |
| tring_low_mhz | 1 to 400 MHz | 2.53 MHz at slow_cold -40 C; 56.0 MHz at fast_hot 125 C | schematic | rings |
| tring_high_mhz | 1 to 400 MHz | 9.70 MHz at slow_cold -40 C; 221.7 MHz at fast_hot 125 C | schematic | rings |
| range_ratio | 3.6 to 4.4 | 3.72 (slow_cold 27 C) to 4.01 (typical 125 C) | schematic | tratio |
| ratio_bow (project row) | -1 to +1 % | -2.64 % slow_cold, +1.22 % fast_hot, +0.36 % typical: unmet, on signoff/pending | schematic | tratio |
| tring_mismatch_low / _high | <= 4 % | 4.47 % / 3.96 % (30 samples): the low range is unmet, on signoff/pending (split by cell in doc/failures.md, item 24) | ring and mirror extracted, bias cell schematic; CI run on a clean clone | tmc |
| tring_mismatch_low / _high | <= 4 % | 3.72 % / 3.68 % (30 samples) | schematic | tmc |
| function_typical | <= 1.5 LSB | 0.60 LSB (one high-range conversion at 100 MHz) | schematic + pt_ctrl RTL | probe |
| estimate_*, model_agreement, logic_*, flow_* | | not built (signoff/pending) | | |

The drawn core: pt_bias 2980.6 um2, pt_mirror 1045.3 um2, pt_tring 675.3 um2 (signoff run
signoff/pertherm_core.toml --only drc,lvs), each with zero DRC errors in the kit's deck and an
LVS match. With the ring extracted and the rest schematic, the rings bench at typical gave
20.8 / 84.7 MHz and a ratio of 4.07 at 27 C (before the PMOS starvers were shortened to
0.25 um). The corner crossings (outside CI) are in doc/crossings.md.

CI wall time on 8 cores is printed by `.ci/run` as its last line. The run on a clean
clone of the commit that put the low-range mismatch row on signoff/pending took 4655 s, with
scratch simulations sharing two to four cores. That is over the 30 minutes aimed at, for
three causes named in its report: the core configuration's spec check took 1085 s (the
sensitivity deck on the extracted core at three corners, with the bias cell's 548 fingers as
separate devices), the whole-probe configuration's spec check 3049 s (the longest benches are
the two probe conversions, with a 0.1 ns maximum step at a 100 MHz clk), and its fault run
498 s. The run before it, on an idle machine, took 4104 s.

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
  tests (pytest: the measurement scripts, the logic's self-checking bench and reset test), runs
  `signoff run signoff/pertherm_core.toml` (the drawn core) and `signoff run
  signoff/pertherm.toml` whole, and prints `signoff/pending`. `.ci/run` installs what
  it needs and calls it.

Other targets: `make corners RANGE=lo|hi` (one bias range at the three corners), `make mc` (the
mismatch bench over 30 samples), `make mc-split` (its spread split by cell, 16 samples),
`make netlist`, `make layout` (draws the core with Magic and extracts it, capacitance only,
then joins pt_bias's parallel fingers for the whole-probe benches), `make layout-png` (the
layout plots in doc/, from pertherm/layout_png.py), `make crossings` (the corner crossings,
outside CI). `make model`, `make datasheet` and `make sweep` are not built yet: each fails
with a one-line message, and its part stands on `signoff/pending`.
