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

The figures below come from the whole CI run (`.ci/run`, from an empty HOME) on a clean clone of
commit d97f617, made on 2026-12-25, at the corners tt (2.1 V, 25 C), slow_cold (ss, 1.85 V, -40 C)
and fast_hot (ff, 2.5 V, 85 C). In every bench that holds the regulator the LDO core is the one
extracted from its drawn layout, and every other analog block is simulated from its schematic.
"Extracted core" below marks those rows, "schematic" the benches without the regulator, "model"
the Python model's row and "RTL" the sequencer's own benches in Icarus. Rows under mismatch give the
range over 30 samples at each corner. The datasheet (doc/datasheet.md, section 6) gives the same
rows with their conditions, and its sections 7 and 8 give the model's records and the noise
estimate. Every row that is not met stands in `signoff/pending` with its reason, and CI prints
that list.

| row | limit | tt | slow_cold | fast_hot | source | status |
|-----|-------|----|-----------|----------|--------|--------|
| rise_threshold | 2.02 to 2.18 V | 2.020 to 2.165 V | 2.026 to 2.178 V | 2.017 to 2.156 V | schematic | open, sample 4 of 30 outside at fast_hot |
| hysteresis | 175 to 225 mV | 199.0 to 220.7 mV | 201.2 to 223.2 mV | 196.5 to 218.0 mV | schematic | met |
| no_early_close | at least 2.02 V | 2.116 V | 2.125 V | 2.106 V | extracted core | met |
| survives_3v0 | 1.795 to 2.005 V | 1.895 V | 1.903 V | 1.890 V | extracted core | met |
| output_voltage | 1.164 to 1.236 V | 1.161 to 1.237 V | 1.166 to 1.244 V | 1.157 to 1.232 V | extracted core | open, samples 4 and 27 of 30 outside (16 of 360 runs) |
| rejection_10k | at least 26 dB | 34.6 dB | 31.3 dB | 37.8 dB | extracted core | met |
| rejection_1m (stretch) | at least 20 dB | 9.1 dB | 7.3 dB | 9.3 dB | extracted core | not met |
| undershoot | at most 80 mV | 27.7 mV | 28.4 mV | 29.0 mV | extracted core | met |
| phase_margin | at least 45 deg | 58.4 deg | 49.3 deg | 52.6 deg | extracted core | met |
| wake_time | at most 10 us | 4.4 to 6.5 us | 7.8 to 12.2 us | 2.9 to 3.1 us | extracted core | open at slow_cold from cold |
| active_current | at most 30 uA | 18.9 uA | | | extracted core | met |
| off_current | at most 10 uA | 9.78 uA | | | extracted core | met |
| off_current_low (stretch) | at most 4 uA | 9.78 uA | | | extracted core | not met |
| proof_typical | 2 gated cycles | 2 | | | extracted core | met |
| proof | 2 gated cycles | 2 | 2 | 2 | extracted core | met |
| reference_startup | 0.57 to 0.63 V | 0.604 V | 0.606 V | 0.602 V | schematic | met |
| reference_loop | at least 45 deg | 90.4 deg | 99.5 deg | 83.2 deg | schematic | met |
| model_rejection | at most 3 dB | 0.36 dB | 0.20 dB | 0.51 dB | model against extracted core | met |
| sequencer_bench | 0 failures | 0 | | | RTL | met |
| sequencer_reset | 0 unknowns | 0 | | | RTL | met |
| flow_setup | no negative slack | 8.98 ns | | | routed sequencer, slow and fast Liberty | met |
| flow_hold | no negative slack | 0.121 ns | | | routed sequencer, slow and fast Liberty | met |
| flow_violations | no violation | 0 | | | routed sequencer | met |

The project's own rows from the same run are these.

