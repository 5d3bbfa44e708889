# 1 Corner crossings

Each block's shortest bench was run once, outside CI, at four crossings of the process, supply,
temperature and passive corners. The crossings are defined in `bench/crossings.toml`, which
has the cells, layout keys and simulator options of `signoff/pertherm.toml` and no rows of its
own. In every run the bias cell, mirror and temperature ring are their extracted layouts
(Magic, capacitance only; the bias cell with its parallel fingers joined), and the reference
ring, the buffers and the power-down cells are schematic.

## 1.1 Crossings

The four crossings are listed below. slow_cold is also a CI corner and was run again here.

| Crossing | MOS | VDD (V) | Temperature (C) | Resistors, MIM, HBT |
|---|---|---|---|---|
| fast_hot_lowv | ff | 1.14 | 125 | bcs |
| slow_cold | ss | 1.14 | -40 | wcs |
| slow_bcs | ss | 1.14 | -40 | bcs |
| fast_wcs | ff | 1.26 | 125 | wcs |

## 1.2 Results

The figures were made by `make crossings` on a fresh clone of commit a0bb4d8 with an empty HOME,
that is by the following four commands, one ngspice run for each bench, crossing and wake case:

```
signoff sim bench/crossings.toml rings -j 2 --out build/signoff/crossings/rings
signoff sim bench/crossings.toml startup supply -j 2 --out build/signoff/crossings/startup_supply
signoff sim bench/crossings.toml tap leg -j 2 --out build/signoff/crossings/tap_leg
signoff sim bench/crossings.toml wake -j 2 --at case=0,1 --out build/signoff/crossings/wake
```

In these runs the ring is tapped at stage 2's output through pt_tbuf, and the power-down cells
pt_pdn and pt_start are in the circuit with BIAS_EN high (the wake bench drives it). Every
figure is given in the table below with the limit of its row, in the specification or among
the project's own rows.

