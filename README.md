# cunagate

cunagate is a power-gating macro for IHP SG13G2 on a light-harvesting sensor chip. It watches the
storage capacitor of a small solar cell, connects the sensor domain once storage rises past 2.10 V
and disconnects it 200 mV lower, regulates the domain to 1.20 V on a 100 pF MIM capacitor, and
releases the sequencer's READY 16 clock cycles after power-good. Every analog block is a SPICE
subcircuit on the kit's devices, and the sequencer is SystemVerilog synthesised onto sg13g2_stdcell.

## 1. Block diagram

The storage node VSTO is the only supply. The bandgap, the monitor and the switch are always on;
the regulator, power-good and the sequencer live behind the switch.

```
 solar cell --+-- VSTO ----------------+--------------------+------------------------+
              |                        |                    |                        |
          Csto 2.2 nF            +-----+-----+        +-----+-----+          +-------+------+
                                 |  bandgap  |-VREFM->|  monitor  |--SWON--> | power_switch |
                                 |  1:8 npn  |-NBIAS->| rhigh tap |          | hv PMOS +    |
                                 |           |--BGOK->| two-stage |          | driver       |
                                 +--+--+-----+        +-----------+          +-------+------+
                                    |  | VREFL, VREFR, NBIAS                         | VSW
                                    |  v                                             v
                     +--------------+--+---------------------------------------------+--+
                     | ldo_core: two-stage Miller EA -> PMOS follower -> hv PMOS pass    |
                     +-----------------+---------------------------------------------+--+
                                       ^ FB, VREFS                                   | VOUT
                               +-------+-------+        +------------+               +--- cout 100 pF
                               | ldo_feedback  |--PGT-->| power_good |--PGOOD--+     +--- sensor load
                               | soft start    |        | on VSTO    |         |
                               +---------------+        +------------+         v
                                                              CLK, EN --> sequencer --> READY
```

## 2. Results

The figures below come from `signoff run signoff/cunagate.toml` on the schematic, run on 2026-12-24
at the corners tt (2.1 V, 25 C), slow_cold (ss, 1.85 V, -40 C) and fast_hot (ff, 2.5 V, 85 C). The
LDO core was not drawn at that run, so no figure in the table comes from an extracted layout, and the
model is not built. doc/ldo_core_layout.md gives the drawn core's own figures. The CI run
of each commit prints its own figures. Every row that is not met stands in `signoff/pending` with its
reason.

| row | limit | figure | worst corner | status |
|-----|-------|--------|--------------|--------|
| rise_threshold | 2.02 to 2.18 V, 30 samples | 1.978 to 2.134 V at tt and fast_hot; 27 of 30 slow_cold samples near 1.69 V | all | open |
| hysteresis | 175 to 225 mV, 30 samples | 178 to 198 mV at tt and fast_hot; slow_cold as above | slow_cold | open |
| no_early_close | at least 2.02 V | 2.122 V tt, 2.134 V slow_cold, 1.188 V fast_hot | fast_hot | open |
| survives_3v0 | 1.795 to 2.005 V | 1.898 to 1.905 V | all | met |
| output_voltage | 1.164 to 1.236 V, 30 samples | 1.163 to 1.237 V at tt, 1.160 to 1.232 V at fast_hot; 58 of 120 slow_cold runs with a stuck reference | all | open |
| rejection_10k | at least 26 dB | 32.1 dB | slow_cold | met |
| rejection_1m (stretch) | at least 20 dB | 6.0 dB | slow_cold | not met |
| undershoot | at most 80 mV | 28.6 mV | fast_hot | met |
| phase_margin | at least 45 deg | 53.3 deg (both breaks, 10 to 100 uA) | fast_hot | met |
| wake_time | at most 10 us | 9.1 us tt, 6.4 us fast_hot, 24.9 us slow_cold from cold; 5.1 to 9.8 us after a light-off | slow_cold | open |
| active_current | at most 30 uA | 18.3 uA | tt | met |
| off_current | at most 10 uA | 9.4 uA | tt | met |
| off_current_low (stretch) | at most 4 uA | 9.4 uA | tt | not met |
| proof_typical | 2 gated cycles | 2 | tt | met |
| proof | 2 gated cycles | 2 at tt and fast_hot, 0 at slow_cold | slow_cold | open |
| reference_startup | 0.57 to 0.63 V | 0.602 to 0.606 V | all | met |
| reference_loop | at least 45 deg | 67.3 deg | fast_hot | met |
| model_rejection | at most 3 dB | not built | | open |
| sequencer_bench | 0 failures | 0 | RTL | met |
| sequencer_reset | 0 unknowns | 0 | RTL | met |
| flow_setup, flow_hold, flow_violations | no negative slack, no violation | not built | | open |

The same run gives these project rows: the reference's storage rejection at 10 kHz is 58.1 dB or
more (46 dB), the regulator's gate margin at 150 uA is 0.113 V at slow_cold, power-good trips at
1.052 V within 0.22 us, and the cold start of the proof is correct at tt. The reference's settling
as storage passes 2.00 V (0.28 to 1.37 % after a light-off, 34 to 39 % from cold), the first closing
from cold (2.199 to 2.263 V) and the step of VREFM at closing (16 to 17 mV) are open.

The sign-off run took 27 minutes on 8 cores (182 CPU minutes). The whole of CI, from an empty HOME on
a clean clone of the same cells and benches, took 1,625 s and ended SIGNOFF OPEN.

## 3. Use

Two commands do all set-up on a fresh machine. The first builds the sequencer netlist and runs the
whole-macro proof at typical; the second runs the tests.

```
make proof
make test
```

`make layout` draws the LDO core into build/gds/ldo_core.gds and checks it with the project's own
rule script, and `make test` does so first. `make signoff` runs the whole sign-off. The project
needs `signoff`, the sign-off tool installed on the design machines, together with ngspice, Yosys,
Icarus Verilog and the IHP SG13G2 kit in `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is
signed off. Until then, every row that is not met or not built is listed with its reason in
`signoff/pending`, and CI prints that list.

## 4. Files

The repository is laid out as below.

| folder | contents |
|--------|----------|
| cells/ | one subcircuit a block, cunagate.spice on top |
| rtl/ | sequencer.sv |
| benches/ | one ngspice deck a bench, the solar cell and the bench loads |
| measure/ | measurement scripts that benches call |
| signoff/ | cunagate.toml and ldo_core.toml with their locked limits, pending |
| layout/ | ldo_core.py, the klayout.db script that draws the LDO core |
| flow/, scripts/ | sequencer synthesis and its SPICE writer, the project's own layout rule check |
| tests/ | tests of the scripts, cases written here, planted faults |
| doc/ | design review, design notes |
