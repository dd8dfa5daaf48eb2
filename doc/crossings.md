# Crossed-corner record

The shortest testbench of each block was run once at eight corners that cross the locked ones: slow
and cold process at high storage, fast and hot process at low storage, both again with the
resistors, capacitors and HBTs at the opposite corner to the MOS devices, and the mixed processes sf
and fs at -40 C and at 85 C. The runs go through `signoff sim` on flow/crossings.toml, outside CI,
and `make crossings` keeps what each of them printed in build/crossings/BENCH-CROSSING.txt. This
record was written by reading those files. Every block is simulated from its schematic except the
LDO core, which comes from its extracted layout wherever a testbench holds the regulator.

## 1. Crossings

The crossings are listed below. At the high-storage crossings the always-on testbenches (startup and
power_switch) run at 3.0 V, the top of the survival range, and the others at the top of the
regulation range. Cold goes with low storage and the slow passives, the headroom case, and hot with
high storage and the fast passives.

| crossing | MOS | temperature | storage | res, cap, hbt |
|----------|-----|-------------|---------|---------------|
| slow_cold_high | ss | -40 C | 2.5 V (3.0 V always-on) | wcs |
| fast_hot_low | ff | 85 C | 1.85 V | bcs |
| slow_cold_bcs | ss | -40 C | 2.5 V (3.0 V always-on) | bcs |
| fast_hot_wcs | ff | 85 C | 1.85 V | wcs |
| sf_cold_low | sf | -40 C | 1.85 V | wcs |
| fs_cold_low | fs | -40 C | 1.85 V | wcs |
| sf_hot_high | sf | 85 C | 2.5 V (3.0 V always-on) | bcs |
| fs_hot_high | fs | 85 C | 2.5 V (3.0 V always-on) | bcs |

The threshold and wake testbenches set storage themselves. The regulation testbench runs at 100 uA,
and the startup testbench at both of its ramps (1 us and 1 ms). Rows judged only under mismatch
(rise_threshold, hysteresis, output_voltage) are not judged here, so only the printed figures stand
for them.

## 2. Results

Each line below is one testbench at one crossing, with the figures it printed (the range where a
figure is printed more than once) and the rows that it missed or could not measure. The run was
made on 2026-12-25 on the working tree of commit 48040d6 by `make -j 2 crossings`.

