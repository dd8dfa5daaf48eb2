model noise bench: output noise at 100 uA and 30 uA, switch closed

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param iload=100u
.include $ROOT/benches/loads.spice

* KLU breaks .noise, and the header selects it, so this later option puts the Sparse solver back.
.option sparse

* ------------------------------------------------------------------------------------------------------
* Storage, bandgap and closed switch
* ------------------------------------------------------------------------------------------------------

Vsto   src    0      dc {vdd} ac 1
Rsto   src    vsto   10
.include $ROOT/benches/supply_side.spice
Vswon  swon   0      {vdd}

* ------------------------------------------------------------------------------------------------------
* Regulator
* ------------------------------------------------------------------------------------------------------

Vcore  vsw      vsw_core  0
Xcore  vsw_core 0         vrefs  fb     vout   nbias  gate   gate   ldo_core
Xfb    vsto     vout      0      fb     pgt    vrefr  vrefs  swon   ldo_feedback
Xcout  vout     0         cout
Vload  vout     vout_load 0
Xload  vout_load 0        load_dc i={iload}

* ------------------------------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 100 uA
save vsto vout vrefm vcore#branch vload#branch
optran 0 0 0 50n 50u 0
op
if length(v(vrefm)) = 0
  echo "Error: noise found no operating point"
  quit 1
end
let vrefm_v = v(vrefm)
if abs(vrefm_v - 0.6) > 0.03
  echo "Error: VREFM at $&vrefm_v V, outside 0.600 V +/-5 %"
  quit 1
end
echo "vrefm_100u_v = $&vrefm_v"

* The save list above would leave the noise analysis with nothing to keep.
delete all
noise v(vout) vsto dec 20 10 10meg
setplot previous
wrdata noise_100u.txt onoise_spectrum

* 30 uA
alter @i.xload.iref[dc]=30u
save vsto vout vrefm vcore#branch vload#branch
op
if length(v(vrefm)) = 0
  echo "Error: noise found no operating point at 30 uA"
  quit 1
end
let vrefm_v = v(vrefm)
if abs(vrefm_v - 0.6) > 0.03
  echo "Error: VREFM at $&vrefm_v V, outside 0.600 V +/-5 %"
  quit 1
end
let vout_v = v(vout)
let core_ua = vcore#branch * 1e6
let load_ua = vload#branch * 1e6
echo "vrefm_30u_v = $&vrefm_v"
echo "vout_30u_v = $&vout_v"
echo "core_30u_ua = $&core_ua"
echo "load_30u_ua = $&load_ua"
delete all
noise v(vout) vsto dec 20 10 10meg
setplot previous
wrdata noise_30u.txt onoise_spectrum
echo "noise_done = 1"
.endc
.end
