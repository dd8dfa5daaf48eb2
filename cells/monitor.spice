* ======================================================================================================
* monitor.spice    storage threshold comparator with switched tap
* ======================================================================================================

.subckt monitor VSTO VSS VREFM NBIAS BGOK SWON

* ------------------------------------------------------------------------------------------------------
* Divider and tap select
* ------------------------------------------------------------------------------------------------------

* string, 4.2 Mohm
XRT   VSTO   TAPH   VSS   rhigh  w=0.5u l=925u                   ; 2.73 Mohm
XRH   TAPH   TAPB   VSS   rhigh  w=0.5u l=20u                    ; 65 kohm, BGOK falls near 1.72 V
XRL   TAPB   TAPF   VSS   rhigh  w=0.5u l=25u                    ; 80 kohm, BGOK rises near 1.80 V
XRM   TAPF   TAPR   VSS   rhigh  w=0.5u l=43u                    ; 127 kohm, sets the hysteresis
XRB   TAPR   VSS    VSS   rhigh  w=0.5u l=406u                   ; 1.2 Mohm, rising ratio 0.2857
XCw1  TAPR   VSS          cparasitic   c=2f                      ; estimated wire load
XCw2  TAPF   VSS          cparasitic   c=2f
* The string's own capacitance to the substrate delays the taps by about 0.3 us, which at the
* 75 mV/us of a relight put 25 mV on the closing. The capacitor across the top resistor
* compensates the string.
XCT   VSTO   TAPH         cap_cmim     w=12u l=12u               ; about 0.2 pF

* The tap follows SWON, so an enable that is low holds the rising ratio.
* A step of INP moved the pair's common source by 35 mV within 0.1 us, and the input gate carried
* it into VREFM as a 17 mV kick. The falling tap now reaches INP through XRS, so INP rises to it over
* about 3 us after closing and ST follows as slowly. The rising tap stays direct, so most of the
* hysteresis is back within 1 us of opening and a recovering storage cannot close the switch again
* at once. The capacitors divide storage at the falling ratio, so INP follows a fast fall of
* storage without lag through XRS. On the direct rising path the difference makes INP lead by about
* 1 mV at 75 mV/us, which the slow ramps that set the threshold do not see.
XMSR  INP    SWONB  TAPR  VSS   sg13_hv_nmos w=0.5u l=0.5u
XMSF  TAPS   SWON   TAPF  VSS   sg13_hv_nmos w=0.5u l=0.5u
XRS   TAPS   INP    VSS   rhigh  w=0.5u l=1015u                  ; 3 Mohm, about 3 us with INP's 0.6 pF
XCIH  INP    VSTO         cap_cmim     w=11.2u  l=11.2u          ; 0.19 pF, 0.316 of INP's capacitance
XCIL  INP    VSS          cap_cmim     w=14.62u l=14.62u         ; 0.32 pF, the rest with the gate and XRS
XCw4  INP    VSS          cparasitic   c=2f

* ------------------------------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------------------------------

* bias
XMB1  PB     NBIAS  VSS   VSS   sg13_hv_nmos w=1u  l=4u          ; 100 nA unit
XMB2  PB     PB     VSTO  VSTO  sg13_hv_pmos w=1u  l=20u

* first stage
XMT   ST     PB     VSTO  VSTO  sg13_hv_pmos w=5u  l=20u         ; tail, 500 nA for speed
XMI1  D1     VREFM  ST    ST    sg13_hv_pmos w=16u l=2u          ; 0.8 mV sigma, weak inversion, less charge on ST
XMI2  O1     INP    ST    ST    sg13_hv_pmos w=16u l=2u
XML1  D1     D1     VSS   VSS   sg13_hv_nmos w=1u  l=8u
XML2  O1     D1     VSS   VSS   sg13_hv_nmos w=1u  l=8u

* Below the threshold O1 rose to ST, about 0.6 V above the second stage's trip, and on a fast rise
* the pair's small overdrive spent most of the comparator's delay slewing O1 back down. XMC1 holds
* O1 near 1 V instead. With its body at VSTO it turns on about 0.35 V above the trip and passes
* under 0.1 nA at the trip itself, so the threshold does not move.
XMC1  VSS    VSS    O1    VSTO  sg13_hv_pmos w=4u  l=0.5u

