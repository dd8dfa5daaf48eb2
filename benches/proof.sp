proof bench: cold start at 5 klux and two gated cycles

* ------------------------------------------------------------------------------------------------------
* Harvester and storage
* ------------------------------------------------------------------------------------------------------
.include $ROOT/cells/cunagate.spice
.include $ROOT/benches/solar_cell.spice
.include $ROOT/benches/loads.spice

* Light in klux. The first light-off waits for READY after the cold start. It is short, so storage
* is still above 1.70 V when light returns. The second lasts 40 us, so storage is near 1.4 V, below
* BGOK, when light returns. Each light-off and the end of the run come about 7 us after READY at
* slow_cold, the slowest corner. With the 20 ns step this keeps the run within 15 minutes on one
* thread.
Vlux   lux 0  pwl(0 5  55u 5  56u 0  62u 0  63u 5  100u 5  101u 0  141u 0  142u 5)
Xcell  vsto 0 lux  solar_cell
Csto   vsto 0  2.2n

* ------------------------------------------------------------------------------------------------------
* Macro, platform and load
* ------------------------------------------------------------------------------------------------------
Xdut   vsto 0 vout clk en ready pgood  cunagate

Vclk   clk_src 0  pulse(0 {vlogic} 0.5u 5n 5n 495n 1u)
Rclk   clk_src clk  2k
Cclk   clk 0  100f
Ven    en_src 0  {vlogic}
Ren    en_src en  10k

Xload  vout 0  load_dc i=30u
Xpulse vout 0 ready  load_pulsed

.ic v(vsto)=0

* ------------------------------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------------------------------
.control
set num_threads=1
save v(vsto) v(xdut.swon) v(vout) v(pgood) v(ready) v(clk)
tran 10n 182u 0 20n
let vsto  = v(vsto)
let swon  = v(xdut.swon)
let vout  = v(vout)
let pgood = v(pgood)
let ready = v(ready)
let clk   = v(clk)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata proof.dat vsto swon vout pgood ready clk
.endc
.end