| row | limit | tt | slow_cold | fast_hot | status |
|-----|-------|----|-----------|----------|--------|
| cold_start_close | at most 2.18 V | 2.148 V | 2.246 V | 2.139 V | open at slow_cold |
| proof_cold_start | 1 correct cold start | 1 | | | met |
| reference_settling | at most 1 % | 0.34 to 1.40 % | 0.67 to 22.0 % | 0.61 to 0.68 % | open on the cold start at tt and slow_cold |
| monitor_reference_kick | at most 5 mV | 3.1 to 3.6 mV | 4.1 to 4.5 mV | 2.6 to 2.8 mV | met |
| reference_rejection | at least 46 dB | 55.0 dB | 52.4 dB | 58.1 dB | met |
| headroom_150u | at least 0 V | | 0.113 V | | met |
| pgood_threshold | 1.02 to 1.08 V | 1.052 V | 1.052 V | 1.053 V | met |
| pgood_delay | at most 1 us | 0.209 us | 0.209 us | 0.219 us | met |
| pgood_level | at least 1.02 V | 1.038 to 1.046 V | 1.024 to 1.032 V | 1.053 to 1.058 V | met |
| wake_overshoot | at most 1.236 V | 1.211 to 1.216 V | 1.213 to 1.214 V | 1.225 to 1.230 V | met |
| power_down_pgood | at most 100 ns | 1.4 ns | 1.4 to 1.5 ns | 1.3 ns | met |
| switch_resistance | at most 300 ohm | 125.8 ohm | 148.5 ohm | 102.4 ohm | met |
| switch_turn_on | at most 200 ns | 81.6 ns | 116.0 ns | 57.5 ns | met |
| switch_static | at most 50 nA | 0.56 nA | 0.42 nA | 0.86 nA | met |

The stretch row rejection_1m reaches 7.3 to 9.3 dB against its 20 dB, because the loop gain has run
out by 1 MHz. The model's records show no illuminance band that cycles on 1 uF or 100 uF of storage:
the macro never wakes at 0.5 and 1 klux and stays on at 5 and 10 klux (document 'Long records of
the model'). `signoff run signoff/ldo_core.toml` on the drawn core passes DRC, LVS and its loop
bench (SIGNOFF PASS). That CI run took 1,845 s on 8 cores, and ended SIGNOFF OPEN on
signoff/cunagate.toml and SIGNOFF PASS on signoff/ldo_core.toml. The loop bench has since dropped
its separate operating point (26 s against 39 s a run). The CI run on a clean clone of commit
a4a4a59, with that bench, gave every figure above unchanged and took 1,656 s, within the 30 minutes
it aims at. In it the three proofs took about 12 minutes each and started about 12 minutes into the
spec check, and the planted faults took 164 s after it. The next, on a clean clone of commit b943251
(dead code removed from the model), gave the same worst figure for every row above and took 1,909 s:
the spec check alone took 1,738 s, so a run can still go over the 30 minutes on this machine, and the
proofs remain the critical path.

## 3. Use

Two commands do all set-up on a fresh machine. The first builds the sequencer netlist and runs the
whole-macro proof at typical; the second runs the tests.

```
make proof
make test
```

`make layout` draws the LDO core into build/gds/ldo_core.gds and checks it with the project's own
rule script, and `make test` does so first. `make signoff` runs the whole sign-off. Outside CI,
`make records` runs the model's long records into doc/records.md, `make plots` makes the
datasheet's curves from runs of their own (about half an hour on two cores), and `make flow` runs
the sequencer through the kit's OpenROAD flow on its own.

The project needs `signoff`, the sign-off tool installed on the design machines, together with
ngspice, Yosys, Icarus Verilog, KLayout, OpenROAD with its flow scripts in `$FLOW_HOME`, and the
IHP SG13G2 kit in `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. Until then,
every row that is not met or not built is listed with its reason in `signoff/pending`, and CI
prints that list.

## 4. Files

The repository is laid out as below.

| folder | contents |
|--------|----------|
| cells/ | one subcircuit a block, cunagate.spice on top |
| rtl/ | sequencer.sv |
| benches/ | one ngspice deck a bench, the solar cell and the bench loads |
| measure/ | measurement scripts that benches call |
| model/ | the Python model, its command bench and decks, and its long records |
| signoff/ | cunagate.toml and ldo_core.toml with their locked limits, pending |
| layout/ | ldo_core.py, the klayout.db script that draws the LDO core |
| flow/ | sequencer synthesis, and the sequencer's OpenROAD flow with its constraints |
| scripts/ | the sequencer's SPICE writer, the project's own layout rule check, the datasheet's plots |
| tests/ | tests of the scripts, cases written here, planted faults |
| doc/ | datasheet with its plots, the model's records, design review, design notes |
