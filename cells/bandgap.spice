* ======================================================================================================
* bandgap.spice    current-mode sub-1 V reference with start-up
* ======================================================================================================

* Every resistor of the core and of the output branches is built from one rhigh segment (w=1u, l=100u),
* so their ratios, which set VREF and its temperature coefficient, carry no systematic error.

* ------------------------------------------------------------------------------------------------------
* Resistor legs
* ------------------------------------------------------------------------------------------------------

* 14 segments, tapped 8 segments above VSS (0.571) for the amplifier and 10 above it (0.714) for the
* headroom replica
.subckt bandgap_leg TOP TAP TAPH VSS
XR1   TOP   S1    VSS  rhigh  w=1u   l=100u           ; 149 kohm unit segment
XR2   S1    S2    VSS  rhigh  w=1u   l=100u
XR3   S2    S3    VSS  rhigh  w=1u   l=100u
XR4   S3    TAPH  VSS  rhigh  w=1u   l=100u
XR5   TAPH  S5    VSS  rhigh  w=1u   l=100u
XR6   S5    TAP   VSS  rhigh  w=1u   l=100u
XR7   TAP   S7    VSS  rhigh  w=1u   l=100u
XR8   S7    S8    VSS  rhigh  w=1u   l=100u
XR9   S8    S9    VSS  rhigh  w=1u   l=100u
XR10  S9    S10   VSS  rhigh  w=1u   l=100u
XR11  S10   S11   VSS  rhigh  w=1u   l=100u
XR12  S11   S12   VSS  rhigh  w=1u   l=100u
XR13  S12   S13   VSS  rhigh  w=1u   l=100u
XR14  S13   VSS   VSS  rhigh  w=1u   l=100u
.ends bandgap_leg

* 8 1/3 segments, 0.600 V at one branch current
.subckt bandgap_load TOP VSS
XR1   TOP   S1    VSS  rhigh  w=1u   l=100u
XR2   S1    S2    VSS  rhigh  w=1u   l=100u
XR3   S2    S3    VSS  rhigh  w=1u   l=100u
XR4   S3    S4    VSS  rhigh  w=1u   l=100u
XR5   S4    S5    VSS  rhigh  w=1u   l=100u
XR6   S5    S6    VSS  rhigh  w=1u   l=100u
XR7   S6    S7    VSS  rhigh  w=1u   l=100u
XR8   S7    P     VSS  rhigh  w=1u   l=100u
XR9a  P     VSS   VSS  rhigh  w=1u   l=100u
XR9b  P     VSS   VSS  rhigh  w=1u   l=100u
XR9c  P     VSS   VSS  rhigh  w=1u   l=100u
.ends bandgap_load

* ------------------------------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------------------------------

* AMPOUT and DRIVE are the amplifier output and the gate of its driver. The level above ties them
* together, and the loop bench breaks the loop there.
.subckt bandgap VSTO VSS VREFM VREFL VREFR NBIAS BGOK AMPOUT DRIVE

* master
XMM   MG     MG     VSTO   VSTO  sg13_hv_pmos w=2.1u l=2u       ; 1.5 uA, sets the MG pole near 500 kHz
XMD   MG     DRIVE  VSS    VSS   sg13_hv_nmos w=3u   l=6u       ; small gate, keeps AMPOUT light

* Every mirror drain sits at about 0.6 V, so storage moves every source-drain voltage alike and the
* ratios hold without cascodes. Cascodes were tried and starved the branches at slow_cold.
* branch A, four units
XMA1  NA     MG     VSTO   VSTO  sg13_hv_pmos w=6u   l=17u      ; unit, 0.5 uA at 0.28 V overdrive
XMA2  NA     MG     VSTO   VSTO  sg13_hv_pmos w=6u   l=17u
XMA3  NA     MG     VSTO   VSTO  sg13_hv_pmos w=6u   l=17u
XMA4  NA     MG     VSTO   VSTO  sg13_hv_pmos w=6u   l=17u

