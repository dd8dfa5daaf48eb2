# Bandgap: low-current states and a core check for BGOK

## What failed

With the first start-up of the rebuilt bandgap, 27 of 30 threshold samples at slow_cold closed the
switch near 1.69 V during the power-up, 58 of 120 regulation samples at slow_cold stopped with
VREFM at 0.10 to 0.22 V, and the ramp bench at fast_hot closed the switch at 1.19 V. The crossed
corner at ss, -40 C and 3.0 V found no operating point at all: VREFM swung from 0.16 to 1.30 V at
about 0.6 MHz while the start-up fired and let go in turn.

## Cause

A DC sweep of the core with the amplifier output held and the driver gate swept (tt, ss and ff at
2.0 V) showed three things.

1. Below about two thirds of the target current at -40 C, half at 25 C, the diodes carry almost
   nothing. Leg A then sets NA at four times the branch current times a quarter of the leg, which is
   exactly what leg B sets at NB, so the two taps match and the amplifier has no signal. Its own
   small offsets decide, and with its tail taken from the core it pushes with a few nanoamperes. The
   start-up let go near half the current, inside that region, and the core crawled or stayed there.
2. With the amplifier output precharged above the tail node, the output device of the pair conducts
   backwards into the tail and the diode side, and the load mirror then pulls the output down
   against the precharge with 0.14 uA (ss) to 1 uA (ff).
3. BGOK's balance check and its headroom replica are both ratios of core currents, so neither sees
   a core that runs at a fraction of its target. A dead or crawling core read as ready.

The precharge was a PMOS with its gate at ground, so its current spread from about 1 uA at tt to
2.5 uA at slow_cold with storage, and the core overshot at ss and dipped at ff.

## Fix

| part | change | reason |
|------|--------|--------|
| core check | VREFM against LA, the 10/14 tap of leg A (XMC1 to XMC7) | while the diodes carry little, LA sits at 10 segments times the branch current and VREFM at 8 1/3, so the check fails in that state at any current; it passes above about 85 % of the target at -40 C, 70 % at 25 C and 55 % at 85 C |
| start-up | STUP sets a latch PRE, cleared only when the core check passes and the diode side of the amplifier carries a quarter of the tail | the precharge holds until the core is out of the flat region and the load mirror has charged its 2 pF of gate, so the amplifier takes over in its linear range |
| precharge | a PMOS switch and one rhigh segment (149 kohm) into the clamp, clamp 8 um by 6 um | the start-up current follows the core's own resistor corner; one segment keeps the clamped core near its target at low storage, where two segments left some samples held below the check |
| BGOK | BQ AND NOT PRE AND NOT CBAD AND NOT BAL, with BAL at a quarter of the tail | BGOK stays low while the core is off its target or the amplifier is still pulling it up |
| wire loads | 2 fF on PRE and PREB | the latch switched on device capacitance alone and one threshold sample stopped with 'timestep too small' |

The monitor also holds LEVEL low until BGOK is high (see the note on the monitor's enable).

## Results

`signoff sim` on the startup_cell, startup, reference_loop and threshold benches:

| figure | tt | slow_cold | fast_hot |
|--------|----|-----------|----------|
| VREFM error at 2.00 V after the 40 us light-off | 0.37 % | 0.14 % | 0.07 % |
| VREFM error at 2.00 V on the cold start | 1.66 % | 22.2 % | 0.45 % |
| reference_loop phase margin | 66.5 deg | 57.0 deg | 63.3 deg |
| VSTO to VREFL at 10 kHz | 59.9 dB | 58.8 dB | 62.6 dB |
| threshold samples with a value | 30 of 30 | 30 of 30 | 30 of 30 |

At slow_cold the driver needs about 0.9 V of gate and the mirror gate carries about 4.5 pF, so the
core starts only near 1.9 V on the cold start and overshoots. That case stays open. The crossed
corner at ss, -40 C and 3.0 V now settles at 0.606 V with 62.6 deg of loop phase margin.
