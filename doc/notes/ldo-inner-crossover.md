# Inner Miller loop at 100 uA, every corner

## 1. Failure

The loop bench with operating points from power-up read 46.0 degrees at the GATE break at
slow_cold and 100 uA (53.4 at tt, 60.6 at fast_hot), against a design target of 55. After the
changes of ldo-second-stage-headroom.md the regulator alone read 44.9 degrees there.

## 2. Cause

The Miller capacitor closes an inner loop through EO, GATE and VOUT whose crossover is the second
stage's gain times the pass device's gm over Cout. In weak inversion that gm grows with the load, so
the crossover reached 5 MHz at 100 uA. There the EO node (about 500 kohm at slow_cold) and the
follower, which peaks when a high-impedance node drives its capacitive load, add more than 40 degrees
of lag.

## 3. Fix

Each change below was simulated on the regulator alone (ideal reference through 1 Mohm) at
slow_cold and 100 uA, from 44.9 degrees.

| change | GATE break | cost |
|--------|------------|------|
| follower current doubled | +5 deg | 3 uA |
| EO current doubled, load resistor halved | +7 deg | 0.7 to 6.7 uA |
| M5 degeneration doubled | +16 deg | X1 at 1.24 V at fast_hot, pair out of saturation |
| 1 pF from X1 to ground | +12 deg | FB break -5 deg at 10 uA, 3 dB of rejection |

The last was kept, at 1.2 pF (XCX1). It divides the inner loop's gain by the ratio of XCM to the
total on X1, while the outer crossover still depends on XCM alone. The figures below come from the
loop bench (GATE break, committed bandgap) on the schematic.

| corner | 10 uA | 30 uA | 100 uA | crossover at 100 uA |
|--------|-------|-------|--------|---------------------|
| tt | 72.3 deg | 74.9 deg | 63.2 deg | 3.8 MHz |
| slow_cold | 73.5 deg | 71.4 deg | 57.1 deg | 3.3 MHz |
| fast_hot | 68.8 deg | 76.6 deg | 69.0 deg | 4.1 MHz |

XCX1 costs the regulator about 2 dB of its own rejection at 10 kHz, which ldo-rejection.md
lists.