* branch B, one unit
XMB1  NB     MG     VSTO   VSTO  sg13_hv_pmos w=6u   l=17u      ; 102 um2, 0.27 % current sigma

* legs
* Leg A is four leg-B strings in parallel, so RA is exactly RB/4 and both taps sit at 8/14.
XLA1  NA     TA     LA     VSS    bandgap_leg
XLA2  NA     TA     LA     VSS    bandgap_leg
XLA3  NA     TA     LA     VSS    bandgap_leg
XLA4  NA     TA     LA     VSS    bandgap_leg
XLB   NB     TB     TBH    VSS    bandgap_leg                    ; 2.08 Mohm, 14 segments

* PTAT resistor
XR1A  NB     N1     VSS    rhigh  w=1u   l=100u                 ; three segments, flat VREF from 25 to 85 C
XR1B  N1     N2     VSS    rhigh  w=1u   l=100u
XR1C  N2     NC     VSS    rhigh  w=1u   l=100u

* tap compensation
* The amplifier's input gates load each tap. The capacitors make the dividers frequency compensated.
XCTA  NA     TA            cap_cmim     w=8u   l=8u             ; 0.1 pF
XCTB  NB     TB            cap_cmim     w=20u  l=20u            ; 0.6 pF, leg B is four times leg A

* 16 unit transistors on A against 128 on B
* selft=0 drops the thermal node, which stalls the transient at zero current. At these currents the
* self-heating is well under 1 mK.
XQA01 NA NA VSS VSS npn13G2  selft=0
XQA02 NA NA VSS VSS npn13G2  selft=0
XQA03 NA NA VSS VSS npn13G2  selft=0
XQA04 NA NA VSS VSS npn13G2  selft=0
XQA05 NA NA VSS VSS npn13G2  selft=0
XQA06 NA NA VSS VSS npn13G2  selft=0
XQA07 NA NA VSS VSS npn13G2  selft=0
XQA08 NA NA VSS VSS npn13G2  selft=0
XQA09 NA NA VSS VSS npn13G2  selft=0
XQA10 NA NA VSS VSS npn13G2  selft=0
XQA11 NA NA VSS VSS npn13G2  selft=0
XQA12 NA NA VSS VSS npn13G2  selft=0
XQA13 NA NA VSS VSS npn13G2  selft=0
XQA14 NA NA VSS VSS npn13G2  selft=0
XQA15 NA NA VSS VSS npn13G2  selft=0
XQA16 NA NA VSS VSS npn13G2  selft=0

