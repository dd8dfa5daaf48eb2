# Bandgap: where the spread of VREF comes from

## What failed

The whole sign-off run gives a rising threshold of 1.984 to 2.173 V and an output of 1.157 to
1.244 V over 30 samples at each corner, with one threshold sample and two output samples outside
their limits. VREF spreads with about 7.5 mV sigma (the Bandgap mismatch record), against the 3.5 mV
that the budgets of both rows assume.

## Cause

The bandgap alone was run at tt with storage stepped to 2.1 V, 12 mismatch samples for each case,
with the kit's mismatch switched off (mm_ok=0) on every device but one group. The seeds were the
same for every case. VREFM sigma:

| group with mismatch | devices | VREFM sigma |
|---------------------|---------|-------------|
| amplifier load mirror | XML1, XML2, 10 um by 30 um | 4.8 mV |
| core resistors | legs A and B, PTAT resistor | 3.8 mV |
| amplifier input pair | XMI1, XMI2, 15 um by 20 um | 2.7 mV |
| diodes | 16 and 128 npn13G2 | 2.3 mV |
| core mirrors | XMA1 to XMA4, XMB1 | 2.1 mV |
| output mirror and load | XMOM, XLM (VREFR: 1.3 mV) | 2.1 mV |
| every device | | 8.7 mV |

The sum of squares of the groups is 7.7 mV. The amplifier's offset (load and pair, 5.5 mV
together) is the largest part: it reaches VREF at about five times, the 14/8 of the taps times the
8 1/3 to 3 segments of the load to the PTAT resistor. The load mirror runs in strong inversion, so
its threshold mismatch is carried at its own transconductance.

## Attempts

| attempt | change | figure |
|---------|--------|--------|
| 1 | load mirror and BAL device at 60 um instead of 30 um long (half the load's transconductance, twice its area) | load share 4.8 to 2.7 mV, every device 8.7 to 7.6 mV over the same 12 samples; not kept, since both rows would still miss and the change doubles the 2 pF on X1 that already delays the start-up's release; the loop and start-up benches were not run on it at the time. Run later on the reference loop bench at tt: phase margin 66.6 to 20.9 degrees |
| 2 | every segment of the legs and of the PTAT resistor at w=2u, l=200u (four times the area, the same squares), output loads as before | VREFM sigma 7.72 to 7.76 mV over 30 samples at tt; the nominal moved to 0.631 V, because the output loads no longer share the unit segment. No gain, so the core resistors are not a large share of these samples |
| 3 | attempt 2 with the output loads at w=2u, l=200u as well, the load mirror and BAL device at 60 um long, and the compensation capacitor raised from 3 to 6 pF to win back the phase margin | VREFM sigma 7.72 to 6.69 mV at tt, 7.93 to 6.34 mV at slow_cold, 6.29 mV at fast_hot; range 0.5869 to 0.6175 V at slow_cold and 0.5853 to 0.6156 V at fast_hot. Phase margin 54.6 degrees at tt (11.0 degrees before the capacitor was raised). Error of VREFM as storage passes 2.00 V on the cold start at tt 26.3 % against 1.59 %, 0.36 % after the light-off. Not kept |

Each attempt was run with the bandgap alone at 2.1 V, operating point after a 50 us transient, 30
samples whose seeds match the sign-off's (sample 4 is the lowest in every case), and on copies of the
reference loop and startup_cell decks of the last whole run with the bandgap replaced.

Bringing the spread to 3.5 mV needs every group above to fall by about half: the load and pair
larger or degenerated, and the core resistors wider at the same ratio. Each of these adds
capacitance to the nodes whose poles set the reference's speed (the design note on the bandgap
redesign), so the trade of R14 stays open. Attempt 3 shows the trade in figures: the larger load
mirror puts a pole at X1 that takes 45 degrees from the loop, the capacitor that restores the margin
halves the loop's crossover, and the cold start then misses the settling row by far more than the
spread gains. The load mirror cannot take a higher overdrive instead, because X1 must stay about 0.4 V
below the pair's common source at 1.7 V of storage, and a larger amplifier current would take the
off current over its 10 uA limit (9.78 uA today). Both rows stay open with the figures of the design
as it is.
