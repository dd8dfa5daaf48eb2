model threshold bench: monitor thresholds, their delay and the off current

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ------------------------------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------------------------------

* As the threshold bench up to the slow triangle, with two flat steps for the off current (1.85 V
* and 2.00 V) and then a fast rise and fall at about the slope of the cell at 5 klux on 2.2 nF.
* The fast edges stop at 1.75 V, above BGOK's falling level, so that BGOK stays high.
Vramp  src    0      pwl(0 0  30u 1.85  100u 1.85  110u 2.0  130u 2.0  280u 2.3  580u 1.75
+                        600u 1.75  604u 2.35  620u 2.35  624u 1.75  640u 1.75)
Rsrc   src    vsto   1k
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
set wr_singlescale
set wr_vecnames
save vsto swon vrefm vramp#branch

* The stimulus starts at 0 V, so the transient operating point is that of an empty storage, and the
* bandgap starts up during the ramp as in the macro.
optran 0 0 0 50n 50u 0
tran 0.25u 640u 0 0.25u

* reference check on the 2.00 V step
let vrefm_v = -1
meas tran vrefm_v find v(vrefm) at=125u
if abs(vrefm_v - 0.6) > 0.03
  echo "Error: VREFM at $&vrefm_v V, outside 0.600 V +/-5 %"
  quit 1
end
echo "vrefm_v = $&vrefm_v"
wrdata threshold.txt vsto swon vramp#branch
echo "threshold_done = 1"
.endc
.end
