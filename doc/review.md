# Review table

Each finding of the plan's review (the design-review document shared with the project: "Pertherm
design review of the plan", findings R1 to R9) and each case of the second review (issue 4), with
the test or run that shows it handled, or the part that will. A row says what has been run; where
the part is not built, it says so and the part stands on `signoff/pending`.

| finding | what it asks | shown by | state |
|---|---|---|---|
| R1 | one bias point for ff sensitivity, matching and current | VT(L) record (`bench/devchar.sp`, docs/devchar.md); bench `tsense` at all three corners; bench `tmc` over 30 samples; bench `supply` | see README results table |
| R2 | range ratio >= 3.6 at fast-hot | the shared-starver charge step measured (docs/stage.md), the stage reworked so that no output parks on its partner's starving node; bench `rings`, `ratio` at every corner and at -40, 27, 125 C | see README results table |
| R3 | frequency floor at slow-cold and ceiling at fast-hot | bench `rings` at slow_cold -40 C and fast_hot 125 C | see README results table |
| R4 | counters cleared with the ring stopped; frame loaded before ring_en drops | logic bench `bench/logic/tb_pt_ctrl.sv` (back-to-back conversions, reset in mid-window) run by `tests/test_logic.py`; bench `probe` (three conversions) | run in CI |
| R5 | pipelined carry lost at the window's closing edge; saturation | logic bench cases: window closing at a wrap of the low stage, overflow | run in CI |
| R6 | bridges make Icarus count each edge twice | bench `probe`: every adc_bridge into pt_ctrl has in_low = in_high = vdd/2; `pertherm/probe.py` fails on any unknown scan_out level and compares each count with frequency times window (`tests/test_probe.py` plants a doubled count) | run in CI |
| R7 | calibration in one range, estimate in both | the model bench: not built yet (pending `model`) | pending |
| R8 | the reference ring's supply slope across corners | reference inverters of the bias pair's device types and lengths (pt_rcell); the estimator's tie to the stack's offset and `estimate_supply` at ss and ff: not built yet (pending `model`) | circuit done, estimator pending |
| R9 | CI time | CI wall time printed by `.ci/run` and recorded in the README: 3101 s on 8 cores, over the 30-minute aim, set by the probe bench at fast_hot (docs/failures.md, failure 14) | recorded, over the aim |

## Second review (issue 4)

| case | what it says, in short | shown by | state |
|---|---|---|---|
| 1 | the estimate rows can't see model-form error, since the estimator inverts the model's own equations | rule written into the model's pending row: unseeded model runs add the transistor-minus-model frequency residual (both rings and ranges, over temperature and supply) to the model's frequencies before counting; the estimator's equations stay unchanged | not built yet (pending `model`) |
| 2 | a back-to-back start re-enables a slow ring with old edges still travelling, so it counts a multiple | pt_ctrl keeps ring_en low for at least 64 clk cycles before every rise, after reset too (checked by the logic bench); bench `probe` runs low range, low range again back to back with start held high (the shortest gap), then high range, at every corner including slow_cold, and prints `restart_err_lsb` (project row `restart`) | see README results table |
