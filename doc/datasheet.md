# cunagate datasheet

## 1. Description

cunagate is a power-gating macro for IHP SG13G2 on a light-harvesting sensor chip. It connects the
1.2 V domain of the sensor to the storage capacitor of a small solar cell once storage rises past
2.10 V, and disconnects it 200 mV lower. Storage (VSTO) is its only supply. A current-mode bandgap
on npn13G2 diodes (16 unit instances against 128 at a 4:1 current ratio) gives three separate
0.600 V references and a bias line. The monitor compares a divider tap of storage against VREFM,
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

Figure 1 shows the whole macro through the proof at tt. It comes from the run
`signoff sim signoff/cunagate.toml proof --corner tt --samples 0` in build/plots/proof, as
`make plots` makes it, on the cells and benches of commit 5d0fa7a, made on 2026-12-25. In that run
the LDO core is the one extracted from its layout, every other analog block is simulated from its
schematic and the sequencer is its synthesised netlist of kit cells. The run counted a correct cold start and two
correct gated cycles. The switch closed at 2.148 V from empty storage and at 2.141 V after each
light-off, opened at 1.872 V, and READY rose 18 cycles after PGOOD each time.

![Figure 1. Proof at tt, LDO core extracted](proof.png)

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

From empty storage the bandgap's start-up holds the amplifier output on a clamp until a core check
(VREFM against the 10/14 tap of leg A) passes and the amplifier has taken over. A core that falls
back below its check is started again. BGOK, which enables the monitor, follows the same check, so
the monitor cannot act on a reference that is still low. On the cold start from the solar cell the
reference is within 1.4 % as storage passes 2.00 V at tt and 0.6 % at fast_hot. At slow_cold the
mirrors need about 1.0 V of gate, so the core comes alive only near 1.5 V of storage and is still
22 % low at 2.00 V, and the first closing comes late. After a light-off the reference keeps
running. Section 10 lists the cold start at slow_cold as open.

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

The figures below come from the whole CI run (`.ci/run`) on a clean clone of commit d97f617, made
on 2026-12-25, at the corners of section 5.1. The netlist
column says what was simulated. "Extracted core" means that the LDO core came from the extraction
of its drawn layout and every other block from its schematic, as in every bench that holds the
regulator. "Schematic" means that every block came from its schematic, and "RTL" that the figure
comes from the sequencer's own benches in Icarus. The model's row compares the Python model with
the transistors of the extracted core at the same corner, and the flow's rows come from the routed
sequencer. Rows under mismatch give the range over the 30 samples at each corner. Every row that is not
met stands in section 10 with its reason.

### 6.1 Specification rows

The rows of the specification are listed below.

| row | condition | limit | tt | slow_cold | fast_hot | netlist | status |
|-----|-----------|-------|----|-----------|----------|---------|--------|
| rise_threshold | slow ramp, mismatch | 2.02 to 2.18 V | 2.020 to 2.165 V | 2.026 to 2.178 V | 2.017 to 2.156 V | schematic | not met, sample 4 of 30 at fast_hot |
| hysteresis | mismatch | 175 to 225 mV | 199.0 to 220.7 mV | 201.2 to 223.2 mV | 196.5 to 218.0 mV | schematic | met |
| no_early_close | ramp from 0 V | at least 2.02 V | 2.116 V | 2.125 V | 2.106 V | extracted core | met |
| survives_3v0 | falling threshold after 3.0 V | 1.795 to 2.005 V | 1.895 V | 1.903 V | 1.890 V | extracted core | met |
| output_voltage | 1.85 and 2.5 V, 10 and 100 uA, mismatch | 1.164 to 1.236 V | 1.161 to 1.237 V | 1.166 to 1.244 V | 1.157 to 1.232 V | extracted core | not met, samples 4 and 27 of 30 (16 of 360 runs) |
| rejection_10k | 10 kHz, 100 uA | at least 26 dB | 34.6 dB | 31.3 dB | 37.8 dB | extracted core | met |
| rejection_1m (stretch) | 1 MHz, 100 uA | at least 20 dB | 9.1 dB | 7.3 dB | 9.3 dB | extracted core | not met |
| undershoot | 50 uA pulses on 30 uA | at most 80 mV | 27.7 mV | 28.4 mV | 29.0 mV | extracted core | met |
| phase_margin | 10, 30 and 100 uA | at least 45 deg | 58.4 deg | 49.3 deg | 52.6 deg | extracted core | met |
| wake_time | crossing to PGOOD, solar cell | at most 10 us | 4.4 to 6.5 us | 7.8 to 12.2 us | 2.9 to 3.1 us | extracted core | not met at slow_cold from cold |
| active_current | switch closed, tt only | at most 30 uA | 18.9 uA | | | extracted core | met |
| off_current | switch open, tt only | at most 10 uA | 9.78 uA | | | extracted core | met |
| off_current_low (stretch) | switch open, tt only | at most 4 uA | 9.78 uA | | | extracted core | not met |
| proof_typical | tt only | 2 gated cycles | 2 | | | extracted core | met |
| proof | every corner | 2 gated cycles | 2 | 2 | 2 | extracted core | met |
| reference_startup | ramp in 1 us and in 1 ms | 0.57 to 0.63 V | 0.604 V | 0.606 V | 0.602 V | schematic | met |
| reference_loop | bandgap amplifier | at least 45 deg | 90.4 deg | 99.5 deg | 83.2 deg | schematic | met |
| model_rejection | 10 kHz, model against transistors | at most 3 dB | 0.36 dB | 0.20 dB | 0.51 dB | model, extracted core | met |
| sequencer_bench | tt only | 0 failures | 0 | | | RTL | met |
| sequencer_reset | tt only | 0 unknowns | 0 | | | RTL | met |
| flow_setup | slow and fast Liberty, 5 % derate | no negative slack | 8.98 ns | | | routed sequencer | met |
| flow_hold | slow and fast Liberty, 5 % derate | no negative slack | 0.121 ns | | | routed sequencer | met |
| flow_violations | routing, antenna and DRC without the density rules | no violation | 0 | | | routed sequencer | met |

