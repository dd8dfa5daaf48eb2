reference bench: bandgap alone at the corner's storage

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

* The operating point is found by a transient from power-up, so it never lands in the core's
* low-current state.
.control
set num_threads=1
save v(vrefm) v(vrefl) v(vrefr)
optran 0 0 0 50n 50u 0
op
let vrefm_v = v(vrefm)
if abs(vrefm_v - 0.6) > 0.03
  echo "Error: VREFM at $&vrefm_v V, outside 0.600 V +/-5 %"
  quit 1
end
echo "vref_v = $&v(vrefm)"
echo "vrefl_v = $&v(vrefl)"
echo "vrefr_v = $&v(vrefr)"
.endc
.end
