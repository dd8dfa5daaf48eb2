# Monitor: reference kick removed at its source

## What failed

Each time the switch closed, VREFM moved by 16.7 mV (10 uA) and 17.4 mV (100 uA) peak to peak in
the wake bench at tt, against the 5 mV of monitor_reference_kick. The five filters on VREFM listed in
the note 'Reference kicks at closing and at wake' each traded the kick against the first closing
from cold, so none was kept.

## Cause

Three paths were separated in scratch copies of the wake bench at tt and slow_cold, 100 uA.

1. The tap switch stepped INP by about 65 mV within 0.1 us. The pair's common source ST followed by
   35 mV, and the input gate of XMI1 carried that step into VREFM, which jumped by 11 mV. A 4 um by
   8 um input device at 250 nA moves 99 fF worth of gate charge for a step of its source and bulk.
   This was the bulk of the kick.
2. While storage approaches the threshold, INP rises at about 20 mV/us and ST follows at about half
   that rate. The same gate charge holds VREFM about 0.7 mV high until the pair has switched.
3. When VSW rises, NBIAS steps up by about 35 mV at tt within 60 ns and decays over about 1 us. The
   monitor's tail current follows it, and ST rises by about 5 mV. With the ldo_core on a separate
   bias copy in a scratch run, NBIAS stayed flat and the kick of the fixed design at tt, 100 uA fell
   from 3.6 mV to 2.5 mV, so this step comes from the ldo_core sinks whose drains rise with VSW.

The bandgap's own response to the storage droop after closing sets a floor. With the monitor's
input gates moved off VREFM in a scratch run, VREFM still moved by 1.6 mV at tt and 1.9 mV at
slow_cold in the same window.

## Fix

The hysteresis stays a tap switch, and the charge moved by ST is made smaller and slower.

| part | change | reason |
|------|--------|--------|
| falling tap | reaches INP through XRS (3 Mohm), so INP rises to it over about 3 us after closing | ST moves over microseconds, and VREFM's own 1.25 Mohm drains the charge as it comes |
| rising tap | stays direct through XMSR, so most of the hysteresis is back within 1 us of opening | a storage that recovers after an opening cannot close the switch again at once |
| INP | 0.19 pF to storage and 0.32 pF to VSS, 0.316 of INP's 0.6 pF to storage | INP follows a fast fall of storage at the falling ratio through XRS without lag |
| input pair | 16 um by 2 um in place of 4 um by 8 um, the same 32 um2 | weak inversion moves 71 fF worth of gate charge for a step of the source against 99 fF, and ST moves less for a change of the tail current. The area, and with it the offset, is unchanged |

The closing droop of storage cannot make the comparator chatter. After the second closing in the
wake bench at tt, 100 uA, storage kept rising for 0.5 us and then fell by 22 mV over 3.5 us, about
6 mV at the tap, while INP stood 35 mV above VREFM 1 us after closing. The largest droop that
closing can cause is the charge of the 100 pF output, 55 mV at storage or 16 mV at the tap, spread
over the 3 us soft start, against 60 mV of hysteresis that grows at about 20 mV/us at first. In the
ramp bench at tt the switch closed once, and INP stood 21 mV above VREFM 1 us later.

## Results

The figures below are from `signoff sim` on the schematic, all with the same bandgap. The figures
before the change come from the same command for wake, threshold and startup_cell at tt, and
otherwise from copies of the decks that command wrote, with the former monitor put back. Such a copy
gave the command's own figures to the last digit for the wake bench at tt.

| bench | corner | figure | before | after |
|-------|--------|--------|--------|-------|
| wake | tt | vrefm_kick_mv, 10 and 100 uA | 16.70, 17.43 | 3.11, 3.58 |
| wake | slow_cold | vrefm_kick_mv, 10 and 100 uA | 17.17, 17.65 | 4.11, 4.52 |
| wake | fast_hot | vrefm_kick_mv, 10 and 100 uA | 16.87, 17.26 | 2.55, 2.84 |
| wake | tt, slow_cold, fast_hot | cold_close_v | 2.159, 2.246, 2.153 | 2.148, 2.246, 2.139 |
| threshold | tt, slow_cold, fast_hot | rise_v | 2.0976, 2.1118, 2.0859 | 2.0976, 2.1117, 2.0858 |
| threshold | tt, slow_cold, fast_hot | hysteresis_mv | 199.3, 202.9, 196.4 | 201.9, 205.7, 198.4 |
| threshold | tt, 30 samples | rise_v, sigma | 1.993 to 2.156 V, 29.6 mV | 2.005 to 2.146 V, 26.7 mV |
| threshold | tt, 30 samples | hysteresis_mv | 185.9 to 207.6 | 188.9 to 209.5 |
| ramp | tt | lowest_closed_v, fall_after_3v0_v | 2.120, 1.898 | 2.116, 1.895 |
| startup_cell | tt | vrefm_error_pct, cold and relight | 1.99, 0.31 | 1.40, 0.34 |

On a fast charge the switch now closes a little lower, by 11 to 14 mV on the cold start (tt,
fast_hot) and by 13 to 18 mV on the second wake, because INP's capacitors divide storage at the
falling ratio while the rising tap is selected. PGOOD comes up to 0.35 us sooner for the same
reason. On the light-off fall of the wake bench the switch opens 12 mV (tt) to 20 mV (slow_cold)
lower than before, because the former string led a fast fall by about 7 mV at the tap and INP now
follows the ratio itself. The threshold bench's 2 mV/us does not see either effect beyond 3 mV of
hysteresis.

The NBIAS step of cause 3 is left to the ldo_core. It accounts for about 1 mV of what remains, and
the bandgap's floor for 1.6 to 1.9 mV.
