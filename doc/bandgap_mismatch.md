# Bandgap mismatch record

The record below was first made on the first bandgap design. The spread of the second design is
given in section 'Spread of the second design by device group' at the end, and the sign-off's
reference_sigma row judges it over 30 samples at every corner.

The bandgap alone was run with 30 mismatch samples at each corner by `make bandgap-record` on
2026-12-24 (`signoff sim signoff/cunagate.toml startup --corner tt,slow_cold,fast_hot --samples 30
--at ramp_us=1`), on the schematic, with the monitor attached and storage stepped to the corner's
voltage in 1 us. Each figure is the value 1.4 ms after the step. The spread of the three outputs is
given below in volts.

| corner | VREFM range | VREFM sigma | VREFL sigma | VREFR sigma |
|--------|-------------|-------------|-------------|-------------|
| tt | 0.5801 to 0.6177 | 0.00785 | 0.00735 | 0.00736 |
| slow_cold | 0.5816 to 0.6212 | 0.00807 | 0.00776 | 0.00745 |
| fast_hot | 0.5793 to 0.6154 | 0.00786 | 0.00722 | 0.00751 |

The sigma is about 7.5 mV at every corner, twice the 3.5 mV that the budgets of the rising
threshold and the output assume. VREFM and VREFL move largely together over the samples (correlation
0.93, 0.91 and 0.95 at tt, slow_cold and fast_hot, with 2.8, 3.4 and 2.5 mV sigma of their
difference), so most of the spread comes from the core rather than from the output mirrors. Every sample started on this step, including
slow_cold, where the slower charge from the solar cell leaves many samples stuck.

## Spread of the first design by device group

The first design's VREFM was split by device group on 2026-12-25 with `make bandgap-split`
(scripts/mismatch_split.py writes a copy of the project whose bandgap keeps the kit's mismatch on one
group and sets mm_ok=0 on every other device, and `signoff sim signoff/cunagate.toml reference
--corner tt --samples 30` runs it on the sign-off's seeds). The reference bench holds the bandgap
alone at 2.1 V with its operating point from a transient. The table gives VREFM's sigma over the 30
samples.

| group with mismatch | devices | VREFM sigma |
|---------------------|---------|-------------|
| every device | | 7.85 mV |
| amplifier load mirror | XML1, XML2 | 4.15 mV |
| core resistors | legs A and B, PTAT resistor | 3.72 mV |
| core mirrors | XMA1 to XMA4, XMB1 | 2.59 mV |
| amplifier input pair | XMI1, XMI2 | 2.37 mV |
| diodes | 16 and 128 npn13G2 | 2.10 mV |
| VREFM copy and its load | XMOM, output load segments | 1.70 mV |
| the rest | start-up, master, checks | 0.02 mV |

The groups add in quadrature to 7.1 mV. A device whose mismatch is switched off draws no number
from the random stream, so each group's samples are other draws than the whole run's, and the split
gives each group's share, not a decomposition of the same 30 samples.

With only the resistors' mismatch (core and output loads), VREFM's sigma is 3.73 mV at the unit
segment (w=1u, l=100u) and 2.22 mV with every segment at w=2u, l=200u, four times the area. Four
times the area therefore does reduce the resistors' share, by 0.6 rather than the 0.5 of the area
alone, because the heads and the width offset do not scale. The earlier attempt that showed no gain
changed the core's segments but not the output loads', so the loads lost their ratio to the core
(VREFM moved to 0.631 V) and the small gain was lost among the other groups: with every device's
mismatch on, four times the area takes the sigma over the same seeds from 7.85 to 7.38 mV only,
because the resistors are 3.7 mV of a 7.85 mV total in quadrature.


## Spread of the second design by device group

The same split was run on the second design on 2026-12-25 (`make bandgap-split`, 30 samples at tt on
the sign-off's seeds, the bandgap alone at 2.1 V). The conversion stage's own share and the rest were
not run to the end.

| group with mismatch | devices | VREFM sigma | target |
|---------------------|---------|-------------|--------|
| every device | | 4.70 mV | 2.9 mV |
| input pair | XMI1, XMI2, 60 um by 7 um | 1.99 mV | 1.0 mV |
| core resistors | legs A and B, PTAT resistor, w=2u l=200u | 1.84 mV | 1.2 mV |
| diodes | 24 and 192 npn13G2 | 1.84 mV | 1.9 mV |
| first-stage loads | 2 x 5 segments, w=1u l=100u | 1.55 mV | 0.7 mV |
| core mirrors | XMA1 to XMA4, XMB1, 12 um by 34 um | 1.24 mV | 1.0 mV |
| VREFM copy and its load | XMOM, output load segments | 0.82 mV | 1.0 mV |

The groups above add in quadrature to 3.9 mV. The input pair is 420 um2 a side, not the 1,680 um2
of the plan, because the larger pair's gate charge upset the start-up (design note 'Bandgap: second
design'). The loads' share is twice the target because the first stage's gain is 8 to 14, not the
12 or more of the plan, and the narrow segments were chosen for the stage's speed.

The second design's outputs over 30 samples at each corner, from `make bandgap-record` on 2026-12-25
(the reference bench, bandgap alone at the corner's storage, schematic), are given below in volts.

| corner | VREFM range | VREFM sigma | VREFL sigma | VREFR sigma |
|--------|-------------|-------------|-------------|-------------|
| tt | 0.5884 to 0.6092 | 0.00470 | 0.00454 | 0.00474 |
| slow_cold | 0.5902 to 0.6096 | 0.00419 | 0.00398 | 0.00427 |
| fast_hot | 0.5889 to 0.6111 (28 samples) | 0.00568 (28 samples) | | |

At fast_hot two samples (16 and 28) found no operating point within 5 % of 0.600 V: their cores
settled near 1.1 to 1.2 times their current with VREFM at 0.704 and 0.663 V, the state in which the
first stage runs into triode (design note 'Bandgap: second design').
