loop bench: regulator loop gain broken at FB and at GATE by Tian's method

.param iload=30u
.include $ROOT/benches/loads.spice

* ------------------------------------------------------------------------------------------------------
* Storage, bandgap and closed switch
* ------------------------------------------------------------------------------------------------------

Vsto   src    0      {vdd}
Rsto   src    vsto   10
.include $ROOT/benches/supply_side.spice
Vswon  swon   0      {vdd}

* ------------------------------------------------------------------------------------------------------
* Regulator with its two probes
* ------------------------------------------------------------------------------------------------------

* Each probe is a zero-volt source in series with the loop and a zero current into its driven side.
* Only one probe is excited at a time.
Xcore  vsw    0      vrefs  fb_in  vout   nbias  gdrv   gate   ldo_core
Xfb    vsto   vout   0      fb     pgt    vrefr  vrefs  swon   ldo_feedback
Xcout  vout   0      cout
Xload  vout   0      load_dc i={iload}

Vfb    fb_in  fb     dc 0 ac 0
Ifb    0      fb     dc 0 ac 0
Vgate  gate   gdrv   dc 0 ac 0
Igate  0      gdrv   dc 0 ac 0

* ------------------------------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------------------------------

.control
set num_threads=1
save fb fb_in gate gdrv vout vrefm vfb#branch vgate#branch

* The bandgap has a second, low-current solution, so the operating point comes from a transient
* after power-up alone, with Newton, gmin and source stepping switched off. Its step is 50 ns,
* because 100 ns steps stopped at once at slow_cold and 2.5 V (singular matrix in an rhigh).
* Every ac run finds its own operating point, so none is run on its own, and keepopinfo keeps
* each one for the reference check.
optran 0 0 0 50n 50u 0
option keepopinfo

* four injections
alter @vfb[acmag]=1
ac dec 40 100 1g
alter @vfb[acmag]=0
alter @ifb[acmag]=1
ac dec 40 100 1g
alter @ifb[acmag]=0
alter @vgate[acmag]=1
ac dec 40 100 1g
alter @vgate[acmag]=0
alter @igate[acmag]=1
ac dec 40 100 1g

* reference check of every operating point
foreach point op1 op2 op3 op4
  setplot $point
  if length(v(vrefm)) = 0
    echo "Error: loop found no operating point"
    quit 1
  end
  let vrefm_v = v(vrefm)
  if abs(vrefm_v - 0.6) > 0.03
    echo "Error: VREFM at $&vrefm_v V, outside 0.600 V +/-5 %"
    quit 1
  end
end
setplot op1
let vrefm_v = v(vrefm)
let vout_v = v(vout)
echo "vrefm_v = $&vrefm_v"
echo "vout_v = $&vout_v"

* FB break
setplot ac2
let tv = -ac1.v(fb)/ac1.v(fb_in)
let ti = -(ac2.vfb#branch + 1)/ac2.vfb#branch
let t = (tv*ti - 1)/(2 + tv + ti)
let tdb = db(t)
* phase is unwrapped, so the margin is folded back into one turn
let tph = 180 + 180/pi*cph(t)

* A failed meas keeps the value it had, so each starts from -1 and is checked.
let fb_ugf = -1
meas ac fb_ugf when tdb=0 fall=last
if fb_ugf < 0
  echo "Error: FB break has no unity-gain crossing"
  quit 1
end
let fb_pm = -1000
meas ac fb_pm  find tph at=fb_ugf
if fb_pm < -999
  echo "Error: FB break has no phase at its crossing"
  quit 1
end
meas ac fb_dc_db find tdb at=100
let phase_margin_deg = fb_pm - 360*floor((fb_pm + 180)/360)
let ugf_khz = fb_ugf/1000
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_khz = $&ugf_khz"
wrdata fb_break.txt tdb tph

* GATE break
setplot ac4
let tv = -ac3.v(gdrv)/ac3.v(gate)
let ti = -(ac4.vgate#branch + 1)/ac4.vgate#branch
let t = (tv*ti - 1)/(2 + tv + ti)
let tdb = db(t)
let tph = 180 + 180/pi*cph(t)

let gate_ugf = -1
meas ac gate_ugf when tdb=0 fall=last
if gate_ugf < 0
  echo "Error: GATE break has no unity-gain crossing"
  quit 1
end
let gate_pm = -1000
meas ac gate_pm  find tph at=gate_ugf
if gate_pm < -999
  echo "Error: GATE break has no phase at its crossing"
  quit 1
end
let phase_margin_deg = gate_pm - 360*floor((gate_pm + 180)/360)
let gate_ugf_khz = gate_ugf/1000
echo "phase_margin_deg = $&phase_margin_deg"
echo "gate_ugf_khz = $&gate_ugf_khz"
wrdata gate_break.txt tdb tph
.endc
.end
