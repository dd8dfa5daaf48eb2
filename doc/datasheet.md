# cunagate datasheet

## 1. Design

cunagate connects the 1.2 V domain of a light-harvesting sensor to the storage capacitor of a
small solar cell once storage rises past 2.10 V, and disconnects it 200 mV lower. Storage (VSTO)
is its only supply. A current-mode bandgap on npn13G2 diodes (16 unit instances against 128 at a
4:1 current ratio) gives three separate 0.600 V references and a bias line. The monitor compares
a divider tap of storage against VREFM, and its output SWON selects the tap, so the hysteresis
comes from the divider. SWON drives an hv PMOS switch from VSTO to VSW. A two-stage Miller
regulator with its capacitor from VOUT to the first stage, a PMOS follower and an hv PMOS pass
device regulates VOUT to 1.20 V on a 100 pF MIM capacitor. Power-good compares 0.571 VOUT with
VREFL and starts the sequencer, which releases READY after 16 clock cycles.

Each of the reference branches serves one user. VREFM serves the monitor alone, so the switched
side cannot disturb the thresholds. VREFR feeds the soft start, which is discharged at every wake,
and VREFL serves power-good, which must stay at 0.600 V while the regulator comes up.

## 2. Ports

The macro is `.subckt cunagate VSTO VSS VOUT CLK EN READY PGOOD`, with the ports below.

| port  | direction | domain | function |
|-------|-----------|--------|----------|
| VSTO  | supply in | 0 to 3.0 V | storage capacitor, the only supply |
| VSS   | ground    | | ground and substrate |
| VOUT  | supply out | 1.2 V | regulated sensor domain, 100 pF on chip |
| CLK   | input     | 1.2 V | sequencer clock, 1 MHz |
| EN    | input     | 1.2 V | platform enable, asynchronous |
| READY | output    | 1.2 V | load released from reset, active high |
| PGOOD | output    | 1.2 V | VOUT above its power-good threshold |

## 3. Operation

A wake-up runs as follows. The monitor trips when storage crosses 2.10 V and SWON rises. The switch
closes in about 100 ns (its turn-on is slowed to limit the inrush). The regulator's bias settles and
its hold releases about 1.3 us after closing. Until then GATE, EO and X1 are held on the pass-off side
and VREFS is held at 0 V. VREFS then rises from VREFR with a time constant of about 1.3 us, and VOUT
follows at twice VREFS. PGOOD rises at 1.05 V, and READY rises 16 to 19 clock cycles later.

When storage falls through about 1.90 V, SWON falls. PGOOD falls within a few ns through its
VOUT-domain copy of SWON, which clears the sequencer and drops READY. VOUT then decays through the
load.

From empty storage the bandgap's start-up holds the amplifier output on a clamp until a core check
(VREFM against the 10/14 tap of leg A) passes and the amplifier has taken over; a core that falls back
below its check is started again. BGOK, which enables the monitor, follows the same check, so the
monitor cannot act on a reference that is still low. On the cold start from the solar cell the
reference is within 1.4 % as storage passes 2.00 V at tt and 0.6 % at fast_hot, and the first
closing comes at 2.148 V and 2.139 V. At slow_cold the mirrors need about 1.0 V of gate, so the core
comes alive only near 1.5 V of storage, is still 22 % low at 2.00 V, and the first closing comes at
2.246 V. After a light-off the reference keeps running, and it is within 0.68 % at every corner
as storage passes 2.00 V again. Section 5 lists the cold start as open.

The monitor's hysteresis is a switch of its divider tap. The rising tap reaches the comparator
directly, and the falling tap through 3 Mohm, so after a closing the comparator's input moves to
the falling ratio over about 3 us. Its input pair then moves no charge into VREFM in a step, and
VREFM moves by at most 4.5 mV around a closing.

## 4. Functions

Every function of the macro is listed below with the bench that shows it. Every figure in this
datasheet comes from a simulation with the kit's models: the LDO core extracted from its drawn
layout, every other block from its schematic. The Python model is not built, so no figure comes
from it.

| function | block | bench |
|----------|-------|-------|
| storage thresholds with hysteresis | bandgap, monitor | threshold, ramp |
| switch that stays open below the threshold from cold | monitor, power_switch | ramp |
| regulation to 1.20 V | ldo_core, ldo_feedback, cout | regulation |
| rejection of storage ripple | ldo_core, bandgap | rejection |
| loop stability at FB and at GATE | ldo_core | loop |
| hold-up under pulsed load | ldo_core, cout | pulsed |
| soft-started wake-up | ldo_core, ldo_feedback | wake, proof |
| power-good with defined power-down | power_good | power_good, wake, proof |
| release 16 to 19 cycles after power-good | sequencer | sequencer, proof |
| reference start-up and its loop | bandgap | startup, reference_loop |
| supply current | whole macro | supply |

## 5. Results

The results of the last sign-off run are tabulated in section 2 of the README, with the corner and
the status of each row. Every row that is not met, with its best figure and its reason, is listed
in signoff/pending. The main open items are these, from the sign-off run of CI on 2026-12-25:

- at slow_cold the cold start leaves the reference 22 % low as storage passes 2.00 V, so the first
  closing comes at 2.246 V and the wake-up from cold takes 12.2 us;
- the reference spreads with about 7.5 mV sigma, so one of the 30 samples leaves the rising
  threshold's limits at fast_hot (2.017 V, 2.017 to 2.178 V over all corners), and two leave the
  output's (1.157 to 1.244 V).

## 6. Simulation conditions

Every simulation of signoff/cunagate.toml uses `method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5 rshunt=1e12 cshunt=1e-14 trtol=1 klu`. The shunt capacitance
puts 10 fF on every node, which stands for the wire load that the schematics lack. It is also what
lets ngspice through the clock edges of the kit's standard cells (design note 'Whole-macro transients: timestep too small').
The whole-macro benches run the sequencer as the synthesised netlist of kit cells at transistor
level. The clock is driven through 2 kohm into 100 fF. The bench loads are kit MOS mirrors, which
carry no current at 0 V. The solar cell is a single-diode model fitted at 10 klux to 2.45 V open
circuit, 0.7 mA short circuit and 1.9 V at maximum power (n Ns Vt = 0.26 V), held at 25 C at every
corner.
