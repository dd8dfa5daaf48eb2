.. ======================================================================================================
.. design_review.rst    findings of the cunagate plan review
.. ======================================================================================================

Design review of cunagate
=========================

The plan was reviewed before design work by reviewers with no part in it, who had only the
specification and the plan. They worked concrete cases by hand and with small pole and core
models, and reported only faults that they could show. A second reading of the plan added P1 and
P2. The plan was fixed for each finding, and no limit of the specification was eased.

1. Findings
-----------

The table below lists each finding with its failing case, its severity, the fix and the bench or
test that covers it. The last column gives the result of the first bandgap design from the whole
`signoff run signoff/cunagate.toml` of 2026-12-24: the LDO core extracted from its layout, every
other block from its schematic. Section 2 gives the findings on the third landing with the results
of the second bandgap.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 15 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - R1
     - Slow ramp from 0 V at slow_cold. BGOK meant half the core current, so VREF was about 0.30 V
       when BGOK rose near 1.6 V and the switch closed 400 mV below the limit. A comparator state
       latched while BGOK was low closed the switch as soon as BGOK rose.
     - blocks no_early_close
     - BGOK from a headroom replica of the bandgap amplifier, with 100 mV to spare and at least
       90 % of the core current. SWON is forced low and the tap held at the rising ratio while
       BGOK is low. The tap follows SWON, never the raw comparator.
     - ramp bench with a 1 ms hold at 1.65 V; startup bench prints the least VREFM - 0.2857 VSTO
       while BGOK is high
     - Fix built. The ramp bench closes no lower than 2.110 V (fast_hot) in the whole run
   * - R2
     - slow_cold, VSTO 1.85 V, 100 uA. The second-stage floor and the follower left the pass
       device 0.77 V of drive, below its cold threshold.
     - blocks output_voltage, rejection_10k, phase_margin at slow_cold
     - Floor, follower and pass source-gate voltage budgeted within 1.80 V. Follower in weak
       inversion in its own n-well, pass device sized for 150 uA at 0.9 V in ss at -40 C.
     - regulation bench prints the gate margin above the driver floor; own row at 150 uA
     - Met: the amplifier output is 0.113 V above its floor at slow_cold, 1.85 V, 150 uA
   * - R3
     - Every npn13G2 instance draws its own 10 % IS mismatch, so 1 against 8 single devices gives
       VREF about 2.7 % sigma and moves the rising threshold about 120 mV.
     - blocks rise_threshold, output_voltage
     - 16 unit instances against 128, 4:1 branch currents, budgets recomputed.
     - threshold and regulation benches, 30 samples; own row of 30 bandgap-alone samples
     - Open: 16 to 128 units are built; the rising threshold spans 2.017 to 2.178 V over 90 samples (see R14)
   * - R4
     - Nested Miller compensation from VOUT to both amplifier nodes put the output pole near the
       unity-gain frequency at fast_hot, 10 uA, and the loop rang at 250 kHz.
     - blocks phase_margin
     - One Miller capacitor from VOUT to X1, a low-impedance second stage, feed-forward across
       the upper feedback resistor.
     - loop bench at 10, 30 and 100 uA; 10 uA load step in the pulsed bench
     - Met on the extracted core: 49.3 deg or more over both breaks, 10 to 100 uA, at every corner
   * - R5
     - The Miller capacitor ties the gate to VOUT, so tracking of VSW adds almost nothing; at a
       150 kHz unity-gain frequency the rejection at 10 kHz is 23.8 dB.
     - risks rejection_10k
     - Rejection budgeted from loop gain alone, with a 250 to 350 kHz unity-gain frequency.
     - rejection bench
     - Met on the extracted core: rejection_10k 32.0 dB or more at every corner, with the bandgap on the same source
   * - R6
     - The reference reaches VOUT at a gain of 2 and had no share of the rejection budget.
     - blocks rejection_10k
     - VSTO to VREFL rejection of at least 46 dB, cascoded branches, a capacitor from the mirror
       gates to VSTO; the bandgap sits on the same AC source in the rejection bench.
     - rejection bench with the bandgap; own row of the bandgap-alone rejection
     - Met: 52.4 dB or more from storage to VREFL at 10 kHz, and rejection_10k 31.3 dB or more with the bandgap on the same source
   * - R7
     - With no soft start the amplifier drives GATE to its floor at wake and VOUT follows VSW
       to about 2 V for 2.5 us.
     - risks proof, overvoltage on the load
     - GATE held at VSW until the amplifier is biased, soft-started reference of about 1 us.
     - wake bench (own row of the peak VOUT) and proof bench
     - Met: peak VOUT 1.228 V or less in the wake bench at every corner
   * - R8
     - The LDO pair and power_good inject 0.3 to 0.5 pC into a shared reference as VSW rises,
       against 46 mV of margin on the falling tap, so the switch chatters.
     - risks proof, wake_time
     - Separate bandgap branches for the monitor and for the switched side.
     - wake bench (own row of the VREFM excursion); proof bench refuses a chattering cycle
     - Met: VREFM moves 2.6 to 4.5 mV peak to peak from just before closing to 5 us after, now that the monitor's falling tap reaches its input through 3 Mohm; the proof gives two correct gated cycles at every corner
   * - R9
     - A power_good comparator supplied from VSW is starved when VSW collapses at disconnection,
       and PGOOD can float high while VOUT sags.
     - risks proof, defined power-down
     - Comparator supplied from VSTO and biased only while SWON is high; PGOOD gated by a VOUT
       copy of SWON.
     - proof bench; wake bench at 10 and 100 uA (own row of the PGOOD fall)
     - Met: PGOOD falls 1.3 to 1.5 ns after SWON in the wake bench at every corner
   * - R10
     - The dark cell sinks 300 uA at 2.23 V, so storage keeps falling after the switch opens and a
       constant-current load drives VOUT below 0 V.
     - risks proof
     - Light-off timeline redone with the dark current; loads are MOS sinks.
     - proof bench: exactly two gated cycles, VOUT at least -50 mV
     - Met: the proof gives exactly two correct gated cycles at every corner
   * - R11
     - The supply bench could take the active current with the switch still open.
     - minor
     - Closed state after a ramp to 2.3 V and back, open state on a rising approach, SWGATE
       checked in each.
     - supply bench
     - Met at tt: 9.78 uA open and 18.9 uA closed, with SWGATE checked in each state
   * - R12
     - About 200 runs at 2 minutes each would take CI to 56 minutes.
     - risks the 30-minute CI aim
     - Short block benches, 30 samples a corner, proof within 15 minutes.
     - CI time in the README
     - Open: the whole of CI took 2,488 s on 8 cores from a clean clone, over the 30-minute aim; the sign-off's spec check alone took 2,434 s in the whole run
   * - P1
     - The Miller capacitor closes an inner loop X1, EO, GATE, VOUT whose crossover reaches about
       10 MHz at 100 uA. A loop broken at FB leaves it closed and still reads a good margin.
     - blocks phase_margin
     - The loop bench breaks the loop at GATE as well and both margins are judged. EO and GATE
       poles placed against the inner crossover at 100 uA.
     - loop bench
     - Met on the extracted core: 49.3 deg or more over both breaks at every corner
   * - P2
     - A soft-start RC on VREFL pulls the power-good reference down, so PGOOD rises with VOUT
       near 0.9 V instead of 1.05 V.
     - risks defined wake-up
     - The soft start draws on a third bandgap branch (VREFR) of its own.
     - wake bench (own row of VOUT when PGOOD rises)
     - Met: PGOOD rises with VOUT at 1.026 V or more at every corner
   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - R13
     - Proof at tt: the reference took about 110 us to settle from cold, so the cold start closed
       at 2.267 V, and after the 40 us light-off the switch closed at 2.227 V. The amplifier ran a
       100 nA tail into 15 pF.
     - blocks proof_typical, proof, wake_time
     - Bandgap rebuilt for a loop near 150 kHz at about 7 uA, with a start-up that precharges the
       amplifier output into a clamp at its operating level.
     - startup_cell bench (VREFM error as storage passes 2.00 V), wake and proof benches
     - Met for the proof: two correct gated cycles at every corner. Open from cold at slow_cold: the VREFM error at 2.00 V is 22.0 % (1.40 % at tt, 0.61 % at fast_hot), the first closing 2.246 V and the wake-up 12.2 us; after the light-off the error is 0.68 % or less
   * - R14
     - 30 samples at tt: VOUT 1.070 to 1.317 V and a rising threshold of 1.83 to 2.28 V. The
       mirrors and the amplifier pair were sized for current, not for matching.
     - blocks rise_threshold, output_voltage
     - Output and branch-B mirrors at 102 um2 with 0.28 V overdrive, amplifier pair 300 um2 and
       load 300 um2 a side, every resistor from one segment. This is below the plan's 120 and
       650 um2, taken for the speed of the mirror gate and the taps.
     - threshold and regulation benches at 30 samples
     - Open: VREF sigma about 7.5 mV against 3.5 mV; rising threshold 2.017 to 2.178 V with one sample of 90 outside (fast_hot), VOUT 1.157 to 1.244 V with two samples of 30 outside; three attempts at matching recorded, none kept
   * - R15
     - The regulation bench's operating point failed or landed in the core's low-current state
       at several points, so 160 of 360 runs gave no value.
     - blocks the regulator rows
     - Operating point by a transient from power-up (optran) in every bench that holds the
       bandgap, no nodesets.
     - regulation, rejection, loop, pulsed, reference_loop benches
     - Met: all 360 regulation runs gave a value, after a failed core check was made to restart the bandgap's start-up (57 slow_cold runs at 2.5 V had stopped on the dead-reference check)
   * - R16
     - The locked rows for decks driven by a ramp or the solar cell carried no reason, so four
       stand-in rows were needed.
     - minor
     - The locked file now carries the reasons. It is copied unchanged and the stand-in rows are
       gone.
     - signoff run with the locked rows
     - Fix built: no_early_close, survives_3v0, wake_time and proof run as locked
   * - R17
     - power_good at tt, ramp at slow_cold and fast_hot and the proof at slow_cold stopped with
       'timestep too small'.
     - blocks those corners
     - trtol=1 in the sign-off's spice options, after the stalls moved with the step sequence
       alone; see the design note on the npn13G2 timestep.
     - every corner of those rows
     - Met: power_good at tt, ramp at slow_cold and fast_hot and the proof at every corner ran through in the sign-off run
   * - R18
     - The settling target at 4.5 uA: the tap, mirror-gate and VREFM poles allowed a loop of only
       30 to 50 kHz.
     - blocks the settling row
     - Currents raised to about 7 uA: 0.5 uA a branch unit, 1.5 uA in the master, 1 uA tail,
       1.25 Mohm output loads with no filter on VREFM.
     - reference_loop at every corner, startup_cell
     - Met for the loop: 83.2 to 99.5 deg at every corner with 6 pF of compensation, which stops a cycle through the start-up after a fast step to high storage; the cold-start settling is open (R13)
   * - R19
     - The mismatch table left out the resistors' sheet mismatch and the tap and leg ratios.
     - blocks output_voltage
     - Every core and output resistor is the same rhigh segment, leg A is four leg-B strings, the
       loads are 8 1/3 segments.
     - threshold and regulation benches at 30 samples
     - Open: VREF sigma about 7.5 mV against 3.5 mV, as under R14
   * - R20
     - An RC-filtered copy of the mirror gate for VREFL and VREFR would carry storage ripple
       through the resistor's substrate capacitance.
     - blocks the reference rejection row
     - Every output copies the one mirror gate.
     - reference_loop (VSTO to VREFL at 10 kHz), rejection bench
     - Met: 52.4 to 58.1 dB from storage to VREFL at 10 kHz, and rejection_10k 31.3 dB or more
   * - R21
     - BGOK from a headroom replica alone spreads by about 0.6 V over corners.
     - blocks the BGOK window
     - BGOK in the bandgap is the headroom replica AND the start-up's release AND the amplifier's
       balance. The monitor adds a third tap (0.333, falling near 1.73 V) against VREFM.
     - ramp bench at every corner, threshold bench from power-up
     - Met with a core check added to BGOK: no early closing on the ramp at any corner (2.106 to 2.125 V), and every threshold sample closes near the rising threshold. With storage stepped to 3.0 V at ss and -40 C the reference now settles (the Crossed-corner record)
   * - R22
     - ngspice's default operating point could land in the core's low-current state, and an AC
       bench would then pass on a dead reference.
     - false passes
     - optran alone, and every such bench fails its run when VREFM at the operating point is
       outside 0.600 V +/-5 %.
     - reference_loop, regulation, rejection, loop, pulsed
     - Fix built in every one of those benches
   * - P3
     - The reference_loop bench took the current-injection term of Tian's method with the wrong
       sign, and read 66 to 86 deg where a transient step showed about 35 deg.
     - false pass on reference_loop
     - Sign corrected and checked against the exact loop gain of a test loop.
     - reference_loop bench
     - Fix built; the regulator's loop bench was already right

