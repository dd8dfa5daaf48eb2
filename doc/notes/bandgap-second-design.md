# Bandgap: second design

## What failed

The first reference spread with about 7.5 mV sigma, settled only 3 to 10 us after storage passed
2.00 V on a cold start, and let BGOK rise while VREFM was still 4 to 10 % off, so a storage step
to 2.0 V closed the switch at 1.98 to 1.996 V.

## Design

The amplifier now drives the mirror gate MG directly, and the master branch is gone. MG carries the
gates of ten mirror units (about 11 pF) and is the loop's dominant pole. The first stage is an hv
PMOS pair loaded by resistors, so the loads' mismatch is divided by the stage's gain. A small
conversion stage, a degenerated PMOS pair with mirrored outputs, turns the two drains into a current
on MG. The diodes are 24 against 192 npn13G2, the core resistors are w=2u, l=200u segments, and
the mirrors are 12 um by 34 um units, four times the first design's area at the same overdrive. The
VREFM copy is a unit of the same array. BGOK is the AND of the headroom replica, the start-up's
release and a qualification time of about 4.5 us that restarts whenever either fails.

The start-up holds MG on a diode of ten units while PRE is high. While the core current is below
half, a kick pulls MG down from storage within about 1 us and the diodes on NC are precharged. Once
STUP and the core check have cleared, a hold of about 1.5 us keeps the diode on MG while the core
nodes settle, and the tails of the amplifier run from the start-up's reference current until the
release, so the amplifier is working before the core starts.

## Failures on the way, their causes and fixes

| step | failure | cause | fix |
|------|---------|-------|-----|
| 1 | loop unstable at tt (13 degrees) | a zero resistor in series with MG, a tap divider of A pulled by the pair's common source, and a first-stage pole near 400 kHz | resistor removed, tap A stiff on both sides, narrow load segments and 2 uA of tail |
| 2 | phase margin 16 to 31 degrees at slow_cold | loop crossing twice as high at slow_cold as at fast_hot | conversion pair degenerated, 150 nA a side for slew |
| 3 | MG slewed at 5 mV/us after the release | 60 nA of conversion current into 11 pF | 300 nA with source resistors, same transconductance |
| 4 | start-up took 20 us at 1.5 V | an NMOS switch cannot pass MG near storage, and 1.5 uA of kick | transmission gate, ten-unit diode, stronger kick |
| 5 | node B 0.2 V above node A after the release | 5 pF of diodes on NC charged by 0.2 uA | NC precharged while STUP is high |
| 6 | core current fell by a fifth after the release | the core check passes while node A is still charging | hold of about 1.5 us after the check |
| 7 | tap B tens of millivolts off its divider for microseconds | the 1,680 um2 pair's 8 pF of gate to its common source, which moved by up to 0.6 V as the tail or the balance changed | pair reduced to 420 um2 (60 um by 7 um), tails biased before the core starts, drains clamped to each other |
| 8 | core latched near twice its current after a 3.0 V step | during the start-up the tails ran three times their current from a reference that follows storage, and the first stage went into triode | the start-up's share of the tail reduced to 70 to 200 nA |

## Still open

The loop crosses at 60 to 100 kHz, not the 250 kHz of the plan. Every attempt above 150 kHz lost
its phase margin at slow_cold to the poles of node B and of the first stage (300 to 600 kHz): no
degeneration gave 16 degrees at slow_cold, two segments 47.6 degrees at 224 kHz, one segment with
the small pair 59 degrees at 178 kHz, where the cold start's error was no smaller.

The first stage's gain is 10.7 at tt, 14.3 at slow_cold and 8.1 at fast_hot (the stage alone, AC at
1 kHz), against the plan's 12 at every corner. At fast_hot the pair's source sits only 0.2 V above
its drains, so the stage runs compressed, and a larger drop would put it into triode.

At fast_hot a step of storage from 0 to 3.0 V in 1 us still leaves the core near twice its current
after the start-up: the drains at 0.7 V leave the pair 0.2 V, so 1.3 times the current already puts
it into triode, and the amplifier then has no gain to pull the current back. BGOK rises in that
state, because neither the core check nor the replica sees an excess current.

At slow_cold the amplifier has its headroom from about 1.6 V of storage, not 1.45 V: the conversion
stage's source sits a threshold above the first stage's 0.7 V drains. The headroom table is in the
design note 'Bandgap: headroom'.
