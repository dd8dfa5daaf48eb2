startup bench: bandgap with the monitor, storage ramp from 0 V

.param ramp_us=1

* ------------------------------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------------------------------

Vramp  src    0      pwl(0 0 {ramp_us*1u} {vdd} 1400u {vdd})
Rsrc   src    vsto   1k

* ------------------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------------------

Xbg    vsto 0 vrefm vrefl vrefr nbias bgok ampout ampout  bandgap
Xmon   vsto 0 vrefm nbias bgok swon                       monitor

* reference loads
Xpgl   pgn    vrefl  pgt    vsto   sg13_hv_pmos w=4u   l=4u
Vpgt   pgt    0      1.0
Xssr   vrefr  vrefs  0      rhigh  w=0.5u l=100u
Cssr   vrefs  0      3p

* switch driver input
Xlp    swn    swon   vsto   vsto   sg13_hv_pmos w=1u   l=0.45u
Xln    swn    swon   0      0      sg13_hv_nmos w=0.5u l=0.45u

* ------------------------------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------------------------------

* The margin is VREFM less the rising tap, taken only while BGOK is high and storage is below 2.10 V.
.control
set num_threads=1
save v(vsto) v(vrefm) v(vrefl) v(vrefr) v(bgok)
* A 1 us maximum step stopped the 1 ms ramp with "timestep too small" in the npn13G2 at
* slow_cold and fast_hot.
tran 0.2u 1400u 0 0.25u
meas tran vrefm_v find v(vrefm) at=1400u
meas tran vrefl_v find v(vrefl) at=1400u
meas tran vrefr_v find v(vrefr) at=1400u
echo "vref_v = $&vrefm_v"
echo "vref_v = $&vrefl_v"
echo "vref_v = $&vrefr_v"
* BGOK may never rise, as when the reference does not start: the figure then reads -1.
let bgok_rise_v = -1
meas tran bgok_rise_v find v(vsto) when v(bgok)=0.9 rise=1
echo "bgok_rise_v = $&bgok_rise_v"
let high = (v(bgok) gt 0.5*v(vsto)) and (v(vsto) lt 2.1) and (v(vsto) gt 0.5)
let margin = v(vrefm) - 0.2857*v(vsto) + 10*(1 - high)
let vrefm_margin_min_v = vecmin(margin)
echo "vrefm_margin_min_v = $&vrefm_margin_min_v"
.endc
.end
