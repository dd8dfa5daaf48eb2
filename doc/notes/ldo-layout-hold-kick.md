# Wake hold of the drawn LDO core

## 1. Failure

With the extracted core in the wake bench at tt, the first wake from cold peaked at 1.336 V (100 uA)
and 1.352 V (10 uA) against 1.236 V, and after the light-off PGOOD rose with VOUT at 0.988 V
(100 uA) against 1.02 V. The schematic core with the same bandgap gave 1.211 V and 1.042 V.

## 2. Cause

The hold was let go as soon as the switch closed. A scratch deck of the first wake (10 uA),
probing the core's inner nets, gave the figures below, 0.33 us after the switch closed.

| net | schematic core | extracted core |
|-------|---------|---------|
| VSW   | 2.200 V | 2.207 V |
| HOLDB | 0.219 V | 1.075 V |
| VREFS | -0.002 V | 0.287 V |

VREFS reached 0.56 V 0.8 us after the closing, while EO and GDRV were still pulled up. The soft start
therefore ran behind the hold, and the amplifier wound up as described in ldo-wake-windup.md.

HOLDB starts near half of VSW because of capacitive coupling. HOLD and HOLDD are pulled to VSW at
the closing, and the extraction couples HOLDB to HOLDD by 26 fF, to VSW by 17 fF and to HOLD by
13 fF. HOLDB runs on Metal2 tracks between HOLD and HOLDD, because each channel's tracks are sorted
by name. Against these, HOLDB had XCH (30 fF) and 15 fF of wiring to VSS. Once HOLDB was above the trip point of the
XMPI and XMNI inverter, HOLD fell and XMND let VREFS go. The wiring on PBIAS was not a cause.

## 3. Fix

XCH is now 0.3 pF (14 um square), sized to hold the wiring kick below a fifth of the VSW step.
The hold currents were scaled up with it to keep the release near 1 us. XMPH1 is a 1 uA copy (5 um) and
XMNH1 two unit sinks (200 nA), so HOLDB is released once the bias copies reach a fifth of their
final current. XCHD is now 0.2 pF against 64 fF of wiring, discharged by three unit sinks
(XMND2, 300 nA), and the load's source resistors are released about 2 us after the hold. The
floorplan is unchanged apart from the larger devices, and the cell keeps its size.

The wake bench on the extracted core then gave the figures below. The worst value of the four
(two loads, two wakes) is listed.

| corner | wake_overshoot | pgood_level |
|-----------|---------|---------|
| tt        | 1.216 V | 1.038 V |
| slow_cold | 1.214 V | 1.026 V |
| fast_hot  | 1.228 V | 1.053 V |

The schematic core gives 1.214 V and 1.061 V at fast_hot in the same bench, so the drawn core still
overshoots 14 mV more there.

In regulation the hold sinks 200 nA through XMNH1 instead of 100 nA, so the core's current at tt,
150 uA and 1.85 V rose from 5.29 to 5.41 uA. VOUT there (1.207 V), the gate margin (0.338 V) and the
pulsed undershoot at tt (27.7 mV) did not move. The loop bench gave 49.3 degrees at worst
(slow_cold, 100 uA), and the core_loop bench 50.6 degrees.
