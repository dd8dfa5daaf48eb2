# Bandgap: oscillation after a fast step to high storage

## What failed

The crossed-corner run of the startup bench with storage ramped to 3.0 V in 1 us at ss and -40 C
(wcs and bcs passives) had not finished after 30 minutes. The bandgap alone at ss, -40 C and wcs
passives, stepped from 0 V in 1 us, settled at 2.6 V but not at 2.7 V or 3.0 V. At 3.0 V VREFM
swung between 0.41 and 1.03 V with a period of 1.49 us for the whole 150 us run, and BGOK toggled
with it, high a third of the time. The same step at tt and fast_hot settled.

## Cause

The amplifier loop has a stable operating point up to 3.0 V and a large-signal cycle beside it.
Settled at 2.5 V and then ramped to 3.0 V over 500 us, VREFM held 0.606 V all the way, and the loop
measured 62.5 degrees of phase margin at 2.6 V. Above about 2.65 V the precharge overshoot (VREFM
peaks near 1.8 V at 3.0 V) leaves the loop ringing so far that VREFM falls below the core check's
threshold, which at -40 C sits at about 85 % of the current. The check fails, PRE is set, the
precharge overshoots again, and the cycle repeats: PRE and CBAD toggled on every period. In the
startup bench the monitor's input devices add their charge to VREFM each time the comparator
flips, which deepens each dip. With the monitor's inputs moved to a separate 0.606 V source the
same bench settled; with the tap held fixed it did not. Doubling the amplifier's tail current did
not stop the cycle.

## Fix

The compensation capacitor XCC is 6 pF instead of 3 pF, which damps the ring. The bandgap alone
then settles within 30 us after the 3.0 V step at ss and -40 C, nominal and in the first four
mismatch samples (4.5 pF was not enough). With the former monitor attached, as in the startup
bench, it settled after steps to 2.5 V and 2.7 V but still cycled after a step to 3.0 V (with 3 pF it
cycled from 2.7 V). The monitor whose falling tap now comes in slowly (design note 'Monitor:
reference kick removed at its source') no longer deepens the dips, and the crossed-corner run of
the startup bench then settles at 3.0 V after the 1 us ramp, at 0.6063 V with wcs passives and
0.6057 V with bcs (the Crossed-corner record). A slow-rising copy of CBAD in the set path of the start-up
latch (100 nA into 0.3 pF) was tried and not kept: the precharge then fired every 2 to 3 us at 2.5
to 3.0 V. The cost of the larger capacitor, from copies of the last whole run's decks with only the
bandgap changed:

| figure | 3 pF | 6 pF |
|--------|------|------|
| reference loop phase margin, tt / slow_cold / fast_hot | 66.6 / 62.9 / 64.4 deg | 90.4 / 99.5 / 83.2 deg |
| loop crossover at tt | 132 kHz | 63 kHz |
| VREFL rejection at 10 kHz, tt / slow_cold / fast_hot | 59.9 / 57.6 / 62.3 dB | 55.0 / 52.4 / 58.1 dB |
| VREFM error at 2.00 V on the cold start, tt / slow_cold / fast_hot | 1.59 / 19.5 / 0.41 % | 1.99 / 22.3 / 0.89 % |
| VREFM error at 2.00 V after the light-off, tt / slow_cold / fast_hot | 0.52 / 0.14 / 0.06 % | 0.31 / 0.70 / 0.60 % |
| first closing from cold in the wake bench, tt / slow_cold / fast_hot | 2.156 / 2.240 / 2.150 V | 2.159 / 2.246 / 2.153 V |
| wake delay from cold at 10 uA, tt / slow_cold / fast_hot | 6.63 / 11.5 / 3.27 us | 6.69 / 12.0 / 3.34 us |

The rows that the slower loop moves were already open at tt and slow_cold for the cold start, and
the fast_hot cold start stays within 1 %.
