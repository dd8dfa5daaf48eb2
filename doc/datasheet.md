# cunagate datasheet

## 1. Description

cunagate is a power-gating macro for IHP SG13G2 on a light-harvesting sensor chip. It connects the
1.2 V domain of the sensor to the storage capacitor of a small solar cell once storage rises past
2.10 V, and disconnects it 200 mV lower. Storage (VSTO) is its only supply. A current-mode bandgap
on npn13G2 diodes (24 unit instances against 192 at a 4:1 current ratio) gives three separate
0.600 V references and a bias line. Its amplifier, a resistor-loaded first stage and a small
conversion stage, drives the mirror gate directly, which is the loop's dominant pole. The monitor compares a divider tap of storage against VREFM,
and its output SWON selects the tap, so the hysteresis comes from the divider. SWON drives an hv
PMOS switch from VSTO to VSW. A two-stage Miller regulator with its capacitor from VOUT to the first
stage, a PMOS follower and an hv PMOS pass device regulates VOUT to 1.20 V on a 100 pF MIM
capacitor. Power-good compares 0.571 VOUT with VREFL and starts the sequencer, which releases READY
after 16 clock cycles.

Each of the reference branches serves one user. VREFM serves the monitor alone, so the switched
side cannot disturb the thresholds. VREFR feeds the soft start, which is discharged at every wake,
and VREFL serves power-good, which must stay at 0.600 V while the regulator comes up. Because the
Miller capacitor closes from VOUT, the output pole splits up to about A2 gm_pass/Cout and the loop
bandwidth does not move with load.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and every device on
VSTO or VSW is sg13_hv. The sequencer is SystemVerilog, synthesised onto sg13g2_stdcell and supplied
from VOUT. Thresholds and output are untrimmed.

## 2. Block diagram

The bandgap, the monitor and the switch are always on. The regulator, power-good and the sequencer
sit behind the switch.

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

The solar cell and the storage capacitor belong to the testbench, not to the macro.

## 3. Ports

The macro is `.subckt cunagate VSTO VSS VOUT CLK EN READY PGOOD`, with the ports below.

| port  | direction  | domain     | function |
|-------|------------|------------|----------|
| VSTO  | supply in  | 0 to 3.0 V | storage capacitor, the only supply |
| VSS   | ground     |            | ground and substrate |
| VOUT  | supply out | 1.2 V      | regulated sensor domain, 100 pF on chip |
| CLK   | input      | 1.2 V      | sequencer clock, 1 MHz |
| EN    | input      | 1.2 V      | platform enable, asynchronous |
| READY | output     | 1.2 V      | load released from reset, active high |
| PGOOD | output     | 1.2 V      | VOUT above its power-good threshold |

## 4. Functions

Every function of the macro is listed below with the blocks that perform it and the bench that
shows it. The sequencer's functions are shown by its self-checking bench and reset test in Icarus
on the RTL, and at transistor level by the proof, which runs the synthesised netlist of kit cells.

| function | block | bench |
|----------|-------|-------|
| rising threshold at 2.10 V and falling threshold 200 mV lower | bandgap, monitor | threshold, ramp |
| switch held open below the threshold from empty storage, and up to 3.0 V of storage survived | bandgap, monitor, power_switch | ramp |
| monitor held off by BGOK until the reference has started | bandgap, monitor | startup, startup_cell, wake |
| reference start-up from 0 V and stability of its loop | bandgap | startup, reference_loop |
| switch from VSTO to VSW | power_switch | power_switch |
| regulation of VOUT to 1.20 V | ldo_core, ldo_feedback, cout | regulation |
| rejection of storage ripple | ldo_core, bandgap | rejection |
| loop stability, broken at FB and at GATE | ldo_core | loop |
| hold-up under the pulsed load on 100 pF alone | ldo_core, cout | pulsed |
| soft-started wake-up with the pass device held off until the bias has settled | ldo_core, ldo_feedback | wake, proof |
| power-good on VOUT, and PGOOD low at once when SWON falls | power_good | power_good, wake, proof |
| asynchronous clear of the sequencer while PGOOD and EN are not both high | sequencer | sequencer, proof |
| two-flop synchroniser of power-good on CLK | sequencer | sequencer, proof |
| release count of 16 cycles, READY 16 to 19 cycles after PGOOD | sequencer | sequencer, proof |
| READY gated by PGOOD and EN, so it falls without a clock edge | sequencer | sequencer, proof |
| outputs defined after reset, READY low at power-up | sequencer | sequencer |
| supply current with the switch open and closed | whole macro | supply |

