* ======================================================================================================
* bandgap.spice    current-mode sub-1 V reference with start-up
* ======================================================================================================

* Every resistor of the core and of the output loads is one rhigh segment (w=2u, l=200u), so their
* ratios carry no systematic error. They are placed as one common-centroid array.

* ------------------------------------------------------------------------------------------------------
* Resistor strings
* ------------------------------------------------------------------------------------------------------

* 14 segments, tapped 8 segments above VSS (0.571) for the amplifier and 10 above it (0.714) for the
* headroom replica and the core check
.subckt bandgap_leg TOP TAP TAPH VSS
XR1   TOP   S1    VSS  rhigh  w=2u   l=200u           ; 142 kohm unit segment
XR2   S1    S2    VSS  rhigh  w=2u   l=200u
XR3   S2    S3    VSS  rhigh  w=2u   l=200u
XR4   S3    TAPH  VSS  rhigh  w=2u   l=200u
XR5   TAPH  S5    VSS  rhigh  w=2u   l=200u
XR6   S5    TAP   VSS  rhigh  w=2u   l=200u
XR7   TAP   S7    VSS  rhigh  w=2u   l=200u
XR8   S7    S8    VSS  rhigh  w=2u   l=200u
XR9   S8    S9    VSS  rhigh  w=2u   l=200u
XR10  S9    S10   VSS  rhigh  w=2u   l=200u
XR11  S10   S11   VSS  rhigh  w=2u   l=200u
XR12  S11   S12   VSS  rhigh  w=2u   l=200u
XR13  S12   S13   VSS  rhigh  w=2u   l=200u
XR14  S13   VSS   VSS  rhigh  w=2u   l=200u
.ends bandgap_leg

* 8 1/6 segments, 0.600 V at one branch current
.subckt bandgap_load TOP VSS
XR1   TOP   S1    VSS  rhigh  w=2u   l=200u
XR2   S1    S2    VSS  rhigh  w=2u   l=200u
XR3   S2    S3    VSS  rhigh  w=2u   l=200u
XR4   S3    S4    VSS  rhigh  w=2u   l=200u
XR5   S4    S5    VSS  rhigh  w=2u   l=200u
XR6   S5    S6    VSS  rhigh  w=2u   l=200u
XR7   S6    S7    VSS  rhigh  w=2u   l=200u
XR8   S7    P     VSS  rhigh  w=2u   l=200u
XR9a  P     VSS   VSS  rhigh  w=2u   l=200u
XR9b  P     VSS   VSS  rhigh  w=2u   l=200u
XR9c  P     VSS   VSS  rhigh  w=2u   l=200u
XR9d  P     VSS   VSS  rhigh  w=2u   l=200u
XR9e  P     VSS   VSS  rhigh  w=2u   l=200u
XR9f  P     VSS   VSS  rhigh  w=2u   l=200u
.ends bandgap_load

* 5 narrow segments, the first stage's drain about 0.6 V above VSS at 0.8 uA
.subckt bandgap_drain TOP VSS
XR1   TOP   S1    VSS  rhigh  w=1u   l=100u                       ; 149 kohm, a quarter of the area
XR2   S1    S2    VSS  rhigh  w=1u   l=100u
XR3   S2    S3    VSS  rhigh  w=1u   l=100u
XR4   S3    S4    VSS  rhigh  w=1u   l=100u
XR5   S4    VSS   VSS  rhigh  w=1u   l=100u
.ends bandgap_drain

* 3 narrow segments, the conversion pair's source resistor
.subckt bandgap_degeneration TOP BOTTOM VSS
XR1   TOP   S1    VSS  rhigh  w=1u   l=100u
XR2   S1    S2    VSS  rhigh  w=1u   l=100u
XR3   S2    BOTTOM VSS  rhigh  w=1u   l=100u
.ends bandgap_degeneration

* ------------------------------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------------------------------

* AMPOUT is the amplifier's output and MG the mirror gate. The level above ties them together, and
* the loop bench breaks the loop there.
.subckt bandgap VSTO VSS VREFM VREFL VREFR NBIAS BGOK AMPOUT MG

* MG is the loop's dominant pole: the gates of the mirrors hold about 11 pF. Every unit is 12 um by
* 34 um, four times the area of a 6 by 17 unit at the same 0.28 V
* overdrive, and every mirror drain sits at about 0.6 V, so storage moves every source-drain
* voltage alike.
* branch A, four units
XMA1  NA     MG     VSTO   VSTO  sg13_hv_pmos w=12u  l=34u      ; unit, 0.5 uA, 0.14 % current sigma
XMA2  NA     MG     VSTO   VSTO  sg13_hv_pmos w=12u  l=34u
XMA3  NA     MG     VSTO   VSTO  sg13_hv_pmos w=12u  l=34u
XMA4  NA     MG     VSTO   VSTO  sg13_hv_pmos w=12u  l=34u

