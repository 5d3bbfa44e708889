# The temperature ring's stage (pt_tcell) and the shared starving pair

The specification asks for current-starved inverters, each starving pair shared by two
inverters. The architecture's first plan put both inverters of a pt_tcell on both starvers and
asked for the shared node's charge step to be measured in the first stage simulation (review R2).

## Measured charge step, both inverters on both starvers

Scratch deck of the ring with an ideal stand-in bias (3 uA low range, 12 uA high range), tt,
1.2 V, 27 C, cell 1:

| edge | low range | high range |
|---|---|---|
| MID falls: OUT (low, on the shared NMOS node) lifted by | 266 mV | 114 mV |
| MID rises: OUT (high, on the shared PMOS node) pulled down by | 263 mV | 98 mV |
| as a share of the 1.2 V swing | 22 % | 8 % |

The step is a current-independent part of each edge, larger in the low range, so the ring ran
relatively fast in the low range: range ratio 3.29 to 3.52 at typical (bench rings).

Ideal-bias scratch rings, tt, 27 C:

| ring | low MHz | high MHz | ratio |
|---|---|---|---|
| shared pair, kit starvers | 27.09 | 94.07 | 3.47 |
| shared pair, ideal current-sink starvers | 25.92 | 90.93 | 3.51 |
| one pair per inverter, kit starvers | 12.00 | 51.59 | 4.30 |
| one pair per inverter, ideal sinks | 10.62 | 46.86 | 4.41 |

## The stage as built

Each pt_tcell keeps one starving pair shared by its two inverters, but each starver serves one
edge of one inverter: a rising IN is starved twice (MID falls through the NMOS starver, then OUT
rises through the PMOS starver); a falling IN passes both inverters unstarved. No output ever
sits on a starving node that the other inverter drives, so no charge passes between them.
pt_tnand starves its rising output only. The edge that leaves the enable stage rising runs 11
starved inversions; the other returns unstarved in a few hundred ps, so the enable stage's
output is low only for a short pulse each period. This departs from the architecture's first
plan (both inverters on both starvers), which missed the range ratio at every corner.

That pulse is a runt at slow_cold: its low level is 0.45 to 0.50 V over mismatch against the
buffer's trip of 0.57 V (review R22). The ring is therefore tapped at stage 2's output, which
falls with the unstarved edge and rises only once the starved wave has passed the enable stage
and stages 1 and 2, so it swings from rail to rail with a duty cycle near one half. The dummy
load that stage 2 carried moved to the enable stage's output, so every stage still carries one
equal load and the ring's frequency is that of the same ring. The tap's buffer pt_tbuf is a
NAND2 of the tap and BIAS_EN ahead of its output inverter (review R24): with the bias cut the
tapped node decays through the trip point, and the NAND holds the buffer off. The tapped
node's highest low level is the project's row tap_low_v (bench tap).

Result (bench rings, schematic, range-ratio attempt 1): ratio 3.86 / 4.03 / 4.23 at typical,
3.80 / 3.80 / 4.03 at slow_cold, 4.10 / 4.22 / 4.14 at fast_hot (-40 / 27 / 125 C).

## Sensitivity lost in the stage

The ring's sensitivity sits below the starve current's own slope (0.448 against 0.59 %/K at
typical before the change below). To find how much of the loss the opposing device's threshold
causes, an ideal-bias scratch ring was run (outside CI): the schematic ring, its starvers biased
from an ideal current held constant over temperature through the mirror's own diode devices
(NMOS 2u/1u, PMOS 4u/1u), at -40, 27 and 125 C, 1.2 V. The let-go point of a starved edge is the
voltage of the starved node when the next node leaves its rail (stage 3: MID when OUT has risen
50 mV; OUT when the next MID has fallen 50 mV).

| corner, current | f at -40 / 27 / 125 C (MHz) | slope at constant current | MID let-go (V) | OUT let-go (V) | swing's share of the slope |
|---|---|---|---|---|---|
| tt, 3 uA | 20.79 / 19.75 / 17.96 | -0.087 %/K | 0.417 / 0.378 / 0.313 | 0.749 / 0.777 / 0.832 | 0.071 %/K, 81 % |
| ff, 9 uA | 56.42 / 53.75 / 48.68 | -0.087 %/K | 0.425 / 0.394 / 0.347 | 0.722 / 0.740 / 0.780 | 0.053 %/K, 61 % |

Each starved edge swings from its rail to the opposing unstarved device's threshold (VDD - VTN
for a falling MID, VDD - |VTP| for a rising OUT), and both thresholds fall with temperature, so
the swing grows by 0.06 to 0.08 %/K. The rest of the constant-current slope is the unstarved
lap and the junction capacitances. Compounded with the starve current's own rise over 165 K
(2.4 times at typical), the constant-current slope accounts for the whole loss: 0.59 %/K of
current times the stage's fall gives about 0.43 %/K, against 0.448 measured.

## Sensitivity attempts

The target was 0.33 %/K at fast_hot on the schematic before drawing, every other row kept.

| attempt | change | typical | fast_hot | run |
|---|---|---|---|---|
| 0 | as first built | 0.448 | 0.310 | bench tsense, schematic |
| 1 | bias PMOS segments and the mirror's input leg in 21 fingers of 0.3 um (6.3 um a segment, as before) | 0.503 | 0.335 | bench tsense, schematic |
| 1, with the PMOS diode and starvers at 0.25 um (range-ratio attempt 2) | no other change | 0.503 | 0.341 | bench tsense (fast_hot), schematic |
| 1, first drawn | drawn core | 0.509 | 0.340 | bench tsense of signoff/pertherm_core.toml, extracted core, CI run on a clean clone |
| 1, as built | units, copy, PMOS diode and starvers at twice their area (mismatch fix) | 0.495 | 0.330 | bench tsense of signoff/pertherm.toml, bias cell, mirror and ring extracted, `signoff run` on a clean clone; 0.332 at fast_hot on the extracted core alone (`signoff sim` of signoff/pertherm_core.toml) |

Bias-point trials first (scratch decks of pt_bias and its input leg, outside CI, unit-current
slope at ff and 1.2 V): more NMOS segments (12, 16) gave 0.429 to 0.432 %/K against 0.424,
narrower NMOS fingers 0.427, a half-width NMOS 0.430, and PMOS segments in 0.7 um and 0.3 um
fingers 0.444 and 0.450. The narrow PMOS fingers raise |VTP| and so shrink the overdrive; they
also give the largest slope without losing current (22.9 uA against 22.3 uA at ff, 27 C).
Attempt 1 met the target and the stretch row at typical, so no second attempt was made. It cost
margin elsewhere: the low range at slow_cold, -40 C fell from 3.37 to 2.53 MHz (bench rings,
schematic), and the mismatch rows rose to 3.72 % and 3.68 % (bench tmc, 30 samples, schematic).
