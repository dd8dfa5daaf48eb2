pulsed bench: pulsed load on 30 uA, then a 10 uA load step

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

Xcore  vsw    0      vrefs  fb     vout   nbias  gate   gate   ldo_core
Xfb    vsto   vout   0      fb     pgt    vrefr  vrefs  swon   ldo_feedback
Xcout  vout   0      cout
Xload  vout   0      load_dc i=30u

* pulses from 5 us to 15 us
Ven    en     0      pwl(0 0 5u 0 5.002u {vlogic} 15u {vlogic} 15.002u 0)
Xpulse vout   0      en     load_pulsed i=50u

* 10 uA step at 20 us
Istep  0      sref   10u
XMsr   sref   sref   0      0      sg13_hv_nmos w=4u l=1u
XMso   smid   sref   0      0      sg13_hv_nmos w=4u l=1u
XMss   vout   sgate  smid   0      sg13_hv_nmos w=2u l=0.45u
Vsgate sgate  0      pwl(0 0 20u 0 20.002u 2)

* ------------------------------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------------------------------

.control
set num_threads=1
save vout vrefm

* The bandgap has a second, low-current solution, so the operating point comes from a transient
* after power-up alone, with Newton, gmin and source stepping switched off. Its step is 50 ns,
* because 100 ns steps stopped at once at slow_cold and 2.5 V (singular matrix in an rhigh).
optran 0 0 0 50n 50u 0
tran 2n 32u

* A failed meas keeps the value it had, so each starts from -1 and is checked.
let vrefm_v = -1
let settled = -1
let lowest = -1
let before = -1
let dip = -1
let peak = -1
let final = -1
meas tran vrefm_v  find v(vrefm) at=0
meas tran settled  avg v(vout) from=2u to=5u
meas tran lowest   min v(vout) from=5u to=15.5u
meas tran before   avg v(vout) from=17u to=20u
meas tran dip      min v(vout) from=20u to=24u
meas tran peak     max v(vout) from=20.5u to=28u
meas tran final    avg v(vout) from=28u to=32u
if vrefm_v < 0 or settled < 0 or lowest < 0 or before < 0 or dip < 0 or peak < 0 or final < 0
  echo "Error: pulsed measure failed"
  quit 1
end

* reference check
if abs(vrefm_v - 0.6) > 0.03
  echo "Error: VREFM at $&vrefm_v V, outside 0.600 V +/-5 %"
  quit 1
end

let undershoot_mv = (settled - lowest)*1000
let step_dip_mv = (before - dip)*1000
let step_ringing_mv = (peak - final)*1000
echo "undershoot_mv = $&undershoot_mv"
echo "step_dip_mv = $&step_dip_mv"
echo "step_ringing_mv = $&step_ringing_mv"
.endc
.end
