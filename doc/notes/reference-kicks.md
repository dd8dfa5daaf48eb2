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
