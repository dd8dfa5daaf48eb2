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

## Recurrence with the core check

With the start-up latch and the core check, the startup deck stopped again at 621 us (tt and
slow_cold, 1 ms ramp) and one threshold sample at slow_cold at 15.7 us, both in XQA01. Each stop
fell at the same time whatever itl4, maxord or gmin was set to. Two changes mend them. The latch
nodes PRE and PREB carry an estimated wire load of 2 fF each, which let the threshold sample run.
The sign-off's options now hold abstol=1e-11 and vntol=1e-5 as well, which let the startup deck run
at no cost in time. chgtol=1e-16 did the same but made the threshold deck 45 % slower. At 10 pA and
10 uV the tolerances stay far below the currents and thresholds that the benches resolve (a
threshold sample moved by 0.06 mV).
