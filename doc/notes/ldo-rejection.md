# Rejection at 10 kHz and the reference path

## 1. Result

The rejection bench holds the bandgap on the same storage source, so VSTO reaches VOUT both through
the regulator and through VREFR at a gain of 2. The figures below come from the rejection bench at
100 uA on the schematic with the committed bandgap. The row is missed at every corner.

| corner | VSTO to VOUT | VSTO to VREFR |
|--------|--------------|---------------|
| tt | 21.8 dB | 29.3 dB |
| slow_cold | 19.9 dB | 27.7 dB |
| fast_hot | 24.9 dB | 32.4 dB |

## 2. Split between regulator and reference

The same deck with VREFR replaced by an ideal 0.6 V source through 1 Mohm (the bandgap still supplies
NBIAS) gives the regulator's own share, listed below.

| corner | regulator alone | with a reference of 46 dB, in phase |
|--------|-----------------|-------------------------------------|
| tt | 35.9 dB | 31.7 dB |
| slow_cold | 32.5 dB | 29.4 dB |
| fast_hot | 39.1 dB | 33.5 dB |

The reference path alone, VREFR's rejection less 6 dB, gives 21.7 dB at slow_cold, so the row
cannot be met from the regulator while the bandgap's branch stays near 26 dB. The last column adds a
reference at the architecture's 46 dB at a gain of 2 as the worst case, with both paths in phase. The
row therefore waits on the bandgap, and no change in the regulator was made for it.

The 1 MHz stretch row reads 6 to 8 dB, where the loop gain is below one, as the architecture
expects.

## 3. With the rebuilt bandgap

The rebuilt bandgap gives 58 to 63 dB from storage to VREFL at 10 kHz. The same rejection bench then
gives 32.1 dB at slow_cold and up to 38.6 dB at the other corners (`signoff sim` of regulation,
rejection and pulsed at the three corners), so the row is met on the schematic.
