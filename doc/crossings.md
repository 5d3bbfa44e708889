# 1 Corner crossings

Each block's shortest bench was run once, outside CI, at four crossings of the process, supply,
temperature and passive corners. The crossings are defined in `bench/crossings.toml`, which
has the cells, layout keys and simulator options of `signoff/pertherm.toml` and no rows of its
own. In every run the bias cell, mirror and temperature ring are their extracted layouts
(Magic, capacitance only; the bias cell with its parallel fingers joined), and the reference
ring and buffers are schematic. The runs were made on the design with the mirror's units and
the ring's starvers at twice the first cut's area (session of 2026-12-25).

## 1.1 Crossings

The four crossings are listed below. slow_cold is also a CI corner and was run again here.

| Crossing | MOS | VDD (V) | Temperature (C) | Resistors, MIM, HBT |
|---|---|---|---|---|
| fast_hot_lowv | ff | 1.14 | 125 | bcs |
| slow_cold | ss | 1.14 | -40 | wcs |
| slow_bcs | ss | 1.14 | -40 | bcs |
| fast_wcs | ff | 1.26 | 125 | wcs |

## 1.2 Results

The figures were made by the following two commands, one ngspice run for each bench and
crossing:

```
signoff sim bench/crossings.toml rings -j 2 --out build/signoff/crossings/rings
signoff sim bench/crossings.toml startup supply -j 2 --out build/signoff/crossings/startup_supply
```

Every figure is given in the table below with the limit of its row in the specification.

| Bench | Crossing | Temperature (C) | Figure | Value | Limit | Result |
|---|---|---|---|---|---|---|
| rings | fast_hot_lowv | 125 | tring_low_mhz (MHz) | 41.8 | 1 to 400 | met |
| rings | fast_hot_lowv | 125 | tring_high_mhz (MHz) | 177 | 1 to 400 | met |
| rings | fast_hot_lowv | 125 | rring_mhz (MHz) | 95.1 | 20 to 300 | met |
| rings | fast_hot_lowv | 125 | range_ratio | 4.24 | 3.6 to 4.4 | met |
| rings | slow_cold | -40 | tring_low_mhz (MHz) | 2.68 | 1 to 400 | met |
| rings | slow_cold | -40 | tring_high_mhz (MHz) | 10.4 | 1 to 400 | met |
| rings | slow_cold | -40 | rring_mhz (MHz) | 54.4 | 20 to 300 | met |
| rings | slow_cold | -40 | range_ratio | 3.86 | 3.6 to 4.4 | met |
| rings | slow_bcs | -40 | tring_low_mhz (MHz) | 2.68 | 1 to 400 | met |
| rings | slow_bcs | -40 | tring_high_mhz (MHz) | 10.3 | 1 to 400 | met |
| rings | slow_bcs | -40 | rring_mhz (MHz) | 62.9 | 20 to 300 | met |
| rings | slow_bcs | -40 | range_ratio | 3.85 | 3.6 to 4.4 | met |
| rings | fast_wcs | 125 | tring_low_mhz (MHz) | 56.1 | 1 to 400 | met |
| rings | fast_wcs | 125 | tring_high_mhz (MHz) | 236 | 1 to 400 | met |
| rings | fast_wcs | 125 | rring_mhz (MHz) | 98.3 | 20 to 300 | met |
| rings | fast_wcs | 125 | range_ratio | 4.21 | 3.6 to 4.4 | met |
| startup | fast_hot_lowv | 125 | settle_us (us) | 0.087 | at most 10 | met |
| startup | slow_cold | -40 | settle_us (us) | 0.960 | at most 10 | met |
| startup | slow_bcs | -40 | settle_us (us) | 0.959 | at most 10 | met |
| startup | fast_wcs | 125 | settle_us (us) | 0.087 | at most 10 | met |
| supply | fast_hot_lowv | 125 | idd_ua (uA) | 186 | 150 at typical only | recorded |
| supply | slow_cold | -40 | idd_ua (uA) | 19.7 | 150 at typical only | recorded |
| supply | slow_bcs | -40 | idd_ua (uA) | 19.7 | 150 at typical only | recorded |
| supply | fast_wcs | 125 | idd_ua (uA) | 278 | 150 at typical only | recorded |

Every rings and startup figure meets its limit. The supply current at both fast crossings is
above 150 uA (186 uA at fast_hot_lowv, 278 uA at fast_wcs). The specification bounds it at the
typical corner only, so these figures are recorded and judge nothing.

## 1.3 Notes

- The passive corners move only the reference ring. Its MIM load (cap_cmim) follows the cap
  corner, so it runs at 54.4 MHz with wcs and 62.9 MHz with bcs at ss and -40 C. The
  temperature ring has no resistor or MIM device, and its extracted wiring capacitance is fixed,
  so its frequencies differ by less than 0.2 % between slow_cold and slow_bcs.
- At both fast crossings the ring's third edge comes before the supply reaches 90 %, so
  settle_us there is the time for the bias node VX to enter its 1 % band.
- The bias node settles at 0.486 V (fast_hot_lowv), 0.531 V (slow_cold, slow_bcs) and 0.526 V
  (fast_wcs).
- The rings and supply runs found their operating point by ngspice's dynamic gmin stepping.
  No run gave a warning, a time-step error or a failed measure.
