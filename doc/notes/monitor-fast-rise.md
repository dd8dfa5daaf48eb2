# Monitor: late closing on a 210 mV/us rise

The storage monitor compares the selected tap (INP) with VREFM in two stages. The pair's mirror
output O1 drives the second stage O2, which has a biased pull-up. O2 and the enable (BGOK AND
LEVEL) meet in the NAND that gives SWONB, and SWON, its inverse, drives the power switch's gate
SWGATE. On a fast rise of storage the pair sees an overdrive that grows only at the tap's rate of
about 60 mV/us, so every node that it must slew adds to the closing level.

## 1. Failure

At 10 klux storage climbs at 210 mV/us after a light-off. The fast_rise bench holds storage at
1.8 V while the reference settles, then ramps it at that rate to 2.4 V through 100 ohm into 2.2 nF,
with the bandgap, the monitor and the switch loaded by 2 pF and 30 uA. With the monitor as it was,
SWON rose at 2.1845 V at tt and at 2.1988 V at slow_cold, over the 2.18 V limit of the rising
threshold (fast_rise, all figures below on the committed bandgap).

## 2. Delay split

Every delay in the table below runs from INP crossing VREFM. O1 is taken at half its level at that
crossing, the logic nodes at half of storage and SWGATE at 0.7 V below storage. EN is given for
information, and a negative value means that the enable was already high.

| node | tt, before | slow_cold, before | fast_hot, before | tt, after | slow_cold, after | fast_hot, after |
|------|-----------:|------------------:|-----------------:|----------:|-----------------:|----------------:|
| storage at the crossing | 2.0955 V | 2.0944 V | 2.1049 V | 2.0987 V | 2.0947 V | 2.0996 V |
| O1 | 289 ns | 316 ns | 244 ns | 252 ns | 281 ns | 239 ns |
| O2 | 436 ns | 517 ns | 348 ns | 262 ns | 311 ns | 227 ns |
| SWONB | 421 ns | 494 ns | 339 ns | 246 ns | 291 ns | 214 ns |
| SWON | 424 ns | 498 ns | 342 ns | 248 ns | 294 ns | 216 ns |
| SWGATE | 466 ns | 534 ns | 389 ns | 291 ns | 332 ns | 265 ns |
| EN | +20 ns | -43.7 us | -567 ns | -446 ns | -44.1 us | -765 ns |
| storage at SWON (close_v) | 2.1845 V | 2.1988 V | 2.1766 V | 2.1508 V | 2.1563 V | 2.1448 V |

Before the change, O2 crossed half of storage after SWONB because the NAND trips lower. After it,
O1 starts near the second stage's trip, so O2 moves before O1 reaches half its starting level.

## 3. Cause

About two thirds of the delay was the first stage. Below the threshold O1 rose to the tail node
ST, 1.16 V at tt and 1.30 V at slow_cold at the crossing, and had to fall to the trip of XMS1, about
0.65 V. The only current for that is the pair's imbalance, which starts from zero at the crossing.
O1 carries about 19 fF at the trip (AC on a forced O1 in a scratch copy of the deck at tt), of which
10 fF is the `cshunt=1e-14` of every simulation, the wire load of the schematics. The rest of the
delay was O2 charging from its 100 nA pull-up to the NAND's trip near 1 V, again into the shunt's
10 fF and the gates. SWONB to SWON took 3 ns, and SWON to SWGATE about 40 ns in the switch's own
driver.

At tt the enable was also on the path. LEVEL rose about 1 us after the level comparator decided,
so EN came 20 ns after the crossing on this rise.

The INP filter does not delay the crossing. Its capacitors divide storage at the falling ratio
(0.316) against the tap's 0.286, so on this rise INP crossed about 30 mV of storage ahead of the
static ratio. VREFM, on the other hand, stood about 5 mV above its resting value at the crossing,
worth about 17 mV of storage. With the monitor's inputs buffered off VREFM in a scratch copy it
still rose by 4 mV, so most of it belongs to the bandgap's response to the ramp.

