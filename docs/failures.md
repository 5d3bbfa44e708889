# Design failures

Each failure met while designing, with its cause and fix. Figures name the deck that made them;
all are schematic simulations (no layout is drawn yet).

## Bias cell and mirror (scratch decks of the bias and mirror, tt unless named)

1. **Sensitivity stuck at 0.43 to 0.49 %/K at tt.** Cause: one wide NMOS put VX at only 0.33 to
   0.40 V, so the PMOS carried about 0.39 V of overdrive. Fix: a series stack of NMOS segments
   raises VX to about 0.54 V (0.59 %/K of unit current at tt).
2. **Sensitivity fell when the widths were scaled up** (0.549 to 0.492 %/K). Cause: wide NMOS
   fingers lose threshold (up to 40 mV at 10 um width, docs/devchar.md). Fix: 1 um NMOS
   fingers (0.568 %/K).
3. **Range ratio only 3.44 at tt (3.39 at ss) with a plain NMOS copy.** Cause: the copy's drain
   sat at VBP (0.73 / 0.58 V) while the diode units sat at VBN (0.33 / 0.44 V); the 2u/1u NMOS
   moves about 6 % per 100 mV of drain. A first fix, cascoding the units too, ran the input leg
   out of headroom at ff, 125 C (ratio 3.2 to 3.6). Fix: cascode only the copy, biased from a
   half-size replica: 3.79 to 3.96 over the corners (3.79 at ff, 1.26 V, 125 C, high range,
   where VBP falls below VBN and the cascode can no longer hold).
4. **Reference ring at 52 MHz and 25 uA with 9/8-segment stacks.** Cause: the stacks loaded each
   node with about 50 fF, far more than the MIM. Fix: 4-segment stacks of narrow devices
   (80.5 MHz, 15.6 uA at tt).
5. **Bench slips (no result touched):** a VDD node left local to a subcircuit gave nan; scratch
   decks run in parallel overwrote one file name.
