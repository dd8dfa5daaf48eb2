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

The figures below come from the sign-off run of CI on a clean clone of commit 56fea5f, whose cells
and benches are those of ede6ca9, made on 2026-12-25, at the corners tt (2.1 V, 25 C), slow_cold (ss, 1.85 V, -40 C) and fast_hot (ff, 2.5 V,
85 C). The LDO core in that run is the one extracted from its drawn layout (build/gds/ldo_core.gds),
so output_voltage, rejection_10k, rejection_1m, undershoot, phase_margin and the other regulator rows
come from the extraction; every other block is simulated from its schematic. The Python model is not
built, so no figure comes from it. Rows under mismatch give the range over 30 samples at each
corner. The CI run of each commit prints its own figures, and every row that is not met stands in
`signoff/pending` with its reason.

| row | limit | tt | slow_cold | fast_hot | source | status |
|-----|-------|----|-----------|----------|--------|--------|
| rise_threshold | 2.02 to 2.18 V | 2.020 to 2.165 V | 2.026 to 2.178 V | 2.017 to 2.156 V | schematic | open, sample 4 of 30 outside at fast_hot |
| hysteresis | 175 to 225 mV | 199.0 to 220.7 mV | 201.2 to 223.2 mV | 196.5 to 218.0 mV | schematic | met |
| no_early_close | at least 2.02 V | 2.116 V | 2.125 V | 2.106 V | schematic | met |
| survives_3v0 | 1.795 to 2.005 V | 1.895 V | 1.903 V | 1.890 V | schematic | met |
| output_voltage | 1.164 to 1.236 V | 1.161 to 1.237 V | 1.166 to 1.244 V | 1.157 to 1.232 V | extracted core | open, samples 4 and 27 of 30 outside (16 of 360 runs) |
| rejection_10k | at least 26 dB | 34.6 dB | 31.3 dB | 37.8 dB | extracted core | met |
| rejection_1m (stretch) | at least 20 dB | 9.1 dB | 7.3 dB | 9.3 dB | extracted core | not met |
| undershoot | at most 80 mV | 27.7 mV | 28.4 mV | 29.0 mV | extracted core | met |
| phase_margin | at least 45 deg | 58.4 deg | 49.3 deg | 52.6 deg | extracted core | met |
| wake_time | at most 10 us | 4.4 to 6.5 us | 7.8 to 12.2 us | 2.9 to 3.1 us | extracted core | open at slow_cold from cold |
| active_current | at most 30 uA | 18.9 uA | | | extracted core | met |
| off_current | at most 10 uA | 9.78 uA | | | schematic | met |
| off_current_low (stretch) | at most 4 uA | 9.78 uA | | | schematic | not met |
| proof_typical | 2 gated cycles | 2 | | | extracted core | met |
| proof | 2 gated cycles | 2 | 2 | 2 | extracted core | met |
| reference_startup | 0.57 to 0.63 V | 0.604 V | 0.606 V | 0.602 V | schematic | met |
| reference_loop | at least 45 deg | 90.4 deg | 99.5 deg | 83.2 deg | schematic | met |
| model_rejection | at most 3 dB | not built | | | | open |
| sequencer_bench | 0 failures | 0 (RTL) | | | RTL | met |
| sequencer_reset | 0 unknowns | 0 (RTL) | | | RTL | met |
| flow_setup, flow_hold, flow_violations | no negative slack, no violation | not built | | | | open |

The project's own rows from the same run:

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
| wake_overshoot | at most 1.236 V | 1.211 to 1.217 V | 1.213 to 1.214 V | 1.225 to 1.230 V | met |
| power_down_pgood | at most 100 ns | 1.4 ns | 1.4 to 1.5 ns | 1.3 ns | met |
| switch_resistance | at most 300 ohm | 125.8 ohm | 148.5 ohm | 102.4 ohm | met |
| switch_turn_on | at most 200 ns | 81.6 ns | 116.0 ns | 57.5 ns | met |
| switch_static | at most 50 nA | 0.56 nA | 0.42 nA | 0.86 nA | met |

`signoff run signoff/ldo_core.toml` on the drawn core passes DRC, LVS and its loop bench, with 50.6
deg or more of phase margin (SIGNOFF PASS). The whole of CI, from an empty HOME on a clean clone of
commit 56fea5f, took 1,990 s on 8 cores, still over the 30 minutes it aims at, and ended SIGNOFF OPEN
on signoff/cunagate.toml and SIGNOFF PASS on signoff/ldo_core.toml. Each of the three proofs took
860 to 905 s in that run, sharing the machine with the other benches.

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
