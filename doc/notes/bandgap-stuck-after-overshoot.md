# Bandgap: held below its current after a start-up overshoot

## What failed

A whole run of the sign-off gave no value for 57 of the 360 output_voltage runs: every one at
slow_cold with storage at 2.5 V, where the regulation bench stopped on its reference check with
VREFM between 0.14 and 0.98 V. `signoff sim` of the regulation bench at slow_cold, 2.5 V and 10 uA
gave the same on 27 of 30 samples. The bench finds its operating point with a transient from an
unpowered circuit at full storage, so the bandgap starts from a 2.5 V step.

## Cause

The bandgap alone at ss, -40 C, with storage stepped to 2.5 V in 50 ns and no mismatch, cycled for
the whole 600 us simulated: the precharge drove the core to about 1.5 times its current (VREFM
0.9 to 1.1 V), the amplifier pulled it back past the target to about 40 % (VREFM 0.2 V), and it
stayed there for 30 to 100 us until STUP fired and the precharge began again.

1. The precharge current is one rhigh segment across storage less the clamp's gate voltage, so it
   grows with storage: at 2.5 V it is about 1.7 times its value at 1.85 V, and the core overshoots
   further before the core check and the balance check release PRE.
2. After the overshoot, the diode bank of branch B (128 units) gives out about 22 nA for about
   100 us, measured through a zero-volt source in series with the bank. That current flows into NB
   through the PTAT resistor, holds NB about 50 mV above NA and TB above TA, and the amplifier pulls
   the core further down. A single device stepped from 0.64 V to 0.47 V by a voltage source shows no
   such tail, so its origin inside the device model was not found.
3. In that state the core check fails (CBAD high), but CBAD only held PRE and could not set it. STUP
   sets PRE below about a third of the current at slow_cold, under the 40 % where the core rested.

## Fix

| part | change | reason |
|------|--------|--------|
| start-up latch | PREB = NOT(STUP OR CBAD OR (PRE AND BAL)): a failed core check sets PRE as well as holding it (XMS15 to VSS, XMS18 in series with XMS16) | the core cannot rest anywhere the core check fails; the precharge starts again as soon as the core falls there |

## Results

| case | before | after |
|------|--------|-------|
| bandgap alone, ss, -40 C, 2.5 V step | cycling for 600 us | 0.606 V from 15 us |
| bandgap alone, ss, -40 C, 1.85 V step | - | 0.606 V from 15 us |
| regulation, slow_cold, 2.5 V, 10 uA, 30 samples (`signoff sim`) | 3 of 30 with a value | 30 of 30, VOUT 1.166 to 1.244 V |
| startup_cell, VREFM error at 2.00 V on the cold start (`signoff sim`) | 1.66 / 22.2 / 0.45 % | 1.59 / 19.5 / 0.41 % (tt / slow_cold / fast_hot) |
| startup, reference_startup at every corner and both ramps (`signoff sim`) | met | met, VREFM 0.602 to 0.606 V |

Left open by this fix: with storage stepped to 3.0 V at ss, -40 C, the core still moved between
about 0.46 and 0.95 V for the first 60 us, with BGOK high through it, because the core check only
sees a core below its current, not above. That case turned out to be an oscillation of the
amplifier loop, mended since (design note 'Bandgap: oscillation after a fast step to high storage').

The cold start at slow_cold stays open for the reason in the note on the core check: the core comes
alive near 1.5 V of storage, 3.4 us before storage passes 2.00 V.
