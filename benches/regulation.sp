regulation bench: output voltage at one storage voltage and load

.param iload=30u
.include $ROOT/benches/loads.spice

* ------------------------------------------------------------------------------------------------------
* Storage, bandgap and closed switch
* ------------------------------------------------------------------------------------------------------

Vsto   src    0      {vdd}
Rsto   src    vsto   10
.include $ROOT/benches/supply_side.spice
Vswon  swon   0      {vdd}

* ------------------------------------------------------------------------------------------------------
* Regulator
* ------------------------------------------------------------------------------------------------------

* zero-volt sources for the core's own supply current
Vcore  vsw    vsw_c  0
Vpass  vout_c vout   0
Xcore  vsw_c  0      vrefs  fb     vout_c nbias  gate   gate   ldo_core
Xfb    vsto   vout   0      fb     pgt    vrefr  vrefs  swon   ldo_feedback
Xcout  vout   0      cout
Xload  vout   0      load_dc i={iload}

* ------------------------------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------------------------------

.control
set num_threads=1
save vout vrefm xcore.eo vcore#branch vpass#branch

* The bandgap has a second, low-current solution, so the operating point comes from a transient
* after power-up alone, with Newton, gmin and source stepping switched off. Its step is 50 ns,
* because 100 ns steps stopped at once at slow_cold and 2.5 V (singular matrix in an rhigh).
optran 0 0 0 50n 50u 0
op

* reference check
if length(v(vrefm)) = 0
  echo "Error: regulation found no operating point"
  quit 1
end
let vrefm_v = v(vrefm)
if abs(vrefm_v - 0.6) > 0.03
  echo "Error: VREFM at $&vrefm_v V, outside 0.600 V +/-5 %"
  quit 1
end

let vout_v = v(vout)
let gate_margin_v = v(xcore.eo) - 0.1
let core_ua = (i(vcore) - i(vpass))*1e6
echo "vrefm_v = $&vrefm_v"
echo "vout_v = $&vout_v"
echo "gate_margin_v = $&gate_margin_v"
echo "core_ua = $&core_ua"
.endc
.end