* branch B, one unit
XMB1  NB     MG     VSTO   VSTO  sg13_hv_pmos w=12u  l=34u

* legs
* Leg A is four leg-B strings in parallel, so RA is exactly RB/4 and both taps sit at 8/14.
XLA1  NA     TA     LA     VSS    bandgap_leg
XLA2  NA     TA     LA     VSS    bandgap_leg
XLA3  NA     TA     LA     VSS    bandgap_leg
XLA4  NA     TA     LA     VSS    bandgap_leg
XLB   NB     TB     TBH    VSS    bandgap_leg                    ; 2.0 Mohm

* PTAT resistor
* 2 6/7 segments, flat VREF from -40 to 85 C
XR1A  NB     N1     VSS    rhigh  w=2u   l=200u
XR1B  N1     N2     VSS    rhigh  w=2u   l=200u
XR1C  N2     NC     VSS    rhigh  w=2u   l=200u
XR1D  N2     N3     VSS    rhigh  w=2u   l=200u
XR1E  N3     N4     VSS    rhigh  w=2u   l=200u
XR1F  N4     N5     VSS    rhigh  w=2u   l=200u
XR1G  N5     N6     VSS    rhigh  w=2u   l=200u
XR1H  N6     N7     VSS    rhigh  w=2u   l=200u
XR1I  N7     NC     VSS    rhigh  w=2u   l=200u

* tap compensation
* Each tap is a compensated divider, so it follows its node at every frequency, and each side's
* capacitance is large against the input gate's 0.15 pF, whose coupling from the pair's common
* source would otherwise move the tap. The dividers forget a disturbance within about 0.5 us.
XCTA  NA     TA            cap_cmim     w=42u  l=42u            ; 2.6 pF, 8 to 6
XCTA2 TA     VSS           cap_cmim     w=35u  l=35u            ; 1.8 pF, 1.95 pF with the gate
XCTB  NB     TB            cap_cmim     w=21u  l=21u            ; 0.65 pF
XCTB2 TB     VSS           cap_cmim     w=15u  l=15u            ; 0.33 pF, 0.49 pF with the gate

* ------------------------------------------------------------------------------------------------------
* Diodes
* ------------------------------------------------------------------------------------------------------

* selft=0 drops the thermal node, which stalls the transient at zero current. At these currents the
* self-heating is well under 1 mK.
* 24 unit transistors on A against 192 on C, typed out by cells/bandgap_diodes.py
XQA001 NA NA VSS VSS npn13G2  selft=0
XQA002 NA NA VSS VSS npn13G2  selft=0
XQA003 NA NA VSS VSS npn13G2  selft=0
XQA004 NA NA VSS VSS npn13G2  selft=0
XQA005 NA NA VSS VSS npn13G2  selft=0
XQA006 NA NA VSS VSS npn13G2  selft=0
XQA007 NA NA VSS VSS npn13G2  selft=0
XQA008 NA NA VSS VSS npn13G2  selft=0
XQA009 NA NA VSS VSS npn13G2  selft=0
XQA010 NA NA VSS VSS npn13G2  selft=0
XQA011 NA NA VSS VSS npn13G2  selft=0
XQA012 NA NA VSS VSS npn13G2  selft=0
XQA013 NA NA VSS VSS npn13G2  selft=0
XQA014 NA NA VSS VSS npn13G2  selft=0
XQA015 NA NA VSS VSS npn13G2  selft=0
XQA016 NA NA VSS VSS npn13G2  selft=0
XQA017 NA NA VSS VSS npn13G2  selft=0
XQA018 NA NA VSS VSS npn13G2  selft=0
XQA019 NA NA VSS VSS npn13G2  selft=0
XQA020 NA NA VSS VSS npn13G2  selft=0
XQA021 NA NA VSS VSS npn13G2  selft=0
XQA022 NA NA VSS VSS npn13G2  selft=0
XQA023 NA NA VSS VSS npn13G2  selft=0
XQA024 NA NA VSS VSS npn13G2  selft=0