XQB001 NC NC VSS VSS npn13G2  selft=0
XQB002 NC NC VSS VSS npn13G2  selft=0
XQB003 NC NC VSS VSS npn13G2  selft=0
XQB004 NC NC VSS VSS npn13G2  selft=0
XQB005 NC NC VSS VSS npn13G2  selft=0
XQB006 NC NC VSS VSS npn13G2  selft=0
XQB007 NC NC VSS VSS npn13G2  selft=0
XQB008 NC NC VSS VSS npn13G2  selft=0
XQB009 NC NC VSS VSS npn13G2  selft=0
XQB010 NC NC VSS VSS npn13G2  selft=0
XQB011 NC NC VSS VSS npn13G2  selft=0
XQB012 NC NC VSS VSS npn13G2  selft=0
XQB013 NC NC VSS VSS npn13G2  selft=0
XQB014 NC NC VSS VSS npn13G2  selft=0
XQB015 NC NC VSS VSS npn13G2  selft=0
XQB016 NC NC VSS VSS npn13G2  selft=0
XQB017 NC NC VSS VSS npn13G2  selft=0
XQB018 NC NC VSS VSS npn13G2  selft=0
XQB019 NC NC VSS VSS npn13G2  selft=0
XQB020 NC NC VSS VSS npn13G2  selft=0
XQB021 NC NC VSS VSS npn13G2  selft=0
XQB022 NC NC VSS VSS npn13G2  selft=0
XQB023 NC NC VSS VSS npn13G2  selft=0
XQB024 NC NC VSS VSS npn13G2  selft=0
XQB025 NC NC VSS VSS npn13G2  selft=0
XQB026 NC NC VSS VSS npn13G2  selft=0
XQB027 NC NC VSS VSS npn13G2  selft=0
XQB028 NC NC VSS VSS npn13G2  selft=0
XQB029 NC NC VSS VSS npn13G2  selft=0
XQB030 NC NC VSS VSS npn13G2  selft=0
XQB031 NC NC VSS VSS npn13G2  selft=0
XQB032 NC NC VSS VSS npn13G2  selft=0
XQB033 NC NC VSS VSS npn13G2  selft=0
XQB034 NC NC VSS VSS npn13G2  selft=0
XQB035 NC NC VSS VSS npn13G2  selft=0
XQB036 NC NC VSS VSS npn13G2  selft=0
XQB037 NC NC VSS VSS npn13G2  selft=0
XQB038 NC NC VSS VSS npn13G2  selft=0
XQB039 NC NC VSS VSS npn13G2  selft=0
XQB040 NC NC VSS VSS npn13G2  selft=0
XQB041 NC NC VSS VSS npn13G2  selft=0
XQB042 NC NC VSS VSS npn13G2  selft=0
XQB043 NC NC VSS VSS npn13G2  selft=0
XQB044 NC NC VSS VSS npn13G2  selft=0
XQB045 NC NC VSS VSS npn13G2  selft=0
XQB046 NC NC VSS VSS npn13G2  selft=0
XQB047 NC NC VSS VSS npn13G2  selft=0
XQB048 NC NC VSS VSS npn13G2  selft=0
XQB049 NC NC VSS VSS npn13G2  selft=0
XQB050 NC NC VSS VSS npn13G2  selft=0
XQB051 NC NC VSS VSS npn13G2  selft=0
XQB052 NC NC VSS VSS npn13G2  selft=0
XQB053 NC NC VSS VSS npn13G2  selft=0
XQB054 NC NC VSS VSS npn13G2  selft=0
XQB055 NC NC VSS VSS npn13G2  selft=0
XQB056 NC NC VSS VSS npn13G2  selft=0
XQB057 NC NC VSS VSS npn13G2  selft=0
XQB058 NC NC VSS VSS npn13G2  selft=0
XQB059 NC NC VSS VSS npn13G2  selft=0
XQB060 NC NC VSS VSS npn13G2  selft=0
XQB061 NC NC VSS VSS npn13G2  selft=0
XQB062 NC NC VSS VSS npn13G2  selft=0
XQB063 NC NC VSS VSS npn13G2  selft=0
XQB064 NC NC VSS VSS npn13G2  selft=0
XQB065 NC NC VSS VSS npn13G2  selft=0
XQB066 NC NC VSS VSS npn13G2  selft=0
XQB067 NC NC VSS VSS npn13G2  selft=0
XQB068 NC NC VSS VSS npn13G2  selft=0
XQB069 NC NC VSS VSS npn13G2  selft=0
XQB070 NC NC VSS VSS npn13G2  selft=0
XQB071 NC NC VSS VSS npn13G2  selft=0
XQB072 NC NC VSS VSS npn13G2  selft=0
XQB073 NC NC VSS VSS npn13G2  selft=0
XQB074 NC NC VSS VSS npn13G2  selft=0
XQB075 NC NC VSS VSS npn13G2  selft=0
XQB076 NC NC VSS VSS npn13G2  selft=0
XQB077 NC NC VSS VSS npn13G2  selft=0
XQB078 NC NC VSS VSS npn13G2  selft=0
XQB079 NC NC VSS VSS npn13G2  selft=0
XQB080 NC NC VSS VSS npn13G2  selft=0
XQB081 NC NC VSS VSS npn13G2  selft=0
XQB082 NC NC VSS VSS npn13G2  selft=0
XQB083 NC NC VSS VSS npn13G2  selft=0
XQB084 NC NC VSS VSS npn13G2  selft=0
XQB085 NC NC VSS VSS npn13G2  selft=0
XQB086 NC NC VSS VSS npn13G2  selft=0
XQB087 NC NC VSS VSS npn13G2  selft=0
XQB088 NC NC VSS VSS npn13G2  selft=0
XQB089 NC NC VSS VSS npn13G2  selft=0
XQB090 NC NC VSS VSS npn13G2  selft=0
XQB091 NC NC VSS VSS npn13G2  selft=0
XQB092 NC NC VSS VSS npn13G2  selft=0
XQB093 NC NC VSS VSS npn13G2  selft=0
XQB094 NC NC VSS VSS npn13G2  selft=0
XQB095 NC NC VSS VSS npn13G2  selft=0
XQB096 NC NC VSS VSS npn13G2  selft=0
XQB097 NC NC VSS VSS npn13G2  selft=0
XQB098 NC NC VSS VSS npn13G2  selft=0
XQB099 NC NC VSS VSS npn13G2  selft=0
XQB100 NC NC VSS VSS npn13G2  selft=0
XQB101 NC NC VSS VSS npn13G2  selft=0
XQB102 NC NC VSS VSS npn13G2  selft=0
XQB103 NC NC VSS VSS npn13G2  selft=0
XQB104 NC NC VSS VSS npn13G2  selft=0
XQB105 NC NC VSS VSS npn13G2  selft=0
XQB106 NC NC VSS VSS npn13G2  selft=0
XQB107 NC NC VSS VSS npn13G2  selft=0
XQB108 NC NC VSS VSS npn13G2  selft=0
XQB109 NC NC VSS VSS npn13G2  selft=0
XQB110 NC NC VSS VSS npn13G2  selft=0
XQB111 NC NC VSS VSS npn13G2  selft=0
XQB112 NC NC VSS VSS npn13G2  selft=0
XQB113 NC NC VSS VSS npn13G2  selft=0
XQB114 NC NC VSS VSS npn13G2  selft=0
XQB115 NC NC VSS VSS npn13G2  selft=0
XQB116 NC NC VSS VSS npn13G2  selft=0
XQB117 NC NC VSS VSS npn13G2  selft=0
XQB118 NC NC VSS VSS npn13G2  selft=0
XQB119 NC NC VSS VSS npn13G2  selft=0
XQB120 NC NC VSS VSS npn13G2  selft=0
XQB121 NC NC VSS VSS npn13G2  selft=0
XQB122 NC NC VSS VSS npn13G2  selft=0
XQB123 NC NC VSS VSS npn13G2  selft=0
XQB124 NC NC VSS VSS npn13G2  selft=0
XQB125 NC NC VSS VSS npn13G2  selft=0
XQB126 NC NC VSS VSS npn13G2  selft=0
XQB127 NC NC VSS VSS npn13G2  selft=0
XQB128 NC NC VSS VSS npn13G2  selft=0

