=================
alt3lvl datasheet
=================

1 Description
=============

alt3lvl is a three-level flying-capacitor step-down converter for SKY130
(sky130A) that makes a 1.0 V always-on rail from a coin cell of 2.5 V to
3.3 V. It runs in pulse-frequency modulation with discontinuous coil current.
Each pulse holds LX at VBAT/2 through one of two redundant half states for an
on-time of about 760 ns V / VBAT, then freewheels through the zero state until
the current-direction sensor reports zero current. The half state is chosen
by redundant state selection from a clocked comparison of the flying
capacitor with VBAT/2 and the coil-current sign, which holds VFLY at VBAT/2.
Between transitions each switch blocks about VBAT/2. Commutation and the
zero-state turn-off add to that, and the stress rows are not met (section 8).
At no load an idle check strobes the comparison every 32 clock cycles and
corrects VFLY with a precharge leg when it drifts.

The converter contains the power stage (four stacked 1.8 V switches, their
tapered drivers supplied from the flying-capacitor nodes, thick-oxide level
shifters and a switched res_high_po precharge divider), the
current-direction sensor with its zero-state kill, the flying-capacitor
comparator, the regulation comparator, the on-time generator, the bias, and
the SystemVerilog sequencer.

2 Block diagram
===============

The diagram below shows the blocks and their main signals. Every sequencer
output reaches its block through a kit buffer (sky130_fd_sc_hd__buf_2), and
every block output reaches the sequencer through one.

.. code-block:: text

                 VBAT                                     VDD
                  |                                        |
       +----------+-----------------+           +----------+-----------+
       | alt3lvl_power              |           | alt3lvl_seq          |
       |  precharge   M0  TOP  ---- | -- Cfly --|  PRECHARGE, soft     |
       |  level        |            |           |  start, PFM, RSS,    |
       |  shifters    M1            |           |  idle refresh        |
       |  drivers      +---- LX ----|-- L -- VOUT --+                  |
       |              M2  BOT  ---- | -- Cfly   |   |                  |
       |               |            |           +---+------------------+
       |              M3  damper    |               |   ^  ^  ^  ^  ^
       +---------------+------------+               |   |  |  |  |  |
                       VSS                          |   |  |  |  |  |
         alt3lvl_sensor, alt3lvl_zerokill --- SIGN, ZERO  |  |  |  |
         alt3lvl_fccomp (TOP/2 vs VBAT/4, VBAT-good) -----+  |  |  |
         alt3lvl_regcomp (VOUT vs VREF) ---------------------+  |  |
         alt3lvl_ontime (760 ns V / VBAT) ----------------------+  |
         alt3lvl_bias (IBIAS mirrors) -----------------------------+

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - Block
     - Function
     - Drawn
   * - alt3lvl_switches
     - M0 to M3 (pfet_01v8, pfet_01v8, nfet_01v8 in deep n-well, nfet_01v8)
       and the LX damper
     - no
   * - alt3lvl_drivers
     - tapered drivers, break-before-make interlocks, node-sensed turn-on,
       VBM hold and refresh
     - yes
   * - alt3lvl_lvlshift
     - VDD logic into the battery, HI and flying domains, off while VDD is
       absent
     - yes
   * - alt3lvl_precharge
     - switched divider to VBAT/2, one command per leg, VDD-absent defaults
     - no
   * - alt3lvl_sensor
     - continuous-time comparator of LX against VSS in the zero state
     - yes
   * - alt3lvl_zerokill
     - ends a zero state that sees no positive current
     - no
   * - alt3lvl_fccomp
     - sampled TOP/2 against VBAT/4 on cap_mim_m3_1 dividers, VBAT-good
     - yes
   * - alt3lvl_regcomp
     - double-tail clocked comparator of VOUT against VREF
     - no
   * - alt3lvl_ontime
     - current-starved capacitor ramp, 760 ns V / VBAT, halved in soft start
     - no
   * - alt3lvl_bias
     - mirrors of IBIAS for the sensor and the on-time
     - no
   * - alt3lvl_seq
     - sequencer in SystemVerilog, co-simulated through d_cosim
     - routed by the OpenROAD flow

3 Pins
======

The ports of the subcircuit alt3lvl are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Type
     - Description
   * - VBAT
     - supply
     - battery, 2.5 V to 3.3 V
   * - VSS
     - ground
     - ground of every domain
   * - VDD
     - supply
     - controller rail, 1.71 V to 1.89 V
   * - LX
     - power
     - switching node, to the coil
   * - TOP, BOT
     - power
     - plates of the flying capacitor
   * - VOUT
     - power
     - regulated output, sensed by the regulation comparator
   * - VREF
     - input
     - 1.0 V reference, through 10 kohm in the bench
   * - IBIAS
     - input
     - 100 nA bias current into the cell
   * - CLK
     - input
     - 1 MHz clock, VDD swing
   * - RESETN
     - input
     - active-low reset of the sequencer