XQC001 NC NC VSS VSS npn13G2  selft=0
XQC002 NC NC VSS VSS npn13G2  selft=0
XQC003 NC NC VSS VSS npn13G2  selft=0
XQC004 NC NC VSS VSS npn13G2  selft=0
XQC005 NC NC VSS VSS npn13G2  selft=0
XQC006 NC NC VSS VSS npn13G2  selft=0
XQC007 NC NC VSS VSS npn13G2  selft=0
XQC008 NC NC VSS VSS npn13G2  selft=0
XQC009 NC NC VSS VSS npn13G2  selft=0
XQC010 NC NC VSS VSS npn13G2  selft=0
XQC011 NC NC VSS VSS npn13G2  selft=0
XQC012 NC NC VSS VSS npn13G2  selft=0
XQC013 NC NC VSS VSS npn13G2  selft=0
XQC014 NC NC VSS VSS npn13G2  selft=0
XQC015 NC NC VSS VSS npn13G2  selft=0
XQC016 NC NC VSS VSS npn13G2  selft=0
XQC017 NC NC VSS VSS npn13G2  selft=0
XQC018 NC NC VSS VSS npn13G2  selft=0
XQC019 NC NC VSS VSS npn13G2  selft=0
XQC020 NC NC VSS VSS npn13G2  selft=0
XQC021 NC NC VSS VSS npn13G2  selft=0
XQC022 NC NC VSS VSS npn13G2  selft=0
XQC023 NC NC VSS VSS npn13G2  selft=0
XQC024 NC NC VSS VSS npn13G2  selft=0
XQC025 NC NC VSS VSS npn13G2  selft=0
XQC026 NC NC VSS VSS npn13G2  selft=0
XQC027 NC NC VSS VSS npn13G2  selft=0
XQC028 NC NC VSS VSS npn13G2  selft=0
XQC029 NC NC VSS VSS npn13G2  selft=0
XQC030 NC NC VSS VSS npn13G2  selft=0
XQC031 NC NC VSS VSS npn13G2  selft=0
XQC032 NC NC VSS VSS npn13G2  selft=0
XQC033 NC NC VSS VSS npn13G2  selft=0
XQC034 NC NC VSS VSS npn13G2  selft=0
XQC035 NC NC VSS VSS npn13G2  selft=0
XQC036 NC NC VSS VSS npn13G2  selft=0
XQC037 NC NC VSS VSS npn13G2  selft=0
XQC038 NC NC VSS VSS npn13G2  selft=0
XQC039 NC NC VSS VSS npn13G2  selft=0
XQC040 NC NC VSS VSS npn13G2  selft=0
XQC041 NC NC VSS VSS npn13G2  selft=0
XQC042 NC NC VSS VSS npn13G2  selft=0
XQC043 NC NC VSS VSS npn13G2  selft=0
XQC044 NC NC VSS VSS npn13G2  selft=0
XQC045 NC NC VSS VSS npn13G2  selft=0
XQC046 NC NC VSS VSS npn13G2  selft=0
XQC047 NC NC VSS VSS npn13G2  selft=0
XQC048 NC NC VSS VSS npn13G2  selft=0
XQC049 NC NC VSS VSS npn13G2  selft=0
XQC050 NC NC VSS VSS npn13G2  selft=0
XQC051 NC NC VSS VSS npn13G2  selft=0
XQC052 NC NC VSS VSS npn13G2  selft=0
XQC053 NC NC VSS VSS npn13G2  selft=0
XQC054 NC NC VSS VSS npn13G2  selft=0
XQC055 NC NC VSS VSS npn13G2  selft=0
XQC056 NC NC VSS VSS npn13G2  selft=0
XQC057 NC NC VSS VSS npn13G2  selft=0
XQC058 NC NC VSS VSS npn13G2  selft=0
XQC059 NC NC VSS VSS npn13G2  selft=0
XQC060 NC NC VSS VSS npn13G2  selft=0
XQC061 NC NC VSS VSS npn13G2  selft=0
XQC062 NC NC VSS VSS npn13G2  selft=0
XQC063 NC NC VSS VSS npn13G2  selft=0
XQC064 NC NC VSS VSS npn13G2  selft=0
XQC065 NC NC VSS VSS npn13G2  selft=0
XQC066 NC NC VSS VSS npn13G2  selft=0
XQC067 NC NC VSS VSS npn13G2  selft=0
XQC068 NC NC VSS VSS npn13G2  selft=0
XQC069 NC NC VSS VSS npn13G2  selft=0
XQC070 NC NC VSS VSS npn13G2  selft=0
XQC071 NC NC VSS VSS npn13G2  selft=0
XQC072 NC NC VSS VSS npn13G2  selft=0
XQC073 NC NC VSS VSS npn13G2  selft=0
XQC074 NC NC VSS VSS npn13G2  selft=0
XQC075 NC NC VSS VSS npn13G2  selft=0
XQC076 NC NC VSS VSS npn13G2  selft=0
XQC077 NC NC VSS VSS npn13G2  selft=0
XQC078 NC NC VSS VSS npn13G2  selft=0
XQC079 NC NC VSS VSS npn13G2  selft=0
XQC080 NC NC VSS VSS npn13G2  selft=0
XQC081 NC NC VSS VSS npn13G2  selft=0
XQC082 NC NC VSS VSS npn13G2  selft=0
XQC083 NC NC VSS VSS npn13G2  selft=0
XQC084 NC NC VSS VSS npn13G2  selft=0
XQC085 NC NC VSS VSS npn13G2  selft=0
XQC086 NC NC VSS VSS npn13G2  selft=0
XQC087 NC NC VSS VSS npn13G2  selft=0
XQC088 NC NC VSS VSS npn13G2  selft=0
XQC089 NC NC VSS VSS npn13G2  selft=0
XQC090 NC NC VSS VSS npn13G2  selft=0
XQC091 NC NC VSS VSS npn13G2  selft=0
XQC092 NC NC VSS VSS npn13G2  selft=0
XQC093 NC NC VSS VSS npn13G2  selft=0
XQC094 NC NC VSS VSS npn13G2  selft=0
XQC095 NC NC VSS VSS npn13G2  selft=0
XQC096 NC NC VSS VSS npn13G2  selft=0
XQC097 NC NC VSS VSS npn13G2  selft=0
XQC098 NC NC VSS VSS npn13G2  selft=0
XQC099 NC NC VSS VSS npn13G2  selft=0
XQC100 NC NC VSS VSS npn13G2  selft=0
XQC101 NC NC VSS VSS npn13G2  selft=0
XQC102 NC NC VSS VSS npn13G2  selft=0
XQC103 NC NC VSS VSS npn13G2  selft=0
XQC104 NC NC VSS VSS npn13G2  selft=0
XQC105 NC NC VSS VSS npn13G2  selft=0
XQC106 NC NC VSS VSS npn13G2  selft=0
XQC107 NC NC VSS VSS npn13G2  selft=0
XQC108 NC NC VSS VSS npn13G2  selft=0
XQC109 NC NC VSS VSS npn13G2  selft=0
XQC110 NC NC VSS VSS npn13G2  selft=0
XQC111 NC NC VSS VSS npn13G2  selft=0
XQC112 NC NC VSS VSS npn13G2  selft=0
XQC113 NC NC VSS VSS npn13G2  selft=0
XQC114 NC NC VSS VSS npn13G2  selft=0
XQC115 NC NC VSS VSS npn13G2  selft=0
XQC116 NC NC VSS VSS npn13G2  selft=0
XQC117 NC NC VSS VSS npn13G2  selft=0
XQC118 NC NC VSS VSS npn13G2  selft=0
XQC119 NC NC VSS VSS npn13G2  selft=0
XQC120 NC NC VSS VSS npn13G2  selft=0
XQC121 NC NC VSS VSS npn13G2  selft=0
XQC122 NC NC VSS VSS npn13G2  selft=0
XQC123 NC NC VSS VSS npn13G2  selft=0
XQC124 NC NC VSS VSS npn13G2  selft=0
XQC125 NC NC VSS VSS npn13G2  selft=0
XQC126 NC NC VSS VSS npn13G2  selft=0
XQC127 NC NC VSS VSS npn13G2  selft=0
XQC128 NC NC VSS VSS npn13G2  selft=0
XQC129 NC NC VSS VSS npn13G2  selft=0
XQC130 NC NC VSS VSS npn13G2  selft=0
XQC131 NC NC VSS VSS npn13G2  selft=0
XQC132 NC NC VSS VSS npn13G2  selft=0
XQC133 NC NC VSS VSS npn13G2  selft=0
XQC134 NC NC VSS VSS npn13G2  selft=0
XQC135 NC NC VSS VSS npn13G2  selft=0
XQC136 NC NC VSS VSS npn13G2  selft=0
XQC137 NC NC VSS VSS npn13G2  selft=0
XQC138 NC NC VSS VSS npn13G2  selft=0
XQC139 NC NC VSS VSS npn13G2  selft=0
XQC140 NC NC VSS VSS npn13G2  selft=0
XQC141 NC NC VSS VSS npn13G2  selft=0
XQC142 NC NC VSS VSS npn13G2  selft=0
XQC143 NC NC VSS VSS npn13G2  selft=0
XQC144 NC NC VSS VSS npn13G2  selft=0
XQC145 NC NC VSS VSS npn13G2  selft=0
XQC146 NC NC VSS VSS npn13G2  selft=0
XQC147 NC NC VSS VSS npn13G2  selft=0
XQC148 NC NC VSS VSS npn13G2  selft=0
XQC149 NC NC VSS VSS npn13G2  selft=0
XQC150 NC NC VSS VSS npn13G2  selft=0
XQC151 NC NC VSS VSS npn13G2  selft=0
XQC152 NC NC VSS VSS npn13G2  selft=0
XQC153 NC NC VSS VSS npn13G2  selft=0
XQC154 NC NC VSS VSS npn13G2  selft=0
XQC155 NC NC VSS VSS npn13G2  selft=0
XQC156 NC NC VSS VSS npn13G2  selft=0
XQC157 NC NC VSS VSS npn13G2  selft=0
XQC158 NC NC VSS VSS npn13G2  selft=0
XQC159 NC NC VSS VSS npn13G2  selft=0
XQC160 NC NC VSS VSS npn13G2  selft=0
XQC161 NC NC VSS VSS npn13G2  selft=0
XQC162 NC NC VSS VSS npn13G2  selft=0
XQC163 NC NC VSS VSS npn13G2  selft=0
XQC164 NC NC VSS VSS npn13G2  selft=0
XQC165 NC NC VSS VSS npn13G2  selft=0
XQC166 NC NC VSS VSS npn13G2  selft=0
XQC167 NC NC VSS VSS npn13G2  selft=0
XQC168 NC NC VSS VSS npn13G2  selft=0
XQC169 NC NC VSS VSS npn13G2  selft=0
XQC170 NC NC VSS VSS npn13G2  selft=0
XQC171 NC NC VSS VSS npn13G2  selft=0
XQC172 NC NC VSS VSS npn13G2  selft=0
XQC173 NC NC VSS VSS npn13G2  selft=0
XQC174 NC NC VSS VSS npn13G2  selft=0
XQC175 NC NC VSS VSS npn13G2  selft=0
XQC176 NC NC VSS VSS npn13G2  selft=0
XQC177 NC NC VSS VSS npn13G2  selft=0
XQC178 NC NC VSS VSS npn13G2  selft=0
XQC179 NC NC VSS VSS npn13G2  selft=0
XQC180 NC NC VSS VSS npn13G2  selft=0
XQC181 NC NC VSS VSS npn13G2  selft=0
XQC182 NC NC VSS VSS npn13G2  selft=0
XQC183 NC NC VSS VSS npn13G2  selft=0
XQC184 NC NC VSS VSS npn13G2  selft=0
XQC185 NC NC VSS VSS npn13G2  selft=0
XQC186 NC NC VSS VSS npn13G2  selft=0
XQC187 NC NC VSS VSS npn13G2  selft=0
XQC188 NC NC VSS VSS npn13G2  selft=0
XQC189 NC NC VSS VSS npn13G2  selft=0
XQC190 NC NC VSS VSS npn13G2  selft=0
XQC191 NC NC VSS VSS npn13G2  selft=0
XQC192 NC NC VSS VSS npn13G2  selft=0

