# BGOK and the monitor's storage level

## What failed

With the rebuilt bandgap, BGOK first meant only that the start-up had let go. In the threshold deck
the switch closed at 1.59 V during the power-up ramp, while VREFM was still climbing. The new level
comparator then had its output inverted, so the switch never closed. With that mended, a glitch of
about 0.5 us on LEVEL, as the comparator's bias first arrived, closed the switch at 1.56 V.

## Cause

A low VREFM passes every comparison against a storage tap, so BGOK must say that the core has
reached its current. The release of the start-up comes near half the current. The level
comparator's second stage is like the main comparator's, whose high output means that the tap is
above VREFM, and its output had been taken from the wrong node. Its pull-up rose before the first
stage had settled.

## Fix

BGOK also waits for the amplifier's balance, so it stays low until the core is within a few percent
of its current. LEVEL is taken from the second stage itself. Its pull-up is 100 nA into 24 fF, which
keeps it from rising within the first 0.3 us. The threshold deck then closed at 2.095 V from
power-up at tt.
