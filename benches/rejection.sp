rejection bench: storage to output rejection at 100 uA

.param iload=100u
.include $ROOT/benches/loads.spice

* ------------------------------------------------------------------------------------------------------
* Storage, bandgap and closed switch
* ------------------------------------------------------------------------------------------------------

* The bandgap sits on the same source, so its own rejection is counted.
Vsto   src    0      dc {vdd} ac 1
Rsto   src    vsto   10
.include $ROOT/benches/supply_side.spice
Vswon  swon   0      {vdd}

* ------------------------------------------------------------------------------------------------------
* Regulator
* ------------------------------------------------------------------------------------------------------

Xcore  vsw    0      vrefs  fb     vout   nbias  gate   gate   ldo_core
Xfb    vsto   vout   0      fb     pgt    vrefr  vrefs  swon   ldo_feedback
Xcout  vout   0      cout
Xload  vout   0      load_dc i={iload}

* ------------------------------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------------------------------

.control
set num_threads=1
save vsto vout vrefm vrefr

* The bandgap has a second, low-current solution, so the operating point comes from a transient
* after power-up alone, with Newton, gmin and source stepping switched off. Its step is 50 ns,
* because 100 ns steps stopped at once at slow_cold and 2.5 V (singular matrix in an rhigh).
optran 0 0 0 50n 50u 0
op

* reference check
if length(v(vrefm)) = 0
  echo "Error: rejection found no operating point"
  quit 1
end
let vrefm_v = v(vrefm)
let vout_v = v(vout)
if abs(vrefm_v - 0.6) > 0.03
  echo "Error: VREFM at $&vrefm_v V, outside 0.600 V +/-5 %"
  quit 1
end
echo "vrefm_v = $&vrefm_v"
echo "vout_v = $&vout_v"

ac dec 20 1k 10meg
let rejection = db(v(vsto)/v(vout))
let reference = db(v(vsto)/v(vrefr))
wrdata rejection.dat rejection

* A failed meas keeps the value it had, so each starts far out of range and is checked.
let psrr_10k_db = -1000
let psrr_1m_db = -1000
let vrefr_10k_db = -1000
meas ac psrr_10k_db      find rejection at=10k
meas ac psrr_1m_db       find rejection at=1meg
meas ac vrefr_10k_db     find reference at=10k
if psrr_10k_db < -999 or psrr_1m_db < -999 or vrefr_10k_db < -999
  echo "Error: rejection measure failed"
  quit 1
end
.endc
.end
