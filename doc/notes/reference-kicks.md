# Reference kicks at closing and at wake

## What failed

In the whole macro at tt, VREFM moved by 12 mV when the switch closed, against the 5 mV that the
design review allows. VREFL rose by about 100 mV while the regulator came up, which moves the
power-good threshold.

## Cause

Each branch is 0.600 V across about 6 Mohm, so each reference is a high-impedance node. When SWON
switches the divider tap, the step reaches VREFM through the gate of the monitor's input device.
When VOUT comes up, the tail of the power_good comparator steps and reaches VREFL the same way.

## Fix

A 0.5 pF capacitor on VREFM inside the monitor and one on VREFL inside power_good. With the
6 Mohm branch each is a 3 us filter, which the static references tolerate. In the next run VREFM
stayed within 1 mV at closing.


## Since the bandgap redesign

The redesigned bandgap loads each branch with 1.25 Mohm and its loop needs VREFM fast, so the
0.5 pF on VREFM was removed, and the kick came back: 16.7 to 17.4 mV peak to peak from just before
closing to 5 us after, at every corner, in the whole sign-off run. At tt the monitor's tail ST steps
by about 35 mV when the tap switches, and VREFM jumps 11 mV within 0.1 us.

## Attempts

Each was run in the wake bench at tt (first closing from cold, and the kick at the closing after the
light-off), attempts 1 and 2 with 10 uA, attempts 3 to 5 with 100 uA. Without a filter the kick is
16.7 mV and the first closing comes at 2.156 V at either load.

| attempt | change | kick | first closing |
|---------|--------|------|---------------|
| 1 | 0.22 pF from VREFM to ground in the monitor | 7.9 mV | 2.161 V |
| 2 | 0.38 pF from VREFM to ground in the monitor | 6.0 mV | 2.167 V |
| 3 | input device XMI1 fed from VREFM through 0.75 Mohm, 0.22 pF at its gate | 6.3 mV | 2.173 V |
| 4 | as 3 with 0.4 pF | 4.8 mV | 2.182 V |
| 5 | as 3 with 1.5 Mohm and 0.4 pF | 3.5 mV (3.1 to 3.7 mV at every corner) | 2.192 V |

A capacitor alone leaves more than 5 mV within the size that keeps VREFM fast. Attempts 3 to 5
trade one row for the other: the comparator's own start-up, as its bias comes up with
the reference, puts a charge on its input that the filter then holds, and the first closing moves up
by as much as the kick comes down. None was kept, and the design is as before the attempts.
monitor_reference_kick stays open. A fix must remove the charge at its source, the step of ST,
rather than filter it.


## Attempts at the source

The charge was then removed where it starts, in the monitor itself. Each attempt below was run in
scratch copies of the wake bench at tt and 100 uA with the bandgap as it stands after its 6 pF
compensation, on the schematic. The kick is the judged one, at the closing after the light-off.
With the former monitor the kick is 17.4 mV and the first closing 2.159 V.

| attempt | change | kick | first closing |
|---------|--------|------|---------------|
| 6 | bulk of XMI1 and XMI2 on VSTO | 12.4 mV | 2.168 V |
| 7 | falling and rising tap both reach INP through 2 Mohm, INP held by 0.31 and 0.74 pF at the rising ratio, pair as before | 4.7 mV | 2.154 V |
| 8 | as 7 with a 16 um by 2 um pair | 3.4 mV (4.6 mV at slow_cold) | 2.151 V |
| 9 | as 8 with the pair's bulk on VSTO | 5.9 mV | 2.143 V |
| 10 | as 8 with the tail's gate fed from PB through 2 Mohm and 0.49 pF | 3.0 mV | 2.219 V |
| 11 | as 8 with the pair's bulk on ST through 2 Mohm and 0.49 pF | 1.9 mV (2.4 mV at slow_cold) | 2.148 V |
| 12 | rising tap direct, falling tap through 3 Mohm, INP held by 0.17 and 0.34 pF at the rising ratio, 16 um by 2 um pair | 3.5 mV (4.4 mV at slow_cold) | 2.148 V |
| 13 | as 12 with 0.19 and 0.32 pF, at the falling ratio | 3.6 mV (4.5 mV at slow_cold) | 2.148 V |

The bulk on VSTO (6 and 9) trades the step of ST for the movement of storage itself, which reaches
VREFM through the gate-to-bulk capacitance as storage rises and droops around the closing. A filter
on the tail's gate (10) or on the pair's well (11) also holds back the comparator's start-up, whose
own kick then lands on VREFM later, so the first closing rose by 60 mV in 10 and the VREFM error at
2.00 V in the startup_cell bench rose from 1.4 % to 5.8 % in 11. Attempt 8 met the row at every
corner but restored the hysteresis over 3 us after an opening as well, so a storage that recovers
quickly could close the switch again at once. In attempt 12 INP followed the falling tap with a lag
on the fast fall after the light goes off, and the switch opened 28 mV (tt) to 39 mV (slow_cold)
lower than before.

Attempt 13 was kept. It meets monitor_reference_kick at every corner (2.6 to 4.5 mV over both
loads) with the first closing 11 mV lower than before at tt, and is described in the note
'Monitor: reference kick removed at its source'. What remains is the bandgap's own response to the
storage droop (1.6 to 1.9 mV) and a step of NBIAS from the ldo_core when VSW rises (about 1 mV).
