# Bandgap redesign for settling and matching

## What failed

The first reference settled about 110 us after a cold start, so the switch closed at 2.27 V, and
after the 40 us light-off the switch closed at 2.227 V. Its mirrors were 1 um by 20 um in weak
inversion and its amplifier pair 4 um by 4 um, so VREF spread far beyond its mismatch budget.

## Cause

The amplifier ran a 100 nA tail into 15 pF, so the loop crossed at 14.5 kHz and slewed at 6.7 mV/us.
The mirror gates and the tap resistors added poles of a few tens of kHz at the currents used.

## Fix

The core was rebuilt for a loop near 150 kHz at about 7 uA in all.

| part | now | reason |
|------|-----|--------|
| branch B | 0.5 uA, one 6 um by 17 um unit | 0.28 V overdrive, 0.27 % current sigma a device |
| branch A | four units, 2.0 uA | same length as B, so the 4 to 1 ratio holds in weak inversion too |
| resistors | one rhigh segment (w=1u, l=100u) for every leg, PTAT and load resistor | ratios carry no systematic error; leg A is four leg-B strings |
| amplifier | 15 um by 20 um pair, 10 um by 30 um load, 1 uA tail | 0.26 mV pair sigma |
| master | 1.5 uA, driver 3 um by 6 um | MG pole near 500 kHz, light AMPOUT |
| compensation | 3 pF with a 149 kohm zero, 0.1 and 0.6 pF across the taps | 72 deg at 143 kHz (tt) |
| start-up | precharges AMPOUT with about 1 uA into a clamp at twice the driver's width, released near half the current, a hold that doubles once released | the core starts close to its current |
| BGOK | headroom replica AND start-up released AND amplifier balanced (diode side above 40 % of the tail) | see the note on BGOK and the monitor's level |

The cascodes of the first design were dropped. Every mirror drain sits near 0.6 V, so storage moves
every source-drain voltage alike and the ratios hold. At slow_cold the cascode bias starved the
branches and the start-up fired again every few microseconds.

## Results

`signoff sim signoff/cunagate.toml reference_loop` gives 71.9, 67.2 and 67.5 deg at tt, slow_cold
and fast_hot, with 60.7, 58.2 and 63.0 dB of storage rejection at 10 kHz on VREFL. VREF is 0.6036,
0.6063 and 0.6020 V. In `startup_cell` the VREFM error as storage passes 2.00 V after 40 us of
darkness is 0.03 % to 0.5 % at tt and fast_hot, because the core keeps running down to about 1.36 V,
but 1.4 % at slow_cold, where it stops near 1.55 V and must start again. On the cold start the
reference reaches 1 % only 3 to 10 us after storage has passed 2.00 V, and the first closing comes
at 2.22 to 2.26 V. The proof at tt gives two correct gated cycles.

## Still open

The cold start misses the 1 % row. After the start-up lets go the core dips to about half its
current, where the two diode nodes differ by little and the amplifier recovers slowly. At slow_cold
the core has a second low-current state, and the cold start there rings between the start-up and the
loop. Attempts recorded on the way, each on the cold-start deck at tt unless named:

| attempt | change | VREFM error at 2.00 V |
|---------|--------|-----------------------|
| 1 | start-up pulling MG directly | -99.8 %, started after 14 us |
| 2 | AMPOUT precharged by a PMOS source, no clamp | +77 %, overshoot and ring |
| 3 | precharge into a clamp diode, release near half the current | -14 % (tt), -3.5 % (ff), oscillating at ss |
| 4 | attempt 3 with six times stronger hold after release, no cascodes | -13 % (tt), +4 % (ff), oscillating at ss |
| 5 | weaker precharge (1 uA), release at about 45 %, hold doubling | -34 % (tt), -38 % (ff), -39 % (ss), settled at every corner |
| 6 | attempt 5 with a slight hold and a weak pull-up on BAL, to catch the dip after the overshoot at slow_cold | nominal unchanged; 30 of 30 slow_cold threshold samples still closed near 1.69 V, so it was not kept |
| 7 | core check against the 10/14 tap of leg A, start-up latch cleared by it, precharge from one rhigh segment (see the note on the core check) | 1.66 % (tt), 0.45 % (ff), 22.2 % (ss) on the cold start; 0.07 to 0.37 % after the light-off at every corner |
| 8 | a failed core check sets the start-up latch as well as holding it (see the note on the core held below its current after an overshoot) | 1.59 % (tt), 0.41 % (ff), 19.5 % (ss) on the cold start (`signoff sim`, startup_cell) |

At slow_cold the start-up overshoots to about 2.5 times the current, and the core then dips to a
third of it while the amplifier is still pulling down. BGOK's balance check sees the amplifier
pulling the right way and lets the monitor act, so the switch closes early in most mismatch samples,
and in half of the regulator's samples the core stays near a fifth of its current. The precharge at
slow_cold (about 2.5 uA) is the next thing to change.

With 30 samples at tt, VREF spreads with 7.4 mV sigma, twice the 3.5 mV target, so the rising
threshold spans 1.985 to 2.131 V. The devices are below the plan's areas (section R14 of the review
table) to keep the loop fast enough, and this trade is still open.