* ------------------------------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------------------------------

* tail bias
* The tails are copies of PT at a low overdrive, so they keep their current with about 0.15 V across
* them at slow_cold, and their small gates let PT follow its bias within a microsecond.
* The tails, STUP and BQ take their bias from a copy of NBIAS of their own. On the shared NBIAS, the
* step that the regulator's sinks put on it as VSW rose raised the tails 2.5 times and moved VREFM
* by 27 mV.
XMOP  NBP    MG     VSTO   VSTO  sg13_hv_pmos w=1u   l=14u      ; 100 nA
XMNP  NBP    NBP    VSS    VSS   sg13_hv_nmos w=1u   l=4u
XMPS  PT     PREB   PTN    VSS   sg13_hv_nmos w=1u   l=1u
XMPN1 PTN    NBP    VSS    VSS   sg13_hv_nmos w=1u   l=4u       ; 2 x 100 nA
XMPN2 PTN    NBP    VSS    VSS   sg13_hv_nmos w=1u   l=4u
* The pair's gates hold about 8 pF to ST while it is off, and a stage that came on only with the
* core lifted ST by 0.7 V within a microsecond and pulled tap B up with it. While PRE is high the
* start-up's reference current biases the tails in place of NBIAS, so the amplifier is running
* before the core starts and keeps nearly the same tail when the start-up lets go.
XMPN3 PT     CL     VSS    VSS   sg13_hv_nmos w=0.5u l=2u       ; 70 nA at 1.5 V, 200 nA at 3.0 V
XMPT  PT     PT     VSTO   VSTO  sg13_hv_pmos w=2.5u l=1u