Node capacitance alone gave little. In scratch copies at tt, XMS1 at 0.45 um length saved 1 ns and
the NAND at 0.45 um lengths 17 ns.

## 4. Fix

The changes in cells/monitor.spice are listed in the table below. The monitor's current with the
switch open is unchanged, because the level comparator gives up the 150 nA that the second stage
takes.

| part | change | reason |
|------|--------|--------|
| XMC1 | new hv PMOS from O1 to VSS, gate at VSS, body at VSTO, 4 um by 0.5 um | holds O1 near 1 V below the threshold, so the first stage slews about half as far |
| XMS2 | 250 nA in place of 100 nA | O2 charges 2.5 times faster and XMS1 trips a little higher |
| XMN1, XMP1 | 1 um by 0.45 um and 0.35 um by 1 um | the NAND trips lower on O2 |
| XMLT | 100 nA in place of 250 nA | pays for XMS2, and LEVEL still comes at least 0.45 us before the crossing at 210 mV/us |
| XMK7 to XMK9 | removed | LEVEL is no longer held until BGOK is high |
| XCL | 24 fF in place of 96 fF | LEVEL's own delay is about 0.3 us and runs alongside BGOK's wait |

XMC1 turns on about 0.35 V above the trip of XMS1 because of its body effect, and the margin is set
by the two threshold voltages alone. In a DC sweep of a forced O1 it passed 0.35 pA at 0.65 V at tt
and 18 pA at 0.6 V at fast_hot, against the 250 to 390 nA that XMS1 sinks at the trip, so it does
not move the threshold. On a 2 mV/us ramp in scratch copies, the closing moved by 0.9 to 1.5 mV at sf
and fs at -40 C and 85 C, which includes the shorter delay. The input pair is unchanged, so its
offset is too.

LEVEL now rises about 0.3 us after its comparator decides. Without XCL, the glitch of the level
comparator as its bias arrives passed the enable with the committed bandgap, whose BGOK rises while
VREFM is still low, and a scratch copy of the threshold bench closed at 1.41 V at tt. With 24 fF it
did not.

More tail current buys little. In scratch copies at slow_cold, 250 nA more in XMT brought SWON to
261 ns, 500 nA more to 243 ns, and a 1.5 uA tail with 400 nA in XMS2, 1.15 uA in all, to 192 ns.

## 5. Results

The runs below are `signoff sim` on the committed bandgap, before and after the change.

| bench | corner | figure | before | after |
|-------|--------|--------|--------|-------|
| fast_rise | tt, slow_cold, fast_hot | close_v | 2.1845, 2.1988, 2.1766 V | 2.1508, 2.1563, 2.1448 V |
| threshold | tt, slow_cold, fast_hot | rise_v | 2.1156, 2.1253, 2.1095 V | 2.1138, 2.1234, 2.1076 V |
| threshold | tt, slow_cold, fast_hot | hysteresis_mv | 212.6, 215.2, 210.0 | 211.1, 213.5, 208.6 |
| ramp | tt | lowest_closed_v, fall_after_3v0_v | 2.1156, 1.8951 V | 2.1108, 1.8921 V |
| supply | tt | off_ua | 9.778 | 9.778 |
| wake | tt | cold_close_v | 2.1477 V | 2.1045 V |
| wake | tt | vrefm_kick_mv, 10 and 100 uA | 3.11, 3.57 | 2.70, 2.89 |

With the bandgap under redesign, whose BGOK waits about 3 us after the reference is checked, the
same benches gave close_v of 2.1311 V at tt and 2.1341 V at slow_cold, and rise_v of 2.0994 V and
2.1020 V with 208.6 and 209.9 mV of hysteresis (before the change 2.1665 and 2.1733 V, and 2.1013
and 2.1039 V).

The comparator still takes 250 to 290 ns from the crossing to SWONB at tt and slow_cold.
