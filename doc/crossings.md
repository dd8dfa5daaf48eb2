# Crossed-corner record

The shortest testbench of each block was run once at four corners that cross the locked ones: slow
and cold process at high storage, fast and hot process at low storage, and both again with the
resistors, capacitors and HBTs at the opposite corner to the MOS devices. The runs go through
`signoff sim` on flow/crossings.toml, outside CI, and `make crossings` keeps what each of them
printed in build/crossings/. The netlist column of section 2 says which blocks were extracted, and
every other block is simulated from its schematic.

## 1. Crossings

The four crossings are listed below. At the high-storage crossings the always-on blocks (bandgap,
monitor and power_switch) run at 3.0 V, the top of their survival range, and the others at the top
of the regulation range.

| crossing | MOS | temperature | storage | res, cap, hbt |
|----------|-----|-------------|---------|---------------|
| slow_cold_high | ss | -40 C | 2.5 V (3.0 V always-on) | wcs |
| fast_hot_low | ff | 85 C | 1.85 V | bcs |
| slow_cold_bcs | ss | -40 C | 2.5 V (3.0 V always-on) | bcs |
| fast_hot_wcs | ff | 85 C | 1.85 V | wcs |

The threshold and wake testbenches set storage themselves, so at slow_cold_high and fast_hot_low
they repeat the locked slow_cold and fast_hot corners, and only the crossed passives are new for
them. The regulation testbench runs at a 100 uA load, and the startup testbench at both of its ramps
(1 us and 1 ms). The limits judge rise_threshold, hysteresis and output_voltage only under mismatch,
so here they are judged on the nominal draw by copies named with "_nominal". Every other row of a
testbench is judged at the crossing's storage and load, not at its own.

## 2. Results

Each line below is one testbench at one crossing. Where a row's figure is printed more than once in
a run, the worst value is given. The status is "met" when every row of the testbench was met, and
otherwise names each row that was missed or gave no value, marked "pending" where signoff/pending
already lists it.

| block | testbench | crossing | storage | figure | limit | netlist | status |
|-------|-----------|----------|---------|--------|-------|---------|--------|
| bandgap | startup | slow_cold_high | 3.0 V | vref 0.6063 V | 0.57 to 0.63 V | schematic | met |
| bandgap | startup | fast_hot_low | 1.85 V | vref 0.6019 V | 0.57 to 0.63 V | schematic | met |
| bandgap | startup | slow_cold_bcs | 3.0 V | vref 0.6057 V | 0.57 to 0.63 V | schematic | met |
| bandgap | startup | fast_hot_wcs | 1.85 V | vref 0.6038 V | 0.57 to 0.63 V | schematic | met |
| monitor | threshold | slow_cold_high | 1.85 V, then a 2.3 to 1.7 V triangle | rise 2.125 V, hysteresis 215.2 mV | 2.02 to 2.18 V, 175 to 225 mV | schematic | met |
| monitor | threshold | fast_hot_low | 1.85 V, then a 2.3 to 1.7 V triangle | rise 2.11 V, hysteresis 210 mV | 2.02 to 2.18 V, 175 to 225 mV | schematic | met |
| monitor | threshold | slow_cold_bcs | 1.85 V, then a 2.3 to 1.7 V triangle | rise 2.123 V, hysteresis 213.6 mV | 2.02 to 2.18 V, 175 to 225 mV | schematic | met |
| monitor | threshold | fast_hot_wcs | 1.85 V, then a 2.3 to 1.7 V triangle | rise 2.116 V, hysteresis 211.9 mV | 2.02 to 2.18 V, 175 to 225 mV | schematic | met |
| power_switch | power_switch | slow_cold_high | 3.0 V | ron 106 ohm, turn_on 36.41 ns, static 0.545 nA | at most 300 ohm, at most 200 ns, at most 50 nA | schematic | met |
| power_switch | power_switch | fast_hot_low | 1.85 V | ron 139.5 ohm, turn_on 106.4 ns, static 0.7758 nA | at most 300 ohm, at most 200 ns, at most 50 nA | schematic | met |
| power_switch | power_switch | slow_cold_bcs | 3.0 V | ron 106 ohm, turn_on 36.3 ns, static 0.545 nA | at most 300 ohm, at most 200 ns, at most 50 nA | schematic | met |
| power_switch | power_switch | fast_hot_wcs | 1.85 V | ron 139.5 ohm, turn_on 106.7 ns, static 0.7758 nA | at most 300 ohm, at most 200 ns, at most 50 nA | schematic | met |
| ldo | regulation | slow_cold_high | 2.5 V | vout 1.213 V | 1.164 to 1.236 V | ldo_core extracted, others schematic | met |
| ldo | regulation | fast_hot_low | 1.85 V | vout 1.204 V | 1.164 to 1.236 V | ldo_core extracted, others schematic | met |
| ldo | regulation | slow_cold_bcs | 2.5 V | vout 1.211 V | 1.164 to 1.236 V | ldo_core extracted, others schematic | met |
| ldo | regulation | fast_hot_wcs | 1.85 V | vout 1.208 V | 1.164 to 1.236 V | ldo_core extracted, others schematic | met |
| power_good | power_good | slow_cold_high | 2.5 V | pg_rise 1.052 V, pg_delay 0.211 us | 1.02 to 1.08 V, at most 1 us | schematic | met |
| power_good | power_good | fast_hot_low | 1.85 V | pg_rise 1.053 V, pg_delay 0.2118 us | 1.02 to 1.08 V, at most 1 us | schematic | met |
| power_good | power_good | slow_cold_bcs | 2.5 V | pg_rise 1.052 V, pg_delay 0.2074 us | 1.02 to 1.08 V, at most 1 us | schematic | met |
| power_good | power_good | fast_hot_wcs | 1.85 V | pg_rise 1.052 V, pg_delay 0.2061 us | 1.02 to 1.08 V, at most 1 us | schematic | met |
| cunagate | wake | slow_cold_high | solar cell, 5 klux | pg_delay 12.19 us | at most 10 us | ldo_core extracted, others schematic | wake_time missed (pending) at 12.19 us against at most 10 us, cold_start_close missed (pending) at 2.246 V against at most 2.18 V |
| cunagate | wake | fast_hot_low | solar cell, 5 klux | pg_delay 3.134 us | at most 10 us | ldo_core extracted, others schematic | met |
| cunagate | wake | slow_cold_bcs | solar cell, 5 klux | pg_delay 5.109 us | at most 10 us | ldo_core extracted, others schematic | met |
| cunagate | wake | fast_hot_wcs | solar cell, 5 klux | pg_delay 7.239 us | at most 10 us | ldo_core extracted, others schematic | met |

