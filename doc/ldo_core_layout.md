# LDO core layout

## 1. Design

The LDO core (`.subckt ldo_core` in cells/ldo_core.spice) is drawn by layout/ldo_core.py, a
klayout.db script that places the kit's SG13_dev PCells in hand-placed rows and wires them on
Metal1 to Metal3, with via stacks up to the capacitor plates. `make layout` writes build/gds/ldo_core.gds, which is built and never committed,
and runs the project's own rule check (section 4) on it. The cell measures 213.5 um by 149.3 um
(31,879 um2).

![LDO core layout](ldo_core.png)

The picture is written by `make layout-picture` (layout/ldo_core.py with `--png`).

Every device terminal rises on Metal1 into the routing channel above its row, where each net has
one Metal2 track. A net that reaches more than one channel climbs a Metal3 trunk at the left edge,
and every port has such a trunk with its label at the top. The capacitors sit in the top row, and
each plate drops into the channel below through its own tab and via stack. The rows are listed
below from the bottom.

| row | contents | body |
|-----|----------|------|
| input pair | XMP1A to XMP1D and XMP2A to XMP2D (20 um / 5 um each) in D AB BA AB BA D order, with a tie between groups | n-well at TAIL |
| NMOS | XMN5, bias sinks, hold devices, then the load XMN3 and XMN4 as halves in D A B, tie, B A D order | substrate, ptap1 in every gap |
| supply | follower XMPF in its own n-well, second-stage mirror, bias copies, hold devices, pass device XMPP | n-wells at GDRV and VSW |
| resistors | XREO and XRS5, then XRS4, then XRS3, each a straight rhigh | substrate |
| capacitors | XCM, XCX1, XCPB, XCH, XCHD | |

The input pair has a common centroid along the row, and both ends carry a dummy with every terminal
at TAIL. The load is split into two 8 um halves of each device, which LVS merges into the
schematic's 16 um devices, with a dummy at VSS at each end. The pass device XMPP is one PCell of 20
fingers of 10 um with a poly gate bar under the fingers and an n-well tie at VSW on each side.

The second stage and the follower sit at the left end of their row, next to the innermost trunks,
and the resistor rows lie directly above the supply row. The wiring on EO and D6 is kept short
because it sets the phase margin of the inner Miller loop (design note 'Inner loop of the drawn LDO core').

## 2. Ports

Every port is labelled on its Metal3 trunk in the top cell, as listed below. GDRV and GATE are one
net at the level above and two ports here, so that a loop bench can break the loop between them.

| port  | net of the schematic | layer |
|-------|----------------------|-------|
| VSW   | switched supply, pass source and n-well | Metal3 |
| VSS   | ground and substrate ties | Metal3 |
| VREFS | soft-started reference, pair gate | Metal3 |
| FB    | feedback, pair gate | Metal3 |
| VOUT  | regulated output, pass drain and Miller capacitor | Metal3 |
| NBIAS | unit-sink gate from the bandgap | Metal3 |
| GDRV  | follower output | Metal3 |
| GATE  | pass gate | Metal3 |

## 3. Verification

`signoff run signoff/ldo_core.toml` checks the GDS with the kit's DRC deck, matches it to
cells/ldo_core.spice with Magic and netgen, extracts its capacitance and runs the core_loop bench on
the extracted netlist. The bench (benches/core_loop.sp) closes the core on ldo_feedback and cout,
feeds the reference of 0.600 V through 1 Mohm, biases NBIAS with 100 nA through a PMOS mirror into
a unit sink diode, and loads VOUT with the kit-MOS sink of benches/loads.spice. It breaks the loop at
FB and at GATE by Tian's method. The figures below are phase margins from the extracted netlist.

| corner | 10 uA, FB | 10 uA, GATE | 100 uA, FB | 100 uA, GATE |
|--------|-----------|-------------|------------|--------------|
| tt | 58.5 deg | 72.5 deg | 69.9 deg | 58.1 deg |
| slow_cold | 55.4 deg | 68.9 deg | 67.3 deg | 50.6 deg |
| fast_hot | 58.1 deg | 74.8 deg | 68.8 deg | 63.6 deg |

The limit is 45 degrees (core_phase_margin). On the schematic, which carries no wire loads, the same bench reads 60.7 degrees at
the GATE break at slow_cold and 100 uA, so the drawn wiring costs the inner loop about 10 degrees
there. The rows of signoff/cunagate.toml that the specification marks as extracted (output voltage,
rejection at 10 kHz, undershoot and phase margin) run on this netlist through the `layout` key of
ldo_core in that configuration.

The hold nets HOLDB and HOLDD run on neighbouring Metal2 tracks with HOLD, and couple to nets that
step up with VSW when the switch closes. Their capacitors XCH (0.3 pF) and XCHD (0.2 pF) are sized
to be large against that wiring, which keeps the hold in place until the bias has started
(design note 'Wake hold of the drawn LDO core').

## 4. Own rule check

scripts/layout_rules.py measures two of the kit's rules on any GDS and exits non-zero with one line
for each violation, or when the file is missing or unreadable. The rules are listed below.

| rule | condition |
|------|-----------|
| LU.b | every part of an N+ active area outside an n-well lies within 20 um of a substrate tie (P+ active outside an n-well, under a contact and Metal1) |
| M1.e, M1.f | Metal1 space at least 0.22 um beside a line wider than 0.3 um over a parallel run above 1 um, and 0.6 um where width and run both pass 10 um |
| M2.e to M5.e, M2.f to M5.f | Metal2 to Metal5 space at least 0.24 um beside a line wider than 0.39 um over a run above 1 um, and 0.6 um where width and run both pass 10 um |
| TM2.bR | TopMetal2 space at least 5 um beside a line wider than 5 um over a run above 50 um |

The distance of LU.b is Euclidean, measured against a 256-point circle around each tie. The kit's
deck flags an N+ area only when no part of it lies within 20 um of a tie, so it passes an area that
reaches beyond 20 um and this check does not. tests/test_layout_rules.py holds each rule at both
sides of its limits on small layouts that the test writes itself.
