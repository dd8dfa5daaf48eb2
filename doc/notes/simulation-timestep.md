# Timestep too small in the npn13G2

## What failed

After the bandgap was rebuilt, the threshold deck stopped at 814 us, the startup deck at 621 us and
the ramp deck at 1.214 ms, each with 'timestep too small' in XQA01 at NA, always at a start-up or a
switch closing.

## Cause

Not found in full. The failures moved with the step sequence: a 0.2 us maximum step, gmin=1e-11,
abstol=1e-11 with vntol=1e-5, or trtol=1 each let the threshold deck run through, while maxord=2 did
not.

## Fix

`trtol=1` joins the sign-off's spice options, which tightens the truncation-error estimate instead of
loosening a tolerance. With it the threshold, startup and ramp decks ran through at tt, and the
threshold deck ran in 17 s instead of 52 s.
