# Bandgap: headroom

The amplifier of the second bandgap stacks, from VSS, the tap (8/14 of a diode node), the input
pair's source-gate voltage and its tail, and beside it the first stage's drains (0.6 to 0.7 V across
the load resistors), the conversion pair's source-gate voltage and its tail. The table gives the
operating point of the bandgap alone, found by a transient from power-up, on the schematic of
2026-12-25 (own decks with the kit's corner models, not a sign-off bench).

| case | storage | tap | pair source-gate | input tail | drains | conversion source | conversion tail | VREFM |
|------|---------|-----|------------------|------------|--------|-------------------|-----------------|-------|
| fast_hot | 2.50 V | 0.280 V | 0.614 V | 1.59 V | 0.697 V | 1.400 V | 1.09 V | 0.6012 V |
| fast_hot | 1.85 V | 0.280 V | 0.612 V | 0.96 V | 0.680 V | 1.377 V | 0.47 V | 0.6010 V |
| tt | 2.10 V | 0.332 V | 0.707 V | 1.05 V | 0.699 V | 1.498 V | 0.59 V | 0.5997 V |
| slow_cold | 1.85 V | 0.391 V | 0.810 V | 0.64 V | 0.710 V | 1.615 V | 0.23 V | 0.6004 V |
| slow_cold | 1.65 V | 0.391 V | 0.810 V | 0.45 V | 0.699 V | 1.587 V | 0.06 V | 0.6004 V |
| slow_cold | 1.45 V | not regulating | | | | | | 0.437 V |

At fast_hot the input pair has only about 0.2 V between its source and its drains, which is why its
gain falls to about 8 there. At slow_cold the conversion stage limits: its source sits about 0.9 V
above the drains, so the reference regulates from about 1.6 V of storage (1.55 V gave 0.473 V, 1.65 V
gave 0.6004 V), not from the 1.45 V of the plan. The input stage alone would have its headroom by
about 1.45 V.