* first stage
* The loads are resistors, so their mismatch reaches the input divided by the stage's gain, 8.1 to
* 14.3 over the corners with 0.6 V of drop. 0.8 uA a side keeps the stage's pole above the crossing.
XMT1  ST     PT     VSTO   VSTO  sg13_hv_pmos w=2.5u l=1u       ; tail, 8 x 200 nA
XMT2  ST     PT     VSTO   VSTO  sg13_hv_pmos w=2.5u l=1u
XMT3  ST     PT     VSTO   VSTO  sg13_hv_pmos w=2.5u l=1u
XMT4  ST     PT     VSTO   VSTO  sg13_hv_pmos w=2.5u l=1u
XMT5  ST     PT     VSTO   VSTO  sg13_hv_pmos w=2.5u l=1u
XMT6  ST     PT     VSTO   VSTO  sg13_hv_pmos w=2.5u l=1u
XMT7  ST     PT     VSTO   VSTO  sg13_hv_pmos w=2.5u l=1u
XMT8  ST     PT     VSTO   VSTO  sg13_hv_pmos w=2.5u l=1u
* A pair of 1,680 um2 a side held about 8 pF to ST, whose moves during the start-up pulled tap B
* tens of millivolts away from its divider for microseconds (design note 'Bandgap: second design').
XMI1  DA     TA     ST     ST    sg13_hv_pmos w=60u  l=7u       ; 420 um2, 0.22 mV sigma, weak inversion
XMI2  DB     TB     ST     ST    sg13_hv_pmos w=60u  l=7u 
XRLA  DA     VSS    bandgap_drain
XRLB  DB     VSS    bandgap_drain

