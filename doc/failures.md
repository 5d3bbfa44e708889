# Design failures

Each failure met while designing, with its cause and fix. Figures name the deck that made them;
all are schematic simulations (no layout is drawn yet).

## Bias cell and mirror (scratch decks of the bias and mirror, tt unless named)

1. **Sensitivity stuck at 0.43 to 0.49 %/K at tt.** Cause: one wide NMOS put VX at only 0.33 to
   0.40 V, so the PMOS carried about 0.39 V of overdrive. Fix: a series stack of NMOS segments
   raises VX to about 0.54 V (0.59 %/K of unit current at tt).
2. **Sensitivity fell when the widths were scaled up** (0.549 to 0.492 %/K). Cause: wide NMOS
   fingers lose threshold (up to 40 mV at 10 um width, device characterisation note). Fix: 1 um NMOS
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

## Temperature ring and buffer (scratch decks with an ideal stand-in bias, then bench rings)

6. **First ring at twice the target frequency with three times the starve current** (switches
   2x inv_1: 44.5 MHz and 9.1 uA of ring current at 3 uA starve). Cause: charge passing through
   the shared starving nodes (a partner glitch of about 0.3 V) and crowbar through both switches
   on the slow starved edges. Carried into failure 8.
7. **Stand-in bias off by 19 % in the low range** (scratch only): the stand-in's NMOS copy sat at
   a drain voltage of VBP. The real mirror cascodes its copy (failure 3).
8. **Range ratio 3.29 to 3.52 at typical with both inverters of a pt_tcell on both starvers**
   (bench rings, typical, -40 / 27 / 125 C; 3.2 in every switch sizing, MIM load or starver
   length tried). Cause, shown with ideal-bias scratch rings at tt 27 C: the shared starving node
   passes charge from MID straight into OUT, a current-independent part of each edge that is
   larger in the low range. The same devices with one starver pair per inverter gave 4.30; the
   shared cell 3.47 (stage note). Neither switch sizes (0.33x to 3x), longer switches, caps on
   MID, OUT or the starving nodes, nor gating helped (2.86 to 3.58). Fix (range-ratio attempt 1):
   each starver of a pt_tcell's shared pair serves one edge of one inverter (MID falls through
   the NMOS starver, OUT rises through the PMOS starver), the other edges go to the rails
   unstarved; no output parks on a node that its partner drives. Ratio 3.80 to 4.23 over the
   three corners and both temperature ends (bench rings).
9. **Runt pulse at TOSC** after failure 8's fix with the old enable stage (starved both ways):
   TOSC fell only to about 0.66 V because the fast edge came back before the starved fall ended.
   Fix: pt_tnand starves its rising output only.
10. **fast_hot rings runs stopped with 'timestep too small' at node en** with 3x inv_1 unstarved
   devices (edges of about 10 ps at ff). Fix: unstarved devices of 2x inv_1 drive at L = 0.18 um;
   every rings run at the three corners then passed. The root cause was not found beyond the
   fast edges; it is watched in every bench at fast_hot.
11. **Sensitivity fell with failure 8's fix**: 0.606 %/K at typical before, 0.446 %/K after
   (bench rings at typical); 0.310 %/K at fast_hot (bench tsense), just over the 0.3 limit. Cause:
   the unstarved edge adds a delay that follows temperature less than the starved one. Not yet
   fixed; the stretch row (0.5 %/K) is missed.

## Benches and tools

12. **The probe bench ran 12 minutes with pt_ctrl absent**: the d_cosim path was one folder level
   short, ngspice printed 'Unable to open input file' and went on with every output at 0. Fix:
   the right relative path (six levels up from the run's folder); the measurement script fails
   when ring_en never rises, so such a run can't pass.
13. **The probe bench was too slow**: 38 us of transient at reltol 1e-4 did not finish in 20
   minutes (about 40 s of CPU for each us once the rings run; the d_cosim bridges add about 40 %).
   Fix: reltol back to ngspice's 1e-3 (the supply bench moved by 0.5 %, 89.94 against 90.39 uA, at
   2.6 times the speed), start held high so that the three conversions run back to back, and the
   frames read while the next conversion runs: 34.4 us, about 22 minutes at typical.
