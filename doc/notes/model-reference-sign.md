# Model: sign of the reference path at slow_cold

## What failed

The first model bench met the rejection row at every corner, but at slow_cold the model was 1.35 dB
below the transistors at 10 kHz, against 0.36 dB at tt, and the fit of the reference path missed
its curve by 18 dB and 85 deg.

## Cause

At slow_cold VREFR falls as storage rises at low frequency, so VREFR/VSTO starts at 180 deg and only
turns to the +90 deg of the capacitive coupling above about 300 Hz. Every parameter of the first form
was fitted as a logarithm and stayed positive, so it could not follow a negative DC floor and settled
in a wrong minimum. Put into the rejection equation, the measured curves themselves gave 31.41 dB
against 31.29 dB, so the error was the fit's alone.

## Fix

The reference path is now a DC floor of either sign plus a coupling term that rises with frequency,
followed by a zero, a real pole and a pole pair. The floor is fitted on a linear scale from the real
part of the lowest point. The fit now misses its curve by 0.95 dB at slow_cold, and the model lies
within 0.20 to 0.51 dB of the transistors at 10 kHz at the three corners.