* drain clamp
* With one side off, the whole tail ran through one load, ST rose by about 0.6 V, and the pair's
* 8 pF of gate charge kicked both taps. The diodes hold the drains within a threshold of each other
* and stay off near balance.
XMDA  DA     DA     DB     VSS   sg13_hv_nmos w=1u   l=1u
XMDB  DB     DB     DA     VSS   sg13_hv_nmos w=1u   l=1u

* conversion stage
* CB's current pulls AMPOUT up and CA's pulls it down.
* The pair runs 150 nA a side for the slew of MG's 11 pF, and its source resistors bring its
* transconductance down to about a third, which sets the loop's crossing.
XMCT1 SC     PT     VSTO   VSTO  sg13_hv_pmos w=2.5u l=1u       ; 2 x 150 nA
XMCT2 SC     PT     VSTO   VSTO  sg13_hv_pmos w=2.5u l=1u
XRCA  SC     SCA    VSS    bandgap_degeneration
XRCB  SC     SCB    VSS    bandgap_degeneration
XMC1  CA     DA     SCA    SCA   sg13_hv_pmos w=10u  l=4u       ; 40 um2, 0.1 mV at the input pair
XMC2  CB     DB     SCB    SCB   sg13_hv_pmos w=10u  l=4u
XMN1  CA     CA     VSS    VSS   sg13_hv_nmos w=2u   l=8u
XMN2  AMPOUT CA     VSS    VSS   sg13_hv_nmos w=2u   l=8u
XMN3  CB     CB     VSS    VSS   sg13_hv_nmos w=2u   l=8u
XMN4  PU     CB     VSS    VSS   sg13_hv_nmos w=2u   l=8u
XMP1  PU     PU     VSTO   VSTO  sg13_hv_pmos w=4u   l=8u
XMP2  AMPOUT PU     VSTO   VSTO  sg13_hv_pmos w=4u   l=8u

* ------------------------------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------------------------------

* Each output copies branch B into its own load, so the monitor, power_good and the soft start never
* disturb one another. Every copy stays on at all times.
XMOM  VREFM  MG     VSTO   VSTO  sg13_hv_pmos w=12u  l=34u
XMOL  VREFL  MG     VSTO   VSTO  sg13_hv_pmos w=12u  l=34u
XMOR  VREFR  MG     VSTO   VSTO  sg13_hv_pmos w=12u  l=34u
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

