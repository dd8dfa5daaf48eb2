core_loop bench: drawn LDO core on its own divider and 100 pF, loop broken at FB and at GATE

.param iload=30u
.include $ROOT/benches/loads.spice
.include $ROOT/cells/power_switch.spice
.include $ROOT/cells/ldo_feedback.spice
.include $ROOT/cells/cout.spice

* ------------------------------------------------------------------------------------------------------
* Storage, closed switch and reference
* ------------------------------------------------------------------------------------------------------

Vsto   src    0      {vdd}
Rsto   src    vsto   10
Xsw    vsto   0      vsto   vsw    power_switch
Vswon  swon   0      {vdd}

* The reference enters through 1 Mohm, about the bandgap's VREFR branch.
Vref   vref   0      0.6
Rref   vref   vrefr  1Meg

* ------------------------------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------------------------------

* 100 nA into a unit sink diode through a PMOS mirror, as the bandgap's NBIAS branch delivers it
Ibias  pdiode 0      100n
XMbp   pdiode pdiode vsto   vsto   sg13_hv_pmos w=1u l=4u
XMbc   nbias  pdiode vsto   vsto   sg13_hv_pmos w=1u l=4u
XMbn   nbias  nbias  0      0      sg13_hv_nmos w=1u l=4u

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
save fb fb_in gate gdrv vout vrefs vfb#branch vgate#branch

optran 0 0 0 50n 50u 0
op

* operating point check
if length(v(vout)) = 0
  echo "Error: core_loop found no operating point"
  quit 1
end
let vout_v = v(vout)
let vrefs_v = v(vrefs)
if abs(vout_v - 1.2) > 0.06
  echo "Error: VOUT at $&vout_v V, outside 1.20 V +/-5 %"
  quit 1
end
echo "vout_v = $&vout_v"
echo "vrefs_v = $&vrefs_v"

* FB break
alter @vfb[acmag]=1
ac dec 40 100 1g
alter @vfb[acmag]=0
alter @ifb[acmag]=1
ac dec 40 100 1g
alter @ifb[acmag]=0
let tv = -ac1.v(fb)/ac1.v(fb_in)
let ti = -(vfb#branch + 1)/vfb#branch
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
let phase_margin_deg = fb_pm - 360*floor((fb_pm + 180)/360)
let ugf_khz = fb_ugf/1000
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_khz = $&ugf_khz"
wrdata fb_break.txt tdb tph

* GATE break
alter @vgate[acmag]=1
ac dec 40 100 1g
alter @vgate[acmag]=0
alter @igate[acmag]=1
ac dec 40 100 1g
let tv = -ac3.v(gdrv)/ac3.v(gate)
let ti = -(vgate#branch + 1)/vgate#branch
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