14. **CI takes 52 minutes on 8 cores (3101 s, the run of this landing), over the aim of 30**
   (review R9). Cause: the probe bench at fast_hot, whose unstarved ring edges (failure 8's fix)
   force short time steps, ran about 40 minutes of one core; typical about 25. Open: a shorter
   probe timeline (or fewer steps on the fast unstarved edges) is the next step.
15. **The probe's operating point converges only through ngspice's transient fallback**
   (sign-off note on bench probe). The rings are stopped and pt_ctrl is in reset at time 0, and
   every figure is taken microseconds later from the enable edge; the counts agree with the
   measured ring frequencies within 0.87 LSB at every corner. Open: the cause is not found yet.

## Corners closed, and the core drawn (schematic and extracted runs, outside CI unless named)

16. **Sensitivity at fast_hot only 0.310 %/K, with the extracted core still to come.** Cause:
   each starved edge swings to the opposing unstarved device's threshold, which falls with
   temperature (the stage note, section on the sensitivity lost in the stage). Fix
   (sensitivity attempt 1): the bias PMOS segments and the input leg in 0.3 um fingers raise
   |VTP|, so the overdrive shrinks: 0.335 %/K at fast_hot (bench tsense, schematic), 0.341 with
   the PMOS starvers of failure 17.
17. **The copy's cascode had no headroom at fast_hot in the high range** (VBP 0.456 V under VBN
   0.588 V; cascode VDS 22 mV, scratch operating point at ff, 1.26 V, 125 C). Fix (range-ratio
   attempt 2): the PMOS diode, its replica and the PMOS starvers at L = 0.25 um (VBP 0.712 V).
   The ratio's bow at fast_hot fell from +2.78 % to +1.22 % (bench tratio, schematic); the bow
   at slow_cold (-2.64 %) is the stage's own and stays open on signoff/pending.
18. **The rings bench could borrow an edge from the next segment** (review R12). Fix: each
   range is measured inside its own EN segment, in a 2.2 us window (two periods at 1 MHz),
   with `meas ... from= to=`; a missing edge fails the measure and so the run.
19. **A larger maximum step moved the probe's ring frequency by 0.41 %.** The probe deck at
   typical with a 0.25 ns or 0.5 ns maximum step ran 258 s and 244 s against 335 s at 0.1 ns
   (hand runs of the signoff deck, one load), with the same counts, but the temperature ring's
   measured frequency moved from 190.60 to 189.82 counts a window, over the 0.2 % allowed. The
   probe keeps an explicit maximum step of 0.1 ns; the time is cut by the 100 MHz clk and the
   split into two benches instead.
20. **The probe's operating point no longer falls back to a transient one.** In the split
   benches at 100 MHz the operating point converges by dynamic gmin stepping (run log of bench
   probe at typical). The cause of the earlier fallback (failure 15) was not identified.
21. **Layout slips met while drawing, each caught by the kit's DRC deck or by LVS:** the
   generator's `w` is one finger's width (16u in 16 fingers drew 256 um); guard rings too close
   to the gate ends (pSD.i, pSD.j: `set_y_to_guard 0.45`); the kit's gate and drain vias on
   1 um gates and on 0.3 um fingers within the Metal1 and Metal2 spacing (vias drawn by hand);
   sources joined only through the substrate (LVS, joined on Metal1); via stacks off the
   narrower of two drain strips (V1.c); tie rows running to the cell edge (NW.e); a loop-back
   track beside VBP that coupled 8.2 fF into the PMOS starvers' gates and cut the range ratio
   from 4.01 to 3.89 (moved to Metal4 over the signal track).
22. **The kit's wide-metal rules pass two wide lines facing each other** (two 0.5 um Metal1 lines
   0.20 um apart pass M1.e in the kit's deck, run_drc.py on a test layout). Cause: the deck
   checks the wide part against its own metal with shielding on. The project's rule script
   checks with shielding off (tests/test_rules.py, two wide lines).