| block | testbench | crossing | storage | figures | rows |
|-------|-----------|----------|---------|---------|------|
| bandgap | startup | slow_cold_high | 3.0 V | vref_v 0.6005, bgok_rise_v 1.609 to 2.973, vrefm_margin_min_v -0.0001413 to 9.074 | startup_vrefm_margin missed |
| bandgap | startup | fast_hot_low | 1.85 V | vref_v 0.601, bgok_rise_v 1.161 to 1.831, vrefm_margin_min_v -0.204 to 0.0612 | startup_vrefm_margin missed |
| bandgap | startup | slow_cold_bcs | 3.0 V | vref_v 0.5999, bgok_rise_v 1.553 to 2.969, vrefm_margin_min_v -0.0004412 to 9.057 | startup_vrefm_margin missed |
| bandgap | startup | fast_hot_wcs | 1.85 V | vref_v 0.6017, bgok_rise_v 1.102 to 1.836, vrefm_margin_min_v 0.06326 to 0.07571 | met |
| bandgap | startup | sf_cold_low | 1.85 V | vref_v 0.6004, bgok_rise_v 1.535 to 1.84, vrefm_margin_min_v 0.07246 to 0.07379 | met |
| bandgap | startup | fs_cold_low | 1.85 V | vref_v 0.6004, bgok_rise_v 1.532 to 1.84, vrefm_margin_min_v 0.07218 to 0.07377 | met |
| bandgap | startup | sf_hot_high | 3.0 V | vref_v 0.6012, bgok_rise_v 1.194 to 2.959, vrefm_margin_min_v -0.207 to 9.062 | startup_vrefm_margin missed |
| bandgap | startup | fs_hot_high | 3.0 V | vref_v 0.6012, bgok_rise_v 1.245 to 2.96, vrefm_margin_min_v 0.0004486 to 9.058 | met |
| bandgap | reference | slow_cold_high | 2.5 V | vref_v 0.6005 | met |
| bandgap | reference | fast_hot_low | 1.85 V | vref_v 0.601 | met |
| bandgap | reference | slow_cold_bcs | 2.5 V | vref_v 0.5999 | met |
| bandgap | reference | fast_hot_wcs | 1.85 V | vref_v 0.6017 | met |
| bandgap | reference | sf_cold_low | 1.85 V | vref_v 0.6004 | met |
| bandgap | reference | fs_cold_low | 1.85 V | vref_v 0.6004 | met |
| bandgap | reference | sf_hot_high | 2.5 V | vref_v 0.6012 | met |
| bandgap | reference | fs_hot_high | 2.5 V | vref_v 0.6012 | met |
| monitor | threshold | slow_cold_high | own stimulus | rise_v 2.103, hysteresis_mv 210.9 | met |
| monitor | threshold | fast_hot_low | own stimulus | rise_v 2.104, hysteresis_mv 208.1 | met |
| monitor | threshold | slow_cold_bcs | own stimulus | rise_v 2.1, hysteresis_mv 209.9 | met |
| monitor | threshold | fast_hot_wcs | own stimulus | rise_v 2.107, hysteresis_mv 209 | met |
| monitor | threshold | sf_cold_low | own stimulus | rise_v 2.102, hysteresis_mv 210.3 | met |
| monitor | threshold | fs_cold_low | own stimulus | rise_v 2.103, hysteresis_mv 210.6 | met |
| monitor | threshold | sf_hot_high | own stimulus | rise_v 2.104, hysteresis_mv 208.2 | met |
| monitor | threshold | fs_hot_high | own stimulus | rise_v 2.105, hysteresis_mv 208.7 | met |
| power_switch | power_switch | slow_cold_high | 3.0 V | ron_ohm 106, turn_on_ns 36.41, static_na 0.545 | met |
| power_switch | power_switch | fast_hot_low | 1.85 V | ron_ohm 139.5, turn_on_ns 106.4, static_na 0.7758 | met |
| power_switch | power_switch | slow_cold_bcs | 3.0 V | ron_ohm 106, turn_on_ns 36.3, static_na 0.545 | met |
| power_switch | power_switch | fast_hot_wcs | 1.85 V | ron_ohm 139.5, turn_on_ns 106.7, static_na 0.7758 | met |
| power_switch | power_switch | sf_cold_low | 1.85 V | ron_ohm 117.1, turn_on_ns 103.2, static_na 0.4239 | met |
| power_switch | power_switch | fs_cold_low | 1.85 V | ron_ohm 136.8, turn_on_ns 93.49, static_na 0.4301 | met |
| power_switch | power_switch | sf_hot_high | 3.0 V | ron_ohm 94.24, turn_on_ns 49.07, static_na 0.8423 | met |
| power_switch | power_switch | fs_hot_high | 3.0 V | ron_ohm 115.4, turn_on_ns 45.95, static_na 0.8247 | met |
| ldo | regulation | slow_cold_high | 2.5 V | vout_v 1.201, gate_margin_v 0.8063 | met |
| ldo | regulation | fast_hot_low | 1.85 V | vout_v 1.202, gate_margin_v 0.597 | met |
| ldo | regulation | slow_cold_bcs | 2.5 V | vout_v 1.2, gate_margin_v 0.7748 | met |
| ldo | regulation | fast_hot_wcs | 1.85 V | vout_v 1.204, gate_margin_v 0.6404 | met |
| ldo | regulation | sf_cold_low | 1.85 V | vout_v 1.201, gate_margin_v 0.3545 | met |
| ldo | regulation | fs_cold_low | 1.85 V | vout_v 1.201, gate_margin_v 0.2164 | met |
| ldo | regulation | sf_hot_high | 2.5 V | vout_v 1.203, gate_margin_v 1.189 | met |
| ldo | regulation | fs_hot_high | 2.5 V | vout_v 1.202, gate_margin_v 1.052 | met |
| power_good | power_good | slow_cold_high | 2.5 V | pg_rise_v 1.052, pg_delay_us 0.211 | met |
| power_good | power_good | fast_hot_low | 1.85 V | pg_rise_v 1.053, pg_delay_us 0.2118 | met |
| power_good | power_good | slow_cold_bcs | 2.5 V | pg_rise_v 1.052, pg_delay_us 0.2074 | met |
| power_good | power_good | fast_hot_wcs | 1.85 V | pg_rise_v 1.052, pg_delay_us 0.2061 | met |
| power_good | power_good | sf_cold_low | 1.85 V | pg_rise_v 1.052, pg_delay_us 0.2013 | met |
| power_good | power_good | fs_cold_low | 1.85 V | pg_rise_v 1.052, pg_delay_us 0.1967 | met |
| power_good | power_good | sf_hot_high | 2.5 V | pg_rise_v 1.053, pg_delay_us 0.2388 | met |
| power_good | power_good | fs_hot_high | 2.5 V | pg_rise_v 1.053, pg_delay_us 0.2295 | met |
| cunagate | wake | slow_cold_high | own stimulus | cold_close_v 2.264, pg_delay_us 6.737 to 19.4, vout_at_pgood_v 1.012 to 1.019, vout_peak_v 1.201, vrefm_kick_mv 1.668 to 2.684 | cold_start_close missed; pgood_level missed; wake_time missed |
| cunagate | wake | fast_hot_low | own stimulus | cold_close_v 2.037, pg_delay_us 2.328 to 2.47, vout_at_pgood_v 1.034 to 1.051, vout_peak_v 1.215 to 1.219, vrefm_kick_mv 1.437 to 1.564 | met |
| cunagate | wake | slow_cold_bcs | own stimulus | cold_close_v 2.227, pg_delay_us 2.825 to 7.562, vout_at_pgood_v 1.033 to 1.039, vout_peak_v 1.202 to 1.211, vrefm_kick_mv 2.087 to 2.37 | cold_start_close missed |
| cunagate | wake | fast_hot_wcs | own stimulus | cold_close_v 2.237, pg_delay_us 4.9 to 9.947, vout_at_pgood_v 1.032 to 1.042, vout_peak_v 1.204 to 1.205, vrefm_kick_mv 2.818 to 3.005 | cold_start_close missed |
| cunagate | wake | sf_cold_low | own stimulus | (no figures) | stopped with timestep too small in the bandgap; cold_start_close no value; monitor_reference_kick no value; pgood_level no value; power_down_pgood no value; wake_overshoot no value; wake_time no value |
| cunagate | wake | fs_cold_low | own stimulus | cold_close_v 2.263, pg_delay_us 6.635 to 17.32, vout_at_pgood_v 1.009 to 1.016, vout_peak_v 1.201 to 1.202, vrefm_kick_mv 1.854 to 2.83 | cold_start_close missed; pgood_level missed; wake_time missed |
| cunagate | wake | sf_hot_high | own stimulus | cold_close_v 2.033, pg_delay_us 2.391 to 2.516, vout_at_pgood_v 1.034 to 1.056, vout_peak_v 1.21 to 1.212, vrefm_kick_mv 1.857 to 1.88 | met |
| cunagate | wake | fs_hot_high | own stimulus | cold_close_v 1.987, pg_delay_us 2.358 to 2.461, vout_at_pgood_v 1.022 to 1.048, vout_peak_v 1.212 to 1.246, vrefm_kick_mv 1.772 to 1.841 | wake_overshoot missed |