* A weak pull-up raises STUP while the core current is low. PRE = STUP OR CBAD OR HX holds MG on
* the precharge diode below, and PRE falls once the core check has passed for the hold time.
XMS1  STUP1  VSS    VSTO   VSTO  sg13_hv_pmos w=0.5u l=50u
XMS2  STUP   VSS    STUP1  VSTO  sg13_hv_pmos w=0.5u l=50u
XMS3  STUP   NBP    VSS    VSS   sg13_hv_nmos w=4u   l=4u       ; falls near half the core current
XMS4  STUP   NBP    SH     VSS   sg13_hv_nmos w=4u   l=4u       ; hysteresis
XMS5  SH     STUPB  VSS    VSS   sg13_hv_nmos w=1u   l=1u
XMS6  STUPB  STUP   VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMS7  STUPB  STUP   VSTO   VSTO  sg13_hv_pmos w=0.5u l=1u

* PREB = NOT(STUP OR CBAD OR HX)
XMS13 PREB   STUP   VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMS15 PREB   CBAD   VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMS14 PREB   HX     VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMS16 PREB   STUP   PP     VSTO  sg13_hv_pmos w=1u   l=1u
XMS18 PP     CBAD   PQ     VSTO  sg13_hv_pmos w=1u   l=1u
XMS17 PQ     HX     VSTO   VSTO  sg13_hv_pmos w=1u   l=1u
XMS19 PRE    PREB   VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMS20 PRE    PREB   VSTO   VSTO  sg13_hv_pmos w=0.5u l=1u
XCw6  PRE    VSS           cparasitic   c=2f
XCw7  PREB   VSS           cparasitic   c=2f

* hold
* The core check passes while node A is still charging, so a release at once handed the loop an
* error of a fifth of the current or more. HT charges from 50 nA once STUP and the check have
* cleared, and HX holds PRE for about 1.5 us longer, while the precharge diode keeps MG and the
* core nodes settle at its current.
XMHC  HT     MG     VSTO   VSTO  sg13_hv_pmos w=1.2u l=34u      ; 50 nA
XMHD1 HT     STUP   VSS    VSS   sg13_hv_nmos w=1u   l=1u
XMHD2 HT     CBAD   VSS    VSS   sg13_hv_nmos w=1u   l=1u
XCHT  HT     VSS           cap_cmim     w=10u  l=10u            ; 0.15 pF
XMHN  HX     HT     VSS    VSS   sg13_hv_nmos w=1u   l=1u
XMHP  HX     HT     VSTO   VSTO  sg13_hv_pmos w=0.5u l=10u      ; weak, trips near the NMOS threshold
XCw9  HX     VSS           cparasitic   c=2f

* precharge
* While PRE is high a diode of ten units is switched onto MG and carries about ten unit currents
* from a Widlar source, so MG starts near its level at any storage. While STUP is high as well, a
* kick of a few microamperes more pulls the 11 pF of MG down from storage within about 1 us, and
* the wide diode clamps it near twice the unit current.
XMS8  PR0    PREB   VSTO   VSTO  sg13_hv_pmos w=2u   l=1u
XRP1  PR0    PR1    VSS    rhigh  w=2u   l=200u
XRP2  PR1    CL     VSS    rhigh  w=2u   l=200u                 ; 4 uA at 1.8 V
XMS9  CL     CL     VSS    VSS   sg13_hv_nmos w=20u  l=2u
XMS11 CL     PREB   VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMSD1 SM     CL     SD     VSS   sg13_hv_nmos w=20u  l=2u       ; four times XMS9
XMSD2 SM     CL     SD     VSS   sg13_hv_nmos w=20u  l=2u
XMSD3 SM     CL     SD     VSS   sg13_hv_nmos w=20u  l=2u
XMSD4 SM     CL     SD     VSS   sg13_hv_nmos w=20u  l=2u
XRSD  SD     VSS    VSS    rhigh  w=2u   l=12u                  ; Widlar, about 4 uA
XMSM  SM     SM     VSTO   VSTO  sg13_hv_pmos w=60u  l=17u      ; ten units
XMSP  SM     PRE    VSTO   VSTO  sg13_hv_pmos w=1u   l=1u       ; SM at storage once released

* The switch is a transmission gate, because MG starts near storage, where an NMOS alone is off.
XMSW  SM     PRE    MG     VSS   sg13_hv_nmos w=2u   l=1u
XMSX  SM     PREB   MG     VSTO  sg13_hv_pmos w=4u   l=1u

* diode precharge
* The 192 diodes on NC hold about 5 pF, which the PTAT current of 0.2 uA alone charges in about
* 14 us. A copy of ten units charges NC while STUP is high, and the diodes clamp it about 85 mV
* above its final level, which they shed during the hold.
XMNC1 NCP    MG     VSTO   VSTO  sg13_hv_pmos w=12u  l=3.4u
XMNC2 NC     STUPB  NCP    VSTO  sg13_hv_pmos w=2u   l=1u