* ------------------------------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------------------------------

XMT   ST     MG     VSTO   VSTO  sg13_hv_pmos w=1.4u l=2u       ; tail, 1 uA
XMI1  X1     TA     ST     ST    sg13_hv_pmos w=15u  l=20u      ; 300 um2, 0.26 mV sigma
XMI2  AMPOUT TB     ST     ST    sg13_hv_pmos w=15u  l=20u
XML1  X1     X1     VSS    VSS   sg13_hv_nmos w=10u  l=30u      ; 300 um2, strong inversion
XML2  AMPOUT X1     VSS    VSS   sg13_hv_nmos w=10u  l=30u

* compensation
* With 3 pF the loop was stable at its operating point but fell into a steady oscillation after a
* fast step of storage above 2.65 V at slow_cold. 6 pF damps it within 30 us at 3.0 V.
XCC   AMPOUT CZ            cap_cmim     w=64u  l=64u            ; 6 pF, unity gain near 60 kHz
XRZ   CZ     VSS    VSS    rhigh  w=1u   l=100u                 ; zero near 180 kHz

* ------------------------------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------------------------------

* Each output copies branch B into its own load, so the monitor, power_good and the soft start never
* disturb one another.
XMOM  VREFM  MG     VSTO   VSTO  sg13_hv_pmos w=6u   l=17u
XMOL  VREFL  MG     VSTO   VSTO  sg13_hv_pmos w=6u   l=17u
XMOR  VREFR  MG     VSTO   VSTO  sg13_hv_pmos w=6u   l=17u
XLM   VREFM  VSS    bandgap_load
XLL   VREFL  VSS    bandgap_load
XLR   VREFR  VSS    bandgap_load

