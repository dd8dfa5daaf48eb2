wake bench: cold start, power-down and wake-up at 5 klux, 10 and 100 uA

* ------------------------------------------------------------------------------------------------------
* Harvester and storage
* ------------------------------------------------------------------------------------------------------
.include $ROOT/cells/cunagate.spice
.include $ROOT/benches/solar_cell.spice
.include $ROOT/benches/loads.spice

.param iwake=10u

* Cold start from empty storage, a light-off of 8 us at 150 us, and a second wake when light returns.
Vlux   lux 0  pwl(0 5  150u 5  151u 0  158u 0  159u 5)
Xcell  vsto 0 lux  solar_cell
Csto   vsto 0  2.2n

* ------------------------------------------------------------------------------------------------------
* Macro, platform and load
* ------------------------------------------------------------------------------------------------------
Xdut   vsto 0 vout clk en ready pgood  cunagate

* The clock is held low: READY is judged in the proof bench, and the clock would triple the run.
Vclk   clk 0  0
Ven    en_src 0  {vlogic}
Ren    en_src en  10k
Vlevel level 0  {vlogic}

Xload  vout 0  load_dc i={iwake}

.ic v(vsto)=0

* ------------------------------------------------------------------------------------------------------
* Runs at 10 and 100 uA
* ------------------------------------------------------------------------------------------------------
* Each delay runs from the storage crossing of 2.10 V, or of the closing level if the switch
* closed lower, so a low threshold cannot shorten it. The cold start and the second wake are
* both judged.
.control
set num_threads=1
save v(vsto) v(xdut.swon) v(vout) v(pgood) v(level) v(xdut.vrefm)
foreach load 10u 100u
  destroy all
  alterparam iwake = $load
  reset
  * A 50 ns step stalled the crossed corners slow_cold_bcs and fast_hot_wcs near the first closing.
  tran 10n 185u 0 20n
  let half = v(level)[0] / 2
  let swl = v(xdut.swon) - 0.5 * v(vsto)
  echo "wake run at $load load"

  * cold start
  meas tran t_close when swl=0 rise=1
  meas tran v_close find v(vsto) at=t_close
  let cross_level = v_close
  if v_close > 2.10
    let cross_level = 2.10
  end
  meas tran t_cross when v(vsto)=$&cross_level rise=1
  meas tran t_pgood when v(pgood)=$&half rise=1
  meas tran vout_pgood find v(vout) at=t_pgood
  meas tran vout_peak max v(vout) from=$&t_close to=149u
  let pg_delay_us = (t_pgood - t_cross) * 1e6
  echo "cold_close_v = $&v_close"
  echo "pg_delay_us = $&pg_delay_us"
  echo "vout_at_pgood_v = $&vout_pgood"
  echo "vout_peak_v = $&vout_peak"

  * power-down
  meas tran t_open when swl=0 fall=1 from=$&t_close
  meas tran t_pgoff when v(pgood)=$&half fall=1
  let pg_off_ns = (t_pgoff - t_open) * 1e9
  echo "pg_off_ns = $&pg_off_ns"

  * second wake
  meas tran t_close2 when swl=0 rise=2
  meas tran v_close2 find v(vsto) at=t_close2
  let cross_level2 = v_close2
  if v_close2 > 2.10
    let cross_level2 = 2.10
  end
  meas tran t_cross2 when v(vsto)=$&cross_level2 rise=2
  meas tran t_pgood2 when v(pgood)=$&half rise=2
  meas tran vout_pgood2 find v(vout) at=t_pgood2
  meas tran vout_peak2 max v(vout) from=$&t_close2 to=185u
  let kick_from = t_close2 - 0.2u
  let kick_to = t_close2 + 5u
  meas tran vrefm_pp pp v(xdut.vrefm) from=$&kick_from to=$&kick_to
  let vrefm_kick_mv = vrefm_pp * 1e3
  let pg_delay2_us = (t_pgood2 - t_cross2) * 1e6
  echo "pg_delay_us = $&pg_delay2_us"
  echo "vout_at_pgood_v = $&vout_pgood2"
  echo "vout_peak_v = $&vout_peak2"
  echo "vrefm_kick_mv = $&vrefm_kick_mv"
end
.endc
.end
