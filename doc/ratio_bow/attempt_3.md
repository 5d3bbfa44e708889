# Range-ratio bow, attempt 3: the stage's let-go

## 1. Analysis

The bow was split between the mirror and the ring with scratch decks on the extracted cells
(commit ab100e1). The mirror's current ratio over temperature adds only -0.07 % at slow_cold,
+0.10 % at fast_hot and +0.26 % at typical. The extracted ring fed from ideal currents of
exactly I and 4I bows by itself by -2.45 %, +1.29 % and -0.01 %. A fixed unstarved delay t0
does not explain it either, because the charge that one period takes first rises with the
current and then falls past a knee. Each starved edge ends where the opposing unstarved device
lets the node go, and a larger current lets go earlier in the swing. The knee moves with corner
and temperature, so the ratio bends.

## 2. Changes tried

The following changes were simulated on the ideal-bias ring (patched extracted netlist), with
the bow at slow_cold and at fast_hot.

| change | slow_cold | fast_hot |
|---|---|---|
| 10 fF on each of the eleven starved nodes | -2.41 % | +0.73 % |
| unstarved MP1 and MN2 at 1.25 and 1.5 times their width | no TCLK at -40 C, low range | +0.85 %, +0.60 % |
| starvers at half their width | no TCLK at -40 C, low range | +0.46 % |
| MP1 4.65 um, MN2 2.77 um, buffer input resized | -1.36 % (timed on stage 1, TCLK loses pulses) | +1.09 % |

## 3. Result

No change met +-1 % at both corners, and nothing was changed in the product. The best figures,
-1.36 % at slow_cold and +0.46 % at fast_hot, came from sizings that leave the low range at
slow_cold, -40 C without a clean TCLK, because the levers that move the let-go also narrow the
enable stage's low pulse (0.47 V at its lowest there today). The bow is out of reach with this
stage. A stage whose opposing device is off before its starved edge begins, or an enable stage
whose low pulse does not depend on the unstarved lap, would be needed.

## 4. Record

Design failures, item 36.
