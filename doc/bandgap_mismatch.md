# Bandgap mismatch record

The bandgap alone was run with 30 mismatch samples at each corner by `make bandgap-record` on
2026-12-24 (`signoff sim signoff/cunagate.toml startup --corner tt,slow_cold,fast_hot --samples 30
--at ramp_us=1`), on the schematic, with the monitor attached and storage stepped to the corner's
voltage in 1 us. Each figure is the value 1.4 ms after the step. The spread of the three outputs is
given below in volts.

| corner | VREFM range | VREFM sigma | VREFL sigma | VREFR sigma |
|--------|-------------|-------------|-------------|-------------|
| tt | 0.5801 to 0.6177 | 0.00785 | 0.00735 | 0.00736 |
| slow_cold | 0.5816 to 0.6212 | 0.00807 | 0.00776 | 0.00745 |
| fast_hot | 0.5793 to 0.6154 | 0.00786 | 0.00722 | 0.00751 |

The sigma is about 7.5 mV at every corner, twice the 3.5 mV that the budgets of the rising
threshold and the output assume. VREFM and VREFL move largely together over the samples (correlation
0.93, 0.91 and 0.95 at tt, slow_cold and fast_hot, with 2.8, 3.4 and 2.5 mV sigma of their
difference), so most of the spread comes from the core rather than from the output mirrors. Every sample started on this step, including
slow_cold, where the slower charge from the solar cell leaves many samples stuck.
