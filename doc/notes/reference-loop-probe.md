# Reference loop: sign of the current-injection term

## What failed

The reference_loop deck reported 66 to 86 deg of phase margin for bandgap settings that rang with a
decay of about 0.4 a cycle in a transient step, which points to about 35 deg.

## Cause

The probe source runs from DRIVE to AMPOUT, so its branch current is the current that leaves the
driven side. The current returned by the amplifier is its negative, and the deck had taken it with
the wrong sign. On a single-pole test loop with a capacitive load on both sides, the old expression
read 10 dB high above the pole and the corrected one matched the exact loop gain.

## Fix

Ti is now i/(1 - i) with i the probe's branch current. The regulator's loop deck injects on the
other side of its probe and was already right; the same test loop confirmed it.