4 Operating conditions
======================

The limits below hold over the conditions in this table. The external parts
are those of the benches.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Bench value
   * - Battery voltage
     - 2.5 V to 3.3 V
     - 2.5 V, 2.9 V, 3.0 V and 3.3 V
   * - Controller rail VDD
     - 1.71 V to 1.89 V
     - by corner
   * - Temperature
     - 0 C to 70 C
     - by corner
   * - Battery ramp at power-up
     - at most 11 V/ms, before or after VDD
     - 11 V/ms
   * - Load
     - 0 to 2 mA; at no load at fast transistors and 70 C the output rises out of its band (open item noload_vout)
     - 0, 20 uA (model), 1 mA, 0.1 mA to 2 mA step
   * - Coil
     - 4.7 uH, Q of 20 at 1 MHz
     - 1.48 ohm
   * - Flying capacitor
     - 100 nF ceramic
     - 20 mohm ESR
   * - Output capacitor
     - 470 nF ceramic
     - 20 mohm ESR
   * - Clock
     - 1 MHz
     - 2 ns edges through 1 kohm
   * - Connection of VBAT, TOP, BOT and LX
     - package or bond-wire inductance is not covered
     - no series inductance

The benches connect VBAT, TOP, BOT and LX to the battery, the flying
capacitor and the coil with no series inductance. With 1 nH and 50 mohm on
each of the four, the VBAT connection rings with the stage at the S1 turn-on,
and M3 blocks 2.15 V at tt and 3.3 V in steady state against 1.82 V with
ideal connections, and 2.19 V in start-up (schematic, in runs with the
connections added that are not part of signoff/alt3lvl.toml).

The four locked corners are given in the table below. Each pairs the
transistor corner with the resistor and capacitor corner of the same sense.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors, capacitors
     - VDD
     - Temperature
   * - tt
     - tt
     - typical
     - 1.80 V
     - 27 C
   * - ss_cold
     - ss
     - high
     - 1.71 V
     - 0 C
   * - ss_hot
     - ss
     - high
     - 1.71 V
     - 70 C
   * - ff_cold
     - ff
     - low
     - 1.89 V
     - 0 C

5 Operation
===========

Reset puts the sequencer in PRECHARGE, with M3 and both precharge legs on,
so TOP follows VBAT/2 while the battery ramps. When the battery comes before
VDD, alt3lvl_precharge senses the missing rail from VBAT and holds both legs,
a pull-down on BOT and every level shifter's off state by itself. PRECHARGE
ends after 500 consecutive clock cycles of VBAT-good (VBAT above about
2.4 V), and the converter starts in soft start with the on-time halved for at
most 64 pulses or until VOUT first exceeds VREF.

In regulation every clock edge (both edges of 1 MHz) that finds the stage
idle strobes the regulation comparator. If VOUT is low, fccomp compares TOP/2
with VBAT/4 and checks VBAT-good, and the next edge starts one pulse in S1 or
S2 by redundant state selection. The sensor ends the zero state at zero
current and acts on the M2 driver directly. A zero state that sees no
positive current is cut by alt3lvl_zerokill, and one whose sensor is dead by
six clock edges, after which soft start resumes. Two low VBAT-good readings
in a row return the converter to PRECHARGE.

At no load, 32 cycles without an fccomp strobe start an idle check: one
fccomp strobe, which also reads VBAT-good, and at most one precharge leg
toward VBAT/2 for one clock period. A drift is seen when a reading differs
from the previous one with no leg or pulse between them, and is kept for
32 768 cycles. The check turns on a leg when its reading lies on the side
that the kept drift moves VFLY away from. While no drift is kept, it turns
on a leg at any reading once 4096 cycles have passed without a leg or a
pulse. After reset the drift is taken as rising and kept for 4096 cycles,
because M0's off current into TOP is the one leakage that can outrun a leg
(about 29 %/ms of VBAT/2 at ff, 70 C and 3.3 V). Under that drift VFLY stays
between one leg below VBAT/2 and one check's drift above it. A falling
drift is answered only by the 4096-cycle timer until one has been seen, so
from reset the refresh holds VFLY against falling drifts of about
0.2 %/ms. A kept drift that reverses is answered only once it has been
forgotten, up to 32 768 cycles later. The steepest falling drift of the
no-load runs is 0.07 %/ms, at ss_cold. The idle timers count ticks of 32
cycles, and they and every state bit but the decision flag sit on gated
clocks, so that idle in RUN only 13 of the sequencer's 96 flops are clocked
every cycle.

6 Electrical characteristics
============================

