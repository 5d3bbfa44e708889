# Range-ratio bow, attempt 1: one starver an edge

## 1. Change

The first cut shared one starving pair between both inverters of a pt_tcell, and its range ratio
stood at 3.29 to 3.52 at typical (bench rings, -40, 27 and 125 C, schematic). Ideal-bias scratch
rings at tt, 27 C showed why. The shared starving node passed charge from MID straight into OUT,
which is a part of each edge that does not depend on the current and is larger in the low range.
Each starver of the pair was then given one edge of one inverter (MID falls through the NMOS
starver, OUT rises through the PMOS starver), and the other edges go to the rails unstarved.

## 2. Result

The ratio rose to 3.80 to 4.23 over the three corners and both temperature ends (bench rings,
schematic), inside range_ratio's 3.6 to 4.4. The bow at 27 C stayed outside +-1 % at slow_cold
and fast_hot (bench tratio, schematic: +2.78 % at fast_hot).

## 3. Record

Design failures, items 8 and 9 (the enable stage's runt pulse that the change exposed).
