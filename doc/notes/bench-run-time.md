# Bench run times

## What failed

CI took 2,488 s and 2,393 s on 8 cores against its 30-minute aim, and the proof at tt took 994 s on
one thread, against 15 minutes.

## Cause

The sign-off starts the benches in the order of the specification's rows, so the three proofs,
which are the longest runs, started about 1,100 s into the run, behind the threshold, ramp,
regulation, wake and supply runs. The proof itself ran 215 us of the whole macro, 4,626 equations
with the extracted LDO core, in 79,688 steps, and 84 % of its time went to evaluating devices.
Several benches held their step far below what their signals need: the ramp ran 1.44 ms at a
largest step of 20 ns (72,000 steps at least), the wake bench 185 us at 10 ns, and the supply and
threshold benches spent over half their length waiting for a bandgap that now settles in
microseconds.

## Fix

Each change was run against the previous bench on the same tree, and the figures it moved are
given. Run times are for one thread, with other runs sharing the machine.

| bench | change | run time | figures |
|-------|--------|----------|---------|
| proof | light steps and end moved earlier, about 7 us after READY at slow_cold; largest step 20 ns | 994 s alone before; 884 s with the new schedule, 793 s with the 20 ns step, both under load (tt) | every figure of the three connections as before at tt, to 1 ns and 2 uV |
| ramp | largest step 100 ns, 1 mV of the 10 mV/us ramp | 16,364 steps, 148 s alone (tt) | no early close within 0.01 mV, fall after 3.0 V within 2 mV at every corner |
| wake | largest step 20 ns | about 350 s against about 490 s under load (tt) | delays within 4 ns, kick within 0.01 mV at 50 ns; 50 ns stalled two crossed corners (below) |
| supply | open state measured 40 us after the approach to 2.0 V, closed state from 30 us after READY, 160 us in all instead of 280 us | 43 % shorter | off and active currents within 0.1 nA |
| threshold | hold at 1.85 V, below the lowest rising threshold, then 2.3 V and down to 1.7 V, 625 us instead of 850 us | 26 % shorter | rising threshold and hysteresis within 0.06 mV over 30 samples at every corner |
| loop | no operating point of its own: each of the four ac runs finds its own, and `option keepopinfo` keeps every one for the VREFM check, which now covers all four | 26 s against 39 s a run (tt, 10 uA, alone) | both phase margins and crossings identical at 10, 30 and 100 uA (tt) |

Two more were tried and not kept. A largest step of 0.5 us in the threshold bench stopped 6 of 60
runs at slow_cold with 'timestep too small' in XQA01, and 1 us lost the falling threshold of one
run. In the regulation bench an operating-point transient of 20 us instead of 50 us moved VOUT by
up to 8.4 mV at slow_cold and 2.5 V (50, 100, 200 and 400 us agree within 20 uV), and a 100 ns step
saved only 13 % of the iterations.

A largest step of 50 ns in the wake bench met every figure at the three corners of the sign-off,
but the crossed-corner run then stopped with 'timestep too small' at slow_cold_bcs (19.7 us, in
XQA01) and fast_hot_wcs (21.9 us, in the solar cell's diode), near the first closing. With 20 ns
both ran through, with delays within 1 ns of a 10 ns run, so the bench keeps 20 ns.

## Result

The next CI run, from an empty HOME on a clean clone of commit 56fea5f, took 1,990 s on 8 cores
against 2,393 s before, still over its 30-minute aim. The three proofs took 860 to 905 s each while
sharing the machine, and they started about 1,000 s into the spec check, after the threshold, ramp,
regulation, wake and supply runs that come before them in the order of the rows. The 360 regulation
runs of about 10 s each are now the largest share ahead of the proofs, and their operating-point
transient cannot be shortened without moving VOUT.

With the model and the sequencer's flow added, the two configurations run side by side and the
loop bench without its separate operating point, CI on a clean clone of commit a4a4a59 took
1,656 s, within its 30-minute aim. The proofs started about 12 minutes into the spec check, and
the planted faults, whose feed-forward case reruns the nine loop runs, took 164 s after it.
The next clean-clone run, of commit b943251 with no change to any bench, took 1,909 s: the spec
check took 1,738 s and the three planted faults 144 s. Two runs of the same benches thus differ
by about 250 s on this machine, and the aim is not met reliably; the proofs,
which start behind the rows before them, are still what to shorten first.

With the second bandgap, its reference, step and fast-rise benches, CI on a clean clone of commit
48040d6 took 3,400 s. The 360 regulation runs (about 20 s each), the 90 threshold runs (36 s on
average) and the supply bench (664 s) come before the proofs in the order of the rows, so the proofs
started about 26 minutes into the spec check, and each took about 19 minutes. Loosening the charge
tolerance cut one proof at tt by about 40 % in a trial on a copy of the deck, but moved its closing
levels by 2 mV and stalled at other settings, so it was not adopted.
