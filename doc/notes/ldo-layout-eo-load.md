# Inner loop of the drawn LDO core

## 1. Failure

The first extraction of the drawn core gave 40.0 degrees at the GATE break of the core_loop bench
at slow_cold and 100 uA, and 46.7 degrees at tt, where the schematic gives 60.7 and 64.3 degrees.
The FB break moved by less than 1 degree.

## 2. Cause

The first floorplan placed the resistors at the bottom and every trunk on the left edge, so EO ran
from XREO at the bottom to the follower at the right end of the supply row. Extraction put 43 fF on
EO and 22 fF on D6. The inner loop crosses over near 3.5 MHz
at 100 uA, and the pole of EO (360 kohm) falls towards it as its capacitance grows. Removing the
extracted capacitance of one net at a time from the slow_cold netlist gave the figures below.

| net cleared | GATE break |
|-------------|------------|
| none | 40.0 deg |
| EO | 61.5 deg |
| D6 | 50.1 deg |
| GATE, GDRV, X1, VOUT or PBIAS | 40.0 to 41.9 deg |

## 3. Fix

The resistor rows now lie directly above the supply row, XREO has its EO end next to the trunks,
and XMPF, XMP7, XMP6 and XMPH2 sit at the left end of the supply row with XMN5 at the left end of
the NMOS row. EO and D6 take the innermost trunks, and trunks are 0.3 um wide. EO now carries
16 fF and D6 14 fF, and the GATE break reads 50.5 degrees at slow_cold and 100 uA and 58.0 degrees
at tt (doc/ldo_core_layout.md, section 3).

Ordering the tracks so that EO and D6 run between supply tracks moved about 3 fF of EO's coupling
from D6 to ground and lost 1 degree, so the alphabetical order was kept.