1 of 24 runs missed a row or gave no value.

## 3. Run

The run was made on 2026-12-25 on the working tree of commit ede6ca9. It took 6.7 minutes with 4
runs at a time, by the command

```
make crossings
```

which wrote build/crossings/crossings.toml and ran the following commands.

```
signoff sim build/crossings/crossings.toml wake --corner slow_cold_high -j 1 --samples 0 --out build/crossings/cunagate_slow_cold_high
signoff sim build/crossings/crossings.toml wake --corner fast_hot_low -j 1 --samples 0 --out build/crossings/cunagate_fast_hot_low
signoff sim build/crossings/crossings.toml wake --corner slow_cold_bcs -j 1 --samples 0 --out build/crossings/cunagate_slow_cold_bcs
signoff sim build/crossings/crossings.toml wake --corner fast_hot_wcs -j 1 --samples 0 --out build/crossings/cunagate_fast_hot_wcs
signoff sim build/crossings/crossings.toml startup --corner slow_cold_high -j 1 --samples 0 --out build/crossings/bandgap_slow_cold_high --at vdd=3.0
signoff sim build/crossings/crossings.toml startup --corner fast_hot_low -j 1 --samples 0 --out build/crossings/bandgap_fast_hot_low --at vdd=1.85
signoff sim build/crossings/crossings.toml startup --corner slow_cold_bcs -j 1 --samples 0 --out build/crossings/bandgap_slow_cold_bcs --at vdd=3.0
signoff sim build/crossings/crossings.toml startup --corner fast_hot_wcs -j 1 --samples 0 --out build/crossings/bandgap_fast_hot_wcs --at vdd=1.85
signoff sim build/crossings/crossings.toml threshold --corner slow_cold_high -j 1 --samples 0 --out build/crossings/monitor_slow_cold_high
signoff sim build/crossings/crossings.toml threshold --corner fast_hot_low -j 1 --samples 0 --out build/crossings/monitor_fast_hot_low
signoff sim build/crossings/crossings.toml threshold --corner slow_cold_bcs -j 1 --samples 0 --out build/crossings/monitor_slow_cold_bcs
signoff sim build/crossings/crossings.toml threshold --corner fast_hot_wcs -j 1 --samples 0 --out build/crossings/monitor_fast_hot_wcs
signoff sim build/crossings/crossings.toml power_switch --corner slow_cold_high -j 1 --samples 0 --out build/crossings/power_switch_slow_cold_high --at vdd=3.0
signoff sim build/crossings/crossings.toml power_switch --corner fast_hot_low -j 1 --samples 0 --out build/crossings/power_switch_fast_hot_low --at vdd=1.85
signoff sim build/crossings/crossings.toml power_switch --corner slow_cold_bcs -j 1 --samples 0 --out build/crossings/power_switch_slow_cold_bcs --at vdd=3.0
signoff sim build/crossings/crossings.toml power_switch --corner fast_hot_wcs -j 1 --samples 0 --out build/crossings/power_switch_fast_hot_wcs --at vdd=1.85
signoff sim build/crossings/crossings.toml regulation --corner slow_cold_high -j 1 --samples 0 --out build/crossings/ldo_slow_cold_high --at vdd=2.5 --at iload=0.0001
signoff sim build/crossings/crossings.toml regulation --corner fast_hot_low -j 1 --samples 0 --out build/crossings/ldo_fast_hot_low --at vdd=1.85 --at iload=0.0001
signoff sim build/crossings/crossings.toml regulation --corner slow_cold_bcs -j 1 --samples 0 --out build/crossings/ldo_slow_cold_bcs --at vdd=2.5 --at iload=0.0001
signoff sim build/crossings/crossings.toml regulation --corner fast_hot_wcs -j 1 --samples 0 --out build/crossings/ldo_fast_hot_wcs --at vdd=1.85 --at iload=0.0001
signoff sim build/crossings/crossings.toml power_good --corner slow_cold_high -j 1 --samples 0 --out build/crossings/power_good_slow_cold_high --at vdd=2.5
signoff sim build/crossings/crossings.toml power_good --corner fast_hot_low -j 1 --samples 0 --out build/crossings/power_good_fast_hot_low --at vdd=1.85
signoff sim build/crossings/crossings.toml power_good --corner slow_cold_bcs -j 1 --samples 0 --out build/crossings/power_good_slow_cold_bcs --at vdd=2.5
signoff sim build/crossings/crossings.toml power_good --corner fast_hot_wcs -j 1 --samples 0 --out build/crossings/power_good_fast_hot_wcs --at vdd=1.85
```
