# Hold release after the amplifier resizing

## 1. Failure

With the resized pair and load of ldo-offset.md, a wake from a SWON step with storage held at 2.1 V
(scratch deck, tt, 10 uA, committed bandgap) took 25 us from SWON to VOUT at 1.05 V, where the
cells before the resizing took 6.6 us in the same deck.

## 2. Cause

During the hold, XMPH4 lifts X1 to VSW. The VREFS side of the pair then conducts backwards into the
tail, and the FB side into N1, so X1, the tail and N1 all sit near VSW. At release they must fall by
about 1 V. The 200 kohm source resistors of the load let N1, and with it X1 and the tail, down at
about 0.3 V/us. The falling tail also pulled VREFS to -0.49 V through the pair's gate capacitance.

## 3. Fix

XMBS3 and XMBS4 short the load's source resistors while HOLDB is low and for about 1 us after it
rises. HOLDD, their gate, is pulled up with the hold and let down by a 100 nA sink into 0.1 pF. In
normal operation HOLDD is at 0 V and the switches carry no current.

The deck below replaces the bandgap by a model of an output branch (0.6 V through 1.24 Mohm, with an
ideal 100 nA into the NBIAS unit sink) and times SWON to VOUT at 1.05 V.

| corner | cells before resizing | final cells | final peak VOUT |
|--------|-----------------------|-------------|-----------------|
| tt | 4.9 us | 5.8 us | 1.208 V |
| slow_cold | 5.9 us | 6.5 us | 1.200 V |
| fast_hot | 3.3 us | 6.3 us | 1.210 V |

The wake is still 1 to 3 us slower than before. VREFS now carries the pair's 0.8 pF and its own
0.38 pF, and at release the amplifier cannot hold the pass device off while VREFS is near 0 V, so
VOUT runs ahead of the soft start and the pair's tail follows FB rather than VREFS. With the
committed bandgap, whose VREFR branch is 6 Mohm at 0.1 uA, the first deck gives 16 us at tt, 18 us
at slow_cold and 16 us at fast_hot (6.6, 9.4 and 4.4 us before the resizing), so the final cells
need a reference branch near 1 Mohm. The wake and proof benches, which were not run here, must confirm
the macro's 10 us.
