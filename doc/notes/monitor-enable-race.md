# Monitor: enable against a reference that has just passed BGOK

## What failed

With the core check in BGOK, 7 of 30 threshold samples at slow_cold still closed the switch at
1.87 to 1.93 V, and the ramp bench at fast_hot closed it at 1.32 V. In each case VREFM was still
rising when BGOK went high.

## Cause

BGOK passes once the core is above 55 to 85 % of its target, depending on temperature, and the
reference then settles within a few microseconds. LEVEL and the main comparator had been reading the
low VREFM until then, so both outputs already said "above" when the enable rose. SWON closed at
once, and the falling tap that it selects kept it closed.

Separately, the string's own capacitance to the substrate delayed the taps by about 0.3 us. On a
75 mV/us relight at slow_cold the switch closed 96 mV above the static threshold, 25 mV of it from
the string and 5 mV from VREFM rising with storage, so the proof's closings came at 2.181 and
2.192 V.

## Fix

LEVEL is held low while BGOK is low (XMK7 to XMK9), and its pull-up charges 96 fF instead of 24 fF, so
the enable rises about 1 us after BGOK. A capacitor of about 0.2 pF across the top resistor of the
string (XCT) compensates the taps. In a bandgap and monitor deck with storage ramped at 75 mV/us
through 2.1 V, the closing fell from 2.216 to 2.166 V at slow_cold and from 2.190 to 2.158 V at tt.
XRM was lengthened from 41 to 43 um to bring the mean hysteresis from about 191 mV towards 200 mV.
