=====================================
alt3lvl design review of the plan
=====================================

1 Findings
==========

The plan of alt3lvl was reviewed by working concrete cases through it at the
worst corners (headroom, range, stability and start-up with real loads, the
sequencer's event order, and the CPU time of the longest run). Every finding
below was shown with a failing case and has been fixed in the plan. The table
gives the case, its severity, the fix and the bench or run that covers it.
The results column is filled from the runs named in section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 3.3 V, 1 mA: a 20 ns sensor delay plus 5 ns of driver delay leaves
       about -5 mA in the coil when M2 opens. An nfet-only damper has no
       overdrive at 1 V of source bias, so LX rises to M1's drain diode and
       M2 blocks VFLY + 0.6 V (2.25 V).
     - blocking
     - Damper is a transmission gate of at most 100 ohm that turns on as M2
       turns off. The sensor's ZERO acts on the M2 driver directly, so M2 is
       off within 12 ns and the residual current stays within +-3 mA.
     - vsw_steady and vsw_step at every corner. The steady bench prints the
       coil current at each zero-current turn-off (residual_ma).
   * - R2
     - The locked corners pair high resistance with high capacitance, so
       the on-time moves by +30 % (ss) and -25 % (ff_cold). At ss_hot and
       3.3 V one pulse stepped VFLY by 5.4 % of VBAT/2. At ff_cold and
       2.5 V one slot per clock period could not carry 2 mA.
     - blocking
     - On-time 760 ns V / VBAT budgeted for +30 % and -25 %. Pulses may start
       at either clock edge. A switched-capacitor ramp resistor was rejected
       because it costs about 10 uW at 1 MHz.
     - vfly_steady and vfly_step at ss_cold and ss_hot, vout_step at
       ff_cold. The ontime bench prints the on-time at both battery voltages.
   * - R3
     - The sensor offset budget of 7 mV came from ss_hot. At ff_cold and
       3.3 V, M2 plus M3 is about 1.1 ohm, so 5 mA gives only 5.5 mV and a
       7 mV error flips the sign up to 7 mA.
     - blocking
     - Untrimmed offset plus half the hysteresis at most 4 mV (3 sigma) at
       ff_cold, with the input pair sized for it.
     - sensor_sign at every corner and sensor_sign_mismatch (30 samples).
   * - R4
     - First pulses into an empty output reach 88 mA to 110 mA at 3.3 V and
       step VFLY by 8 % to 13 %. A return to IDLE just before an edge let
       the next pulse use a stale comparator result.
     - blocking
     - Soft start halves the on-time until the regulation comparator first
       reports VOUT above VREF. Both decisions are cleared at each pulse
       start, and a pulse starts only at an edge that finds fresh decisions.
     - startup_vsw and startup_settle at both battery voltages. The
       sequencer testbench cases for late returns to IDLE are not written
       yet (logic_bench is open).
   * - R5
     - With reset released 500 us or more before the battery ramp, a
       precharge counted from reset ended before VBAT rose, and M0 then
       blocked the whole battery.
     - blocking
     - fccomp reports VBAT-good (VBAT above 2.4 V). PRECHARGE ends after 500
       consecutive cycles of VBAT-good and is re-entered when it drops.
     - precharge_vfly and precharge_vsw, with reset released 1 ms before the
       ramp. The brown-out case of the sequencer testbench is not written
       yet.
   * - R6
     - StrongARM kickback through about 11 fF of input capacitance pulls the
       10 kohm reference down by 110 mV to 170 mV at each strobe, so VOUT
       regulates tens of millivolts low.
     - blocking
     - At least 2 pF of MIM on the regcomp VREF input.
     - function_tt, function and vout_steady, always with the 10 kohm
       reference. The regcomp bench prints the VREF disturbance.
   * - R7
     - 3.3 V with a long on-time: a 22 mV step on 470 nF, 0.8 mV of ESR and
       a 10 mV offset add to 33 mV against 30 mV.
     - margin
     - regcomp offset at most 5 mV (3 sigma). With R2 the worst ripple is
       18 mV.
     - vout_steady and vout_mismatch (5 samples at 3.3 V).
   * - R8
     - At VBAT = 2.5 V the TOP sampling switch sees TOP = 1.25 V. An nfet
       with its gate at VBAT, or a pfet with its well at VBAT, is then
       below or near threshold and reads TOP/2 low. The VBM refresh switch
       has the same problem.
     - margin
     - The TOP sampling switch is a pfet_g5v0d10v5 with its own well on TOP
       (or bootstrapped). VBM is refreshed through a deep n-well nfet driven
       from the HI domain.
     - vfly_steady and vfly_step at 2.5 V at the slow corners. The fccomp
       bench prints the threshold error at both battery voltages.
   * - R9
     - Recording a negative sign when the zero state reached the next edge
       inverted the state choice after every long zero state, although the
       current in discontinuous mode is never negative.
     - margin
     - The sequencer keeps the last sign when no positive current was seen
       by the next edge.
     - The sequencer's reference-model testbench (logic_bench), not written
       yet.
   * - R10
     - A 900 us start-up window of about 400 BSIM4 devices takes about
       12 minutes, and the CI total came to about 50 CPU-minutes per core.
     - margin
     - Settled starts (.ic) and short windows for steady, loadstep and
       quiescent, and a limit of 6 minutes per run (10 for startup).
     - The CPU time of each bench, read from the CI log into the README.
   * - R11
     - With a 10:1 hold capacitor, charge sharing leaves M0 about 1.08 V of
       drive, so about 1.8 ohm rather than 1.5 ohm.
     - minor
     - Hold capacitor at least twenty times M0's gate capacitance, and M0
       budgeted at 1.8 ohm.
     - efficiency at ss_hot and 2.5 V.

2 Cases from the second review
==============================

A second reading of the plan raised four cases, each worked by hand. The
table gives each case as it held for the plan, the action taken and what
covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Case
     - Action
     - Covered by
   * - C1
     - 2.5 V, 2 mA present at start-up. At the halved on-time a pulse
       carries about 0.75 nC, so VOUT stalls near 0.94 V, never exceeds
       VREF, and soft start never ends.
     - Soft start also ends after 64 pulses (SOFT_PULSES in the
       sequencer).
     - Own row startup_settle_load: the startup_load bench with 500 ohm
       (2 mA at 1.0 V) from the battery ramp, tt, 2.5 V.
   * - C2
     - Battery before VDD. With no VDD nothing drives M3 or the precharge,
       VFLY stays at 0 and the diode of M2 holds BOT near 0.6 V, so M0
       blocks about 2.7 V.
     - alt3lvl_precharge senses VDD from VBAT (LOST) and, while VDD is
       absent, holds both precharge legs and a g5v0d10v5 pull-down on BOT
       on. LOST also sets every level shifter's latch to its off state
       (DFLT), so M0, M1, M2 and the fccomp sampling switch stay off.
     - Own rows precharge_first_vsw and precharge_first_vfly: the
       precharge_first bench ramps the battery with VDD at 0 V and raises
       VDD after the ramp, every corner, 2.5 V and 3.3 V.
   * - C3
     - No load at 3.3 V. VFLY is corrected only by pulses, which come every
       few hundred milliseconds, while leakage at TOP can move VFLY by 5 %
       in about 90 ms.
     - An idle check after 32 cycles without an fccomp strobe: one strobe,
       then at most one precharge leg toward VBAT/2 for one clock period,
       each leg on its own command, when the reading lies on the side that
       a kept drift moves VFLY away from, or with no drift kept after 4096
       cycles without a leg or pulse (notes 49 and 50).
     - Own rows idle_hold (noload bench, every corner, 3.3 V),
       noload_vfly_hot (ff, 70 C), idle_wrong_legs and idle_legs (idle
       bench), the idle cases of logic_bench and make logic-idle.
   * - C4
     - A pulse needs one edge to decide and the next to start, so pulses
       come at most once per clock period (1 MHz). At 2.5 V with the on-time
       25 % short that carries only 1.4 mA against the 2 mA step.
     - Still open. Strobing the comparators as soon as the stage returns
       to IDLE needs both decisions to finish within the time left before
       the next edge, which the 450 ns self-timed fccomp does not allow.
     - vout_step at ff_cold and 2.5 V; open item pulse_rate in
       signoff/pending.

3 Results of the first cut
==========================

The findings were checked on the schematic with the benches named in
section 1. The whole-converter results come from the CI run on commit
7d59629, after the driver, level-shifter and sensor changes of notes 21 to
24. The block-bench results come from `signoff sim` runs of the same
benches on that commit.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - No.
     - Result
   * - R1
     - The turnoff bench gives 13.4 ns to 16.5 ns from the current zero to
       M2 off and -2.8 mA to -3.5 mA left at 2.5 V at the four corners,
       against the 12 ns and 3 mA of the plan. In the whole converter the
       most negative current at an M2 turn-off is -3.6 mA (ss_cold, 2.5 V)
       and -4.5 mA in mismatch sample 3. vsw_steady is met at every corner
       (at most 1.90 V). Open for the 12 ns.
   * - R2
     - vfly_steady (at most 2.68 %) and vfly_step (at most 3.10 %) are met
       at every corner, and vout_step at ff_cold and 2.5 V gives 2.15 %.
       vout_step misses at 3.3 V at the slow corners (3.07 %). Open.
   * - R3
     - sensor_sign is met at every corner (worst 0.55 mA) and
       sensor_sign_mismatch in all 30 samples (worst 4.27 mA).
   * - R4
     - Soft start and fresh decisions are built. startup_settle is met at
       every corner (75.6 us to 133.7 us) and startup_vsw as well (at most
       1.92 V). The event-order testbench covers late returns to IDLE
       (cases f_).
   * - R5
     - precharge_vfly (at most 3.72 %) and precharge_vsw (at most 1.89 V)
       are met at every corner. The vbatgood bench and its row cover the
       reset long before the ramp: no battery below 2.416 V is read as good.
       The testbench cases h_ and i_ cover early reset and brown-out.
   * - R6
     - The regcomp bench gives a VREF kick of 0.73 mV at tt, with 200 kohm and
       2 pF filters on both inputs in addition to the 2 pF on the VREF pin.
       function_tt is met at both battery voltages.
   * - R7
     - vout_mismatch is met in all 5 samples (1.29 % to 2.14 %). The regcomp
       offset is about 2.6 mV sigma in the 20 samples of the own row
       regcomp_offset_mismatch against 5 mV (3 sigma). A reworked latch
       gave 2.03 mV but is not kept (notes 29 and 34). Open.
   * - R8
     - The fccomp bench gives -0.12 % at tt, 3.3 V, and function is met at
       ss_cold and 3.3 V (1.010 V).
   * - R9
     - Built in the sequencer. The event-order testbench checks that the
       half state follows the capacitor comparison and the kept sign; the
       reference-model testbench is not written.
   * - R10
     - The CPU time of each long run is in the README. CI took 1820 s on
       eight cores. Five runs exceed their budget (the ff_cold runs at
       2.5 V and the start-up runs at ff_cold), design note 20. Open.
   * - R11
     - efficiency is at least 85.6 % at every corner.

4 Review of the first cut
=========================

The first transistor build was run in CI at every corner and each steady
and loadstep waveform was read pulse by pulse. The review of that build
raised seven findings (K1 to K7), and the plan's own second review gave F1
to F4 and Z1 to Z5. The table gives each with its failing case, severity,
fix and the run that covers it. Figures come from the schematic; the runs
named are `signoff sim` runs of the benches unless the CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - K1, F1
     - In five CI runs an S1 pulse started, M1 never turned on, the zero
       state began with no current and the coil reached -90 mA.
     - blocking
     - The sequencer's input bridge passed a clock edge twice (note 19);
       it now has one threshold. The on-time block blanks its end for
       70 ns to 140 ns, a minimum on-time (note 27). The sensor's own kill
       of a zero state with no positive current is not built (open item
       zero_state_kill).
     - The steady and loadstep benches print pulses_no_ontime; 0 in every
       run of the last CI. Testbench case g_double_edge_at_start
       reproduces the fault with an unknown clock level.
   * - K2, F2
     - In four runs one pulse held two on-times, the second up to 500 ns
       long with no new decision.
     - blocking
     - Same cause and fix as K1. The event-order testbench (tests/rtl)
       runs the turn-off from 3 ns before to 3 ns after an edge with the
       bridges' 1 ns delays, and finds no RTL fault.
     - pulses_extra_ontime, 0 in every run of the last CI; testbench cases
       b_, c_ and g_double_edge_at_return.
   * - K3, F3
     - At ss_cold and 3.3 V LX fell 0.70 V below BOT at the end of S1 and
       BOT 0.55 V below ground at the end of S2; M1 blocked 2.31 V.
     - blocking
     - M2 and M3 turn on from their node senses through one gate each,
       without waiting for the outgoing gate, and M0 turns off more slowly
       (note 24).
     - Commutation bench and own rows commutation_undershoot and
       commutation_undershoot_bot at every corner and 2.5 V, 2.9 V,
       3.3 V: at most 0.064 V and 0.123 V, and 1.944 V on any switch or
       damper terminal pair. vsw_steady, vsw_step and startup_vsw are met
       at every corner (at most 1.92 V).
   * - K4, F4
     - The precharge and start-up runs stopped at their time limit, and
       the long runs exceeded their CPU budget.
     - blocking
     - Precharge on the power stage alone, start-up from the end of
       precharge (note 17), KLU in the co-simulated decks (note 20).
     - Every precharge and start-up row prints a figure. The CPU budget
       per run is still missed by the ff_cold runs at 2.5 V and the
       start-up runs (README section 2, notes 20 and 26, open item
       cpu_budget). CI took 1891 s on fbe6ad0. Open.
   * - K5
     - S1 pulses were counted as all pulses less the S2 pulses, so no
       figure could show K1 or K2.
     - margin
     - measure.py counts the on-times of every pulse from the gate
       waveforms and finds the coil current at every zero-current turn-off.
     - pulses_no_ontime, pulses_extra_ontime and turnoff_min_ma, with
       known-answer tests in tests/test_measure.py.
   * - K6
     - Ten scratch samples gave a regcomp offset of 2.45 mV sigma against
       the 5 mV (3 sigma) budget.
     - margin
     - Decide nodes into two equal inverters and a NOR latch, with
       cross-coupled nfets four times larger, gave 2.03 mV (note 29) but
       upset the converter (note 34), so it is not built in. Five further
       sizings did not reach the budget.
     - Own row regcomp_offset_mismatch, 20 fixed-seed samples at tt:
       about 2.6 mV sigma, missed and pending. vout_mismatch is met in its
       5 samples.
   * - K7
     - The turn-off took 24 ns to 33 ns at the slow corners, and the skew
       that advanced the trip cost sensor_sign_mismatch (5.01 mA).
     - blocking
     - The delay was in the flying-domain level shifter at low VFLY, now
       4 times stronger in its latch (note 21); the skew is halved
       (note 22).
     - Turnoff bench at 2.5 V: 13.4 ns to 16.5 ns, -2.8 mA to -3.5 mA.
       sensor_sign_mismatch 4.27 mA in 30 samples, met.
   * - Z1
     - A zero state entered with no current, ended only after a blanking
       of about 38 ns, still reached -8 mA to -10 mA.
     - blocking
     - The limit is a current: no M2 turn-off below -5 mA. The kill is
       not built (zero_state_kill).
     - turnoff_min_ma in every steady and loadstep run.
   * - Z2
     - The damper pfet, gate at VDD while off, saw 2.44 V at ff_cold with
       LX at -0.55 V, and no stress figure counted it.
     - blocking
     - The undershoot is held to 0.064 V (K3), so the damper pfet sees at
       most 1.944 V with its existing drive.
     - The commutation bench counts the damper. The whole-converter stress
       figures still count M0 to M3 only; counted there, the damper pfet
       sees 2.07 V at ff_cold from a BOT dip at the start of S2 (note 25,
       open item stress_all_devices).
   * - Z3
     - A kill armed from an earlier sensor enable would abort every S2
       pulse or cut M2 at full current after S1.
     - blocking
     - The kill, when built, counts its blanking from the zero-state
       command.
     - Not built (zero_state_kill). A kill 10 ns after the command held
       -4.4 mA in a block bench but cut M2 at 10 mA to 33 mA in the
       steady runs, because the on-time's LX was still on the sensor
       input (note 27).
   * - Z4
     - With reset long before the battery, VBAT-good read from an
       unrefreshed divider could end PRECHARGE before the ramp.
     - margin
     - A second low reading within the count now clears it and an
       unknown reading counts as low (note 23).
     - vbatgood bench and own row vbatgood_low at every corner, 2.5 V and
       3.3 V: the lowest battery read as good is 2.416 V. Testbench cases
       h_ (early reset) and i_ (brown-out).
   * - Z5
     - 45 long runs of 6 minutes did not fit the CI budget on 8 or 2
       cores.
     - margin
     - KLU, and the analysis time of every run recorded in the README.
     - README section 2. Open, as for K4.

5 Review of the drawn core
==========================

The review of the build with the four drawn cells read the netlists, the
benches and measurement, the layout scripts and the RTL, and a 30 us steady
run at ff_cold 2.5 V and ss_cold 3.3 V that saved the damper currents, the
drivers' inner nodes and VBM. Its nine findings are below, L1, L2, K1 and D1
as revised in that review. Figures come from the schematic. The runs named
are `signoff sim` runs of the benches on the working tree, or the CI run on
commit 22c015a where it is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - L1
     - A zero state that had seen il_pos ended only at ZERO. A lost ZERO
       held S3 until reset, and a -140 mA event at ss_cold 2.5 V took this
       branch.
     - blocking
     - The sequencer ends the zero state at the fall of the sign on a flop
       of its own, and a dead sensor after six edges (computed in design
       note 37), with a return to soft start and the status output
       ztimeout.
     - Testbench cases j_sign_falls_without_zero, j_sign_short_pulse,
       j_dead_sensor and j_sign_stuck_high, and the reference-model bench
       (logic.failures 0 in 10 000 random pulses). Own rows
       zero_timeouts on steady, loadstep and start-up: 0 in every run.
   * - L2
     - fc_strobe followed REGLOW combinationally, so a 1 ns dip cut the
       fccomp strobe and VBAT-good read low.
     - blocking
     - The strobe is set by REGLOW's rise and held to the end of the
       decision, and regcomp now returns REGLOW low while its strobe is
       low (design notes 36 and 37).
     - Testbench cases k_reglow_dip and the fccomp model that corrupts a
       gapped strobe, with RSS checked against the modelled VFLY. The
       case k_reglow_dip_held, with a comparator that holds REGLOW, fails
       and is listed as a known miss. reglow_glitches 0 at every corner.
   * - K1
     - A kill armed on LX below BOT is armed at the command in S2 and cuts
       M2 at the S2 peak; note 27's kill cut M2 at 10 mA to 33 mA.
     - blocking
     - The cell alt3lvl_zerokill arms on LX within about 0.1 V of VSS,
       sensed through a thick-oxide device, waits a current-starved delay,
       a copy of the sensor's blanking and a timer on the sensor's bias,
       and then ends a zero state whose SIGN is low (note 38).
     - zerokill bench, own rows, CI run on 22c015a: the normal case ends
       at -2.5 mA to -3.0 mA, and a zero state with no positive current at
       -3.0 mA to -3.9 mA, met at every corner and battery voltage.
   * - D1
     - The damper turned on 3.2 ns before M2 was off at ff_cold 2.5 V:
       38 pJ a pulse, 2.0 % of the output power.
     - margin
     - The damper turns on once b2, the last stage of M2's own path, has
       risen, and its pfet is 180 um wide (note 39).
     - turnoff bench, own rows, CI run on 22c015a: overlap 0.19 ns to
       0.37 ns, LX from -0.032 V to 1.29 V with +3 mA and -3.6 mA, met at
       every corner.
       Steady efficiency at ff_cold 2.5 V 88.7 % (85.5 % before; `signoff
       run` on commit dedf613).
   * - D2
     - The fallback delay node d3 swung from -0.72 V to 2.46 V, putting
       2.61 V on a 1.8 V pfet at every S2 pulse; d2 likewise.
     - blocking
     - Current-starved stages into MOS capacitors (note 39).
     - Own rows fallback_m3_low, fallback_m3_high, fallback_m2_low and
       fallback_m2_high: within 5 mV of the rails at every corner.
   * - D3
     - The VBM refresh conducted while M0 was on, 290 pC in 30 us at
       ff_cold 2.5 V.
     - margin
     - The refresh is gated by NOR(F0, m0on), m0on sensed on G0.
     - Own row refresh_overlap: 0 ns at every corner and battery voltage.
   * - S1
     - The stress figures counted M0 to M3 only. Counted on every device,
       d3's devices saw 2.61 V, a request NAND 2.49 V and the sensor's
       input switch 2.30 V (note 35).
     - blocking
     - measure.py takes every 1.8 V device of the power stage and on LX,
       TOP or BOT from the netlist (benches/devices.py), and the benches
       save their terminals (`make saves`). The commutation bench uses it
       too (own row commutation_vsw).
     - vsw_steady, vsw_step, startup_vsw, precharge_vsw and
       commutation_vsw now read 1.94 V to 2.58 V and are missed, on the
       drivers' series-stack nodes (XMR04, XMR13, XMR24, XMDA2), the M0
       off sense XMH7 and the sensor's input switch XMSA; each row is in
       signoff/pending with its device.
   * - M1
     - The pulse figures were held by no row and skipped pulses before the
       window, which is how the -140 mA event printed -2.75 mA.
     - margin
     - Own rows on steady, loadstep, start-up and the loaded start-up for
       pulses without or with two on-times, the lowest and highest
       turn-off current and zero_timeouts, counted over the whole run.
     - Every run of the CI run on 22c015a: no pulse without an on-time or
       with two, turn-off currents -3.1 mA to +0.3 mA (+1.0 mA in a
       mismatch sample), no timeout.
   * - H1
     - The kicked level shifter, the 1.5 um BOT sense and the reworked
       regcomp were held back (note 34).
     - margin
     - All three are built in; regcomp has a double-tail preamplifier
       (note 36).
     - lvlshift_delay 0.67 ns to 1.40 ns (extracted), commutation
       undershoot of BOT 0.173 V at worst (extracted drivers),
       regcomp_offset_mismatch 0.83 mV sigma in 20 samples, all met.
   * - N1
     - No load at ff, 70 C, 3.3 V: the first refresh came 4096 cycles after
       reset, so VFLY reached 9.98 % at 400 us.
     - blocking
     - Idle checks every 32 cycles, legs on seen drift.
     - noload_vfly_hot 2.26 %, idle_hold 1.36 % to 3.36 %.
   * - X1
     - Extracted sensor: the zero-state kill ends the zero state before
       SIGN rises, giving 66.3 % at ss_hot, 3.3 V and 2.31 V on M1.
     - blocking
     - Open.
     - extracted_core in signoff/pending.
   * - Q1
     - Quiescent left out legs, the check's logic and the cells' junctions
       and wiring: 8.92 uW.
     - blocking
     - One strobe per check, gated clocks, ticked timers, quiet legs only
       with no drift kept (note 50).
     - quiescent_noload 5.58 uW.
   * - V1
     - No load at ff and 70 C: VOUT rises about 8 mV/ms and leaves its
       band.
     - blocking
     - Open; stated in the datasheet's load range.
     - noload_vout in signoff/pending.

6 Planted faults
================

Three slips a designer could make are kept as patches under tests/faults/
and are planted by the faults check of signoff, which applies each one with
`patch -p1` to a copy of the project, rebuilds what it touches and reruns
the row that must catch it. Each patch begins with lines that mark it as a
deliberate test bug. The logic and circuit faults are entries of
signoff/alt3lvl.toml and the layout fault is an entry of
signoff/alt3lvl_fccomp.toml.

The table below gives each patch, the slip it models and the row that
catches it. The figures come from the sources of this branch, each patch
applied to a scratch copy: `make -s logic-bench` in Icarus for the
sequencer, `signoff sim` of the fccomp bench on the extracted fccomp, and
`signoff sim` of the sensor bench on the schematic. The benches ran at the
four locked corners, each at its own battery voltage (tt 3.0 V, ss_cold and
ss_hot 2.5 V, ff_cold 3.3 V).

.. list-table::
   :header-rows: 1
   :widths: 14 34 14 19 19

   * - Patch
     - Slip
     - Caught by
     - Clean
     - Faulty
   * - fault_logic
     - The redundant state selection in rtl/alt3lvl_seq.sv is written as
       an equality, so S2 is chosen when the fccomp reading and the sign
       agree.
     - logic_bench (logic.failures, at most 0)
     - 0 failed checks
     - 46 777 failed checks, in 29 of the 33 cases, the 10 000 random
       pulses among them
   * - fault_layout
     - The VBAT/4 tap's top-plate strip is left out of the bottom dummy
       row of the divider array, while the TOP/2 strip still runs over all
       four rows. LVS and DRC pass.
     - fccomp_threshold (fccomp.fccomp_error_pct, within 0.5 %)
     - -0.079 % to +0.041 %
     - +0.80 % (ss_hot) to +1.03 % (ff_cold)
   * - fault_circuit
     - XMA of the sensor's common-gate pair has its source on srcb, the
       reference switch's node, as if its line were copied from XMB's.
     - sensor_sign (sensor.wrong_sign_ma, at most 5 mA)
     - 0.47 mA to 0.55 mA
     - 10 mA, the peak of the sweep, at every corner

In the layout fault the extracted capacitance from the VBAT/4 tap to VSS
falls from 316 fF to 267 fF, against 260 fF to 263 fF on the TOP/2 tap
(`signoff extract`). The threshold then moves by 0.88 to 1.06 points. With
the strip left out of both dummy rows (97 fF) the threshold left the bench's
+-20 mV window of TOP, FCHIGH never flipped and the row was not measured.
The bench can therefore report a threshold error only up to 1.2 % at 3.3 V
and 1.6 % at 2.5 V. In the circuit fault SIGN stays low from about 0.2 us to
the end of the run at every corner, so the sensor reads no positive current
over the whole positive half of the sweep.

`signoff run signoff/alt3lvl_fccomp.toml --only faults` caught fault_layout
with the same four figures. The faults check of signoff/alt3lvl.toml was not
run. Its two entries rest on the scratch runs above.

A swapped input pair of regcomp was also tried and is not caught by the
regcomp bench. The inverted comparator changes its decision at the first
strobe of each ramp, at 0.9855 V going up and 1.0145 V going down, and the
mean of the two reads an offset of -0.005 mV at tt (0.000 mV clean), so
regcomp_offset_mismatch holds. Such a fault is left to the whole-converter
rows, which were not run with it.
