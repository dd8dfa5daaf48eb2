reference_loop bench: bandgap amplifier loop by Tian's method, and storage rejection

* ------------------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------------------

Vsup   src    0      dc {vdd} ac 0
Rsrc   src    vsto   1k
Xbg    vsto 0 vrefm vrefl vrefr nbias bgok ampout drive  bandgap

* loop break between the amplifier output and its driver
Vprobe drive  ampout dc 0 ac 0
Iprobe 0      drive  dc 0 ac 0

* ------------------------------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------------------------------

* Tv is the return ratio under voltage injection and Ti under current injection. The probe's branch
* current flows from DRIVE into AMPOUT, so the current returned by the amplifier is its negative.
.control
set num_threads=1
save all
optran 0 0 0 50n 50u 0
op
let vrefm_v = v(vrefm)
if abs(vrefm_v - 0.6) > 0.03
  echo "Error: VREFM at $&vrefm_v V, outside 0.600 V +/-5 %"
  quit 1
end
echo "op_vrefl_v = $&v(vrefl)"

alter @Vprobe[acmag] = 1
ac dec 20 1 10meg
let tv = -v(ampout)/v(drive)

alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 20 1 10meg
let ti = ac2.i(vprobe)/(1 - ac2.i(vprobe))

let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let unity_hz = -1
meas ac unity_hz when loop_db=0 fall=1
if unity_hz < 0
  echo "Error: the reference loop has no unity-gain crossing"
  quit 1
end
let phase_at_unity = -1000
meas ac phase_at_unity find loop_deg when loop_db=0 fall=1
if phase_at_unity < -999
  echo "Error: the reference loop has no phase at its crossing"
  quit 1
end
let phase_margin_deg = 180 + phase_at_unity
echo "phase_margin_deg = $&phase_margin_deg"
let unity_khz = unity_hz / 1000
echo "unity_khz = $&unity_khz"

alter @Iprobe[acmag] = 0
alter @Vsup[acmag] = 1
ac dec 20 1k 100k
let vrefl_rejection_10k_db = db(v(vsto)) - db(v(vrefl))
meas ac vrefl_rejection_10k_db find vrefl_rejection_10k_db at=10k
echo "vrefl_rejection_10k_db = $&vrefl_rejection_10k_db"
.endc
.end
