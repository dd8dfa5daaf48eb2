# Input pair capacitance on the soft-started reference

## 1. Failure

With the 400 um2 input pair of ldo-offset.md, the loop broken at FB lost most of its margin. In the
regulator alone at tt and 10 uA, with an ideal reference through 1 Mohm, the margin fell from 82 to
48 degrees and the unity-gain frequency from 310 to 197 kHz. The loss began near 50 kHz.

## 2. Cause

The pair's bodies sit on its tail, and in weak inversion most of each side's 0.8 pF of gate
capacitance goes to the tail. When FB moves, the tail follows it by half. VREFS hangs on the
reference branch through the soft-start resistor (1.5 Mohm in that deck, about 6.5 Mohm with the
committed bandgap) and had only 0.1 pF of its own, so above a few tens of kHz it followed the tail
too. The differential input then shrank to about a fifth of FB's swing.

## 3. Fix

XCSS was raised from 0.1 pF to 0.38 pF. A capacitor on the tail was tried first, and 3.6 pF there
gave the margin of 0.6 pF on VREFS with a crossover 15 % lower. The figures below come from the
loop bench (FB break, committed bandgap) on the schematic.

| corner | 10 uA | 30 uA | 100 uA | crossover |
|--------|-------|-------|--------|-----------|
| tt | 74.4 deg | 81.1 deg | 84.2 deg | 197 to 203 kHz |
| slow_cold | 75.9 deg | 81.5 deg | 84.1 deg | 174 to 178 kHz |
| fast_hot | 69.2 deg | 77.4 deg | 81.3 deg | 242 to 252 kHz |

With an ideal reference through 1 Mohm the same break gives 56 to 70 degrees (regulator alone).

Note that XCSS also sets the soft start, whose time constant is the reference branch's resistance
plus 0.5 Mohm, times about 0.4 pF. That is 0.6 us from a 1 Mohm branch but 2.6 us from the
committed bandgap's 6 Mohm branch, against about 1.3 us before.
