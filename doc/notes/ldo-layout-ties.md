# Well and substrate ties of the drawn LDO core

## 1. Failure

The first drawing failed the kit's DRC with six LU.a errors (P+ active more than 20 um from an
n-well tie) along the input pair, whose n-well had a tie only at each end of its 80 um row. After
that was mended, the project's own check (scripts/layout_rules.py) reported two N+ areas of the NMOS
load more than 20 um from every substrate tie, while the kit's deck passed them. A port pin 0.4 um
wide on a 0.3 um Metal3 trunk also failed Pin.f_M3.

## 2. Cause

The pair's devices are 20 um tall and the ties were 2 um tall at their foot. In the NMOS row the
tie ahead of the load group had been dropped while the row was reordered, which left the first
dummy and half of XMN3 between ties 50 um apart. The kit's LU.b flags an N+ area only when no part
of it comes within 20 um of a tie, so an area that reaches beyond 20 um at one end passes there.

## 3. Fix

Ties now run the full height of their row. The pair has an n-well tie at TAIL between every two
groups (D AB, BA, AB, BA D), the NMOS row has a substrate tie in every gap between groups, and
`make layout` runs the project's check on every build. The pin shapes take the trunk's width.