### 4.1 Wake-up and power-down

A wake-up runs as follows. The monitor trips when storage crosses 2.10 V and SWON rises. The switch
closes in about 100 ns (its turn-on is slowed to limit the inrush). The regulator's bias settles and
its hold releases about 1.3 us after closing. Until then GATE, EO and X1 are held on the pass-off
side and VREFS is held at 0 V. VREFS then rises from VREFR with a time constant of about 1.3 us, and
VOUT follows at twice VREFS. PGOOD rises at 1.05 V, and READY rises 16 to 19 clock cycles later.

When storage falls through about 1.90 V, SWON falls. PGOOD falls within a few ns through its
VOUT-domain copy of SWON, which clears the sequencer and drops READY. VOUT then decays through the
load.

The monitor's hysteresis is a switch of its divider tap. The rising tap reaches the comparator
directly, and the falling tap through 3 Mohm, so after a closing the comparator's input moves to
the falling ratio over about 3 us. Its input pair then moves no charge into VREFM in a step, and
VREFM moves by at most 4.5 mV around a closing.

With the current design the cold start at tt closes late and fails. In the whole CI run of
section 6 the proof at tt closed the switch at 2.246 V from empty storage, against the 2.18 V top of
the rising threshold, so it counted no correct cold start (proof_cold_start); it counted both gated
cycles correct (proof_typical). The wake bench's cold start at tt closed at 2.242 V
(cold_start_close). Section 4.3 gives the cause and section 10 lists these rows.

Figure 1 shows the whole macro through the proof at tt with the first bandgap design, not the
current one, and the figures in this paragraph are that design's. It comes from the run
`signoff sim signoff/cunagate.toml proof --corner tt --samples 0` in build/plots/proof, as
`make plots` makes it, on the cells and benches of commit 5d0fa7a, made on 2026-12-25. In that run
the LDO core is the one extracted from its layout, every other analog block is simulated from its
schematic and the sequencer is its synthesised netlist of kit cells. With the first design the run
counted a correct cold start and two correct gated cycles: the switch closed at 2.148 V from empty
storage and at 2.141 V after each light-off, opened at 1.872 V, and READY rose 18 cycles after
PGOOD each time.

![Figure 1. Proof at tt with the first bandgap design, LDO core extracted](proof.png)

### 4.2 Sequencer

The sequencer runs on VOUT from CLK. Its behaviour is listed below.

| condition | action |
|-----------|--------|
| PGOOD and EN not both high | synchroniser, count and ready register cleared at once, READY low |
| PGOOD and EN both high | PGOOD passes the two-flop synchroniser in two CLK edges |
| synchroniser output high | the 4-bit count advances on each CLK edge, and the ready register is set on the 16th |
| ready register set | READY high while PGOOD and EN stay high |
| PGOOD or EN falls | READY falls through its gate without a clock edge, and the clear follows |

### 4.3 Cold start

From empty storage the bandgap's start-up switches a diode of ten mirror units onto the mirror gate,
kicks the gate down from storage while the core current is below half, and precharges the diodes of
the PTAT branch. Once the core check (VREFM against the 10/14 tap of leg A) passes, the diode stays
on for about 1.5 us more while the core nodes settle, and then the amplifier takes over. BGOK, which
enables the monitor, rises only after the start-up's release and the amplifier's headroom replica
have held for about 4.5 us, and falls at once when either fails, so a storage step to 2.0 V never
closes the switch. The wait makes the first closing from empty storage late, near 2.24 V at tt and
2.26 V at slow_cold, and at slow_cold, where the reference regulates only from about 1.6 V of
storage, the relight after a long light-off closes late as well. Section 10 lists these cases.

