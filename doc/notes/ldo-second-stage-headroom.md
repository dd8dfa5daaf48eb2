# Second stage at fast_hot and high storage

## 1. Failure

At fast_hot with storage at 2.5 V and 10 uA, the regulator alone (scratch deck, ideal reference
through 1 Mohm) showed 6.3 mV of systematic offset and only 18.7 dB of rejection at 10 kHz, against
38.7 dB at tt.

## 2. Cause

The second stage's load is a resistor to ground, so its current follows the EO level, and EO must
sit at VSW less the pass device's and the follower's source-gate voltages. At fast_hot and 2.5 V
that is 1.55 V, so M5 carried 3.5 uA instead of 1 uA and X1 rose to 1.02 V. The pair's tail sat at
1.12 V, which left the VREFS side of the pair 0.07 V of drain voltage, below saturation.

## 3. Fix

M5 went from 4 um by 2 um to 8 um by 1 um, which brings X1 to 0.91 V at that point and the offset
to 0.3 mV. A 16 um device gave more room still but raised the second stage's gain and cost about 5
degrees at the GATE break at slow_cold and 100 uA (design note 'Inner Miller loop at 100 uA, every corner').

The current rise itself remains. The regulation bench (committed bandgap, schematic) reads the core's
own current in the table below. The budget of 8 uA holds at tt and 2.1 V.

| corner | storage | 10 uA | 100 uA |
|--------|---------|-------|--------|
| tt | 1.85 V | 5.8 uA | 5.2 uA |
| tt | 2.5 V | 8.7 uA | 8.1 uA |
| slow_cold | 1.85 V | 3.2 uA | 2.9 uA |
| fast_hot | 2.5 V | 15.0 uA | 14.0 uA |