The threshold testbench was also run with 30 mismatch samples at sf_cold_low, the crossing with the
lowest nominal rising threshold among the mixed processes, by `make crossings-threshold
CROSSING=sf_cold_low`. 29 samples close within 2.069 to 2.150 V; sample 4 never closes on the
2.3 V triangle and gives no value, and one sample gives a hysteresis of 26.3 mV because the switch
opens early, the failures that the sign-off shows at slow_cold (signoff/pending).

## 3. Findings

Four cases go beyond the locked corners and are listed in signoff/pending as findings.

- At fs_hot_high the cold start closed the switch at 1.987 V, below the 2.02 V limit of the rising
  threshold, and VOUT reached 1.246 V after it. The cold_start_close row bounds the closing only from
  above, so it printed as met.
- At sf_cold_low the wake testbench stopped with 'timestep too small' in the bandgap's XQA001 at
  35.8 us, just after the first closing, as the first design did in the slow ramp at slow_cold.
- At fast_hot_low and sf_hot_high, on the 1 ms ramp, BGOK rose near 1.16 to 1.19 V of storage, and
  while it was high below 2.10 V VREFM was up to 0.2 V below the rising tap, so the bandgap's BGOK
  alone does not hold the monitor off at low storage there. The monitor's LEVEL (storage above about
  1.80 V) still gates the switch.
- At the cold crossings the first closing from empty storage comes at 2.23 to 2.26 V and PGOOD at
  VOUT 1.009 to 1.012 V, as at the locked slow_cold corner.
