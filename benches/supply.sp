supply bench: storage current with the switch open and closed

* ------------------------------------------------------------------------------------------------------
* Storage and macro
* ------------------------------------------------------------------------------------------------------
.include $ROOT/cells/cunagate.spice
.include $ROOT/benches/loads.spice

* Open state on a rising approach to 2.0 V, 40 us after the ramp; closed state after 2.3 V and
* back to 2.1 V, from 30 us after READY.
Vsto   sto_src 0  pwl(0 0  20u 2.0  80u 2.0  90u 2.3  100u 2.1)
Rsto   sto_src vsto  10

Xdut   vsto 0 vout clk en ready pgood  cunagate

Vclk   clk_src 0  pulse(0 {vlogic} 0.5u 5n 5n 495n 1u)
Rclk   clk_src clk  2k
Cclk   clk 0  100f
Ven    en_src 0  {vlogic}
Ren    en_src en  10k

Vmeter vout vout_load  0
Xload  vout_load 0  load_dc i=30u

* ------------------------------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------------------------------
* Currents are averaged over whole clock periods. A figure is printed only if the switch gate
* shows the state that it claims.
.control
set num_threads=1
save v(vsto) v(xdut.xswitch.swgate) i(Vsto) i(Vmeter)
tran 10n 160u
meas tran i_open  avg i(Vsto) from=60u to=80u
meas tran i_sto   avg i(Vsto) from=140u to=160u
meas tran i_load  avg i(Vmeter) from=140u to=160u
meas tran gate_open   min v(xdut.xswitch.swgate) from=60u to=80u
meas tran sto_open    min v(vsto) from=60u to=80u
meas tran gate_closed max v(xdut.xswitch.swgate) from=140u to=160u
let off_ua    = -i_open * 1e6
let active_ua = (-i_sto - i_load) * 1e6
if gate_open > sto_open - 0.1
  echo "off_ua = $&off_ua"
else
  echo "error: switch not open at 2.0 V"
end
if gate_closed < 0.2
  echo "active_ua = $&active_ua"
else
  echo "error: switch not closed at 2.1 V"
end
.endc
.end
