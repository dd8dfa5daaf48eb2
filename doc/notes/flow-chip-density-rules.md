# Flow: chip density rules on the routed block

## What failed

The kit's minimal KLayout deck (sg13g2_minimal.lydrc), run on the routed sequencer as the flow's own
`make drc` does, reported 15 errors. Every one was a global density or fill coverage rule: AFil.g/g1,
AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d.

## Cause

These rules bound the density of Activ, GatPoly and each metal over the whole chip or over 800 um
windows. A 100 um block with 15 % utilisation can't meet them on its own, and the flow's metal fill
does not cover Activ or GatPoly. They are met when the chip is filled.

## Fix

flow/sequencer.sh runs the same deck with its switch `densityRules=false` and counts every item that
remains as a violation. The other 61 rules of the deck ran and reported none. The density rules
are therefore not checked on the sequencer, and must be checked on the chip that contains it.
