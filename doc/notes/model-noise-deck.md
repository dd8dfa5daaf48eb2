# Model: noise deck without results

## What failed

The first noise deck printed "no data saved for Noise analysis; analysis not run", after an
operating point that had run, and a regulator deck with `.noise` under the header's options gives
no usable densities because KLU breaks `.noise`.

## Cause

The deck's `save` list, written for the operating-point figures, leaves the noise analysis nothing
to keep. The header supplied by the sign-off ends its `.option` line with `klu`.

## Fix

The noise deck clears the save list (`delete all`) before each `.noise`, and puts `.option sparse`
after the header, which ngspice 45 takes as the later setting (its log then reads "Using SPARSE 1.3
as Direct Linear Solver"). A second deck runs one rhigh segment in `.noise` at every corner, and the
model bench fails unless its density is within 5 % of 4kTR. It was within 0.1 % at tt, slow_cold
and fast_hot.