## 5. Operating conditions

The macro is specified over the conditions below.

| parameter | min | typ | max | unit |
|-----------|-----|-----|-----|------|
| storage voltage survived, always-on blocks | 0 | | 3.0 | V |
| storage voltage with VOUT in regulation | 1.85 | 2.1 | 2.5 | V |
| temperature | -40 | 25 | 85 | C |
| load current with VOUT within its limits | 10 | 30 | 100 | uA |
| load current of the headroom case, at slow_cold and 1.85 V | | | 150 | uA |
| clock frequency | | 1 | | MHz |

### 5.1 Corners

Every row is held at the corners below, which the locked limits give. The storage voltage is the
corner's vdd, and vlogic is the 1.2 V domain's level for the benches that drive it.

| corner | MOS | storage | temperature | resistors, capacitors, HBT | vlogic |
|--------|-----|---------|-------------|----------------------------|--------|
| tt | tt | 2.1 V | 25 C | typical | 1.200 V |
| slow_cold | ss | 1.85 V | -40 C | wcs | 1.164 V |
| fast_hot | ff | 2.5 V | 85 C | bcs | 1.236 V |

Rows under mismatch run 30 samples with the sign-off's fixed seeds at each corner. Rows whose
storage comes from the solar cell or from a ramp set no supply from the corner's vdd.

### 5.2 Testbench conditions

The bench cell is a single-diode model fitted at 10 klux to 2.45 V open circuit, 0.7 mA short
circuit and 1.9 V at maximum power (n Ns Vt = 0.26 V), held at 25 C at every corner. At 5 klux it
gives about 2.27 V open circuit into 2.2 nF of storage. The bench loads are kit MOS mirrors, which
carry no current at 0 V. The steady load is 30 uA from connection, and once READY is high the
pulsed load adds 50 uA pulses 100 ns wide at 1 MHz with 2 ns edges. The clock is driven through
2 kohm into 100 fF, and EN through 10 kohm. The whole-macro benches run the sequencer as the
synthesised netlist of kit cells at transistor level.

Every simulation of signoff/cunagate.toml uses
`method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5 rshunt=1e12 cshunt=1e-14 trtol=1 klu`. The shunt
capacitance puts 10 fF on every node, which stands for the wire load that the schematics lack. It
is also what lets ngspice through the clock edges of the kit's standard cells (design note
'Whole-macro transients: timestep too small'). Every bench that holds the bandgap finds its
operating point by a transient from power-up alone, and fails its run when VREFM lies outside
0.600 V +/-5 %.

## 6. Electrical characteristics

The figures below come from the whole CI run (`.ci/run`) on a clean clone of commit 48040d6, made
on 2026-12-25, at the corners of section 5.1, with the second bandgap design. The source column says
what was simulated. "Extracted core" means that the LDO core came from the extraction of its drawn
layout and every other block from its schematic, as in every bench that holds the regulator.
"Schematic" means that every block came from its schematic, and "RTL" that the figure comes from the
sequencer's own benches in Icarus. The model's row compares the Python model with the transistors of
the extracted core at the same corner, and the flow's rows come from the routed sequencer. Rows under
mismatch give the range over the runs with a value at each corner. Every row that is not met stands
in section 10 and in signoff/pending with its reason.

### 6.1 Specification rows

The rows of the specification are listed below.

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

### 6.2 Project rows

The project holds the cases below as rows of its own, from the same run.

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

### 6.3 Curves

The curves below come from the runs that `make plots` makes in build/plots/, on the cells and
benches of commit 5d0fa7a, made on 2026-12-25 with the first bandgap design; they were not made
again for the second. They are drawn by scripts/plots.py, and each plot
names its run.