* NBIAS
XMON  NBIAS  MG     VSTO   VSTO  sg13_hv_pmos w=1u   l=14u      ; 100 nA
XMNB  NBIAS  NBIAS  VSS    VSS   sg13_hv_nmos w=1u   l=4u       ; unit sink of every block
XCw1  NBIAS  VSS           cparasitic   c=2f                    ; estimated wire load
XCw2  MG     VSS           cparasitic   c=5f

* ------------------------------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------------------------------

* A weak pull-up raises STUP while the core current is low, and STUP sets PRE. While PRE is high a
* resistor charges AMPOUT into a clamp, so the start-up current follows the core's own resistor
* corner. The core check failing sets PRE too. PRE is cleared only once the core check passes and
* the amplifier's diode side carries a quarter of its tail. Below about two thirds of the target at
* -40 C the diodes carry almost nothing, the taps match and the amplifier cannot tell which way to
* go, so a release on current alone left the core crawling up from a fifth of its current. The wait
* for the diode side lets the load mirror charge its 2 pF of gate before the amplifier takes over.
XMS1  STUP1  VSS    VSTO   VSTO  sg13_hv_pmos w=0.5u l=50u
XMS2  STUP   VSS    STUP1  VSTO  sg13_hv_pmos w=0.5u l=50u
XMS3  STUP   NBIAS  VSS    VSS   sg13_hv_nmos w=4u   l=4u       ; falls near half the core current
XMS4  STUP   NBIAS  SH     VSS   sg13_hv_nmos w=4u   l=4u       ; hysteresis
XMS5  SH     STUPB  VSS    VSS   sg13_hv_nmos w=1u   l=1u
XMS6  STUPB  STUP   VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMS7  STUPB  STUP   VSTO   VSTO  sg13_hv_pmos w=0.5u l=1u

* PREB = NOT(STUP OR CBAD OR (PRE AND BAL)), set-dominant
* A failed core check sets PRE as well as holding it. At slow_cold with storage stepped to 2.5 V,
* the core fell back from the precharge overshoot to about 40 % of its current, where the diode bank
* of branch B gave out about 22 nA for about 100 us after the overshoot and held NB above NA. The
* amplifier then pulled the wrong way, and the core sat there below STUP's threshold, or cycled.
XMS13 PREB   STUP   VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMS15 PREB   CBAD   VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMS14 PREB   PRE    NP     VSS   sg13_hv_nmos w=0.5u l=1u
XMS21 NP     BAL    VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMS16 PREB   STUP   PP     VSTO  sg13_hv_pmos w=1u   l=1u
XMS18 PP     CBAD   PQ     VSTO  sg13_hv_pmos w=1u   l=1u
XMS17 PQ     PRE    VSTO   VSTO  sg13_hv_pmos w=1u   l=1u
XMS22 PQ     BAL    VSTO   VSTO  sg13_hv_pmos w=1u   l=1u
XMS19 PRE    PREB   VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMS20 PRE    PREB   VSTO   VSTO  sg13_hv_pmos w=0.5u l=1u
XCw6  PRE    VSS           cparasitic   c=2f
XCw7  PREB   VSS           cparasitic   c=2f

* precharge and clamp
XMS8  PR0    PREB   VSTO   VSTO  sg13_hv_pmos w=2u   l=1u
XRP1  PR0    AMPOUT VSS    rhigh  w=1u   l=100u                 ; one segment, 6 uA at 1.8 V
XMS9  AMPOUT AMPOUT CLMP   VSS   sg13_hv_nmos w=8u   l=6u       ; 2.7 times the driver width
XMS10 CLMP   PRE    VSS    VSS   sg13_hv_nmos w=1u   l=1u