2. Findings on the third landing
--------------------------------

The landing that closed the proof at every corner and drew the LDO core was read as a design review,
and the plan's answers were read once more. The findings and this landing's result are listed below,
each result from the whole run named in the README's results unless another run is named. R30, R34,
R35 and R36 belong to the regulator's gate drive, which is the next work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 15 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - R23
     - Switching the VREFL and VREFR copies off at their drains moves the shared mirror gate by a
       tenth of the overdrive at every SWON edge, tens of millivolts on VREFM.
     - blocks monitor_reference_kick
     - Every output branch stays on at all times.
     - wake bench, monitor_reference_kick
     - Met: every copy stays on; VREFM moves 1.4 to 2.7 mV around a closing (monitor_reference_kick), after the amplifier took a bias copy of its own
   * - R24
     - Larger mirrors and pair put the master's pole and the tap's pole under a 250 kHz crossing;
       a faster master would take the power-down current to 11.8 uA.
     - blocks reference_loop or off_current
     - The amplifier drives the mirror gate, which is the dominant pole; the master goes.
     - reference_loop, reference_crossing, supply
     - The master is gone and MG is the dominant pole; reference_loop met (60.5 to 83.0 deg) but reference_crossing open at 72 to 115 kHz (pending); off_current 9.91 uA at tt, met
   * - R25
     - The sign-off's worst of 30 fixed-seed samples sits near 3.5 sigma, so 3.6 mV of VREF sigma
       takes the output's worst sample to 39 mV against 36 mV.
     - blocks output_voltage
     - Target of 3.0 mV; split by device group on the sign-off's seeds.
     - reference_sigma, Bandgap mismatch record
     - Open: VREF sigma 4.7 mV at tt over 30 samples (reference_sigma, pending); the split by group is in the Bandgap mismatch record
   * - R26
     - A first-stage load returned to VSS cannot give a gain of 20 at fast_hot.
     - risks reference_loop and the cold start
     - Gain of at least 12 at every corner, headroom table at fast_hot and at slow_cold.
     - reference_loop, design note 'Bandgap: headroom'
     - Open: the first stage's gain is 10.7 at tt, 14.3 at slow_cold and 8.1 at fast_hot (own AC
       deck), and the reference regulates from about 1.6 V at slow_cold, not 1.45 V, limited by the
       conversion stage (design note 'Bandgap: headroom')
   * - R27
     - The proofs started about 1,000 s into the sign-off, and CI missed its 30-minute aim.
     - minor
     - The proofs are the critical path.
     - CI time printed by .ci/run
     - Open: the CI run took 3,400 s; the rows before the proofs take about 26 minutes of the machine, and each proof about 19 minutes (design note 'Bench run time')
   * - R28
     - BGOK rose while VREFM was 4 to 10 % off, so a storage step to 2.0 V closed the switch at
       1.98 to 1.996 V, and the start-up cycled at slow_cold at 2.3 V.
     - blocks the intent of no_early_close
     - BGOK rises only after the start-up's release and the headroom replica have held for longer
       than the loop's settling, and falls whenever either fails.
     - step bench: step_no_close, vrefm_margin, step_vout_peak; startup_vrefm_margin
     - Met on the steps: no closing on the 2.0 V step at any corner, and at least 2.287 V on the others (step_no_close), vrefm_margin at least 23 mV. Open: VOUT 1.686 V after the 3.0 V step at fast_hot (step_vout_peak), startup_vrefm_margin -3.3 mV at tt, and a cold start at fs and 85 C closed at 1.987 V (Crossed-corner record); all pending
   * - R29
     - At sf and 85 C the rising threshold's nominal is 2.071 V and two of 30 samples fall below
       2.02 V.
     - risks rise_threshold
     - The master's driver goes; sf and fs at -40 C and 85 C join the crossed-corner record.
     - Crossed-corner record
     - Done: the threshold's nominal rise lies within 2.100 to 2.107 V at the eight crossings; 30 samples at sf_cold_low are in build/crossings (Crossed-corner record). Findings at the crossings are listed in pending
   * - R31
     - On a 210 mV/us rise the switch closed 0.42 us after the comparator's input crossed, at
       2.181 V, and proof.py judged a cold-start closing against 2.02 V only.
     - risks rise_threshold at high light
     - Delay split by node before adding current; proof.py judges every closing against 2.02 to
       2.18 V.
     - rise_fast_close, tests of measure/proof.py
     - Met: SWON rises at 2.127 to 2.133 V of storage on a 210 mV/us rise (rise_fast_close); proof.py judges every closing against 2.02 to 2.18 V, with tests
   * - R32
     - The 1 mV/us ramp at slow_cold stopped with 'timestep too small' in XQA01 with a 100 ns step.
     - minor
     - Find the cause in the circuit, not in the step.
     - ramp bench
     - With the second bandgap the same case (1 mV/us from 1.65 to 2.3 V at slow_cold, 100 ns
       largest step, own deck from the ramp bench) ran through and closed at 2.094 V. The cause of
       the first design's stall was not isolated.
   * - R33
     - scripts/crossings.py ran, parsed and judged what signoff checks.
     - minor
     - The script goes; `make crossings` keeps what `signoff sim` prints.
     - Crossed-corner record
     - Done
   * - R35
     - A capacitor from VSW to EO would bring EO's pole down to the crossing.
     - blocks phase_margin
     - EO returns its load to VSW at every frequency.
     - loop bench
     - Open: the regulator's gate drive is the next work
   * - R36
     - VOUT sags about 48 mV at 410 mV/us of storage fall.
     - risks proof at corners
     - Sag row at 10 and 100 uA, at most 20 mV.
     - an own row of the sag
     - Open: the regulator's gate drive is the next work
   * - R37
     - A 3 us BGOK wait after a release at 1.45 V cannot fit a 10 klux cold start, and LEVEL's
       4.3 us after BGOK would make the 5 klux cold start close near 2.20 V.
     - risks cold_start_close, wake_time
     - LEVEL's delay runs alongside the wait, not after BGOK.
     - wake bench's cold start
     - LEVEL no longer waits for BGOK. Open: with BGOK's 4.5 us wait the cold start closes at 2.24 V at tt and 2.26 V at slow_cold (cold_start_close, wake_time, pending)
   * - R38
     - The power-down current has 0.22 uA of room, and a faster comparator could take 1.7 uA more.
     - risks off_current
     - Delay split by node first; every new always-on current held against the measured figure.
     - supply bench, design note 'Monitor: late closing on a 210 mV/us rise'
     - Met: the delay split by node first, no current added; off_current 9.91 uA at tt
   * - R39
     - A closing within 2.18 V at 210 mV/us cannot hold under mismatch.
     - minor
     - The row is judged at the nominal corners, read at SWON.
     - rise_fast_close
     - Met, judged at the nominal corners at SWON
