ramp bench: slow storage ramp to 3.0 V and back

* ------------------------------------------------------------------------------------------------------
* Storage and macro
* ------------------------------------------------------------------------------------------------------
.include $ROOT/cells/cunagate.spice
.include $ROOT/benches/loads.spice

* 10 mV/us throughout, with 1 ms held at 1.65 V just below BGOK.
Vsto   sto_src 0  pwl(0 0  165u 1.65  1165u 1.65  1300u 3.0  1440u 1.6)
Rsto   sto_src vsto  100

Xdut   vsto 0 vout clk en ready pgood  cunagate

* The clock is held low: the sequencer plays no part in the thresholds, and 1,440 clock
* cycles would triple the run time. A 100 ns step resolves 1 mV of the ramp.
Vclk   clk 0  0
Ven    en_src 0  {vlogic}
Ren    en_src en  10k

Xload  vout 0  load_dc i=30u

* ------------------------------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------------------------------
* The switch counts as conducting once its gate is 0.7 V below storage, about the threshold
* of the hv PMOS. Below 0.7 V of storage nothing can conduct, whatever the gate does.
.control
set num_threads=1
save v(vsto) v(xdut.swon) v(xdut.xswitch.swgate)
tran 20n 1440u 0 100n
let conducting = (v(vsto) - v(xdut.xswitch.swgate)) gt 0.7
let rising     = time lt 1300u
let masked     = v(vsto) + 10 * (1 - conducting * rising)
let lowest_closed_v = vecmin(masked)
let swl = v(xdut.swon) - 0.5 * v(vsto)
meas tran t_fall when swl=0 fall=1 from=1300u
meas tran fall_after_3v0_v find v(vsto) at=t_fall
if lowest_closed_v < 9
  echo "lowest_closed_v = $&lowest_closed_v"
else
  echo "error: the switch never conducted on the rising ramp"
end
echo "fall_after_3v0_v = $&fall_after_3v0_v"
.endc
.end