| Bench | Crossing | Temperature (C) | Figure | Value | Limit | Result |
|---|---|---|---|---|---|---|
| rings | fast_hot_lowv | 125 | tring_low_mhz (MHz) | 41.7 | 1 to 400 | met |
| rings | fast_hot_lowv | 125 | tring_high_mhz (MHz) | 177 | 1 to 400 | met |
| rings | fast_hot_lowv | 125 | rring_mhz (MHz) | 95.1 | 20 to 300 | met |
| rings | fast_hot_lowv | 125 | range_ratio | 4.25 | 3.6 to 4.4 | met |
| rings | slow_cold | -40 | tring_low_mhz (MHz) | 2.67 | 1 to 400 | met |
| rings | slow_cold | -40 | tring_high_mhz (MHz) | 10.3 | 1 to 400 | met |
| rings | slow_cold | -40 | rring_mhz (MHz) | 54.4 | 20 to 300 | met |
| rings | slow_cold | -40 | range_ratio | 3.87 | 3.6 to 4.4 | met |
| rings | slow_bcs | -40 | tring_low_mhz (MHz) | 2.67 | 1 to 400 | met |
| rings | slow_bcs | -40 | tring_high_mhz (MHz) | 10.3 | 1 to 400 | met |
| rings | slow_bcs | -40 | rring_mhz (MHz) | 62.9 | 20 to 300 | met |
| rings | slow_bcs | -40 | range_ratio | 3.86 | 3.6 to 4.4 | met |
| rings | fast_wcs | 125 | tring_low_mhz (MHz) | 55.8 | 1 to 400 | met |
| rings | fast_wcs | 125 | tring_high_mhz (MHz) | 236 | 1 to 400 | met |
| rings | fast_wcs | 125 | rring_mhz (MHz) | 98.3 | 20 to 300 | met |
| rings | fast_wcs | 125 | range_ratio | 4.22 | 3.6 to 4.4 | met |
| startup | fast_hot_lowv | 125 | settle_us (us) | 0.087 | at most 10 | met |
| startup | slow_cold | -40 | settle_us (us) | 0.806 | at most 10 | met |
| startup | slow_bcs | -40 | settle_us (us) | 0.807 | at most 10 | met |
| startup | fast_wcs | 125 | settle_us (us) | 0.087 | at most 10 | met |
| supply | fast_hot_lowv | 125 | idd_ua (uA) | 186 | 150 at typical only | recorded |
| supply | slow_cold | -40 | idd_ua (uA) | 19.7 | 150 at typical only | recorded |
| supply | slow_bcs | -40 | idd_ua (uA) | 19.7 | 150 at typical only | recorded |
| supply | fast_wcs | 125 | idd_ua (uA) | 276 | 150 at typical only | recorded |
| tap | fast_hot_lowv | 125 | tap_low_v (V) | -0.0006 | at most 0.1 | met |
| tap | slow_cold | -40 | tap_low_v (V) | -0.0008 | at most 0.1 | met |
| tap | slow_bcs | -40 | tap_low_v (V) | -0.0012 | at most 0.1 | met |
| tap | fast_wcs | 125 | tap_low_v (V) | -0.0007 | at most 0.1 | met |
| leg | fast_hot_lowv | 125 | leg_pct (%) | 7.3e-05 | at most 0.05 | met |
| leg | fast_hot_lowv | 125 | header_drop_mv (mV) | 1.02 | at most 2 | met |
| leg | fast_hot_lowv | 125 | trip_margin_mv (mV), T 0.425 V, trip 0.118 V | 307 | at least 100 | met |
| leg | slow_cold | -40 | leg_pct (%) | 2.1e-06 | at most 0.05 | met |
| leg | slow_cold | -40 | header_drop_mv (mV) | 0.05 | at most 2 | met |
| leg | slow_cold | -40 | trip_margin_mv (mV), T 0.559 V, trip 0.334 V | 225 | at least 100 | met |
| leg | slow_bcs | -40 | leg_pct (%) | 2.1e-06 | at most 0.05 | met |
| leg | slow_bcs | -40 | header_drop_mv (mV) | 0.05 | at most 2 | met |
| leg | slow_bcs | -40 | trip_margin_mv (mV), T 0.559 V, trip 0.334 V | 225 | at least 100 | met |
| leg | fast_wcs | 125 | leg_pct (%) | 2.2e-05 | at most 0.05 | met |
| leg | fast_wcs | 125 | header_drop_mv (mV) | 1.39 | at most 2 | met |
| leg | fast_wcs | 125 | trip_margin_mv (mV), T 0.498 V, trip 0.127 V | 370 | at least 100 | met |
| wake (from power-down) | fast_hot_lowv | 125 | wake_cycles | 4.1 | at most 64 | met |
| wake (after 20 ns off) | fast_hot_lowv | 125 | wake_cycles | 4.5 | at most 64 | met |
| wake (from power-down) | slow_cold | -40 | wake_cycles | 24.7 | at most 64 | met |
| wake (after 20 ns off) | slow_cold | -40 | wake_cycles | 32.8 | at most 64 | met |
| wake (from power-down) | slow_bcs | -40 | wake_cycles | 24.7 | at most 64 | met |
| wake (after 20 ns off) | slow_bcs | -40 | wake_cycles | 32.8 | at most 64 | met |
| wake (from power-down) | fast_wcs | 125 | wake_cycles | 1.6 | at most 64 | met |
| wake (after 20 ns off) | fast_wcs | 125 | wake_cycles | 3.7 | at most 64 | met |

Every rings, startup, tap, leg and wake figure meets its limit. The supply current at both
fast crossings is above 150 uA (186 uA at fast_hot_lowv, 276 uA at fast_wcs). The
specification bounds it at the typical corner only, so these figures are recorded and judge
nothing. The start-up detector's smallest margin is at slow_cold and slow_bcs (225 mV), and at
fast_hot_lowv, where review R26 found 40 mV for an inverter detector, T rests at 0.425 V and the
detector trips at 0.118 V.

## 1.3 Notes

- The passive corners move only the reference ring. Its MIM load (cap_cmim) follows the cap
  corner, so it runs at 54.4 MHz with wcs and 62.9 MHz with bcs at ss and -40 C. The
  temperature ring has no resistor or MIM device, and its extracted wiring capacitance is fixed,
  so its frequencies differ by less than 0.2 % between slow_cold and slow_bcs.
- At both fast crossings the ring's third edge comes before the supply reaches 90 %, so
  settle_us there is the time for the bias node VX to enter its 1 % band.
- The bias node settles at 0.486 V (fast_hot_lowv), 0.531 V (slow_cold, slow_bcs) and 0.526 V
  (fast_wcs).
- 24 of the 28 runs found their operating point by ngspice's dynamic gmin stepping. No run
  gave a warning, a time-step error or a failed measure (their logs were searched for each).
- The wake takes the same time at slow_cold and slow_bcs (24.7 and 32.8 clk cycles), since the
  passive corners leave the temperature path alone.