The table below gives each locked row with its limit, the range of its
figure over the corners and battery voltages of the row, and where the
figure comes from. The figures come from the CI run on commit 22c015a
(schematic, every cell in ngspice, sequencer in d_cosim) unless the row
names another run. The CI run of the sources that carry this datasheet
prints the same table in its log.

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - Row
     - Limit
     - Figure
     - Source
   * - efficiency (1 mA)
     - at least 78 %
     - 88.7 % to 92.4 %
     - schematic, logic left out
   * - vout_steady
     - within 3 %
     - 0.37 % to 1.61 %
     - schematic
   * - vfly_steady
     - within 5 %
     - 0.97 % to 2.61 %
     - schematic
   * - vout_step, vfly_step
     - within 3 %, 5 %
     - 1.55 % (ff_cold, 2.5 V), 2.17 % (tt, 3.3 V)
     - schematic, loadstep at ff_cold and tt of `signoff sim` on commit 8f3790d with the 100 us step
   * - startup_settle
     - at most 200 us
     - 75.3 us to 131.6 us
     - schematic
   * - precharge_vfly
     - within 5 %
     - 2.79 % to 3.72 %
     - schematic
   * - quiescent, quiescent_noload
     - at most 6 uW
     - 5.58 uW (2.48 uW converter with its checks, 2.30 uW mapped sequencer, 0.80 uW refresh legs)
     - converter on the schematic, sequencer on the kit's extracted cells with wire loads, legs at the rate of the RTL, `signoff sim` quiescent at tt on the sources of this datasheet
   * - sensor_sign, sensor_sign_mismatch
     - at most 5 mA
     - 0.47 mA to 0.55 mA; 0.08 mA to 4.27 mA in 30 samples
     - schematic; the drawn sensor gives 0.63 mA to 0.85 mA extracted
   * - vsw_steady, vsw_step, startup_vsw, precharge_vsw
     - at most 1.98 V
     - missed: 2.47 V, 2.51 V, 2.58 V, 2.14 V worst
     - schematic, on the inner stack nodes of the drivers' request gates
   * - model_eff_20ua, model_agreement
     - at least 65 %, within 3 points
     - no figure; the model's pulse deck fails on the present drivers
     - model
   * - logic_bench, logic_reset
     - 0 failures, 0 unknown bits
     - 0, 0
     - RTL in Icarus
   * - flow_route, flow_slack_slow, flow_slack_fast
     - 0, at least 0 ns
     - 0 violations, 0.58 ns, 0.27 ns
     - OpenROAD flow on the sources of this datasheet (`make flow`)

Every whole-converter figure above comes from the schematic of every cell.
On the present extracted core the efficiency and stress rows fail. With the
sensor, fccomp, drivers and level shifters extracted (1 mA, the four locked
corners at 2.5 V and 3.3 V), alt3lvl_zerokill ends the zero state before the
drawn sensor's SIGN has risen, M2 opens with 7 mA to 33 mA in the coil, and
the efficiency at ss_hot and 3.3 V is 66.3 % (87.9 % on the schematics). M1
then blocks up to 2.31 V at 3.3 V (ff_cold, ss_cold, ss_hot) in steady
state, over the load step and at the first start-up pulse. These runs are
not part of signoff/alt3lvl.toml and were not repeated in its CI.

The own rows of the power-up path and of no load give the figures below
(`signoff sim` on the sources of this datasheet, schematic). The no-load rows
run the noload bench, whose sequencer has the product's refresh counts.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - precharge_first_vsw (battery before VDD)
     - at most 1.98 V
     - 1.77 V to 1.96 V at tt, ss_cold and ff_cold
   * - precharge_first_vfly
     - within 5 %
     - 2.8 % to 3.8 %
   * - idle_hold (no load from reset, 400 us, 3.3 V)
     - at most 5 %
     - 2.13 % (tt), 3.36 % (ss_cold), 3.31 % (ss_hot), 1.36 % (ff_cold)
   * - noload_vfly_hot (no load from reset, 400 us, ff, 70 C)
     - at most 5 %
     - 1.68 % at 2.5 V, 2.26 % at 3.3 V
   * - loadstep_drift
     - at most 1 mV
     - -0.42 mV to 0.74 mV at ff_cold and tt

7 Layout
========

The drawn cells are shown below (make layout-png). Each is DRC and LVS clean
and signed off on its extraction in its own configuration.

.. image:: alt3lvl_sensor.png
.. image:: alt3lvl_fccomp.png
.. image:: alt3lvl_drivers.png
.. image:: alt3lvl_lvlshift.png

8 Open items
============

signoff/pending lists every row and part that is not met or not built, with
its best figure. The main ones are the stress rows on the drivers' stack
nodes, the model's pulse deck, the fccomp threshold over mismatch (0.87 % of
VBAT/2 at 3 sigma against 0.5 %), the extracted core, on which the zero-state
kill ends the zero state before the drawn sensor reports and the efficiency
row (ss_hot, 3.3 V) and the stress rows on M1 fail, the output at no load
at fast transistors and 70 C, which leaves the 1.0 V +-3 % band because it
rises by about 8 mV/ms with no pulse or load to take the charge back, the
error budget, and this
datasheet's plots from a CI run (benches/plots.py, make plots).
