fast_rise bench: switch closing on a 210 mV/us storage rise

* ------------------------------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------------------------------
.include $ROOT/benches/loads.spice

* Storage rests at 1.8 V, below the falling threshold, while the reference settles, then rises at
* 210 mV/us, as after a light-off at 10 klux.
Vsto   sto_src 0      pwl(0 0  10u 1.8  60u 1.8  62.857u 2.4  66u 2.4)
Rsto   sto_src vsto   100
Csto   vsto   0       2.2n

* ------------------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------------------

Xbg    vsto 0 vrefm vrefl vrefr nbias bgok ampout ampout  bandgap
Xmon   vsto 0 vrefm nbias bgok swon                       monitor
Xsw    vsto 0 swon vsw                                    power_switch

* wire loads as in the macro
XCwrefm vrefm 0       cparasitic c=30f
XCwbias nbias 0       cparasitic c=40f
XCwswon swon  0       cparasitic c=20f

* regulator input stand-in
Cvsw   vsw    0       2p
Xload  vsw    0       load_dc i=30u

* ------------------------------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------------------------------

* Every delay runs from INP crossing VREFM. O1 is taken at half its level at that crossing, the
* logic at half of storage, and SWGATE 0.7 V below storage, where the switch starts to conduct.
* EN is informative only: negative when the enable was already high.
.control
set num_threads=1
save v(vsto) v(vrefm) v(swon) v(xmon.inp) v(xmon.o1) v(xmon.o2) v(xmon.swonb) v(xmon.en)
+ v(xsw.swgate)
tran 10n 66u 0 10n

* closing
let swl = v(swon) - 0.5 * v(vsto)
meas tran swl_rest find swl at=60u
if swl_rest > 0
  echo "Error: SWON was already high at 1.8 V"
  quit 1
end
let t_close = -1
meas tran t_close when swl=0 rise=1 from=60u
if t_close < 0
  echo "Error: SWON never rose on the fast rise"
  quit 1
end
meas tran v_close find v(vsto) at=$&t_close
echo "close_v = $&v_close"

* delay split
let input = v(xmon.inp) - v(vrefm)
meas tran t_cross when input=0 rise=last to=$&t_close
meas tran v_cross find v(vsto) at=$&t_cross
meas tran o1_cross find v(xmon.o1) at=$&t_cross
let o1l    = v(xmon.o1) - 0.5 * o1_cross
let o2l    = v(xmon.o2) - 0.5 * v(vsto)
let swonbl = v(xmon.swonb) - 0.5 * v(vsto)
let enl    = v(xmon.en) - 0.5 * v(vsto)
let gatel  = v(vsto) - v(xsw.swgate) - 0.7
meas tran t_o1    when o1l=0    fall=1 from=$&t_cross
meas tran t_o2    when o2l=0    rise=1 from=$&t_cross
meas tran t_swonb when swonbl=0 fall=1 from=$&t_cross
meas tran t_gate  when gatel=0  rise=1 from=$&t_cross
meas tran t_en    when enl=0    rise=last to=$&t_close
let delay_o1_ns     = (t_o1 - t_cross) * 1e9
let delay_o2_ns     = (t_o2 - t_cross) * 1e9
let delay_swonb_ns  = (t_swonb - t_cross) * 1e9
let delay_swon_ns   = (t_close - t_cross) * 1e9
let delay_swgate_ns = (t_gate - t_cross) * 1e9
let delay_en_ns     = (t_en - t_cross) * 1e9
echo "cross_v = $&v_cross"
echo "delay_o1_ns = $&delay_o1_ns"
echo "delay_o2_ns = $&delay_o2_ns"
echo "delay_swonb_ns = $&delay_swonb_ns"
echo "delay_swon_ns = $&delay_swon_ns"
echo "delay_swgate_ns = $&delay_swgate_ns"
echo "delay_en_ns = $&delay_en_ns"
.endc
.end
