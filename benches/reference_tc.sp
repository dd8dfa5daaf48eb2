reference_tc bench: VREFM of the bandgap alone over temperature

* ------------------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------------------

Vsup   src    0      dc {vdd}
Rsrc   src    vsto   1k
Xbg    vsto 0 vrefm vrefl vrefr nbias bgok ampout ampout  bandgap

* reference loads
Xpgl   pgn    vrefl  pgt    vsto   sg13_hv_pmos w=4u   l=2u
Vpgt   pgt    0      1.0
Xssr   vrefr  vrefs  0      rhigh  w=0.5u l=170u
Cssr   vrefs  0      0.1p

* ------------------------------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------------------------------

* Each operating point is found by a transient from power-up, so no point lands in the core's
* low-current state. The coefficient is the box method's: the spread of VREFM over -40 to 85 C
* divided by its mean and by 125 K.
.control
set num_threads=1
save v(vrefm)
optran 0 0 0 50n 50u 0
set values = ( )
foreach t -40 -15 10 35 60 85
  option temp = $t
  op
  let vrefm_at_temp_v = v(vrefm)
  if abs(vrefm_at_temp_v - 0.6) > 0.03
    echo "Error: VREFM at $&vrefm_at_temp_v V at $t C, outside 0.600 V +/-5 %"
    quit 1
  end
  echo "vrefm_at_temp_v = $&vrefm_at_temp_v"
  set values = ( $values $&vrefm_at_temp_v )
end
compose vrefm_t values $values
let tc_ppm = 1e6 * (vecmax(vrefm_t) - vecmin(vrefm_t)) / mean(vrefm_t) / 125
echo "tc_ppm = $&tc_ppm"
.endc
.end
