# Device characterisation: threshold against length (sg13_lv)

Deck: `bench/devchar.sp` (plain ngspice). Each device is diode-connected (VDS = VGS), W = 1 um,
forced at 100 nA x W/L; the constant-current threshold VT_cc is |VGS| at that current (near weak
inversion, so it sits below the process specification's extrapolated VT: 0.41 V against 0.50 V
for NMOS at 0.13 um). ID is the current per square of the same diode held at |VGS| = 0.6 V.
Model corner mos_tt at -40, 27 and 125 C; the second table is the same deck at 27 C with the
.lib line set to mos_ss and mos_ff.

## tt, VT_cc (V) against L

| L (um) | VTN -40 C | VTN 27 C | VTN 125 C | \|VTP\| -40 C | \|VTP\| 27 C | \|VTP\| 125 C | ID_N 27 C (uA/sq) | ID_P 27 C (uA/sq) |
|---|---|---|---|---|---|---|---|---|
| 0.13 | 0.457 | 0.411 | 0.335 | 0.463 | 0.414 | 0.328 | 2.39 | 1.66 |
| 0.25 | 0.357 | 0.305 | 0.220 | 0.429 | 0.387 | 0.306 | 8.64 | 2.02 |
| 0.5 | 0.299 | 0.245 | 0.158 | 0.404 | 0.364 | 0.285 | 15.11 | 2.58 |
| 1 | 0.267 | 0.212 | 0.124 | 0.390 | 0.351 | 0.273 | 19.55 | 2.94 |
| 2 | 0.246 | 0.191 | 0.102 | 0.384 | 0.345 | 0.268 | 22.54 | 3.11 |
| 5 | 0.226 | 0.171 | 0.083 | 0.380 | 0.342 | 0.264 | 25.32 | 3.17 |
| 10 | 0.213 | 0.158 | 0.072 | 0.379 | 0.341 | 0.263 | 26.99 | 3.18 |

## Process corners at 27 C, VT_cc (V)

| L (um) | VTN ss | VTN tt | VTN ff | \|VTP\| ss | \|VTP\| tt | \|VTP\| ff | VTN+\|VTP\| ss / tt / ff |
|---|---|---|---|---|---|---|---|
| 0.13 | 0.472 | 0.411 | 0.354 | 0.488 | 0.414 | 0.346 | 0.960 / 0.825 / 0.700 |
| 0.25 | 0.362 | 0.305 | 0.251 | 0.437 | 0.387 | 0.333 | 0.799 / 0.691 / 0.584 |
| 0.5 | 0.299 | 0.245 | 0.195 | 0.412 | 0.364 | 0.312 | 0.711 / 0.609 / 0.507 |
| 1 | 0.262 | 0.212 | 0.166 | 0.400 | 0.351 | 0.299 | 0.662 / 0.564 / 0.465 |
| 2 | 0.236 | 0.191 | 0.148 | 0.394 | 0.345 | 0.293 | 0.630 / 0.536 / 0.441 |
| 5 | 0.211 | 0.171 | 0.132 | 0.391 | 0.342 | 0.289 | 0.601 / 0.512 / 0.421 |
| 10 | 0.194 | 0.158 | 0.123 | 0.390 | 0.341 | 0.288 | 0.584 / 0.499 / 0.411 |

## Width, 27 C, tt, L = 0.13 um (same definition, a width sweep of the diode)

VTN_cc falls with finger width: 0.422 V at 0.3 um, 0.411 V at 1 um, 0.391 V at 4 um, 0.373 V at
10 um. |VTP_cc| barely moves (0.428 V at 0.3 um, 0.412 V at 1 um and wider).

## Choice of the bias pair lengths

- Both thresholds fall with length (NMOS 0.41 V at 0.13 um to 0.16 V at 10 um, PMOS 0.41 V to
  0.34 V), so the largest threshold sum, and the smallest overdrive, is at 0.13 um. Its
  temperature slope there is -1.56 mV/K for the sum (NMOS -0.74, PMOS -0.82 mV/K). The corners
  move the sum by +0.135 V (ss) and -0.125 V (ff).
- Every bias device is drawn at L = 0.13 um and gets its area as a series stack of identical
  segments with one gate: PMOS 9 x 6.3u/0.13u, NMOS 8 x 16u/0.13u in 1 um fingers (a wide NMOS
  finger loses up to 40 mV of threshold). The mirror's input leg is a separate copy of the PMOS
  stack; the reference ring's inverters use 0.13 um segments of both types.
- Result (scratch decks of the bias cell with pt_mirror on their xschem netlists, schematic,
  1.2 V; the ring's own figures are the sign-off benches' in the README): bias current 11.8 uA at tt 27 C, VX 0.54 V; unit-current sensitivity
  0.59 %/K at tt, 0.43 %/K at ff, 0.87 %/K at ss; slow_cold 1/7.5 of typical.