### 6.2 Project rows

The project holds the cases below as rows of its own, from the same run.

| row | condition | limit | tt | slow_cold | fast_hot | netlist | status |
|-----|-----------|-------|----|-----------|----------|---------|--------|
| cold_start_close | first closing from empty storage | at most 2.18 V | 2.148 V | 2.246 V | 2.139 V | extracted core | not met at slow_cold |
| proof_cold_start | tt only | 1 correct cold start | 1 | | | extracted core | met |
| reference_settling | VREFM error at 2.00 V of storage | at most 1 % | 0.34 to 1.40 % | 0.67 to 22.0 % | 0.61 to 0.68 % | schematic | not met on the cold start at tt and slow_cold |
| monitor_reference_kick | VREFM around a closing | at most 5 mV | 3.1 to 3.6 mV | 4.1 to 4.5 mV | 2.6 to 2.8 mV | extracted core | met |
| reference_rejection | VSTO to VREFL at 10 kHz | at least 46 dB | 55.0 dB | 52.4 dB | 58.1 dB | schematic | met |
| headroom_150u | 150 uA at 1.85 V, slow_cold only | at least 0 V | | 0.113 V | | extracted core | met |
| pgood_threshold | VOUT at which PGOOD rises | 1.02 to 1.08 V | 1.052 V | 1.052 V | 1.053 V | schematic | met |
| pgood_delay | 10 mV overdrive | at most 1 us | 0.209 us | 0.209 us | 0.219 us | schematic | met |
| pgood_level | VOUT when PGOOD rises | at least 1.02 V | 1.038 to 1.046 V | 1.024 to 1.032 V | 1.053 to 1.058 V | extracted core | met |
| wake_overshoot | highest VOUT after a wake | at most 1.236 V | 1.211 to 1.216 V | 1.213 to 1.214 V | 1.225 to 1.230 V | extracted core | met |
| power_down_pgood | SWON falling to PGOOD falling | at most 100 ns | 1.4 ns | 1.4 to 1.5 ns | 1.3 ns | extracted core | met |
| switch_resistance | 150 uA | at most 300 ohm | 125.8 ohm | 148.5 ohm | 102.4 ohm | schematic | met |
| switch_turn_on | SWON at half to VSW at 90 % | at most 200 ns | 81.6 ns | 116.0 ns | 57.5 ns | schematic | met |
| switch_static | switch and driver | at most 50 nA | 0.56 nA | 0.42 nA | 0.86 nA | schematic | met |

### 6.3 Curves

The curves below come from the runs that `make plots` makes in build/plots/, on the cells and
benches of commit 5d0fa7a, made on 2026-12-25. They are drawn by scripts/plots.py, and each plot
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
`make records` writes, and none of them is repeated here.

The model's bench writes its rejection curve beside the transistors' at each corner. Figure 5 shows
the two together. It comes from the run `signoff sim signoff/cunagate.toml model --corner
tt,slow_cold,fast_hot --samples 0` in build/plots/model, made on 2026-12-25 on the model of commit
18934db, and its transistor curves hold the extracted LDO core. The model_rejection row judges the
difference of the two at 10 kHz, which the CI run of section 6 gives as 0.36 dB at tt, 0.20 dB at
slow_cold and 0.51 dB at fast_hot against the 3 dB limit. Between 100 and 300 kHz the model reads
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
| rise_threshold | not met | the reference spreads with about 7.5 mV sigma, where about 3.0 mV is needed, mostly from the bandgap amplifier's offset, so sample 4 at fast_hot closes at 2.017 V |
| output_voltage | not met | the same spread of the reference takes samples 4 and 27 outside in 16 of 360 runs |
| wake_time | not met at slow_cold | from cold the reference comes alive only near 1.5 V of storage and is still 22 % off at 2.00 V, so PGOOD comes 12.2 us after the crossing |
| cold_start_close | not met at slow_cold | for the same reason the first closing comes at 2.246 V |
| reference_settling | not met on the cold start | 1.40 % at tt and 22.0 % at slow_cold, for the same reason |
| rejection_1m (stretch) | not met | the loop gain has run out by 1 MHz (Figure 3) |
| off_current_low (stretch) | not met | the bandgap alone is budgeted at 7 uA |
| density rules on the routed sequencer | not checked | the kit's whole-chip density and fill rules cannot be met by a 100 um block alone, so the flow's DRC runs without them. They must be checked on the chip that contains the macro. |
| records' power_good and sequencer current, wake delay | estimated | the records take 1.3 uA for power_good and the sequencer from the current budget and 5.7 us from closing to PGOOD beyond the comparator from the wake estimate, not from a simulation |
| output noise | not judged | no row of the specification limits it, and the estimate of section 8 is reported with the model's records |
| NBIAS step at closing | found, not mended | NBIAS steps up by about 35 mV when VSW rises and decays over about 1 us, likely from the LDO core's NBIAS-gated sinks. Every block meets its rows with it. |
