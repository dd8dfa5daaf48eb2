# Sequencer: bench missed a release count one short

## What failed

With the release count compared one short (`count == 4'd14`), the sequencer bench still reported
failures = 0 over 400 trials (261 releases).

## Cause

The bench only checked READY against the window of 16 to 19 cycles after PGOOD and EN that the
architecture allows. The design releases READY on the 18th rising clock edge with both inputs high
(two edges through the synchroniser and sixteen counted), which is 17 to 18 cycles after the inputs
rise. A count one short gives 16 to 17 cycles, still inside the window.

## Fix

The bench now contains a cycle-exact reference model that gives READY at every clock from PGOOD and
EN alone, and compares the output with it at every falling clock edge. The stimulus keeps every input
edge at least 3 ns away from both clock edges, so that the model and the zero-delay RTL never see an
input and the clock change together. The clean RTL gives failures = 0 (256 releases, and 239 to 262
releases with five other seeds), and the count one short gives failures = 259.
