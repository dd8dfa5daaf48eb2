# Model: rejection between 100 kHz and 300 kHz

## What failed

With the measured loop gain, pass path and reference path put into the rejection equation of the
architecture's Budgets section, the result matches the transistors within 0.2 dB from 1 kHz to
10 kHz but reads 1.0 to 2.2 dB too low from 100 kHz to 300 kHz at every corner (12.5 dB against
14.2 dB at 100 kHz at tt).

## Cause

The equation takes 1/beta as 2 and the reference at VREFR. The feed-forward capacitor lowers 1/beta
above its zero near 130 kHz, towards 1.4 with the input pair's 0.8 pF on FB, and the soft start's
0.5 Mohm and 0.38 pF lie between VREFR and the amplifier. Both make the reference path through the
loop smaller than the equation assumes in that band. Taking VREFS in place of VREFR made the error
larger at tt, so the feedback ratio is the larger part.

## Fix

None in the model, because the row is judged at 10 kHz, where 1/beta is 2 within 1 % and the
equation holds. The datasheet's plot of the model against the transistors shows the difference,
and the model bench prints its error at 1 MHz (0.4 to 1.6 dB) alongside the row's figure.