Figure 2 shows the output voltage without mismatch against load at three storage voltages and
every corner. It comes from the run `signoff sim signoff/cunagate.toml regulation --corner
tt,slow_cold,fast_hot --samples 0 --at vdd=1.85,2.1,2.5 --at iload=10e-6,30e-6,100e-6,150e-6`
(build/plots/regulation), with the LDO core extracted. Line and load move VOUT by less than 1 mV at
each corner, and the spread of section 6.1 comes from mismatch in the reference.

![Figure 2. Output voltage against load and storage, LDO core extracted](regulation.png)

Figure 3 shows the rejection from storage to output against frequency at 100 uA and every corner.
It comes from the run `signoff sim signoff/cunagate.toml rejection --corner tt,slow_cold,fast_hot
--samples 0` (build/plots/rejection), with the LDO core extracted. The rejection falls with the loop
gain to its least, 5.8 to 7.0 dB, between 300 and 450 kHz, and has risen only to 7.3 to 9.3 dB at
1 MHz, where the stretch row asks for 20 dB.

![Figure 3. Rejection against frequency, LDO core extracted](rejection.png)

Figure 4 shows the rising threshold of every mismatch sample at each corner. It comes from the run
`signoff sim signoff/cunagate.toml threshold --corner tt,slow_cold,fast_hot --samples 30`
(build/plots/threshold), on the schematic.

![Figure 4. Rising threshold under mismatch, schematic](threshold.png)

## 7. Model

A Python model of the thresholds, the rejection and the noise takes its parameters from block
simulations at each corner. Its rejection at 10 kHz must match the transistors within 3 dB
(model_rejection). It runs long records on microfarad storage at 0.5, 1, 5 and 10 klux, and for each
reports whether the macro never wakes, cycles or stays on, with the duty cycle, the energy per cycle
and the output noise, and it names the illuminance band that cycles, if any. The records, their
figures and the model's parameters are given in the document 'Long records of the model', which
`make records` writes (last made with the first bandgap), and none of them is repeated here.

The model's bench writes its rejection curve beside the transistors' at each corner. Figure 5 shows
the two together. It comes from the run `signoff sim signoff/cunagate.toml model --corner
tt,slow_cold,fast_hot --samples 0` in build/plots/model, made on 2026-12-25 on the model of commit
18934db, and its transistor curves hold the extracted LDO core. The model_rejection row judges the
difference of the two at 10 kHz, which the CI run of section 6 gives as 0.02 dB at tt, 0.12 dB at
slow_cold and 0.44 dB at fast_hot against the 3 dB limit. Between 100 and 300 kHz the model reads
1 to 2 dB low, because the feed-forward capacitor lowers 1/beta there from the 2 that the model
takes. When the model
bench leaves no curve, `make plots` draws the other plots and then fails, naming the missing file.

![Figure 5. Rejection of the model against the transistors](rejection_model.png)

## 8. Noise

The output noise is an estimate from ngspice's `.noise` analysis at the operating point of the
regulating macro, with the switch closed, at 100 uA and at 30 uA of steady load. It is the model
bench's own deck: the regulator with the bandgap and the closed switch on storage, as in the
rejection bench, with the LDO core extracted. The density at VOUT is integrated from 10 Hz to
10 MHz. ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise of the clocked sequencer, of the pulsed load and of the switching is not in the estimate.
The deck runs `.noise` with the sparse solver because KLU breaks it, and the bench fails unless
one rhigh segment gives its thermal noise (4kTR) within 5 % at the same corner.

The estimates below come from the model bench in the CI run of section 6.

| corner | 100 uA, 10 Hz to 10 MHz | 30 uA, 10 Hz to 10 MHz | density at 10 kHz, 100 uA |
|--------|-------------------------|------------------------|---------------------------|
| tt | 956 uV rms | 884 uV rms | 2.75 uV/rtHz |
| slow_cold | 883 uV rms | 794 uV rms | 2.74 uV/rtHz |
| fast_hot | 990 uV rms | 925 uV rms | 2.62 uV/rtHz |

