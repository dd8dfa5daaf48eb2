startup_cell bench: reference settling as the solar cell charges storage

.include $ROOT/benches/solar_cell.spice

* ------------------------------------------------------------------------------------------------------
* Harvester and storage
* ------------------------------------------------------------------------------------------------------

* A cold start from empty storage, then 40 us of darkness, which takes storage down near 1.4 V,
* and light again. Each error is taken as storage passes 2.00 V on the way up.
Vlux   lux    0      pwl(0 5 60u 5 61u 0 101u 0 102u 5)
Xcell  vsto   0      lux    solar_cell
Csto   vsto   0      2.2n

* ------------------------------------------------------------------------------------------------------
* Reference and monitor
* ------------------------------------------------------------------------------------------------------

Xbg    vsto 0 vrefm vrefl vrefr nbias bgok ampout ampout  bandgap
Xmon   vsto 0 vrefm nbias bgok swon                       monitor

* power_good input and soft-start load
Xpgl   pgn    vrefl  pgt    vsto   sg13_hv_pmos w=4u   l=2u
Vpgt   pgt    0      1.0
Xssr   vrefr  vrefs  0      rhigh  w=0.5u l=170u
Cssr   vrefs  0      0.1p

.ic v(vsto)=0

* ------------------------------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------------------------------

.control
set num_threads=1
save v(vsto) v(vrefm) v(bgok) v(swon)
tran 10n 140u

let t_cold = -1
let t_relight = -1
meas tran t_cold     when v(vsto)=2.0 rise=1
meas tran t_relight  when v(vsto)=2.0 rise=2
if t_cold < 0 or t_relight < 0
  echo "Error: storage did not pass 2.00 V twice"
  quit 1
end
meas tran vrefm_cold     find v(vrefm) at=t_cold
meas tran vrefm_relight  find v(vrefm) at=t_relight
meas tran vrefm_final1   avg  v(vrefm) from=55u  to=59u
meas tran vrefm_final2   avg  v(vrefm) from=135u to=139u
let error_cold    = 100 * abs(vrefm_cold/vrefm_final1 - 1)
let error_relight = 100 * abs(vrefm_relight/vrefm_final2 - 1)
echo "vrefm_error_pct = $&error_cold"
echo "vrefm_error_pct = $&error_relight"
echo "vrefm_cold_error_pct = $&error_cold"
echo "vrefm_relight_error_pct = $&error_relight"
.endc
.end
