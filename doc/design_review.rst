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
     - Not built. M0 off, the precharge legs on and a g5v0d10v5 pull-down
       on BOT, all supplied from VBAT while VDD is absent, are needed.
     - Open item battery_first in signoff/pending, with a battery-first
       start-up run to be added with the fix.
   * - C3
     - No load at 3.3 V. VFLY is corrected only by pulses, which come every
       few hundred milliseconds, while leakage at TOP can move VFLY by 5 %
       in about 90 ms.
     - Not built. A slow balance refresh in IDLE (an fccomp strobe every
       few milliseconds and one precharge leg for one clock period) is
       needed, with separate controls for the two legs.
     - Open item idle_balance in signoff/pending.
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
28c0504, after the input bridge of the sequencer was given one threshold
(design note 19). The block-bench results come from `signoff sim` runs of
the same benches.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - No.
     - Result
   * - R1
     - The sensor bench (turnoff) gives 11.4 ns from the current zero to M2
       off and -2.4 mA left at tt, 3.3 V. At the slow corners the delay is
       24 ns to 33 ns and the residue -5 mA to -7 mA (scratch runs of the
       same bench). In the whole converter the most negative current at an
       M2 turn-off is -6.9 mA (ss_cold, 2.5 V) and at most -4.6 mA
       elsewhere. vsw_steady misses only at 3.3 V at the slow corners, from
       the LX undershoot at the end of S1 (2.30 V at ss_cold). Open.
   * - R2
     - The on-time bench gives 306 ns and 227 ns at tt for 2.5 V and 3.3 V,
       +25 % to +29 % at the slow corners and -22 % to -24 % at ff_cold.
       vfly_steady (at most 3.18 %) and vfly_step (at most 3.31 %) are met
       at every corner, and vout_step at ff_cold and 2.5 V gives 2.66 %.
       vout_step misses at 3.3 V at the slow corners (3.10 %). Open.
   * - R3
     - sensor_sign is met at every corner (worst 1.49 mA at ff_cold).
       sensor_sign_mismatch misses in 1 of 30 samples (5.01 mA). Open.
   * - R4
     - Soft start and fresh decisions are built. The start-up bench begins
       at the end of precharge with VFLY 5 % above VBAT/2. startup_settle
       is met at every corner (74.6 us to 135.1 us). startup_vsw misses at
       3.3 V at the slow corners (2.38 V at ss_cold), from the LX undershoot
       at the end of S1. Open.
   * - R5
     - VBAT-good and the 500-cycle count are built. The precharge bench
       now holds the power stage in PRECHARGE over the ramp, and
       precharge_vfly (at most 3.72 %) and precharge_vsw (at most 1.89 V)
       are met at every corner. The case of reset long before the ramp is
       no longer run by that bench and waits for the VBAT-good bench of
       fccomp (open item vbatgood). Open.
   * - R6
     - The regcomp bench gives a VREF kick of 0.73 mV at tt, with 200 kohm and
       2 pF filters on both inputs in addition to the 2 pF on the VREF pin.
       function_tt is met at both battery voltages.
   * - R7
     - vout_mismatch is met in all 5 samples (1.08 % to 2.23 %). The miss
       of sample 3 in the earlier CI run (7.42 %) came from a pulse without
       an on-time (design note 19). The regcomp offset alone is 2.45 mV
       sigma in 10 scratch samples, above the 5 mV (3 sigma) budget. Open.
   * - R8
     - The fccomp bench gives -0.12 % at tt, 3.3 V. The first comparator
       could not decide at ss_cold and 3.3 V; its input pair is now of
       low-threshold pfets, and function is met there in CI (1.010 V).
   * - R9
     - Built in the sequencer; the reference-model testbench is not written.
   * - R10
     - The CPU time of each long run is in the README. Nine of 13 steady
       runs, every loadstep run and every start-up run exceed their budget,
       and CI took 58 minutes on eight cores (design note 18). Open.
   * - R11
     - efficiency at ss_hot and 2.5 V is 89.5 % (steady, schematic), and
       at least 81.0 % at every corner.