In a `.noise` run at tt the largest contributors were the bandgap amplifier's input pair and load,
branch B's mirror device, the VREFR copy and the resistors of leg B, which reach VOUT at the
reference path's gain of 2. No
row of the specification limits the noise, and the model's records carry the 30 uA figure at tt.

## 9. Layout

The LDO core (amplifier, follower, pass device and compensation) is the one drawn block. It is
placed by a klayout.db script on the kit's PCells and measures 213.5 um by 149.3 um. Its sign-off
configuration checks it with the kit's DRC deck, matches it to its schematic and re-simulates its
loop on the extracted netlist, and the project's own script checks LU.b and the spacing beside wide
lines on every build. The last run of `signoff run signoff/ldo_core.toml` ended in SIGNOFF PASS,
with 50.6 deg or more of phase margin. The document 'LDO core layout' gives the rows, the ports and
the checks. Every other block is simulated from its schematic with estimated wire loads.

Figure 6 shows the drawn core, written by `make layout-picture` from the GDS that `make layout`
builds.

![Figure 6. LDO core layout](ldo_core.png)

## 10. Not met and not checked

The items below are open. signoff/pending lists the rows that are not met, with the best figure and
the attempts made for each.

| item | status | reason |
|------|--------|--------|
| rise_threshold, hysteresis | not met at slow_cold | sample 4 never closes the switch and samples 3 and 27 open it early, likely from BGOK at slow_cold |
| no_early_close, survives_3v0 | no value at slow_cold | the ramp bench stops with 'timestep too small' in the bandgap just after the closing |
| output_voltage | no value in 6 of 360 runs | at fast_hot and 2.5 V some samples' bandgap settles above its current, where its first stage runs into triode |
| wake_time, cold_start_close, proof_cold_start, pgood_level | not met | BGOK waits about 4.5 us after the start-up's release, so the first closing from empty storage comes late (2.24 V at tt, 2.26 V at slow_cold), and at slow_cold VREFL is still about 3 % low then |
| proof | 1 cycle of 2 at slow_cold | after the 40 us light-off the core starts again near 1.6 V and the switch closes at 2.246 V |
| reference_settling | not met on the cold start | the loop takes about 5 us to settle after the start-up's release |
| reference_sigma, reference_crossing | not met | 4.7 mV sigma at tt against 3.0 mV, and a crossing of 72 to 115 kHz against 250 kHz (design note 'Bandgap: second design') |
| startup_vrefm_margin | not met at tt | BGOK rises with VREFM about 1 % low on a 1 us step to 2.1 V |
| step_vout_peak | not met at fast_hot | after a fast step to 3.0 V the bandgap's core stays near twice its current |
| rejection_1m (stretch) | not met | the loop gain has run out by 1 MHz (Figure 3) |
| off_current_low (stretch) | not met | the bandgap alone draws about 8.4 uA at tt |
| density rules on the routed sequencer | not checked | the kit's whole-chip density and fill rules cannot be met by a 100 um block alone, so the flow's DRC runs without them. They must be checked on the chip that contains the macro. |
| records' power_good and sequencer current, wake delay | estimated | the records take 1.3 uA for power_good and the sequencer from the current budget and 5.7 us from closing to PGOOD beyond the comparator from the wake estimate, not from a simulation |
| output noise | not judged | no row of the specification limits it, and the estimate of section 8 is reported with the model's records |
| NBIAS step at closing | found, not mended | NBIAS steps up by about 32 mV when VSW rises and decays over about 1 us, likely from the LDO core's NBIAS-gated sinks. The bandgap's own circuits now take a bias copy of their own. |
| crossed corners | found, not mended | at fs and 85 C a cold start closed at 1.987 V, at sf and -40 C the wake bench stalled, and at hot corners BGOK rose at low storage with VREFM low (Crossed-corner record) |
