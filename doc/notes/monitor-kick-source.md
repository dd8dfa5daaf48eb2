# Monitor: reference kick removed at its source

## What failed

Each time the switch closed, VREFM moved by 16.7 mV (10 uA) and 17.4 mV (100 uA) peak to peak in
the wake bench at tt, against the 5 mV of monitor_reference_kick. The five filters on VREFM listed in
the note 'Reference kicks at closing and at wake' each traded the kick against the first closing
from cold, so none was kept.

## Cause

Three paths were separated in scratch copies of the wake bench at tt and slow_cold, 100 uA.

1. The tap switch stepped INP by about 65 mV within 0.1 us. The pair's common source ST followed by
   35 mV, and the input gate of XMI1 carried that step into VREFM. A 4 um by 8 um input device on its
   own moves 99 fF worth of gate charge for a step of its source and bulk, so VREFM jumped by 11 mV.
   This was the bulk of the kick.
2. While storage approaches the threshold, INP rises at about 20 mV/us and ST follows at half that
   rate. The same gate charge then holds VREFM about 0.7 mV high until the pair has switched.
3. When VSW rises, NBIAS steps up by about 35 mV at tt (0.648 V to 0.684 V within 60 ns) and decays
   over about 1 us. The monitor's tail current follows it, and ST rises by about 5 mV. With the
   ldo_core on a separate bias copy in a scratch run, NBIAS stayed flat and the kick at tt, 100 uA
   fell from 3.4 mV to 2.0 mV, so the step comes from the ldo_core sinks whose drains rise with VSW.

The bandgap's own response to the storage droop after closing sets a floor. With the monitor's
input gates moved off VREFM in a scratch run, VREFM still moved by 1.3 mV at tt and 1.9 mV at
slow_cold in the same window.

## Fix

The hysteresis stays a tap switch, and the charge moved by ST is made smaller and slower.

| part | change | reason |
|------|--------|--------|
| falling tap | reaches INP through XRS (3 Mohm), so INP rises to it over about 3 us after closing | ST moves over microseconds, and VREFM's own 1.25 Mohm drains the charge as it comes |
| rising tap | stays direct through XMSR, so most of the hysteresis is back within 1 us of opening | a storage that recovers after an opening cannot close the switch again at once |
| INP | 0.17 pF to storage and 0.34 pF to VSS, 0.2857 of INP's 0.6 pF to storage | INP follows a fast storage ramp at the rising ratio, so the slow falling path adds no lag to the closing |
| input pair | 16 um by 2 um in place of 4 um by 8 um, the same 32 um2 | weak inversion: 71 fF of gate charge for a step of the source against 99 fF, and ST moves less for a change of the tail current. The area, and with it the offset, is unchanged |

The closing droop of storage cannot make the comparator chatter. At 5 klux and 100 uA in the wake
bench, storage kept rising for 0.5 us after closing and then fell by 30 mV over 1.5 us, about 9 mV at
the tap, while INP had moved 12 mV above VREFM within the first microsecond. The largest droop that
closing can cause is the charge of the 100 pF output, 55 mV at storage or 16 mV at the tap, spread
over the 3 us soft start, against 60 mV of hysteresis that grows at 20 mV/us at first.

## Results

The figures below are from `signoff sim` on the schematic, before and after the change, with the
same bandgap.

| bench | corner | figure | before | after |
|-------|--------|--------|--------|-------|
| wake | tt | vrefm_kick_mv, 10 and 100 uA | 16.70, 17.43 | 3.07, 3.55 |
| wake | tt | cold_close_v | 2.159 | 2.148 |
| wake | tt | pg_delay_us, cold and second wake, 10 uA | 6.69, 5.07 | 6.47, 4.87 |
| wake | tt | pg_delay_us, cold and second wake, 100 uA | 6.69, 4.68 | 6.48, 4.48 |
| threshold | tt | rise_v, hysteresis_mv | 2.0976, 199.3 | 2.0977, 202.5 |

The closing comes about 10 mV lower on the cold start because the comparator's own start-up leaves
a little charge on INP's capacitors, and PGOOD comes about 0.2 us sooner for the same reason. The
fall moves 3 mV later in the threshold bench because INP follows the falling tap through XRS with a
small lag at the bench's 2 mV/us.

The NBIAS step of cause 3 is left to the ldo_core. It accounts for about 1.5 mV of what remains.
