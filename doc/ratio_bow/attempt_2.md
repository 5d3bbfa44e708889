# Range-ratio bow, attempt 2: cascode headroom at fast_hot

## 1. Change

At fast_hot, 1.26 V, 125 C in the high range, VBP sat at 0.456 V, under VBN at 0.588 V, and the
copy's cascode kept 22 mV across it (scratch operating point, schematic). The PMOS diode, its
replica and the PMOS starvers were moved to L = 0.25 um, which lifted VBP to 0.712 V.

## 2. Result

The bow at fast_hot fell from +2.78 % to +1.22 % (bench tratio, schematic). The bow at
slow_cold stayed at -2.64 %, and it did not come from headroom. On the drawn core the bow reads
-2.52 % at slow_cold, +1.39 % at fast_hot and +0.25 % at typical (bench tratio, bias cell,
mirror and ring extracted, commit ab100e1).

## 3. Record

Design failures, item 17.
