# Error amplifier offset and divider ratio

## 1. Failure

A 20-sample mismatch run of the regulator alone at tt (scratch deck with the kit's mismatch models, an
ideal 0.6 V reference through 1 Mohm and a 100 nA bias) gave an amplifier offset of 1.39 mV sigma,
4.2 mV at 3 sigma against 1.5 mV, and a divider ratio error of 0.21 % sigma against 0.2 %.

## 2. Cause

The input pair was 16 um by 2 um, whose 32 um2 give 0.8 mV of threshold sigma a device. The NMOS load
(4 um by 10 um) ran at a low overdrive, so its threshold mismatch reached the input at half its size.
Each of the fourteen divider segments was 1 um by 62 um, and rhigh draws 5 % um of sheet mismatch.

## 3. Fix

The budget below, from the kit's figures (hv PMOS 4.5 mV um, hv NMOS 7 mV um, rhigh 5 % um), sets
the sizes.

| part | size | share at the input, sigma |
|------|------|---------------------------|
| input pair | four 20 um by 5 um devices a side, 400 um2 | 0.32 mV |
| NMOS load | 16 um by 10 um in weak inversion over 200 kohm (0.1 V) | 0.2 mV |
| divider | fourteen 3 um by 186 um segments, 558 um2 each | 0.05 % of the ratio |

The first load had 4 um by 10 um devices over 500 kohm (0.25 V at tt). At slow_cold that drop grows
to 0.42 V and put N1 at 1.36 V, within 10 mV of the tail whenever FB sagged, and 3 of 30 samples
(LDO alone, slow_cold, 100 uA) ended with VOUT at 0 to 0.96 V. The weak-inversion load keeps N1 at
0.85 V there.

With the final sizes the same scratch deck gives the figures below over 30 samples.

| corner | load | offset sigma | ratio sigma | VOUT sigma |
|--------|------|--------------|-------------|------------|
| tt | 100 uA | 0.40 mV | 0.050 % | 1.04 mV |
| slow_cold | 100 uA | 0.37 mV | 0.050 % | 1.03 mV |

The offset is 1.2 mV at 3 sigma and the ratio error 0.15 %. The larger pair loads FB and VREFS with
about 0.8 pF each, which is covered in ldo-reference-input.md.
