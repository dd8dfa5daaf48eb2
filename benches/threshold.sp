threshold bench: storage triangle through both monitor thresholds

* A shunt of 1 Tohm on every node keeps the bipolar thermal nodes from stalling the transient.
.option rshunt=1e12

* ------------------------------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------------------------------

* The bandgap starts on a short ramp and settles at 1.85 V, below the lowest rising threshold,
* before the 2 mV/us triangle.
Vramp  src    0      pwl(0 0 30u 1.85 100u 1.85 325u 2.3 625u 1.7)
Rsrc   src    vsto   1k

* Storage as in the macro's use. Without it the switching current of the comparator's output
* pulled VSTO down through the source by about 18 mV at the very moment the threshold is read.
Csto   vsto   0      2.2n

* ------------------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------------------

Xbg    vsto 0 vrefm vrefl vrefr nbias bgok ampout ampout  bandgap
Xmon   vsto 0 vrefm nbias bgok swon                       monitor

* switch driver input
Xlp    swn    swon   vsto   vsto   sg13_hv_pmos w=1u   l=0.45u
Xln    swn    swon   0      0      sg13_hv_nmos w=0.5u l=0.45u
Cswn   swn    0      2f

* ------------------------------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------------------------------

.control
set num_threads=1
save v(vsto) v(swon) v(vrefm)
tran 0.25u 625u 0 0.25u
meas tran rise_v find v(vsto) when v(swon)=1.0 rise=1
meas tran fall_v find v(vsto) when v(swon)=1.0 fall=1
let hysteresis_mv = (rise_v - fall_v) * 1000
echo "rise_v = $&rise_v"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
