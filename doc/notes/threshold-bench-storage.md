# Threshold bench: storage read during the comparator's switching

## What failed

The threshold bench read the rising and falling thresholds about 19 mV and 7 mV low, so a sample
could fail rise_threshold that meets it. The rising threshold at tt read 2.098 V in the bench, while
storage stood at about 2.116 V just before SWON switched.

## Cause

The bench drove storage from its source through 1 kohm with no capacitor, and read VSTO at the
instant SWON crosses 1.0 V. At that instant the monitor's output stage and the bench's switch
driver draw their switching current from storage, and through the 1 kohm it pulled VSTO down by
about 18 mV at the rising edge and 7 mV at the falling edge for a few ns.

## Fix

The bench carries the 2.2 nF storage capacitor of the macro's use on VSTO, which holds storage
through the switching. Over 30 samples at each corner the rising threshold now reads 2.020 to
2.165 V at tt, 2.026 to 2.178 V at slow_cold and 2.017 to 2.156 V at fast_hot, and the hysteresis
196.5 to 223.2 mV (`signoff sim signoff/cunagate.toml threshold --samples 30`, schematic).