* second stage
* O2 has no pull-up but the biased load, so it stays low when the tail current is missing.
XMS1  O2     O1     VSS   VSS   sg13_hv_nmos w=0.5u l=1u         ; small gate, O1 stays light
XMS2  O2     PB     VSTO  VSTO  sg13_hv_pmos w=2.5u l=20u        ; 250 nA
XMS3  O2     ENB    VSS   VSS   sg13_hv_nmos w=0.5u l=1u         ; clears any state held before enable

* ------------------------------------------------------------------------------------------------------
* Storage level for BGOK
* ------------------------------------------------------------------------------------------------------

* The third tap must pass VREFM as well, so the enable follows the reference itself and not a
* transistor threshold. Its own tap steps up while LEVEL is high to give the hysteresis.
XMLR  INB    LEVELB TAPB  VSS   sg13_hv_nmos w=0.5u l=0.5u
XMLF  INB    LEVEL  TAPH  VSS   sg13_hv_nmos w=0.5u l=0.5u
XMLT  SL     PB     VSTO  VSTO  sg13_hv_pmos w=1u  l=20u         ; 100 nA
XMJ1  DL     VREFM  SL    SL    sg13_hv_pmos w=2u  l=4u
XMJ2  OL     INB    SL    SL    sg13_hv_pmos w=2u  l=4u
XMK1  DL     DL     VSS   VSS   sg13_hv_nmos w=1u  l=8u
XMK2  OL     DL     VSS   VSS   sg13_hv_nmos w=1u  l=8u
XMK3  LEVEL  OL     VSS   VSS   sg13_hv_nmos w=0.5u l=1u
* BGOK waits for the reference itself, and LEVEL runs alongside that wait. The pull-up into XCL
* only keeps LEVEL from rising within about 0.3 us of the bias arriving, while the level
* comparator settles.
XMK4  LEVEL  PB     VSTO  VSTO  sg13_hv_pmos w=1u  l=20u         ; 100 nA
XCL   LEVEL  VSS          cap_cmim     w=4u  l=4u                ; 24 fF
XMK5  LEVELB LEVEL  VSS   VSS   sg13_hv_nmos w=0.5u l=1u
XMK6  LEVELB LEVEL  VSTO  VSTO  sg13_hv_pmos w=0.5u l=1u

* enable = BGOK AND LEVEL
XMN0  ENB    BGOK   NE    VSS   sg13_hv_nmos w=0.5u l=1u
XMN9  NE     LEVEL  VSS   VSS   sg13_hv_nmos w=0.5u l=1u
XMP0  ENB    BGOK   VSTO  VSTO  sg13_hv_pmos w=0.5u l=1u
XMP9  ENB    LEVEL  VSTO  VSTO  sg13_hv_pmos w=0.5u l=1u
XMNA  EN     ENB    VSS   VSS   sg13_hv_nmos w=0.5u l=1u
XMPA  EN     ENB    VSTO  VSTO  sg13_hv_pmos w=0.5u l=1u

* ------------------------------------------------------------------------------------------------------
* Output gate
* ------------------------------------------------------------------------------------------------------

* SWONB = NAND(O2, EN)
* The gate trips low on O2, which its 250 nA pull-up has to charge.
XMN1  SWONB  O2     NX    VSS   sg13_hv_nmos w=1u  l=0.45u
XMN2  NX     EN     VSS   VSS   sg13_hv_nmos w=0.5u l=1u
XMP1  SWONB  O2     VSTO  VSTO  sg13_hv_pmos w=0.35u l=1u
XMP2  SWONB  EN     VSTO  VSTO  sg13_hv_pmos w=0.5u l=1u

XMN3  SWON   SWONB  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u
XMP3  SWON   SWONB  VSTO  VSTO  sg13_hv_pmos w=1u  l=0.45u
XCw3  SWON   VSS          cparasitic   c=2f

.ends monitor
