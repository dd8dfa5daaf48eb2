# Bandgap start-up and loop stability

## 1. False low-current state

The first start-up released as soon as NBIAS carried a few nA. The core then sat at about a sixth of
its current (VREF 0.09 V at tt), because below about half of nominal both legs are set by their
resistors alone and the amplifier sees no difference between them. The start-up now senses NBR, a node
0.6 V above NBIAS in the NBIAS branch, with a long NMOS that outruns the 40 nA pull-up only when the
core is near its nominal current. This was found in a transient ramp of the bandgap alone to 2.1 V.

## 2. Oscillation of the mirror loop

With 2 pF from the mirror gates to VSTO and 5 pF on the amplifier output, the loop broken at the
driver gate showed 26 degrees of phase margin at 30 kHz, and the ramp test showed a relaxation
oscillation. The long-channel mirrors run in strong inversion, so the gate node MG has only about
0.6 uS and its pole fell near 40 kHz. The capacitor to VSTO was cut to 0.5 pF and the dominant
capacitor raised to 15 pF, which gives 65 degrees at 15.8 kHz (reference_loop, tt).

## 3. Floating mirror gate

A wide-swing cascode on the mirror master left MG floating whenever the driver was off, so the mirrors
kept a stale current for hundreds of microseconds after an overshoot. The master is now a plain
diode-connected PMOS.

## 4. Start-up overshoot

Pulling MG down directly drove the core to three times its current, and the slow amplifier then let it
fall back into the false state. The start-up now lifts the amplifier output through a weak follower,
so the amplifier keeps control once the start-up lets go.

## 5. Timestep too small in the bipolar instances

Transients of the threshold and startup benches stopped with 'timestep too small' in an npn13G2
instance. Turning self-heating off (selft=0) did not help, and neither did a bleed current into the
diode nodes. A shunt of 1 Tohm on every node (rshunt=1e12, now in the sign-off spice options) is
kept. The aborts follow fast edges that pull NA, NB or the amplifier tail node below ground, and they
come and go with small changes of the step sequence (see the design note 'Bandgap cold start from the solar cell'). With the present
cell the six startup runs and the threshold bench complete at the three corners, but versions that
differed only in a sink length or a follower size stopped at one corner or another.