* kick
XMSK  SM     STUP   SK     VSS   sg13_hv_nmos w=2u   l=1u
XRSK1 SK     SK1    VSS    rhigh  w=2u   l=200u
XRSK2 SK1    SK2    VSS    rhigh  w=2u   l=200u
XRSK3 SK2    VSS    VSS    rhigh  w=2u   l=200u

* ------------------------------------------------------------------------------------------------------
* Core check
* ------------------------------------------------------------------------------------------------------

* VREFM against the upper tap of leg A (10/14 of the diode node). While the diodes conduct, LA sits
* near 0.71 VBE, below VREFM. While they carry little, leg A alone sets LA at 10 segments times the
* branch current, above VREFM at 8 1/3, so the check fails at any current in that state.
XMC1x CT     MG     VSTO   VSTO  sg13_hv_pmos w=1u   l=7u       ; 250 nA
XMC2x CD     VREFM  CT     CT    sg13_hv_pmos w=2u   l=4u
XMC3x CO     LA     CT     CT    sg13_hv_pmos w=2u   l=4u
XMC4x CD     CD     VSS    VSS   sg13_hv_nmos w=1u   l=4u
XMC5x CO     CD     VSS    VSS   sg13_hv_nmos w=1u   l=4u
XMC6x CBAD   CO     VSS    VSS   sg13_hv_nmos w=0.5u l=1u      ; CO high when VREFM is above LA
XMC7x CBAD   CO     VSTO   VSTO  sg13_hv_pmos w=0.5u l=10u     ; CO stops short of storage
XCw5  CO     VSS           cparasitic   c=2f

* ------------------------------------------------------------------------------------------------------
* BGOK
* ------------------------------------------------------------------------------------------------------

* headroom replica
* A copy of the tail feeds a copy of the input device whose gate sits about 80 mV above the
* amplifier's tap. Its current reaches BQ only while storage leaves the amplifier that much to spare.
XMH1  HS     PT     VSTO   VSTO  sg13_hv_pmos w=2.5u l=1u       ; 200 nA
XMH2  HD     TBH    HS     HS    sg13_hv_pmos w=7.5u l=14u      ; the pair's density at 200 nA
XMH3  HD     HD     VSS    VSS   sg13_hv_nmos w=1u   l=4u
XMH4  HP     HD     VSS    VSS   sg13_hv_nmos w=1u   l=4u
XMH5  HP     HP     VSTO   VSTO  sg13_hv_pmos w=1u   l=4u
XMH6  BQ     HP     VSTO   VSTO  sg13_hv_pmos w=1u   l=4u
XMH7  BQ     NBP    VSS    VSS   sg13_hv_nmos w=1.6u l=4u       ; trips at 80 % of the replica current
XCw3  BQ     VSS           cparasitic   c=2f

* RAWB = NOT(BQ AND NOT PRE)
XMR1  RAWB   BQ     NR     VSS   sg13_hv_nmos w=0.5u l=1u
XMR2  NR     PREB   VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMR3  RAWB   BQ     VSTO   VSTO  sg13_hv_pmos w=0.5u l=1u
XMR4  RAWB   PREB   VSTO   VSTO  sg13_hv_pmos w=0.5u l=1u

* qualification
* QT charges from 50 nA while the start-up is released and the headroom replica passes, and is
* cleared at once when either fails. BGOK waits until QT passes an NMOS threshold, about 4.5 us,
* which is longer than the loop takes to settle from the start-up's release.
XMQC  QT     MG     VSTO   VSTO  sg13_hv_pmos w=1.2u l=34u      ; 50 nA
XMQD  QT     RAWB   VSS    VSS   sg13_hv_nmos w=1u   l=1u
XCQ   QT     VSS           cap_cmim     w=16u  l=16u            ; 0.37 pF
XMQN  QX     QT     VSS    VSS   sg13_hv_nmos w=1u   l=1u
XMQP  QX     QT     VSTO   VSTO  sg13_hv_pmos w=0.5u l=10u      ; weak, trips near the NMOS threshold
XCw8  QX     VSS           cparasitic   c=2f

* BGOK = NOR(RAWB, QX)
XMG1  BGOK   RAWB   VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMG2  BGOK   QX     VSS    VSS   sg13_hv_nmos w=0.5u l=1u
XMG3  BGOK   RAWB   NG1    VSTO  sg13_hv_pmos w=1u   l=1u
XMG4  NG1    QX     VSTO   VSTO  sg13_hv_pmos w=1u   l=1u

.ends bandgap
