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
commit 48040d6, made on 2026-12-25, at the corners tt (2.1 V, 25 C), slow_cold (ss, 1.85 V, -40 C)
and fast_hot (ff, 2.5 V, 85 C), with the second bandgap design. In every bench that holds the
regulator the LDO core is the one extracted from its drawn layout, and every other analog block is
simulated from its schematic. "Extracted core" below marks those rows, "schematic" the benches
without the regulator, "model" the Python model's row and "RTL" the sequencer's own benches in
Icarus. Rows under mismatch give the range over the runs with a value at each corner. That run
ended SIGNOFF FAIL on signoff/cunagate.toml, because four rows that fail in it (rise_threshold,
hysteresis, no_early_close, survives_3v0) were not yet in `signoff/pending`; they are listed there
since, with their reasons, and the run was not repeated. It ended SIGNOFF PASS on
signoff/ldo_core.toml, and every planted fault was caught. The datasheet (doc/datasheet.md) gives
the rows with their conditions, and `signoff/pending` every row that is not met, with its reason
and attempts.

| row | limit | tt | slow_cold | fast_hot | source | status |
|-----|-------|----|-----------|----------|--------|--------|
| rise_threshold | 2.02 to 2.18 V | 2.062 to 2.149 V | 2.068 to 2.174 V | 2.061 to 2.154 V | schematic | open: sample 4 at slow_cold never closes, samples 3 and 27 open early |
| hysteresis | 175 to 225 mV | 206.5 to 214.4 mV | 26.9 to 215.9 mV | 204.9 to 213.1 mV | schematic | open at slow_cold, samples 3, 4 and 27 |
| no_early_close | at least 2.02 V | 2.098 V | no value | 2.096 V | extracted core | open: the ramp stops at slow_cold |
| survives_3v0 | 1.795 to 2.005 V | 1.887 V | no value | 1.880 V | extracted core | open: the ramp stops at slow_cold |
| output_voltage | 1.164 to 1.236 V | 1.182 to 1.219 V | 1.186 to 1.219 V | 1.181 to 1.223 V | extracted core | open: 6 of 360 runs at fast_hot give no value |
| rejection_10k | at least 26 dB | 37.3 dB | 34.3 dB | 40.0 dB | extracted core | met |
| rejection_1m (stretch) | at least 20 dB | 9.1 dB | 7.2 dB | 9.2 dB | extracted core | not met |
| undershoot | at most 80 mV | 27.6 mV | 28.4 mV | 28.9 mV | extracted core | met |
| phase_margin | at least 45 deg | 58.8 to 72.8 deg | 49.7 to 72.8 deg | 52.1 to 75.4 deg | extracted core | met |
| wake_time | at most 10 us | 3.6 to 9.4 us | 6.7 to 19.4 us | 2.3 to 2.5 us | extracted core | open at slow_cold from cold |
| active_current | at most 30 uA | 19.1 uA | | | extracted core | met |
| off_current | at most 10 uA | 9.91 uA | | | extracted core | met |
| off_current_low (stretch) | at most 4 uA | 9.91 uA | | | extracted core | not met |
| proof_typical | 2 gated cycles | 2 | | | extracted core | met |
| proof | 2 gated cycles | 2 | 1 | 2 | extracted core | open at slow_cold |
| reference_startup | 0.57 to 0.63 V | 0.600 V | 0.600 V | 0.601 V | schematic | met |
| reference_loop | at least 45 deg | 71.4 deg | 60.5 deg | 83.0 deg | schematic | met |
| model_rejection | at most 3 dB | 0.02 dB | 0.12 dB | 0.44 dB | model against extracted core | met |
| sequencer_bench | 0 failures | 0 | | | RTL | met |
| sequencer_reset | 0 unknowns | 0 | | | RTL | met |
| flow_setup | no negative slack | 8.98 ns | | | routed sequencer, slow and fast Liberty | met |
| flow_hold | no negative slack | 0.121 ns | | | routed sequencer, slow and fast Liberty | met |
| flow_violations | no violation | 0 | | | routed sequencer | met |

The project's own rows from the same run are these.

| row | limit | tt | slow_cold | fast_hot | status |
|-----|-------|----|-----------|----------|--------|
| cold_start_close | at most 2.18 V | 2.242 V | 2.264 V | 2.037 V | open at tt and slow_cold |
| proof_cold_start | 1 correct cold start | 0 | | | open: closes at 2.246 V |
| reference_settling | at most 1 % | 0.03 to 7.9 % | 1.5 to 18.5 % | 0.16 to 3.9 % | open |
| reference_sigma | at most 3.0 mV | 4.7 mV | | | open (tt only; 4.2 and 5.7 mV at slow_cold and fast_hot in the Bandgap mismatch record) |
| reference_crossing | at least 250 kHz | 99.9 kHz | 115.3 kHz | 71.5 kHz | open |
| reference_tc | at most 20 ppm/C | 10.9 ppm/C | 17.3 ppm/C | 16.4 ppm/C | met |
| startup_vrefm_margin | at least 0 V | -3.3 mV | 72 mV | 0.6 mV | open at tt, 1 us ramp |
| step_no_close | at least 2.02 V, none on the 2.0 V step | 2.292 V, none | 2.293 V, none | 2.287 V, none | met |
| vrefm_margin | at least 0 V | 23 mV | 28 mV | 28 mV | met |
| step_vout_peak | at most 1.236 V | 1.200 V | 1.201 V | 1.686 V | open at fast_hot |
| rise_fast_close | at most 2.18 V | 2.127 V | 2.130 V | 2.133 V | met |
| monitor_reference_kick | at most 5 mV | 1.4 to 2.0 mV | 1.7 to 2.7 mV | 1.4 to 1.6 mV | met |
| reference_rejection | at least 46 dB | 86.3 dB | 61.7 dB | 68.5 dB | met |
| headroom_150u | at least 0 V | | 0.110 V | | met |
| pgood_threshold | 1.02 to 1.08 V | 1.052 V | 1.052 V | 1.053 V | met |
| pgood_delay | at most 1 us | 0.209 us | 0.209 us | 0.219 us | met |
| pgood_level | at least 1.02 V | 1.026 to 1.035 V | 1.012 to 1.019 V | 1.034 to 1.051 V | open at slow_cold |
| wake_overshoot | at most 1.236 V | 1.200 to 1.203 V | 1.201 V | 1.215 to 1.219 V | met |
| power_down_pgood | at most 100 ns | 1.4 ns | 1.4 ns | 1.3 ns | met |
| switch_resistance | at most 300 ohm | 125.8 ohm | 148.5 ohm | 102.4 ohm | met |
| switch_turn_on | at most 200 ns | 81.6 ns | 116.0 ns | 57.5 ns | met |
| switch_static | at most 50 nA | 0.56 nA | 0.42 nA | 0.86 nA | met |

The stretch row rejection_1m reaches 7.2 to 9.2 dB against its 20 dB, because the loop gain has run
out by 1 MHz. The model's records show no illuminance band that cycles on 1 uF or 100 uF of storage
(document 'Long records of the model', made with the first bandgap). That CI run took 3,400 s on 8
cores, over the 30 minutes it aims at: the 360 regulation runs, the 90 threshold runs and the supply
bench come before the three proofs in the order of the rows, and the proofs then take about 19
minutes each (design note 'Bench run time').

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
