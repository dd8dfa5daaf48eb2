* ======================================================================================================
* ldo_feedback.spice    output divider and soft-started reference
* ======================================================================================================

.subckt ldo_feedback VSTO VOUT VSS FB PGT VREFR VREFS SWON

* ------------------------------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------------------------------

* Fourteen equal segments set FB at 7/14 and PGT at 8/14 (0.571) of VOUT. Keep every segment the same
* size and orientation, because the ratio carries no trim.
XR1  VOUT  T1    VSS  rhigh  w=3u l=186u              ; 85.7 kohm, 558 um2 for 0.05 % ratio sigma
XR2  T1    T2    VSS  rhigh  w=3u l=186u
XR3  T2    T3    VSS  rhigh  w=3u l=186u
XR4  T3    T4    VSS  rhigh  w=3u l=186u
XR5  T4    T5    VSS  rhigh  w=3u l=186u
XR6  T5    PGT   VSS  rhigh  w=3u l=186u
XR7  PGT   FB    VSS  rhigh  w=3u l=186u
XR8  FB    B1    VSS  rhigh  w=3u l=186u
XR9  B1    B2    VSS  rhigh  w=3u l=186u
XR10 B2    B3    VSS  rhigh  w=3u l=186u
XR11 B3    B4    VSS  rhigh  w=3u l=186u
XR12 B4    B5    VSS  rhigh  w=3u l=186u
XR13 B5    B6    VSS  rhigh  w=3u l=186u
XR14 B6    VSS   VSS  rhigh  w=3u l=186u

* feed-forward
XCFF VOUT  FB    cap_cmim  w=37u l=37u               ; 2 pF, a lead against the pair's 0.8 pF on FB
XCw1 FB    VSS   cparasitic c=2f                     ; estimated wire load
XCw2 PGT   VSS   cparasitic c=2f

* ------------------------------------------------------------------------------------------------------
* Soft start
* ------------------------------------------------------------------------------------------------------

* The reference branch behind VREFR (1 to 6 Mohm) carries most of the time constant. The series
* resistor keeps the charging current off that branch long enough for it to settle.
* The input pair's gate (0.8 pF a side, to its tail) drags a light VREFS along with the tail above
* a few tens of kHz and cuts the loop gain there, so VREFS carries 0.38 pF of its own.
XRSS VREFR VREFS VSS  rhigh  w=0.5u l=170u           ; 0.5 Mohm
XCSS VREFS VSS   cap_cmim  w=16u l=16u               ; 0.38 pF, tau 0.6 us from 1 Mohm

* discharge while SWON is low
XMP1 SWN   SWON  VSTO VSTO sg13_hv_pmos w=0.5u l=0.45u
XMN1 SWN   SWON  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
XMN2 VREFS SWN   VSS  VSS  sg13_hv_nmos w=0.5u l=2u  ; long, so it leaks little into VREFS
XCw3 VREFS VSS   cparasitic c=2f

.ends ldo_feedback
