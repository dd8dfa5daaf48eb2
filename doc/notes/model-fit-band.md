# Model: fit band of the regulator paths

## What failed

Fitted from 10 Hz to 10 MHz, the loop gain missed its curve by 10.7 dB and 74 deg at tt, and the
model's rejection at 1 MHz was 1.8 dB below the transistors.

## Cause

Above about 3 MHz the loop gain keeps turning past -180 deg through poles of the pass device and the
follower, which a form with three poles and one zero cannot follow. The least-squares fit then bent
the whole curve to reach those points, including the unity-gain region.

## Fix

The paths are fitted from 1 Hz to 3 MHz, ten times the unity-gain frequency, and the rejection curve
for the datasheet is written over the same band. The AC runs now start at 1 Hz, so that the loop's
first pole (about 1 Hz) lies inside the data and the DC gain is no longer an extrapolation. The loop
fit now misses by 1.9 dB at tt and 3.7 dB at slow_cold, both near 3 MHz.
