model regulator bench: loop gain, rejection paths and supply current at 100 uA

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param iload=100u
.include $ROOT/benches/loads.spice

* ------------------------------------------------------------------------------------------------------
* Storage, bandgap and closed switch
* ------------------------------------------------------------------------------------------------------

* The rejection bench's circuit, source and load. Only zero-volt probes and meters are added.
Vsto   src    0      dc {vdd} ac 0
Rsto   src    vsto   10
.include $ROOT/benches/supply_side.spice
Vswon  swon   0      {vdd}

* ------------------------------------------------------------------------------------------------------
* Regulator with its probes
* ------------------------------------------------------------------------------------------------------

* Vin_fb and Iin_fb break the loop at FB by Tian's method. Vin_ref sits in front of the amplifier's
* other input, so that a run with both inputs held gives the pass path alone.
Vcore  vsw      vsw_core  0
Xcore  vsw_core 0         vrefs_in fb_in  vout   nbias  gate   gate   ldo_core
Xfb    vsto     vout      0        fb     pgt    vrefr  vrefs  swon   ldo_feedback
Xcout  vout     0         cout
Vload  vout     vout_load 0
Xload  vout_load 0        load_dc i={iload}

Vin_fb  fb_in    fb       dc 0 ac 0
Iin_fb  0        fb       dc 0 ac 0
Vin_ref vrefs_in vrefs    dc 0 ac 0

* ------------------------------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsto vsw vout vrefm vrefr fb fb_in vrefs vsto#branch vcore#branch vload#branch vin_fb#branch

* The bandgap has a second, low-current solution, so the operating point comes from a transient
* after power-up alone, with Newton, gmin and source stepping switched off.
optran 0 0 0 50n 50u 0
op

* reference check
if length(v(vrefm)) = 0
  echo "Error: regulator found no operating point"
  quit 1
end
let vrefm_v = v(vrefm)
if abs(vrefm_v - 0.6) > 0.03
  echo "Error: VREFM at $&vrefm_v V, outside 0.600 V +/-5 %"
  quit 1
end
let vout_v = v(vout)
let vsto_v = v(vsto)
let vsw_v = v(vsw)
let storage_ua = -vsto#branch * 1e6
let core_ua = vcore#branch * 1e6
let load_ua = vload#branch * 1e6
echo "vrefm_v = $&vrefm_v"
echo "vout_v = $&vout_v"
echo "vsto_v = $&vsto_v"
echo "vsw_v = $&vsw_v"
echo "storage_ua = $&storage_ua"
echo "core_ua = $&core_ua"
echo "load_ua = $&load_ua"

* storage excited
alter @vsto[acmag]=1
ac dec 20 1 100meg
wrdata regulator_storage.txt vsto vout vrefr fb vrefs
alter @vsto[acmag]=0

* FB probe, voltage
alter @vin_fb[acmag]=1
ac dec 20 1 100meg
wrdata regulator_fb_voltage.txt fb fb_in vrefs vout
alter @vin_fb[acmag]=0

* FB probe, current
alter @iin_fb[acmag]=1
ac dec 20 1 100meg
wrdata regulator_fb_current.txt vin_fb#branch
alter @iin_fb[acmag]=0

* reference input probe
alter @vin_ref[acmag]=1
ac dec 20 1 100meg
wrdata regulator_reference.txt fb vrefs vout
alter @vin_ref[acmag]=0
echo "regulator_done = 1"
.endc
.end
