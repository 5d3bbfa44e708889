# Probe

A short overview for the datasheet's tests.

## Results

The table gives the worst figure over the three corners. Every figure comes from one run, CI on
a clean clone of commit 0123abc (`.ci/run`, which runs `make check`). The power-down cells are
schematic.

| row | limit | figure | netlist | bench |
|---|---|---|---|---|
| idd_sampling_high | <= 150 uA at typical | 80.0 uA | extracted | supply |
| wake (project row) | <= 64 clk cycles (WAKE_CYCLES) | 30.0 at slow_cold; typical 6.0 | extracted core, power-down cells schematic | wake |
| idle_ua (project row) | <= 0.1 uA at typical | 0.005 uA at typical; fast_hot 1.0 uA (printed) | extracted core, power-down cells schematic | idle |
| idd_bias (printed, no row) | none | 40.0 uA at typical, high range (28.0 uA in the low range) | extracted core, power-down cells schematic | leg |
| stretch_row | >= 1 | not built | extracted | none |

## Commands

None.
