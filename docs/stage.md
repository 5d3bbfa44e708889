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
starved inversions; the other returns unstarved in a few hundred ps, so TOSC is a short low pulse
each period, which pt_buf squares up. This departs from the architecture's first plan (both
inverters on both starvers), which missed the range ratio at every corner.

Result (bench rings, schematic, range-ratio attempt 1): ratio 3.86 / 4.03 / 4.23 at typical,
3.80 / 3.80 / 4.03 at slow_cold, 4.10 / 4.22 / 4.14 at fast_hot (-40 / 27 / 125 C).