23. **A rings run stopped with 'timestep too small' at node en** (CI run on a clean clone, bench
   rings at fast_hot, -40 C, with the ring and mirror extracted; the transient stopped at
   4.39 us, so the high range had no edge and the run was void). Cause: the extracted ring's
   fast edges at ff and -40 C; failure 10 had met the same node on the schematic. A 10 fF load
   on en and RANGE did not help, nor did gmin = 1e-10. trtol = 1 and, separately, vntol = 10 uV
   with abstol = 10 pA both carried the run through (142.1 and 142.4 MHz in the high range,
   ratio 3.92; hand runs of the signoff deck). Fix: the whole-probe configuration runs with
   vntol = 1e-5 and abstol = 1e-11.
24. **The low-range mismatch row failed once the mirror and ring were extracted**: 4.47 % against
   4 % (bench tmc, 30 samples at typical, CI run on a clean clone; the schematic had given
   3.68 %, and the high range passed at 3.96 %). Cause: the mirror's matched devices are each
   one small unit near weak inversion, so the mirror alone spreads the low range by 4.19 % and
   the high range by 4.46 %, twice its 2 % budget. The split (low / high range, sigma over
   mean) is: copy MCN 1.90 / 1.25 %, PMOS diode MDP 2.28 / 1.56 %, diode units about 3.0 / 4.0 %
   by difference (the high range has a single unit), ring 1.10 / 0.68 %, bias cell
   0.91 / 0.96 %, buffer 0.05 / 0.04 %. It was made with the steps of
   pertherm/mismatch_split.py (the kit's mm_ok set to 0 outside each group) on samples 1 to 16
   of the decks of a `signoff sim` tmc run at typical that gave the same 4.47 %, as a scratch
   run before the script was written.
   Attempt 1 gave every unit device and starver four times its area at the same W/L (NMOS
   4u/2u, PMOS 8u/0.5u), in a scratch copy of the schematics: mismatch 2.47 / 2.57 % (bench
   tmc, samples 1 to 16, schematic; the first cut gave 4.04 / 4.05 % on the same samples), but
   the range ratio rose to 4.48 at typical 125 C and to 4.57 at fast_hot 125 C (bench tratio,
   schematic). Scratch decks at fast_hot 125 C (schematic) showed what moves the ratio: the
   mirror's DC current ratio at a fixed starver drain stays within 2 % of the first cut's, a
   1 pF bypass on VBN and VBP lowers the ratio by only 0.04, and the ring starvers alone at four
   times their area raise it from 3.96 to 4.28. The ratio grows with the devices' width, while
   a longer L at the same width keeps it (NMOS 2u/2u with PMOS 4u/0.5u: 4.06) but lifts VBN
   above VBP at ff in the high range, so the copy cascode has no headroom.
   Fix (attempt 2): every unit device, the copy, the PMOS diode and the starvers at twice their
   area with the same W/L (NMOS 2.8u/1.4u, PMOS 5.6u/0.35u, the replica at half). Schematic:
   3.10 / 3.24 % (tmc, samples 1 to 16), range ratio 3.81 to 4.21 (tratio, three corners), VBP
   0.14 V above VBN at ff 125 C in the high range (DC scratch deck). Extracted (ring and mirror
   from Magic, bias cell with its fingers joined): 2.97 / 2.34 % (`signoff sim
   signoff/pertherm.toml tmc --corner typical --samples 30`). The ring's floorplan grew by
   1.2 um in height to hold the wider starvers.
25. **A rebuilt ring layout held each device twice** (flat extraction of pt_tring with 29
   'multiple lengths' warnings and Magic hanging in signoff extract, after `make layout` in a
   tree that held an earlier build). Cause: Magic's `load` reads a cell that is already on disk,
   so pt_tring.tcl added its stages to the old ring and load cell. Fix: the script deletes
   pt_tring.mag and pt_tload.mag before it draws them, as pt_mirror.tcl does.
26. **The tratio run at fast_hot, -40 C stopped with 'timestep too small' at node en** (0.38 us,
   `signoff sim signoff/pertherm.toml tratio` with the starvers at twice their area, ring and
   mirror extracted), the node of failure 23. trtol = 1 and, separately, gmin = 10 pS carried
   it through (ratio 4.0611 and 4.0608; hand runs of the signoff deck at -40 C alone). A 0.1 ns
   maximum step did not. Fix: the whole-probe configuration runs with gmin = 1e-11.
27. **The whole probe's operating point failed at slow_cold** (benches probe and restart, `signoff
   run signoff/pertherm.toml` on a clean clone, with the bias cell extracted and its fingers
   joined): dynamic and true gmin stepping, source stepping and the transient fallback all
   ended with every node at NaN, so neither run produced a waveform. The bias cell's schematic,
   or the same extraction without its junction areas, converged (hand runs of the signoff deck),
   but not with ngspice's default gmin, a node set of VX, VBN and VBP, or 1000 iterations. Fix:
   the probe's host deck adds 1 TOhm from every node to ground (rshunt), with which dynamic gmin
   stepping converges at slow_cold (hand run of the probe deck).
28. **Ring periods for the model wandered by 1 % from lap to lap** (the model fit's ring points,
   bench/model/model_ring.sp, typical, -40 C, 1.2 V, low range, hand runs with fifteen rising
   edges). At ngspice's reltol of 1e-3 and a largest step of 1/400 of a period, successive
   periods ran 71.6 to 73.0 ns and their mean read 0.8 % short. Fits to two periods after the
   start missed their own points by up to 3 %. A 36 ps step gave 72.9 to 73.1 ns, and reltol
   1e-4 gave 72.96 to 72.98 ns. Fix: the model's ring deck runs at reltol 1e-4 and takes four
   periods from the third rising edge, and a point whose last period differs from its first by
   more than 0.2 % fails.
29. **The first laps of a ring point are not its period** (model fit, slow_cold, 0 C and -40 C,
   1.2 V, low range). With the ring stopped, each starving node holds a charge that the first
   edges after EN give up, so the first periods ran fast, and at 0 C one period was three
   times the one before it. A fit taken from the first two periods read 50 % off at two check
   points. Fix: periods from the third rising edge on, with the steadiness check of failure 28.
30. **A ring point stopped with 'timestep too small' at node rg** (model fit at slow_cold, 80 C,
   1.17 V, in a deck of eleven points). The same point ran with a 50 fF load on rg, without
   rshunt, or with trtol 1, and the failure moved with the step. Fix: each point runs in its own
   deck, and a point that stops so runs once more with its largest step at 0.6 times.
31. **The estimate over supply missed 10 C at slow_cold** (10.0 to 10.9 C over ten samples,
   `signoff sim signoff/pertherm.toml model --samples 10`, with the first fitted form: the
   reference ring as alpha-power inverters with a quadratic temperature term, shape fitted to
   eleven ring points). The reference ring's fit left 0.8 % at the corners of the supply and
   temperature box, and that corner's part read its supply from it. Fix: a cross term of
   temperature and supply in the reference ring and four more shape points at -40 C and
   125 C (1.17 and 1.23 V); the same run then gave 6.7 to 7.3 C at slow_cold and the nominal
   part's check points stayed within 1.76 %.
32. **The reference-ring fault was not judged at fast_hot** (CI on a clean clone of 4d834d4:
   the planted fault rcell_nmos_length gave 8.0 % and 7.3 % at typical and slow_cold, but at
   fast_hot the model bench stopped with 'measure p_r2 out of interval' at 125 C, 1.26 V, so the
   fault check found no value there and failed). Cause: a ring point's low-range transient
   lasted eight temperature-ring periods only, while the reference ring's measure needs
   nineteen of its own rising edges; with the slower reference ring of the fault, nineteen
   edges outlasted the run, and even the unpatched reference ring at that point left under
   10 % to spare. Fix: the low range's transient lasts for the slower of eight
   temperature-ring periods and twenty reference-ring periods, both from the fit's guess.
33. **The operating point at slow_cold needs the shunts of failure 27, and why** (hand runs of
   the decks that `signoff sim` wrote for the probe bench at slow_cold and for the model bench's
   ring point at ss, 27 C, 1.14 V, each reduced to its operating point, commit ba6928a's
   circuits). Without rshunt, the probe's operating point converged with EN driven by an ideal
   0 V source but not from the standard-cell buffer that drives it, and converged again with
   one 1 TOhm shunt on a single node, the starved NAND's PMOS starving node (between its starver
   and the off IN switch, at zero current once OUT is held high). Shunts on every internal node
   of the mirror did not help. In the model's ring deck the high range's operating point still
   failed with that node set, and converged with shunts on the reference ring's enable NAND
   alone, whose stack of four NMOS segments gated by EN holds three nodes between off devices.
   Cause: with both rings stopped, the enable stages leave nodes that only leakage holds, which
   at slow_cold is femtoamperes. The shunts are what those nodes need, so the probe and ring
   decks keep them, with the cause beside the option. A circuit mend (a keeper on each such
   node) would change both enable stages, whose delays the model fits, and is not made. The dc
   deck of the model fit holds no stopped ring: its option was dropped, and its sweeps converged
   at every corner and mismatch sample without it (`signoff sim signoff/pertherm.toml model
   --corner typical,slow_cold,fast_hot --samples 2`, where the ring point of slow_cold's
   unseeded run then stopped at the high range's operating point).
34. **A ring point of the accuracy record found no operating point** (`make accuracy`, commit
   ab100e1: fast_hot, -40 C, 1.16 V, high range; 'timestep too small, trouble with node en' at
   the transient's operating point, and again in the retry at 0.6 times the step). Hand runs of
   the retry deck showed it to be the operating point alone: with the 1 TOhm shunts of failure
   33 it failed also with gmin at 1e-11, with gear integration, with 100 gmin and source steps,
   and with the low range's run taken out, while the same deck at -40.01 C converged
   (97.0559 MHz), as it did at -40 C with 10 GOhm shunts (97.0614 MHz, of which 0.004 % is the
   0.01 K). Cause: the stopped rings' leakage-held nodes of failure 33, at a point where 1 TOhm
   leaves the Newton iteration on the edge of converging. Fix: a ring point that stops with
   'timestep too small' is run once more with 10 GOhm shunts as well as the shorter step; the
   shunts moved the ring by under 0.002 % in these runs.
35. **The estimate over supply at the corners stays near 7 C and 9 C, against the 5 C aimed at**
   (Estimate accuracy on transistors, section 2, the record of `make accuracy` at commit
   e73eee8: 7.00 C at slow_cold, 125 C, 1.14 V, low range; 8.71 C at fast_hot, 125 C, 1.26 V,
   high range; typical 3.16 C; each corner's nominal part on transistors, calibrated at 25 C and
   100 C, 1.2 V). The errors are nearly linear in the supply's step from 1.2 V and grow with
   temperature, with opposite signs at the two corners (high range at 125 C: about +79 C/V at
   slow_cold, -81 C/V at fast_hot, -9 C/V at typical), while the supply that the estimator
   solves is within 6.5 mV at every nominal point. So the error is the temperature ring's supply
   sensitivity, which calibration at one supply can't see. Attempt: the joint calibration of
   both ranges (section 7 of the same record, the same points): fast_hot's worst over supply
   fell to 6.71 C and its 1.2 V worst to 1.86 C, but typical rose to 1.03 / 3.36 C and
   slow_cold's 1.2 V worst to 2.06 C, with a t0 scale of 1.483 at fast_hot where the corner's
   model fits 0.973: the scale follows other terms, not t0 (review R20). It is not adopted; each
   range keeps its own calibration. Where the record's errors point: the corner models of `make
   model` fit supply terms far from typical's (the starve current's supply coefficient 0.51 /V
   at slow_cold and 0.46 /V at fast_hot against 0.17 /V; the range ratio's 0.11 /V at slow_cold
   against 0.44 /V), and the starved edge's swing threshold of slow_cold and fast_hot both above
   typical's (by 0.19 V and 0.10 V) where the threshold-sum offsets that calibration finds have
   opposite signs (+0.12 V, -0.11 V). A per-part value from the 1.2 V counts moves with the
   offset, so it can't follow a term that rises at both corners. One constant of the form was
   tried on the same points in a scratch re-estimate, not committed: with the swing threshold
   left out of the offset's shift (the estimator's EDGE_SHARE at 0, not 0.5), the worst over
   supply was 6.31 C at slow_cold and 7.60 C at fast_hot (1.2 V: 1.53 and 2.35 C), typical
   unchanged (3.17 C). It was chosen by looking at these points and was not run on the model
   bench's mismatch samples, which judge the locked estimate rows, so it is not adopted. Both
   transistor rows are met (CI bench accuracy); reaching 5 C over supply needs the supply terms
   per part, that is, a calibration count at a second supply, which the specification's
   calibration at 1.2 V does not give.
36. **The range ratio's bow is the stage's own at both corners, and no change to the stage or the
   mirror closed it** (range-ratio attempt 3). Before: ratio_bow -2.52 % at slow_cold, +1.39 % at
   fast_hot and +0.25 % at typical (ratios 3.859 / 3.829 / 4.027, 4.061 / 4.178 / 4.209 and 3.843 /
   4.003 / 4.214 at -40 / 27 / 125 C; `signoff sim signoff/pertherm.toml tratio --corner CORNER`,
   bias cell, mirror and ring extracted, commit ab100e1).
   The two sources were split with scratch decks built on the same extracted cells. A dc deck of the
   bias cell and the mirror, with copies of the starvers on VBN and VBP, gave the mirror's current
   ratio over temperature. At a starver drain 0.4 V from its rail the ratio bows by -0.66 % (NMOS)
   and +0.02 % (PMOS) at slow_cold, by +0.37 % and +0.21 % at fast_hot, and by -0.14 % and +0.11 %
   at typical. The input leg's current moves by at most 1.2 % between ranges, and the copy's cascode
   keeps 0.16 V at fast_hot, 125 C in the high range. A ring deck then biased the extracted ring's
   starvers from ideal currents through one diode unit each, at exactly I and 4I, with I the
   mirror's low-range unit current at each corner and temperature. This ring alone bows by -2.45 %
   at slow_cold (3.880 / 3.852 / 4.049), +1.29 % at fast_hot (4.040 / 4.178 / 4.249) and -0.01 % at
   typical (3.840 / 4.001 / 4.236), so the mirror adds -0.07 %, +0.10 % and +0.26 %.
   The charge that one period takes (period times starve current) shows the cause. The following
   table gives it from the ideal-bias ring at five currents, 1x being the low range.

   | corner, temperature | 0.5x | 1x | 2x | 4x | 8x |
   |---|---|---|---|---|---|
   | slow_cold, -40 C (1x = 0.295 uA) | no edge | 110.2 fC | 111.2 fC | 113.7 fC | 118.2 fC |
   | slow_cold, 27 C (1x = 0.683 uA) | 117.8 fC | 118.5 fC | 120.4 fC | 123.1 fC | 123.1 fC |
   | slow_cold, 125 C (1x = 1.73 uA) | 133.8 fC | 135.6 fC | 137.7 fC | 134.0 fC | 131.0 fC |
   | fast_hot, -40 C (1x = 5.75 uA) | 150.1 fC | 155.5 fC | 157.5 fC | 154.0 fC | 154.6 fC |
   | fast_hot, 27 C (1x = 7.43 uA) | 160.5 fC | 165.5 fC | 164.2 fC | 158.5 fC | 161.0 fC |
   | fast_hot, 125 C (1x = 10.4 uA) | 179.4 fC | 182.0 fC | 178.1 fC | 171.4 fC | 188.0 fC |

   A plain unstarved delay t0 would make this charge grow linearly with current. It does so at low
   current, but past a knee it falls, because each starved edge ends where the opposing unstarved
   device (MP1 for a falling MID, MN2 for a rising OUT) lets go, and a larger starve current lets go
   earlier in the swing. The ratio is 4 times the charge at 1x over that at 4x, so it follows where
   the two ranges sit about the knee, and the knee moves with corner and temperature. Edge by edge
   (ideal-bias ring, slow_cold), the ten regular starved edges take 6.2 % less charge in the high
   range than in the low one at 27 C but 11 % less at 125 C, where 6.9 uA brings MP1 and MN2 near
   moderate inversion (about 0.4 to 0.6 uA a square). That step makes slow_cold's negative bow.
   Against it, the return lap (N5 rising to TOSC rising: the enable stage's fall, the unstarved lap
   and its starved rise) takes 3.0 and 14.6 fC at 27 C in the low and high range, 7.4 and 19.5 fC at
   125 C. Part of that is a current-dependent swing, since TOSC's low pulse is a runt in the low
   range (it falls only to 0.41 V at 27 C and 0.26 V at 125 C, and to 0.07 and 0.00 V in the high
   range). Fitted as period = A / I + t0, the ring gives t0 of 3.9, 2.2 and -0.3 ns at slow_cold and
   -0.1, -0.3 and -0.3 ns at fast_hot, so a t0 that is cut cannot cancel a let-go that is not one.
   Changes tried on the ideal-bias ring (patched extracted netlist, bow at slow_cold and at
   fast_hot):
   - 10 fF on each of the eleven starved nodes: -2.41 % and +0.73 %. The low range at slow_cold,
     -40 C falls from 2.67 to 1.65 MHz. The let-go step is a share of the swing, so load
     capacitance does not move it.
   - MP1 and MN2 at 1.25 and 1.5 times their width: +0.85 % and +0.60 % at fast_hot, and slow_cold's
     ratio at 27 and 125 C flattens (3.847 / 3.964, 3.851 / 3.906), but at slow_cold, -40 C the low
     range gives no TCLK edge. The faster unstarved lap returns before TOSC has fallen (its minimum
     0.49 to 0.51 V), so pt_buf never switches. Twice the enable stage's pull-down with the 1.5x
     devices did not mend it (0.50 V).
   - Starvers at half their width, so half the starve current at the same mirror: +0.46 % at
     fast_hot, 3.984 / 3.948 at slow_cold 27 and 125 C, and again no edge at slow_cold, -40 C
     (TOSC's minimum 0.53 V).
   - MP1 at 4.65 um and MN2 at 2.77 um (the widest the NMOS row holds), with pt_buf's input
     inverter at PMOS 1.0 um and NMOS 0.3 um so that it trips on a shallower pulse. TCLK then
     switches at slow_cold, -40 C but misses about one pulse in four (595 against 433 ns). Timed
     on stage 1's output instead, the ring bows -1.36 % at slow_cold (3.896 / 3.852 / 3.917) and
     +1.09 % at fast_hot, so even with a clean pulse this sizing misses both corners.
   Result: ratio_bow is still missed at slow_cold and at fast_hot, and nothing was changed in the
   product. The best figures on the ideal-bias ring were -1.36 % at slow_cold (the wider unstarved
   devices, timed on stage 1's output) and +0.46 % at fast_hot (the half-width starvers), each from
   a sizing that leaves the low range at slow_cold, -40 C without a clean TCLK. The bow is out of
   reach with this stage because it comes from where the opposing unstarved device lets go, not from
   the mirror or a fixed t0. The levers that move the let-go (a stronger opposing device, a smaller
   starve current) also narrow TOSC's low pulse, which at slow_cold, -40 C already falls only to
   0.47 V in the low range (hand run of the signoff tratio deck at -40 C with a minimum measure on
   TOSC, bias cell, mirror and ring extracted; 0.48 V on the ideal-bias ring), 15 to 25 mV from the
   pulses that gave no edge. That margin is a risk of its own. A stage whose opposing device is off
   before its starved edge starts, and an enable stage whose low pulse does not depend on the
   unstarved lap, are the changes that remain.
37. **A coarser step in the model's ring points read the high range 0.10 % slow** (hand runs of
   the fit deck that the model bench wrote for slow_cold, sample 1, 27 C, 1.2 V, with the bias
   cell, mirror and ring extracted). At a largest step of 1/200 of a period the deck ran 39 s
   against 47 s at 1/400, and the high range read 31.4004 MHz against 31.4324 MHz, the reference
   ring 0.012 % slow and the low range unchanged, while a pause and resume in the deck of the
   unseeded run's check point at -40 C, 1.26 V moved no ring by more than 0.003 %. Fix: the ring
   points keep 1/400 of a period; their transients instead end where the guess puts the last
   edge that the measures need, and run on only where one is missing.
38. **`make mc-split` failed on a fresh clone with an empty HOME** (every run of the split
   stopped with 'Unknown model type psp103va'). Cause: the script handed ngspice the sign-off
   run's .spiceinit folder as a path relative to the project, while each ngspice ran in its own
   job folder, so the kit's device models were never loaded. Fix: the folder is passed as an
   absolute path. The same fresh clone then split 16 samples at typical: 3.38 / 2.31 % in all,
   of which the mirror alone 2.75 / 2.62 % (low / high range, extracted cells).

## The chained scan path (logic bench on the model, two-probe run on transistors)

39. **A skewed head could load part of its frame on the wrong edge** (found by reading the
   heads' load path while the logic bench's chain of four was built on commit 6a95622).
   Cause: load was a rising-edge flop of pt_ctrl, taken by every head on its own rising edge. A
   head whose clk lags pt_ctrl's by about the flop's clock-to-output delay (a few hundred
   picoseconds, a skew that a chain across the die can have) sees load change at its own edge,
   so each of the frame's 36 flops could take it on one edge, the next, or neither, and a frame
   could be loaded in part. The bench, with whole-nanosecond skews and no gate delays, could not
   show it. Fix: load leaves pt_ctrl from a falling-edge flop, steady for half a period either
   side of every head's rising edge; the single probe loads on the same edge as before, and the
   logic bench still gives 0 failures.

## The ring's tap and power-down (power-down cells schematic, bias cell, mirror and ring extracted)

40. **The start-up leg leaked 0.16 % of the PMOS diode's current at fast_hot** (first cut of
   pt_start, leg bench at fast_hot, low range: 16.5 nA against 10.0 uA), three times the
   project row's 0.05 %. Cause: the leg's gate rests at the detector's low output (1.5 mV), and
   a 0.3 um / 1 um NMOS at ff, 125 C still passes its subthreshold current there with its
   source on VSS and its drain at VBP. Fix: the leg's source moved to VBN, so in operation its
   gate sits 0.34 V below its source: 2.2 pA, 2.2e-5 % of the diode's current. At a wake VBN
   starts from VSS, so the leg still pulls VBP down until T has risen.
41. **A wake after 20 ns of power-down took 745 ns at slow_cold**, against 274 ns from the
   BIAS_EN-low operating point (wake bench, first cut of pt_pdn without the T pull-down). Cause:
   in 20 ns the VBP pull-up took VBP to 1.13 V while T stayed at 0.58 V, above the detector's
   trip, so the leg stayed off. VBP came back only through the copy's cascode, and T then dipped
   to 0.48 V and recovered through the replica PMOS's half-unit current into the cascode gates.
   A power-down long enough for T to decay to just above the trip would have left the loop near
   its zero-current state with the leg off (review R16 and R26). Fix: pt_pdn also pulls T to VSS
   (a 1.5 um / 0.2 um NMOS), so every wake, however short the power-down, restarts the loop
   through the leg. At slow_cold the wake then took 328 ns after 20 ns of power-down, and 327,
   330, 330 and 330 ns after 10 ns, 100 ns, 1 us and 10 us (wake bench, the longer power-downs
   in hand runs of a copy of the deck with a longer transient).
42. **A refit of the model's shape on the new circuit raised the fast_hot estimate to 5.06 C**
   (`make model` on the tree of commit 4ac7f46 with the tap and power-down cells, then `signoff
   sim signoff/pertherm.toml model --corner fast_hot --samples 10`): sample 4 read 5.06 C at
   1.2 V against the locked 5 C, where the committed parameters (fitted at commit e18ac94,
   before the tap moved and the power-down cells came) read 4.70 C on the same circuit and
   samples. The refit lowered the worst error at its own ring points (0.964 % against 0.989 % at
   slow_cold) but moved fast_hot's shape so that the sample's calibrated estimate crossed the
   limit. Cause: fast_hot's high range at -40 C holds the estimate's margin of about 6 %
   (design failure 35), and a shape fitted to a ring 1.4 mV further from its header moves it
   by 0.36 C. The refit's model_agreement was 1.68 % at slow_cold and 0.68 % at fast_hot
   (unseeded runs), against 1.83 % and 0.77 % with the committed parameters. Fix: none in the
   model. The committed parameters stay those of e18ac94, which the new circuit still meets,
   and the refit is recorded here with its figures; the estimate at fast_hot keeps a margin of
   about 6 %, the main risk of the model rows.
43. **The stops bench's running ring stopped with 'timestep too small' at slow_cold** (bench
   stops, node en, at largest steps of 1 ns and of 0.5 ns; 10 ns failed at typical too). Cause:
   the second pass places EN's fall inside a ring edge, where the gear integrator's truncation
   error check refuses every step. Fix: the stops deck runs with trtol=1, as the rings runs of
   design failure 23 did; the record reads levels and currents 1 us and 100 us after the cut,
   where nothing switches.
