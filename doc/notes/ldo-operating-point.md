# Regulator benches: operating point from power-up

## 1. Failure

The regulation, rejection, loop and pulsed benches found their operating point through nodesets in
benches/supply_side.spice, keyed to the corner's vdd, and then ran ngspice's own operating point. The
regulation bench at tt, 1.85 V and 150 uA stopped with 'timestep too small' inside an npn13G2 of the
bandgap and gave no value, and the pending list held a gate margin of -0.079 V at slow_cold from the
same bench.

## 2. Cause

The bandgap balances at a low current as well as at its working point. Newton, gmin stepping and
source stepping can each settle in the low-current state, and ngspice falls back to a transient only
after all three fail. Nodesets keyed to vdd also point wrong at every row whose storage voltage
differs from the corner's own.

## 3. Fix

The nodesets are gone. Each bench runs `optran 0 0 0 50n 300u 0` before its first analysis, so the
operating point comes from a 300 us transient after power-up with the other methods switched off.
Each bench then stops with an error line and exit code 1 when VREFM at that point is outside 0.600 V
+/-5 %. The pulsed bench reads VREFM at the start of its transient, and every measure that feeds a
printed figure starts from -1 and is checked, because a failed measure keeps its old value.

Steps of 100 ns stopped at once at slow_cold and 2.5 V (10 and 100 uA), with a singular matrix at an
rhigh node and then 'timestep too small'. The same deck ran with 50 ns steps, so every bench uses 50
ns. The regulation bench takes about 14 s a run at slow_cold.

The regulation bench now ends on `op` rather than a 40 us transient. The figures below come from
`signoff sim signoff/cunagate.toml regulation` at the three corners on the schematic, with the
committed bandgap.

| corner | storage | load | VOUT | gate margin |
|--------|---------|------|------|-------------|
| tt | 1.85 V | 10 uA | 1.2000 V | 0.528 V |
| tt | 2.5 V | 100 uA | 1.2003 V | 1.044 V |
| slow_cold | 1.85 V | 150 uA | 1.2041 V | 0.120 V |
| slow_cold | 2.5 V | 10 uA | 1.2044 V | 0.940 V |
| fast_hot | 1.85 V | 100 uA | 1.2011 V | 0.608 V |
| fast_hot | 2.5 V | 10 uA | 1.2016 V | 1.420 V |

The headroom case (slow_cold, 1.85 V, 150 uA) is met by 0.120 V with the 200 um pass device. The
cells as they stood before this change gave the same 0.120 V with the new bench, so the -0.079 V
figure came from the old bench's starting point, not from the gate drive, and the pass device keeps
its width.