* ------------------------------------------------------------------------------------------------------
* Core check
* ------------------------------------------------------------------------------------------------------

* VREFM against the upper tap of leg A (10/14 of the diode node). While the diodes conduct, LA sits
* near 0.71 VBE, below VREFM. While they carry little, leg A alone sets LA at 10 segments times the
* branch current, above VREFM at 8 1/3, so the check fails at any current in that state. It passes
* above about 85 % of the core current at -40 C, 70 % at 25 C and 55 % at 85 C.
XMC1  CT     MG     VSTO   VSTO  sg13_hv_pmos w=0.35u l=2u      ; 250 nA
XMC2  CD     VREFM  CT     CT    sg13_hv_pmos w=2u   l=4u
XMC3  CO     LA     CT     CT    sg13_hv_pmos w=2u   l=4u
XMC4  CD     CD     VSS    VSS   sg13_hv_nmos w=1u   l=4u
XMC5  CO     CD     VSS    VSS   sg13_hv_nmos w=1u   l=4u
XMC6  CBAD   CO     VSS    VSS   sg13_hv_nmos w=0.5u l=1u      ; CO high when VREFM is above LA
XMC7  CBAD   CO     VSTO   VSTO  sg13_hv_pmos w=0.5u l=1u
XCw5  CO     VSS           cparasitic   c=2f

* ------------------------------------------------------------------------------------------------------
* BGOK
* ------------------------------------------------------------------------------------------------------

* headroom replica
* A copy of the tail feeds a copy of the input device whose gate sits about 80 mV above the
* amplifier's tap. Its current reaches BQ only while storage leaves the amplifier that much to spare.
XMH1  HS     MG     VSTO   VSTO  sg13_hv_pmos w=0.35u l=2u      ; 250 nA, a quarter of the tail
XMH2  HD     TBH    HS     HS    sg13_hv_pmos w=4u   l=5u
XMH3  HD     HD     VSS    VSS   sg13_hv_nmos w=1u   l=4u
XMH4  HP     HD     VSS    VSS   sg13_hv_nmos w=1u   l=4u
XMH5  HP     HP     VSTO   VSTO  sg13_hv_pmos w=1u   l=4u
XMH6  BQ     HP     VSTO   VSTO  sg13_hv_pmos w=1u   l=4u
XMH7  BQ     NBIAS  VSS    VSS   sg13_hv_nmos w=2u   l=4u       ; trips at 80 % of the replica current
XCw3  BQ     VSS           cparasitic   c=2f

* amplifier balance
* BAL stays high while the diode side of the amplifier carries less than a quarter of the tail,
* as it does while the amplifier is still pulling the core up.
XMBP  BAL    MG     VSTO   VSTO  sg13_hv_pmos w=0.5u l=7u       ; a tenth of the tail
XMBN  BAL    X1     VSS    VSS   sg13_hv_nmos w=4u   l=30u      ; 0.4 of the diode side
XCw4  BAL    VSS           cparasitic   c=2f

* BGOK = BQ AND NOT PRE AND NOT CBAD AND NOT BAL. The monitor adds the storage level to it.
XMG1  BQB    BQ     VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMG2  BQB    BQ     VSTO   VSTO  sg13_hv_pmos w=0.5u l=1u
XMG3  BGOK   BQB    VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMG4  BGOK   PRE    VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMG7  BGOK   BAL    VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMG5  BGOK   BQB    NG1    VSTO  sg13_hv_pmos w=0.5u l=1u
XMG6  NG1    PRE    NG2    VSTO  sg13_hv_pmos w=0.5u l=1u
XMG8  NG2    BAL    NG3    VSTO  sg13_hv_pmos w=0.5u l=1u
XMG9  BGOK   CBAD   VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMG10 NG3    CBAD   VSTO   VSTO  sg13_hv_pmos w=0.5u l=1u

.ends bandgap
