* ======================================================================================================
* ldo_core.spice    Miller error amplifier, follower and pass device
* ======================================================================================================

.subckt ldo_core VSW VSS VREFS FB VOUT NBIAS GDRV GATE

* ------------------------------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------------------------------

XMNB  PBIAS  NBIAS  VSS    VSS    sg13_hv_nmos w=1u   l=4u          ; unit sink, 100 nA

* PBIAS rides up with VSW when the switch closes, so every PMOS copy starts off and the unit sink
* brings the bias in within about 1 us. The copies are short to keep PBIAS light: long ones put
* 1.5 pF on it and held the amplifier off for 6 us.
XMPB  PBIAS  PBIAS  VSW    VSW    sg13_hv_pmos w=0.5u l=1u          ; 100 nA per 0.5 um in the copies
XCPB  PBIAS  VSW           cap_cmim w=6u  l=6u                      ; 54 fF, bias starts low when VSW steps

* ------------------------------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------------------------------

XMPT  TAIL   PBIAS  VSW    VSW    sg13_hv_pmos w=5u   l=1u          ; 1 uA tail

* Each side is four repeated devices for a common-centroid layout. The pair and its load are sized
* for an offset of 1.5 mV at 3 sigma: the pair gives 0.32 mV a sigma at 400 um2 a side, and the
* degenerated load about 0.2 mV.
XMP1A N1     FB     TAIL   TAIL   sg13_hv_pmos w=20u  l=5u          ; weak inversion, 0.2 pF of gate each
XMP1B N1     FB     TAIL   TAIL   sg13_hv_pmos w=20u  l=5u
XMP1C N1     FB     TAIL   TAIL   sg13_hv_pmos w=20u  l=5u
XMP1D N1     FB     TAIL   TAIL   sg13_hv_pmos w=20u  l=5u
XMP2A X1     VREFS  TAIL   TAIL   sg13_hv_pmos w=20u  l=5u
XMP2B X1     VREFS  TAIL   TAIL   sg13_hv_pmos w=20u  l=5u
XMP2C X1     VREFS  TAIL   TAIL   sg13_hv_pmos w=20u  l=5u
XMP2D X1     VREFS  TAIL   TAIL   sg13_hv_pmos w=20u  l=5u

* The load runs in weak inversion over a 0.1 V source drop, which divides its threshold mismatch by
* about four. N1 must stay low: at slow_cold a 0.4 V drop put N1 within 10 mV of the tail whenever
* FB sagged, and the pair's FB side left saturation.
XMN3  N1     N1     S3     VSS    sg13_hv_nmos w=16u  l=10u         ; 160 um2
XMN4  X1     N1     S4     VSS    sg13_hv_nmos w=16u  l=10u
XRS3  S3     VSS    VSS    rhigh  w=1.3u l=191u                     ; 200 kohm, 0.1 V at 0.5 uA
XRS4  S4     VSS    VSS    rhigh  w=1.3u l=191u

* compensation
* X1 faces the Miller capacitor and a capacitor to ground. The ratio of the two sets the inner loop's
* crossover (EO, GATE, VOUT and back through XCM), which would otherwise reach 5 MHz at 100 uA and
* meet the follower's peaking. The outer crossover depends on XCM alone.
XCM   VOUT   X1            cap_cmim w=39u l=39u                     ; 2.3 pF, 180 to 250 kHz crossover
XCX1  X1     VSS           cap_cmim w=29u l=29u                     ; 1.2 pF, inner crossover 3.3 to 4.1 MHz

* ------------------------------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------------------------------

* The gain of this stage is the gm/I of M5 times the EO level, whatever the load resistor. M5 is
* degenerated to hold that gain near 3. EO must sit higher as storage rises (1.55 V at fast_hot and
* 2.5 V), and X1 rises with it, so M5 is wide to keep X1 below the pair's tail by 0.15 V or more.
XMN5  D6     X1     S5     VSS    sg13_hv_nmos w=8u   l=1u          ; 1 uA at tt
XRS5  S5     VSS    VSS    rhigh  w=0.5u l=35u                      ; 100 kohm
XMP6  D6     D6     VSW    VSW    sg13_hv_pmos w=2u   l=0.45u       ; short for a fast mirror pole
XMP7  EO     D6     VSW    VSW    sg13_hv_pmos w=4u   l=0.45u       ; 2 uA into the load
XREO  EO     VSS    VSS    rhigh  w=0.5u l=110u                     ; 360 kohm, EO pole near 15 MHz

