step bench: storage stepped from 0 V in 1 us, 30 uA

* ------------------------------------------------------------------------------------------------------
* Storage and macro
* ------------------------------------------------------------------------------------------------------
.include $ROOT/cells/cunagate.spice
.include $ROOT/benches/loads.spice

.param step_v=3.0

* A bench supply and its lead: storage is within 10 mV of the step 2 us after the step starts.
Vsto   sto_src 0  pwl(0 0  1u {step_v})
Rsto   sto_src vsto  100
Csto   vsto 0  2.2n
Vstep  target 0  {step_v}

Xdut   vsto 0 vout clk en ready pgood  cunagate

* The clock is held low: the sequencer plays no part in the closing or in the output's peak.
Vclk   clk 0  0
Ven    en_src 0  {vlogic}
Ren    en_src en  10k

Xload  vout 0  load_dc i=30u

* ------------------------------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------------------------------
* The switch counts as conducting once its gate is 0.7 V below storage, as in the ramp bench.
* A step that ends below 2.18 V need not close the switch. There the figure is printed even when
* the switch never conducts, as storage plus 10 V, and only a conduction fails the row. Above it,
* a switch that never conducts prints no figure.
.control
set num_threads=1
save v(vsto) v(vout) v(target) v(xdut.bgok) v(xdut.vrefm) v(xdut.xswitch.swgate)
* The run lasts six times the 10 us wake time, so a slow start of the reference still shows its
* closing.
tran 10n 60u 0 20n
let conducting = (v(vsto) - v(xdut.xswitch.swgate)) gt 0.7
let masked     = v(vsto) + 10 * (1 - conducting)
let lowest_closed_v = vecmin(masked)
let may_stay_open = v(target)[0] lt 2.18
if lowest_closed_v < 9 or may_stay_open
  echo "lowest_closed_v = $&lowest_closed_v"
else
  echo "the switch never conducted after the step"
end

* margin of the reference over the rising tap
* With BGOK never high below 2.10 V of storage, as on a fast step, the figure reads near 10 V.
let high = (v(xdut.bgok) gt 0.5*v(vsto)) and (v(vsto) lt 2.1) and (v(vsto) gt 0.5)
let margin = v(xdut.vrefm) - 0.2857*v(vsto) + 10*(1 - high)
let vrefm_margin_min_v = vecmin(margin)
echo "vrefm_margin_min_v = $&vrefm_margin_min_v"

* output peak
let vout_max_v = vecmax(v(vout))
echo "vout_max_v = $&vout_max_v"
.endc
.end