* ------------------------------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------------------------------

XMPF  VSS    EO     GDRV   GDRV   sg13_hv_pmos w=8u   l=0.45u       ; own n-well, weak inversion
XMPS  GDRV   PBIAS  VSW    VSW    sg13_hv_pmos w=15u  l=1u          ; 3 uA, GATE pole near 25 MHz

* ------------------------------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------------------------------

XMPP  VOUT   GATE   VSW    VSW    sg13_hv_pmos w=200u l=0.45u ng=20 ; 150 uA at 0.9 V, ss, -40 C

* ------------------------------------------------------------------------------------------------------
* Hold at wake
* ------------------------------------------------------------------------------------------------------

* HOLDB stays low until the bias mirror outruns the unit sinks, and both EO and GDRV sit at VSW until then.
* Pulling EO up as well keeps the follower off, so the hold does not fight it.
* HOLD, HOLDD and VSW step up when the switch closes and reach HOLDB through about 60 fF of wiring.
* XCH is large against that to keep HOLDB from starting near half of VSW, which let VREFS go early
* and wound the amplifier up behind the hold. The hold currents scale with XCH to keep the release
* near 1 us.
XMPH1 HOLDB  PBIAS  VSW    VSW    sg13_hv_pmos w=5u   l=1u          ; 1 uA, releases at a fifth of the bias
XMNH1 HOLDB  NBIAS  VSS    VSS    sg13_hv_nmos w=2u   l=4u          ; two unit sinks, 200 nA
XCH   HOLDB  VSS           cap_cmim w=14u l=14u                     ; 0.3 pF, kick from the wiring below 0.2 of VSW
XMPH2 EO     HOLDB  VSW    VSW    sg13_hv_pmos w=1u   l=0.45u
XMPH3 GDRV   HOLDB  VSW    VSW    sg13_hv_pmos w=2u   l=0.45u
* X1 is pulled high as well, which is the pass-off side. Left to the pair's offset it sat low and
* the pass device slammed on at release.
XMPH4 X1     HOLDB  VSW    VSW    sg13_hv_pmos w=0.5u l=0.45u

* The soft start must begin only once the amplifier runs. VREFS is held at 0 V through the hold,
* so the loop is released balanced and VOUT then follows VREFS up, with no windup.
XMPI  HOLD   HOLDB  VSW    VSW    sg13_hv_pmos w=0.5u l=0.45u
XMNI  HOLD   HOLDB  VSS    VSS    sg13_hv_nmos w=0.5u l=0.45u
XMND  VREFS  HOLD   VSS    VSS    sg13_hv_nmos w=0.5u l=2u          ; long, leaks little into VREFS

* The hold lifts X1, and through the pair the tail and N1, close to VSW. The load's source resistors
* would then let those nodes down at only 0.3 V/us and delay the soft start, so they are shorted
* through the hold and for about 2 us after it, timed by a 300 nA sink into 0.2 pF.
XMPD  HOLDD  HOLDB  VSW    VSW    sg13_hv_pmos w=0.5u l=0.45u
XMND1 HOLDD  HOLDB  HD     VSS    sg13_hv_nmos w=0.5u l=0.45u
XMND2 HD     NBIAS  VSS    VSS    sg13_hv_nmos w=3u   l=4u          ; three unit sinks, 300 nA
XCHD  HOLDD  VSS           cap_cmim w=11.5u l=11.5u                 ; 0.2 pF, three times its wiring
XMBS3 S3     HOLDD  VSS    VSS    sg13_hv_nmos w=2u   l=0.45u
XMBS4 S4     HOLDD  VSS    VSS    sg13_hv_nmos w=2u   l=0.45u

.ends ldo_core
