=====================================
alt3lvl design notes
=====================================

Each note records a failure met while the first cut was built, its cause and
its fix. Figures come from schematic simulations at the typical corner unless
a note says otherwise.

1 Kit devices with fingers took the wrong bin
=============================================

A switch array first written with the width of one finger and nf = 240 came
out 240 times too weak. In the sky130A models ``w`` is the total width of all
fingers, so ``w=4800 nf=240`` gives 20 um fingers. The junction areas and
perimeters are totals as well. Every multi-finger device now gives the total
width.

2 A small time step made the long benches crawl
===============================================

A scratch run of the whole converter with ``.tran 0.1n`` took 3 minutes for
6.5 us. ngspice caps the internal step at the printing step, so a 0.1 ns step
forced at least 65 000 points. The whole-converter benches give a 10 ns
printing step and a 10 ns maximum step (note 7 says why the maximum is not
larger), and leave the rest to the truncation-error control, which still
resolves every commutation.

3 ``soft`` is a SystemVerilog keyword
=====================================

The sequencer output first named ``soft`` failed to compile under
``iverilog -g2012``, because ``soft`` is a keyword of constraint blocks. The
port is named ``soft_start``; the net in the top level keeps the name soft.

4 The dual-edge state register glitched
=======================================

A first sequencer chose between a rising-edge and a falling-edge copy of its
state with the clock level. At every edge the multiplexer switched before the
new copy settled, and the switch commands showed glitches of one delta cycle,
which the dac_bridge turned into 1 ns pulses on the gate drivers. The state
is now the XOR of the two banks, and each bank stores its next state XOR the
other bank, so only one bank changes at an edge and the state never passes
through a wrong value.

5 LX undershoot at the end of S1 overstressed M1
================================================

At 3.3 V and 30 mA of peak current, LX fell from VFLY to the body diodes of
M2 and M3 (-0.51 V) before M2 turned on, so M1 blocked 2.11 V against the
1.98 V limit. The LX low sense tripped only 0.3 V above BOT, and its path to
M2's gate took about 1.2 ns while LX fell in about 1 ns. The sense inverter
now trips about 1 V above BOT, and M1's gate pull-up is halved, so LX falls
over about 2 ns. M1 then blocks 1.67 V (power-stage scratch run, tt, 3.3 V).

6 The earlier LX sense drew current in IDLE
===========================================

With its trip point near 1 V, the LX sense inverter sat mid-rail in IDLE,
where LX rests at VOUT, and drew several microamperes from the flying
capacitor. Its pull-down is now in series with a switch on F2, the M2
request, so the sense is armed only while M2 is requested and draws no
static current otherwise.

7 Long steps decided the clocked comparators wrongly
====================================================

In the steady bench at 3.3 V the converter kept falling back into PRECHARGE,
because VBAT-good read low at about half of the running decisions, with 5/12
VBAT at 1.38 V against a 1.0 V reference. fccomp then used StrongARM latches
started by its self-timed ramp, which gives the simulator no breakpoint. One
accepted step of about 3 ns covered the whole regeneration. The decide nodes
hold a few femtofarads, far below the charge tolerance of the truncation
check, so the step was not rejected, and the latch was left near its balance
point, from which it fell either way. The same cell alone decided correctly
with a maximum step of 20 ns or less and failed at 50 ns, and in the whole
converter it failed even at 10 ns.

Both comparisons are now continuous-time two-stage comparators, biased only
while the strobe or the evaluation is on, each followed by a latch that is
transparent while eval and STROBE are both high. The comparator outputs reach
a logic level before the latch opens, so the latch takes a level and no
longer resolves a balanced pair. The latch closes one gate after STROBE falls,
before the level shifter resets the sampling plates. The whole-converter
benches keep a 10 ns maximum step.

8 The zero latch fired as the sign rose
=======================================

In the whole converter, ZERO rose together with SIGN at the start of the zero
state, and M2 opened with about 13 mA in the coil, which then ran through the
body diodes. The arm latch was set by SIGN through one gate, while the zero
set path waited for signb, the inverse of SIGN, to fall. While SIGN rose
slowly, arm was set and signb was still high. The arm is now taken from a
second inversion of signb, so the set path is already blocked when the arm
sets. Some soft-start pulses still ended early after that change. There a
single 2 ns simulator step carried SIGN from 0.4 V to the rail, and ZERO came
out set while arm was still low, which the gates cannot do. The latch nodes
held only a few femtofarads, below the charge tolerance of the step control.
About 35 fF of MIM on armb and zerob made every pulse of the same 11 us run
end at the zero crossing, with at most 1.5 mA left.

9 One wrong VBAT-good reading restarted the converter
=====================================================

The sequencer returned to PRECHARGE on any edge that saw VBAT-good low, and
the comparator result was read again at every edge until the next strobe. One
wrong decision therefore restarted precharge and soft start. VBAT-good is now
read only at the edge that ends an fccomp strobe, and two low readings in a
row are needed to return to PRECHARGE (and to clear the PRECHARGE count).

10 The precharge legs did not match
===================================

The lower precharge switch was driven from VDD and the upper one from the
battery domain. At 3.3 V the lower leg dropped 0.55 V and the upper 0.37 V,
so TOP sat about 4 % above VBAT/2 and the divider resistance was about
380 ohm. Both switches are now driven from the level shifter in the battery
domain, and widened, and the resistors shortened to about 530 ohm.

11 A long-channel bias device broke the slow corner
===================================================

Every whole-converter run at ss_cold and ss_hot stopped at the first clock
edge with a time step too small. Run alone, the deck showed the cause: the
kit's bin for an nfet_01v8 of w = 0.42 um and l = 20 um has a negative Pclm at
the ss corner, and BSIM4 rejects it. The fccomp bias devices now use l = 8 um,
which every corner accepts.

12 A lost on-time end held S2 for good
======================================

In one steady run at 2.5 V the converter entered S2 at 28 us and stayed there
for the rest of the run, with M0 and M2 on and VOUT sinking to 0.92 V, because
the on-time end (ton_done) of that pulse never reached the sequencer. The
longest on-time, about 400 ns at 2.5 V and the slow corners, is shorter than
the 500 ns between clock edges, so the sequencer now cuts an on-time that is
still running at the next edge and goes on to the zero state. The cause of the
missing ton_done is not found yet.

13 The idle benches cost most of the CPU time
=============================================

The precharge bench takes about 32 minutes on one core (tt, 3.3 V, scratch
run of 0.15 ms scaled to 1.6 ms), against 10 minutes allowed. About 95 % of
its time points sit around the clock edges: each edge passes through the
kit buffers, the bridges, the sequencer outputs and the fccomp strobe chain,
and each costs about 90 points. Keeping the damper on in PRECHARGE removed the
ringing of LX and halved the points, and the bridges' own 1 ns input delay
replaced 10 ps. The precharge and startup benches still exceed their time
limit and are stopped by it.

14 The flying-capacitor comparison ran out of headroom at ss_cold
================================================================

At ss_cold and 3.3 V the steady bench gave VOUT 0.81 V and VFLY 2.35 V, with
every pulse in S2. The TOP/2 and VBAT/4 taps sit at 0.83 V there, and a pfet
input pair at 0 C with VDD at 1.71 V left its tail device no headroom, so
FCHIGH never rose. The input pair is now of pfet_01v8_lvt devices. The same
run then gives VOUT 1.010 V and VFLY 2.6 % from VBAT/2.

15 The regulation comparator kicked its reference
=================================================

The first regcomp, a StrongARM with a 16 um2 input pair on the 2 pF VREF pin,
pulled VREF down by 22 mV at every strobe and decided inside that kick. Its
sense nodes also rose to 2.75 V at each strobe, from the channel charge of
the input pair, and in the regcomp bench (tt, schematic) the output never
flipped back. Both inputs now pass identical 200 kohm and 2 pF filters, so
the kick is common mode at the decision and reaches the VREF pin only through
200 kohm, and the tail now turns on over about 1 ns before the reset devices
release. The regcomp bench then gives a kick of 0.73 mV, an offset of
0.25 mV and 0.36 pJ per decision at tt. Overshoots of 1.98 V to 2.11 V for
under 0.5 ns remain on its inner nodes (scratch run at ff_cold).

16 The damper was too weak above VOUT
=====================================

In the turnoff bench (tt and the slow corners, schematic) LX rose to 1.5 V
to 2.0 V with only 2 mA to 7 mA left in the coil, about 250 ohm, against the
100 ohm needed to keep LX within VOUT + 0.3 V. Above VOUT the damper nfet has
no overdrive, and the pfet, with its well at VDD, loses about 0.5 V of drive
to body effect. The pfet is now 60 um and the nfet 20 um, and the turnoff
bench gives LX at most 1.35 V with -2.4 mA left (tt, 3.3 V).

17 The precharge and start-up runs never finished
=================================================

Both benches ran the whole converter with the sequencer from the battery
ramp, so 0.7 ms of PRECHARGE passed at the 10 ns step that the co-simulation
needs, with every clock edge costing about 90 points (note 13). Neither run
finished within its limit. In PRECHARGE the sequencer commands are static
(M3, the damper and the precharge legs on, everything else off), so the
precharge bench now holds alt3lvl_power in that state through kit buffers
from real sources, with no clock and no co-simulation, and its step may grow
to 1 us. The start-up bench begins where precharge ends, with the flying
capacitor 5 % above VBAT/2 and the output empty, and loads a sequencer build
(PRECHARGED) that counts only two cycles of VBAT-good and keeps the whole
soft start. The case of a reset long before the battery is no longer run by
the precharge bench and stays open (design review R5). Two runs of the same
loaded start-up deck (tt, 2.5 V, before the fix of note 19) began their
first pulse at 2.5 us and at 3.5 us, one clock period apart; the cause of
that difference was not found.

18 The whole-converter runs cost more CPU time than budgeted
============================================================

A start-up run of 250 us holds about 110 000 time points and took 560 s to
1340 s of analysis time with eight runs side by side (`signoff sim` of the
startup bench at every corner), against 10 minutes allowed. A steady run of
150 us holds about 49 000 points and takes 300 s alone at tt. Each point
costs about 5 ms alone and 8 ms to 9 ms with eight runs sharing the
machine, and 70 % of it is the evaluation of the BSIM4 devices, at about
five Newton iterations per accepted point. The points fall in three shares
of about a third each: the 10 ns step cap that the co-simulation needs,
about 60 points at each clock edge where the regulation comparator
evaluates or resets, and about 500 points at the three commutations of
each pulse. The soft start of the start-up run has one pulse per clock
period and costs about 700 points per microsecond.

Solver settings were tried on the steady bench at tt, 3.3 V. KLU gave the
same figures about 13 % faster but was not adopted, so that the figures
of the last CI run stay reproducible. Gear integration took 33 % more
points. Restoring trtol to 7 for the XSPICE devices (xtrtol) saved 25 %
but left 25 mA in the coil at the zero-current turn-off, so its steps are
too long for the commutations. The budget is therefore still missed, and
a cut must come from fewer events per clock edge and per pulse.

19 Clock edges reached the sequencer twice
==========================================

Several whole-converter runs held a pulse without an on-time, or a pulse
with two on-times. The sequencer's input bridge read every input between
0.45 VDD and 0.55 VDD as unknown. Where an accepted time point fell inside
that band on a clock edge, Icarus saw 0 to x and then x to 1, two rising
edges, and the dual-edge state register took two steps at one edge. Read
from the RTL, a second step at the start of a pulse finds the on-time still
running and cuts it, so the pulse goes straight to the zero state with no
current; no waveform of such a pulse was read for the band, but no pulse
without an on-time is left in any run after the fix. At an
edge that found the zero-current turn-off, the first step ended the pulse
and the second started a new one from the old decisions. The on-time ramp
was never reset in between, so the new on-time had no end until the next
edge and reached 111 mA (startup bench, ff_cold, 3.3 V, edge at 19.5 us,
where the clock buffer output had one time point at 0.91 V; it was the only
edge of 40 in the first 20 us with a point in the band). The bridge now has
a single threshold at VDD/2, and the same 20 us run then holds one on-time
in every pulse, with at most 35 mA. The lost on-time end of note 12 shows
the same signature but was not run again.

20 The co-simulated runs are bound by their events, not by the solver
=====================================================================

The long runs were profiled on copies of the CI decks, alone or a few side
by side. A point in an idle window costs about 2.1 Newton iterations and
1.6 ms (quiescent deck, 30 us, with the step cap at 10 ns, 5 ns and 2.5 ns).
The rest of the time goes to events: an evaluation and a reset of regcomp
cost about 300 time points with their rejected steps, and a pulse about 650
(steady, ff_cold, 2.5 V, where a pulse comes every clock period). With the
regcomp strobe held static the same quiescent run took 17.5 s instead of
36.5 s. A plain StrongARM, with the tail and the reset devices on the strobe
itself, took 31.0 s. It was not adopted, because that is the form whose
sense nodes rose to 2.75 V in note 15. The truncation control scales the
step with the speed of a transition, so a slower edge is not expected to
take fewer points (not tried), and only fewer transitions in sequence would
cut them.

Three settings were tried on the steady deck. KLU gives the same figures
within the spread between runs (tt, 3.3 V: 90.30 % against 90.32 % in CI;
ff_cold, 2.5 V: 80.80 % against 81.04 %) and saves about 18 %, so the
co-simulated decks now use it. A looser truncation tolerance for the XSPICE
case (xtrtol 3 or 7, against the 1 that ngspice sets) saves 26 % to 35 % but
changes the circuit's answers. At xtrtol 7 the 433 ps steps through the
latch regeneration turn an 11 mV input of regcomp into the wrong decision,
and VOUT settles at 1.064 V. At xtrtol 3 the efficiency falls from 90.3 % to
87.9 % and the largest switch voltage rises from 1.84 V to 2.23 V (tt,
3.3 V). Halving reltol to 5e-4 moves the efficiency by 0.06 points, the
switch voltage by 2 mV and the residual current by 0.8 mA (tt, 3.3 V), so
the default tolerances are needed and sufficient.

With KLU, and with up to seven runs side by side on this machine, the runs
took: steady 220 s (tt, 3.3 V) and 409 s (ff_cold, 2.5 V), loadstep 485 s
(ff_cold, 2.5 V), start-up 854 s (ff_cold, 2.5 V) and the loaded start-up
840 s. The steady run at tt is within its 6 minutes, the ff_cold runs at
2.5 V and both start-up runs are not. The other runs were not repeated
outside CI. In the CI run on commit 7d59629, after the changes of notes 21
to 24, every run took less (steady 158 s to 365 s, loadstep 211 s to
393 s, start-up 399 s to 723 s, loaded start-up 707 s, eight runs side by
side), and CI took 1820 s. The steady and loadstep runs at ff_cold and
2.5 V and the start-up runs at ff_cold and the loaded one still exceed
their budget.

21 The flying-domain level shifters were slow at the low end of the battery range
=================================================================================

At VBAT = 2.5 V the shifters of M1 and M2 switch a latch of thick-oxide
pfets between VSS and TOP, which is only 1.19 V to 1.31 V above ground in
the zero state. With 0.5 um wide and 1 um long latch pfets the falling output
took 26 ns at ss_cold and 12 ns at tt (1.19 V, scratch bench of the shifter
alone with 10 fF loads), and the latch drew 190 nA in one state. M2 then
turned off about 20 ns after the sensor's ZERO, so the turnoff bench left
-5.7 mA at ss_cold and 2.5 V and the steady run -6.7 mA. The latch pfets are
now 1 um wide and 0.5 um long. The falling output then takes 5.5 ns at
ss_cold and 1.19 V, 2.9 ns at 1.31 V and at most 1.2 ns from 1.65 V up, the
pull-down still wins at 3.47 V (0.25 ns at ss_cold), the static current is
0.1 nA, and a 1.73 V step of the domain in 1 ns flips neither state
(ss_cold and ff_cold). The turnoff bench at 2.5 V gives 9.0 ns to 13.0 ns
from the current zero to M2 off, against 10.9 ns to 27.2 ns before.

22 The early trip of the sensor cost its offset budget
======================================================

The sensor's input pair was skewed by 4 % so that it trips about 1.4 mV
before LX crosses VSS, to cover the slow turn-off of note 21. With mismatch
one of 30 fixed-seed samples then read the wrong sign up to 5.01 mA, against
5 mA. With the faster shifter the skew is halved (XMA 9.8 um against 10 um).
The sensor bench then gives at most 0.55 mA at the corners and 4.27 mA in 30
samples, and the turnoff bench at 2.5 V leaves -2.8 mA (tt) to -3.4 mA
(ss_cold) at 13.3 ns to 16.4 ns. Without any skew the samples give 3.55 mA
but the residual reaches -4.1 mA (ss_cold). The steady run at ss_cold and
2.5 V with both changes, on the drivers of the last CI run, gives 89.1 %
against 86.0 % and a lowest turn-off current of -3.5 mA against -6.7 mA.

23 Alternating VBAT-good readings ended PRECHARGE
=================================================

In the sequencer a single low VBAT-good reading held the precharge count and
only a second low reading in a row cleared it, so readings that alternate
high and low, as a divider sampled below about 1 V of VBAT can give, still
added up. In the event-order testbench (tests/rtl, case
h_early_reset_toggling) the full count of 500 ended PRECHARGE after 998
readings, about 1 ms after reset and before the battery had risen. Unknown
readings took the good branch of the test as well (h_early_reset_unknown). A
second low reading anywhere within the count now clears it, and every
reading is tested for a good level, so an unknown one counts as low. Both
cases pass, with the other 28 cases unchanged. A brown-out in RUN is still
read only at decisions with VOUT low, so at light load it waits for the
second pulse request after the drop (about 0.8 ms at 20 uA, case
i_brownout_light_load), and at no load it is not seen until pulses resume.

24 LX and BOT fell to the body diodes at the end of a half state
================================================================

At the end of an S1 on-time M2 waited for M1's gate to pass a NAND threshold,
which it reached only after LX had fallen, so LX fell 0.71 V below BOT and M1
blocked VFLY plus that undershoot. At the end of S2 BOT fell at 2 V/ns and M3
turned on 0.55 V below ground (commutation bench, schematic, ss_cold, 3.3 V).
M2 now turns on from a low-threshold sense of LX through one complex gate
without waiting for M1, because LX can fall only once M1 carries less than
the coil current, and a pfet on G1 then turns M1 off hard. M3 turns on from a
BOT sense that trips near 0.8 V, M0's turn-off is weaker so BOT falls at
1.0 V/ns to 1.3 V/ns, and the M3 fallback delay is doubled to stay behind it.
The commutation bench then gives at most 0.066 V below the rail at every
corner and at 2.5 V, 2.9 V and 3.3 V, and at most 1.944 V on any terminal
pair of M0 to M3 and the damper (ff_cold, the damper pfet at VDD against LX
at -0.055 V). The steady run at ss_cold and 3.3 V gives 1.83 V against
2.30 V (schematic). The long M3 fallback deepens the dip of its delay node
below ground (-0.73 V against -0.44 V), which puts up to 2.6 V across the
gate of the pfet it drives, and that node is counted in no stress figure yet.

25 BOT dips below ground as M3 turns off at the start of S2
===========================================================

With the damper's devices added to the stress figure (scratch change of
measure.py, not kept), the steady and loadstep runs at ff_cold give 2.07 V
at 3.3 V and 2.00 V at 2.5 V against 1.98 V, where M0 to M3 alone give 1.90 V
(schematic, `signoff sim` of steady, loadstep and precharge at ff_cold on
commit 9279f8b). At the start of an S2 pulse M2 is already on and M3 turns
off before M0 turns on. The falling gate of M3 pulls BOT, and LX with it
through M2, to -0.18 V through M3's gate-drain capacitance while no switch
holds BOT, so the damper pfet, whose well and off-state gate sit at VDD
(1.89 V), sees 2.07 V. The damper nfet's gate also rises to 2.00 V above its
substrate from LX coupling. Precharge is unchanged (1.89 V). The fix is not
made yet: BOT needs a hold during the dead time of S2's start, or a slower
M3 turn-off. The rows vsw_steady and vsw_step still count M0 to M3 only,
and the open item stress_all_devices in signoff/pending records the miss.

26 The pulses, not the idle windows, hold the CPU time of the long runs
=======================================================================

The accepted time points of two CI decks were counted half period by half
period (`signoff sim` of startup and loadstep at ff_cold and 2.5 V on commit
6d144be, three runs side by side). The start-up run took 739 s for 152 000
points and 197 pulses. A half period in which a pulse starts holds about 520
points, the next one about 180, an idle one about 115, and the 10 ns step
cap alone sets 50. The pulses therefore hold 93 % of the points, and the
idle windows 7 %. The loadstep run took 392 s for 84 000 points, 68 % of
them in its 80 pulses. Inside a pulse the points gather at the pulse start
(150 to 225 points over 22 ns), the on-time end (about 160 over 35 ns), the
zero-current turn-off (about 100 over 13 ns) and the edge that follows
(about 100), with steps of 5 ps to 20 ps. In an 8 us scratch run with every
node saved (the loadstep deck at 2 mA throughout, ff_cold, 2.5 V), the node
with the fastest slew at steps under 100 ps lay in the drivers for 24 % of
those steps, in the power stage's own nodes for 17 %, on the top-level nets
between the blocks for 17 %, inside the kit buffers for 6 %, and in
regcomp, the sensor, fccomp and the level shifters for 7 % to 8 % each, so
no single block holds the points and no cut in one block brings the
start-up run down by the 20 % it needs.

A 20 us scratch copy of the loadstep deck at 2 mA throughout took 70 s for
13 654 accepted and 4 935 rejected points with 86 220 Newton iterations,
73 % of the time in loading the devices. Raising itl4 to 40 and setting
bypass to 0 gave the same counts and 68 s, so no step is rejected for a
Newton failure and the rejections come from the truncation control. With
notes 18 and 20 this is the third attempt at the CPU budget. The start-up
runs at ff_cold and the loaded start-up stay above 10 minutes, and the
steady and loadstep runs at ff_cold and 2.5 V above 6 minutes; the open item
cpu_budget in signoff/pending records them. The windows of the architecture
are kept: the loadstep run shows why, since at 2 mA, ff_cold and 2.5 V VOUT
is still falling 60 us after the step (lowest 0.9852 V from 65 us to
70 us, 0.9785 V from 125 us to 130 us) because pulses come at most once
per period (open item pulse_rate), so a shorter step would give a better
figure.

27 A sensor kill with a short blanking turned M2 off at full current
=====================================================================

A zero state that has seen no positive current should be ended by the
sensor itself, because the coil current then falls at about 0.21 mA/ns. The
kill tried here enabled the zero latch's set path from a slow inverter on
the sensor's blanking node, with the blanking shortened from about 25 ns to
10 ns and the sensor's bias enabled from the pulse start, so that only the
input switch waited for the zero-state command. In a block bench of the power
stage, bias and sensor (no current at the zero-state command, M2 closing and
the damper opening), the kill held the coil current at -2.3 mA to -4.4 mA
at every corner and at 2.5 V and 3.3 V, with the kill 12 ns to 24 ns after
the command, and the ordinary zero-current turn-off kept its residual
current (-2.9 mA to -3.5 mA). In the whole converter (`signoff sim` of
steady at every corner, not kept) every pulse lost its zero state early: M2
turned off with 10 mA to 33 mA still flowing, the efficiency fell to 59 %
to 80 % and the switch stress rose to 2.31 V. The block bench never puts the
on-time's LX on the sensor input, but the converter does: the input switch
closes while LX still sits at VBAT/2 after S1, or at VBAT - VFLY after S2,
and the sensor is not valid again within 10 ns. The kill is therefore not
built in. It needs a blanking that ends on the commutation itself (LX below
BOT, which the drivers already sense) rather than on a fixed time, and a
block bench that drives LX from the on-time level into the zero state.

The minimum on-time is built: DONE of the on-time block is blanked for 70 ns
to 140 ns after START (ontime bench, every corner, 2.5 V and 3.3 V), just
under the soft-start on-time of each corner, so a half state always conducts
before the zero state.

28 The level shifter and fccomp are drawn
=========================================

Both cells are drawn by klayout.db scripts under layout/ on a shared module
of device generators (layout/sky130_devices.py), and both are DRC clean in
the kit's KLayout deck and in Magic's full rules and match their schematics
in netgen. The level shifter (11.5 um x 14.9 um) has its two halves mirrored,
the thick-oxide pfets in an n-well at VHI that also rings the deep n-well of
the output nfets, and the 1.8 V input inverter in its own n-well. fccomp
(174 um x 190 um) has its comparator pairs and mirrors interdigitated with
dummies, and the eight divider units in a 2 x 4 common-centroid array inside
a ring of 16 dummy units.

The first floor plan of fccomp brought every riser to the right edge of the
rows, so the divider taps ran 150 um to 215 um of metal2. The 5/12 divider
then carried about 46 fF, the threshold error was +0.76 % to +0.99 % and
VBAT-good never rose in the bench. With the comparator at the left ends of
the rows and each riser at the median of its pins, the extracted error is
-0.08 % to +0.04 % against -0.20 % to 0.00 % on the schematic (fccomp bench,
every corner). About 16 fF still loads the 5/12 divider, so VBAT-good reads
2.445 V to 2.457 V on the extracted cell against 2.410 V to 2.425 V on the
schematic. The extracted level shifter takes 3.28 ns (ff_cold) to 7.44 ns
(ss_cold) at a 1.19 V domain against the 3 ns budget, because its latch
pfets are too weak at a low domain voltage; the schematic gave 5.5 ns at
ss_cold (note 21).

29 The regulation comparator's offset came from its latch, not its pair
=======================================================================

Twenty fixed-seed samples of the regcomp bench at tt gave 2.6 mV sigma
against the 5 mV (3 sigma) budget. Doubling the input pair's area (w=8 or
l=8) left the sigma at 2.6 mV and 3.2 mV. Mismatch was then removed from all
devices but one group at a time (a scratch copy of the deck with a large
mult on the others, 12 seeds): the cross-coupled nfets gave 1.85 mV, the
input pair 0.94 mV, the NAND output latch 0.94 mV, and every other group
0.1 mV to 0.3 mV. The output latch read the decide nodes directly, so the
two nodes were loaded by the state it held while both fell together before
regeneration. The decide nodes now drive two equal inverters into a NOR
latch, and the cross-coupled nfets are 2 um x 1 um (2 um2 from 0.5 um2).
Twenty samples then give 2.0 mV sigma (-2.5 mV to +4.5 mV, mean +0.15 mV,
`signoff sim` regcomp at tt, 20 samples, schematic, with the inverters of
note 34), 0.40 pJ to 0.46 pJ per decision and 5.8 ns to 9.5 ns of delay
over the corners. Three further attempts did not help: a
larger pair and latch together (1.96 mV, with a systematic shift of
-1.75 mV from the pair's kickback), a fast tail (3.1 mV) and a slower tail
(2.9 mV). Larger reset devices on the sense and decide nodes made it much
worse (about 5.5 mV), because their release then lags into the decision.
The row regcomp_offset_mismatch holds the sample set and stays pending.
The reworked latch is not kept (note 34): the regcomp of the last green CI
run, about 2.6 mV sigma in the same 20 samples, is the one built in.

30 The level shifter met its delay only with a capacitive kick
==============================================================

A thick-oxide pfet gives about 2.4 uA/um at a 1.19 V domain at ss_cold,
against 141 uA/um at 3.47 V, and a wider latch pfet adds its own capacitance
to the node it lifts. Wider latch pfets (2 um to 3 um with 8 um to 12 um
pull-downs) gave 6.4 ns to 7.0 ns at ss_cold and series current-limiting
pfets 9 ns to 11 ns (schematic with estimated wiring). Each edge of IN now
also lifts the rising latch node through a 30 fF MIM capacitor from a small
driver on VDD, and the latch pfets only finish the rise. The drivers are
thick oxide, because the capacitor carries the latch node's 3.47 V swing
back onto their outputs; thin-oxide drivers reached 2.33 V at ff_cold. The
delay is 0.67 ns (ff_cold) to 1.40 ns (ss_cold) on the extracted cell
(`signoff run signoff/alt3lvl_lvlshift.toml`), at 1.2x to 1.4x the energy per
edge, and the pull-downs still flip the latch without the kick at 3.47 V.
Magic's rule nwell.8 (2 um from a thick-oxide n-well to a thin one) moved the
driver row down by 0.25 um. The kicked shifter is not built in yet: the
converter runs made with it (commit 2ae30a0) also carried the regcomp of
note 34, so they do not show the shifter alone, and the cell stays as in
the last green CI run with lvlshift_delay pending.

31 The drawn sensor
===================

The input pair is drawn in common centroid with dummies (XMA 2 + 2 fingers
around XMB's 4, at 2.45 um and 2.5 um, which keeps the 2 % skew), its loads
interdigitated, and the input switches in their own p-tap ring. The first
guard ring drew its p implant over the whole ring box, so the nfets inside
became p-taps and LVS shorted LX to VSS; the implant now covers the ring
strips only. Two fingers a side would have put the pair at 4.9 um and 5.0 um
on either side of a model bin edge, so each side has four. The first floor
plan gave a turn-off delay of 19.8 ns at tt; with the stage devices stacked,
the NOR inputs next to the third stage and the six most sensitive nets on
the nearest tracks, it is 16.8 ns (13.4 ns on the schematic, 11.2 ns with no
wiring). The extracted sensor reads the wrong sign up to 0.63 mA to 0.85 mA
at the corners (0.47 mA to 0.55 mA on the schematic) and 3.96 mA in 30
mismatch samples at tt (`signoff run signoff/alt3lvl_sensor.toml` and a
scratch sample configuration). Its finger widths fall in other model bins
than the schematic's single devices, which accounts for most of the
difference, and for a supply current of 26.8 uA against 20.4 uA at tt.

32 The drawn drivers turned M3 on late
======================================

The drivers are drawn in three stacked domains (VDD, flying, battery), the
flying and battery nfets in isolated p-wells over deep n-wells tied to TOP
and VBAT, and the 173 pF VBM reservoir as 96 MIM units placed as one array
of a unit subcell (drawn flat, its 500 000 via cuts made a 34 MB GDS). On
the first extraction BOT fell 0.29 V (tt) to 0.57 V (ss_cold, 3.3 V) below
ground at the end of an S2 on-time, against 0.2 V. The BOT-low sense
inverter is minimum size, and its output carried 13.6 fF of wiring, much of
it beside the falling BOT wire, so M3 turned on about 0.4 ns late. With the
inverter beside the gate it drives and the turn-on nets on the nearest
tracks, its load fell to 3.8 fF, but the slow corners at 3.3 V still gave
0.35 V, and 0.156 V with no wiring at all against 0.124 V on the schematic.
The sense pfet XMBL1 is now 1.5 um (from 0.42 um), which moves the trip from
0.78 V to 0.89 V up to 0.85 V to 1.0 V, still below BOT in S2 at 2.5 V.
The extracted drivers then give 0.148 V (ss_cold, 3.3 V) and the LX
undershoot 0.134 V (ss_cold, 2.5 V) at worst (`signoff run
signoff/alt3lvl_drivers.toml` with the kicked level shifter of note 30). As
for note 30, the wider sense pfet is not built in yet, so the extracted BOT
undershoot stays at 0.350 V and its row pending; with the present shifter the
LX undershoot is 0.124 V at worst. Magic's diff/tap.20 asks 0.76 um between a
thick-oxide n-tap and a p-tap, so the back-to-back taps are 0.9 um apart.

33 Two S1 pulses in a row took VFLY to -4.9 % in the load step
==============================================================

With the faster level shifter (note 30) and the new regcomp (note 29), the
loadstep runs meet vout_step at every corner (0.76 % to 2.43 %, worst at
ss_cold and 3.3 V; it was 3.07 % at ss_hot and 3.3 V), and the steady runs
give 87.0 % (ff_cold, 2.5 V) to 92.3 % (`signoff run
signoff/alt3lvl.toml` on the working tree before commit 2ae30a0, schematic,
with the regcomp of note 29 before the change of note 34; not kept). The
loadstep run at ss_cold and 2.5 V gives vfly_step 4.945 % against 5 %,
which was read pulse by pulse: an S2 pulse at 85.0 us takes VFLY to
+1.18 %, an S1 pulse at 87.5 us to -2.16 %, and the next pulse at 89.0 us
is S1 again although VFLY is 2.2 % low, so VFLY falls to -4.93 % until the
S2 pulse at 92.0 us. The pulse at 87.5 us ends in its zero state just
before the edge at 88.5 us, which makes the decision for the pulse at
89.0 us, so the flying-capacitor reading used there is likely the one from
before the S1 pulse. The row is met with 0.055 % to spare; the event order
belongs in the sequencer testbench (a decision at the first edge after a
zero state that ends just before it), and it is not mended yet.

34 A glitch on REGLOW cut the flying-capacitor strobe short
===========================================================

With the NOR output latch of note 29, the loaded start-up run (tt, 2.5 V,
2 mA) never settled: from 130 us on, VBAT-good read low at about every third
decision with the battery at 2.49 V, and two lows in a row sent the
sequencer back through PRECHARGE into a second soft start. The decide nodes
both dip before the latch regenerates, so the two minimum inverters that
read them both switched, the NOR latch drove REGLOW low for about 1 ns, and
the sequencer's strobe of the flying-capacitor comparator, which follows
REGLOW, became a runt pulse that left VBAT-good low. Runs of the same bench
with one block restored at a time (scratch copies, not kept) found the cause
in regcomp alone: the earlier regcomp settled in 115.7 us, the earlier level
shifter or drivers did not help. The inverters now have a weak pfet
(0.42 um x 1 um) and a strong nfet (1 um), so they switch only when a
decide node is near VSS, and the loaded start-up then settles in 115.7 us
(scratch copy of commit 2ae30a0). The CI run on 2ae30a0 then failed the
steady run at ss_cold and 2.5 V: at 46.5 us the zero state after an S2
on-time of about 18 mA never ended at zero current, M2 and M3 stayed on to
the next clock edge, the coil reached -140 mA, VOUT fell by 19 % and VFLY
rose by 10 %, while the steady run at ss_hot and 2.5 V gave 5.0 % of VOUT
error. The measurement printed a lowest turn-off current of -2.75 mA for
that run, because the event at 46.5 us fell before the 50 us measuring
window, and the pulse figures then counted only pulses inside the window.
A turn-off at a clock edge was counted. The pulse figures now count every
pulse and every M2 turn-off of the run (note 35).
The reworked regcomp is therefore not kept, and the regcomp, level shifter
and drivers of the last green CI run are built in again. The sequencer
still follows any pulse on REGLOW; a strobe that waits for the comparator
to settle belongs with the sequencer testbench.

35 The stress figures counted four devices of a hundred
=======================================================

The whole-converter stress figures took the terminal pairs of M0 to M3 only,
and the pulse figures counted the pulses inside the measuring window. A
steady run at ff_cold and 2.5 V (`signoff sim` on the sources of commit
8a6f13e, schematic) read with every terminal saved gave 1.81 V on M0 to M3
but 2.61 V on the M3 fallback delay (XMD31 and XMD33, d3 at -0.72 V with VDD
at 1.89 V), 2.49 V on the M2 request NAND (its stack node xr21 at 2.48 V),
2.30 V on the sensor's input switch (its source node lifted to 2.30 V for
about 2 ns as LX rose to VOUT at the zero-current turn-off with the sensor
still enabled), and 1.99 V to 2.06 V on the damper, its gate drivers and the
BOT sense. A repeat with Gear integration gave the same devices within
0.05 V, so these are not integration artefacts. benches/devices.py now lists
every 1.8 V transistor of the power stage and every other one with a
terminal on LX, TOP or BOT (107 devices), `make saves` writes their terminal
nodes into the benches, and measure.py takes the largest pair of any of them
and names the device on stderr. The pulse figures now count every pulse and
every M2 turn-off of the run, and a turn-off counts once M2's drive has
stayed low for 5 ns, so a dip at the start of S2 is not taken for one.

36 A double-tail regcomp met its offset
=======================================

A dynamic preamplifier (a 16 um x 2 um pair on a 12 uA tail) now integrates
the input about 15 times before a separate pfet-input latch decides, so the
latch mismatch that held note 29's designs is divided by that gain. Twenty
fixed-seed samples give 0.83 mV sigma and +0.14 mV mean (`signoff sim`
regcomp at tt, 20 samples, schematic), 9.9 ns (tt) to 13.9 ns (ss_hot) of
delay and 0.39 pJ to 0.46 pJ per decision. REGLOW rests low while the strobe
is low, and the output inverters have their nfet sources on the opposite
latch output, so they switch on the difference of the two outputs and never
on their common rise. The bench counts decisions in which REGLOW rose twice,
fell while the strobe was high or was high when the strobe rose
(reglow_glitches): 0 at every corner and in every sample, against 61 and 62
for the two earlier output latches.

Three failures were met on the way. Releasing the drain precharge with the
tail let the pair's channel charge lift the drains to 2.1 V, so the release
now lags the tail by about 3 ns. With a plain tail the drains fell to VSS at
every decision and the reset recharged the whole pair (1.1 pJ), so the tail
is opened once either output has switched. A high-threshold output inverter
tripped at 0.84 V against a losing output that peaks at 0.70 V.

37 A zero state that had seen the sign had no end but ZERO
==========================================================

A zero state that had seen a positive current ended only at ZERO from the
sensor's latch, so a lost ZERO held M2 and M3 on until reset. The sequencer
now also ends it at the fall of the sign, through a flop of its own, and ends
a zero state that reaches a clock edge without either after six edges (one
edge with no positive current). The bound covers the longest legitimate zero
state, that of the first soft-start pulse into an empty output at ss and
3.3 V: a 146 ns soft-start on-time gives a 47.7 mA peak, and the current
decays to zero through the coil, 470 nF and about 2.8 ohm of switches in
1.60 us (1.97 us with no switch resistance, and at most a quarter period
of the coil and output capacitor, 2.33 us), against the 2.5 us that six edges
give at least. Each such end restarts soft start and raises the status output
ztimeout for one half period, which the benches count (zero_timeouts).

The fccomp strobe is now set by REGLOW's rise and held to the end of the
decision, and the decision at that edge reads the same register, so a dip of
REGLOW can only lengthen the strobe. A level latch was tried first and took
the REGLOW held by the earlier regcomp from the decision before, which gave
an extra pulse in every testbench case. With the regcomp of note 36, which
returns REGLOW low, the edge register serves.

38 The zero-state kill waits for the sensor
===========================================

A new cell, alt3lvl_zerokill, raises ZERO when LX has sat within about
0.1 V of VSS for a current-starved delay (15 ns at ss_cold), the sensor's
blanking has ended (a device-for-device copy) and a 75 fF timer charged by a
copy of the sensor's bias has run out, and SIGN still reads no positive
current. Otherwise it passes the sensor's ZERO, and it holds until the
sensor's enable falls. LX reaches the cell through one thick-oxide device. A
timer from IBIAS kicked the shared reference node, and a 50 fF timer let the
kill cut M2 at 11 mA to 13 mA at tt with the normal current, because SIGN
rises only 25 ns (ff_cold) to 33 ns (tt) after the enable.

The zerokill bench drives LX from VFLY and from VBAT - VFLY into the zero
state after the shortest on-time, with 15 mA and with no positive current.
On the drivers before note 39, the kill missed -5 mA after S2 at ss_hot
(-5.17 mA at 2.5 V and -5.33 mA at 3.3 V, against -4.2 mA to -4.9 mA at the
other corners; `signoff sim` zerokill at every corner, schematic), because
the current falls at 0.21 mA/ns from the command while SIGN is not valid
before about 25 ns. Biasing the sensor from the pulse start did not make
SIGN valid sooner: with a 40 fF timer the kill then cut M2 at 13 mA to
14 mA in the normal case at tt and ff_cold, and with the 75 fF timer the S2
kill gave -5.75 mA at ss_hot and 3.3 V. With the drivers of note 39, whose
damper waits for M2's last taper stage, the same cell ends such a zero
state at -3.0 mA to -3.9 mA and the normal case at -2.5 mA to -3.0 mA at
every corner and battery voltage (CI run on 22c015a), so the rows
zerokill_cut, zerokill_normal_high and zerokill_normal_low are met. In the
converter the minimum on-time (note 27) starts every zero state above 5 mA,
so the kill is a safety net, and no steady, load-step or start-up run of
that CI run needed it.

40 The drivers' stack nodes are kicked past their rails
========================================================

Counted on every device (note 35), the stress rows miss on the inner nodes
of the drivers' series stacks. Such a node floats while the device above or
below it is off, and its only load is junction capacitance, so a gate edge
of the stack kicks it past a rail: xr21 of the M2 request NAND reached
2.47 V when G2C rose with ZERO high (steady, ff_cold, 2.5 V), xr11 of the M1
request NAND -0.42 V when DP fell, xr01 of the M0 request NAND3 -0.21 V when
m3off fell (commutation, ff_cold, 3.3 V), xda of the damper's pfet stack
2.21 V, and xa32 of the M3 enable 2.17 V. m2onb rose to 1.99 V with VDD at
1.89 V through the thick-oxide G2 sense, and m0on of the M0 off sense gave
2.18 V across XMH7 at ss_cold and 3.3 V.

A first repair, tried on a copy of the drivers and not built in, tied xr01,
xr02, xr11 and xr21 to VDD through minimum pfets gated like the device below
them, put G3C at the bottom of the M3 enable, moved the m2on inverter to
thick oxide and narrowed XMS32. The commutation figure fell from 2.10 V to
1.99 V and xr11 and xa32 left the list, but minimum ties still let a fast
edge push xr01 to 2.15 V, m2on then dipped to -0.10 V through the thick
pfet's overlap, and a reversed or wider damper stack moved its node to
-0.53 V or cost the turnoff row its LX margin (-0.098 V at ss_cold). The
sensor's input switch (XMSA, 2.23 V at tt, 2.5 V) and ZERO's overshoot from
the kill cell need their own repairs. The rows vsw_steady, vsw_step,
startup_vsw, precharge_vsw and commutation_vsw stay pending with their
worst device each.

44 The battery could come before VDD
====================================

With VDD at 0 V nothing drove M3 or the precharge legs, and the latches of
the level shifters, whose input pairs were both off, settled either way,
so M0 could be on while VBAT ramped. alt3lvl_precharge now senses VDD from
the battery: a weak thick-oxide pull-up, whose source sits one threshold
under VBAT so that it passes well under a nanoampere with VDD up, against an
nfet gated by VDD, and two inverters give LOST at full swing. While LOST is
high, a pfet and an nfet beside the commanded legs hold the divider on and
a 40 um g5v0d10v5 nfet holds BOT at ground, and every level shifter's latch
is pulled to its off state through a new DFLT input (XMD2, with an unused
twin XMD1 on the other latch node so that both nodes keep the same load).
LOST rises once VBAT passes about 1.5 V.

A 4 um BOT pull-down let BOT sit at 0.43 V under the flying capacitor's
ramp current, and when VDD came up M3 pulled BOT to ground and took TOP
0.4 V down with it. The precharge_first bench ramps the battery with VDD at
0 V and raises VDD from 360 us to 380 us. With the 40 um pull-down it gave
1.77 V to 1.96 V of largest terminal pair and 2.8 % to 3.8 % of VFLY error
at 520 us (`signoff sim` precharge_first at tt, ss_cold and ff_cold, 2.5 V
and 3.3 V, schematic). The largest pair is XMR13 of the drivers, as in the
precharge bench with VDD first, not a device of the power-up path. The
drawn level shifter stays DRC and LVS clean with its 1.41 ns delay
(signoff/alt3lvl_lvlshift.toml, extracted).

45 Nothing held VFLY at no load
===============================

fccomp runs only at a decision with VOUT low, so at no load VFLY followed
the leakage at TOP. The sequencer now counts clock cycles without an fccomp
strobe and, after 4096 of them, strobes fccomp once and turns on the
precharge leg toward VBAT/2 for one clock period. The two legs have their
own commands (PREU and PRED) and level shifters. The idle bench runs the
no-load converter for 120 us with a build that refreshes every 16 cycles,
and prints the legs, the legs that moved VFLY the wrong way, the step of
one leg and the steepest drift of VFLY between legs.

At ff_cold and 3.3 V one leg moves VFLY by 1.83 % and leakage by 0.49 %/ms,
so a 4.1 ms period holds it within 3.8 %. At the fast hot crossing (ff, 70 C,
VDD 1.71 V, 2.5 V) the drift is 15.9 %/ms, mostly M0's off current into TOP,
and a fixed 4.1 ms period would let VFLY run 65 % off. The period therefore
halves, down to 64 cycles, after two legs the same way, and doubles after
two legs that alternate. The hold figure is the step plus the drift over the
longest period that the drift does not outrun: 2.83 % at ff_cold and 2.70 %
at the crossing (`signoff sim` idle at ff_cold, 3.3 V, and of
benches/crossings.toml at ff_hot_lowvdd, schematic). By hand, one leg
dissipates about 4 nJ in the divider (2.6 mA for 1 us across 1.65 V), about
1 uW at the 4.1 ms period. The quiescent run lasts 200 us and holds no
refresh, so its figure leaves this out.

46 The load step ended before the output settled
================================================

The 2 mA phase of the load step lasted 70 us, and at ff_cold and 2.5 V the
lowest VOUT was still falling when it ended, so vout_step judged a transient
that had not settled. The phase now lasts 100 us (30 us to 130 us), the run
ends 40 us after it, and the bench prints vout_drift_mv, the lowest VOUT of
the last 10 us of the phase below that of the 10 us before, held by the own
row loadstep_drift at 1 mV. A first trial with a 140 us phase gave at ff_cold
and 2.5 V window minima that fell from 992.5 mV to 983.1 mV with pulses at
every clock period, 0.25 mV in the last window, and vout_step 1.69 %, but
took 1154 s of analysis time, and at 3.3 V the minima of successive windows
moved by up to 1.4 mV with the phase of the pulses (992.5 mV to 993.9 mV)
while the mean stayed put, which gave 1.28 mV. With the 100 us phase the
figures are 0.43 mV and 1.55 % at ff_cold and 2.5 V, -0.42 mV at 3.3 V, and
-0.09 mV and 0.74 mV at tt (`signoff sim` loadstep at ff_cold and tt, 2.5 V
and 3.3 V, schematic), at 540 s to 838 s of analysis time.

47 The drawn pairs saw different diffusion ends
===============================================

Magic's extraction gives no sa or sb, so the kit's length-of-diffusion
stress appears in no extracted netlist. In fccomp the lvt pair was one
island H Q Q H H Q Q H, with XMfh at both ends, and the fa/fb mirror, the
VBAT-good pair and its mirror were drawn the same way. Each group is now
drawn in islands of one finger of each side (AB BA BA AB for the pair, AB BA
for the others) between dummy islands, so that both sides of a group see the
same diffusion ends. A scratch deck of the schematic devices, one device per
drawn finger with sa and sb set from the drawing and 0.5 uA a side, gives
the offsets in the table below (tt, kit models), which
the redraw brings to zero by construction (benches/lod_estimate.py).

.. list-table::
   :header-rows: 1

   * - Group
     - Before
     - After
   * - fccomp pair, pfet_01v8_lvt, 4 fingers of 5 um / 2 um a side
     - +2.89 mV
     - 0 mV
   * - fa/fb mirror, nfet_01v8, 2 fingers of 2 um / 4 um a side
     - -2.20 mV
     - 0 mV
   * - VBAT-good pair, nfet_01v8, 2 fingers of 1 um / 1 um a side
     - -5.05 mV
     - 0 mV

The fccomp cell stays DRC and LVS clean. Its new row fccomp_threshold_mismatch
(30 fixed-seed samples at tt on the extracted cell, 3 sigma) gives -0.85 %
and +0.87 % of VBAT/2 at 2.5 V and 3.3 V against the 0.5 % that
architecture section 5 allows, from random mismatch, not from the drawing
(`signoff run signoff/alt3lvl_fccomp.toml --only spec`, 1343 s on three
jobs). The 40 um2 pair and its mirror are too small for that bound; a pair
of about four times the area or an offset-cancelled comparator is needed,
and the row stands in signoff/pending.
48 The sequencer's power was in no figure
=========================================

The sequencer runs in d_cosim in every whole-converter bench and draws no
current there, so the quiescent figure (0.99 uW at tt and 3.0 V) held none
of the logic. `make seqmap` now maps rtl/alt3lvl_seq.sv to sky130_fd_sc_hd
cells with Yosys (flow/seqmap.tcl), with the slang front end, dont_use list,
adder map, tt Liberty, ABC script and tie cell of the OpenROAD flow, and
writes one SPICE subcircuit of kit cells with their supply pins on VPWR and
VGND. The flow's clock tree and repair buffers are not in it. The two
mappings are listed in the table below.

============== ====================================== ===== ===== =========
Build          Parameters                             Cells Flops Area
============== ====================================== ===== ===== =========
product        PRECHARGE_CYCLES 500, SOFT_PULSES 64   534   76    5170 um2
settled start  PRECHARGE_CYCLES 2, SOFT_PULSES 1      422   76    4323 um2
============== ====================================== ===== ===== =========

Both hold the same 76 flops: 58 in the two banks of the dual-edge state, 12
in the refresh counter, and 6 event and strobe flops. The 112 cells that
only the product mapping has decode the precharge and soft-start counts,
whose register stays at zero in RUN.

The quiescent bench is now a command bench (benches/quiescent.py). It runs
the no-load converter as before, reads the levels at the sequencer's six
inputs over the measuring window (REGLOW, SIGN, TONDONE and ZERO low,
FCHIGH and VBAT-good high at tt), and runs the settled-start mapping alone
at transistor level at the same corner (benches/quiescent_logic.sp). The
clock of board.inc drives it through a kit buffer, reset is released at
52 ns, and each output drives the kit buffer that it drives in the
converter. The settled-start mapping has the parameters of the co-simulated
benches and reaches RUN at 2.5 us without a pulse, since REGLOW is low at its
first decision in soft start. The product mapping would reach RUN only after
500 precharge cycles, at least 3 hours of analysis time. The logic's power
is the sequencer's own rail plus the clock buffer's, less a twin buffer
with no load (whose draw the converter run already holds), averaged over
four periods in RUN from 2.75 us. The bench fails if any output leaves its
idle level in that window.

The first runs left the step to ngspice. With a 5 ns step limit the
rising-edge bank changed at a falling edge, and the sequencer went back to
PRECHARGE every 2 us. With a 100 ns limit it reached RUN, but no finer
steps, and with chgtol=1e-16 the decision flag held over an edge. Single
steps of 0.6 ns to 0.8 ns spanned the whole clock edge, so the flops'
internal transfer was never resolved. A source with no load (Vmark) now
puts a time point every 100 ps over the first 4 ns of each clock edge, and
99 % of an edge's charge is drawn within 2.9 ns. The energy per period came
within 0.6 % of runs with a time point every 50 ps over 5 ns and every 20 ps
over 6 ns (decks run by hand in ngspice with the tt header, 6 us each).

At tt and 3.0 V the bench gives 2.93 uW: 0.99 uW for the converter and
1.95 uW for the sequencer (`signoff sim` quiescent on the sources of this
branch, schematic cells and the kit's cell netlists), so the row (at most
6 uW) is met. The four periods gave 1.90 uW to 2.02 uW. Of an idle period,
0.31 pJ charges the clock net, each falling edge takes 0.92 pJ to 0.94 pJ
and each rising edge 0.68 pJ to 0.77 pJ, and leakage is about 10 nW.

Every other whole-converter bench keeps the sequencer in d_cosim and leaves
its power out. At 1 mA the idle logic is 0.16 points of efficiency (91.83 %
to 91.66 % at 2.5 V, 91.29 % to 91.13 % at 3.3 V, on the steady figures at
tt of `signoff sim` on the sources of this branch), and more while it
pulses.

The mapped run shows a hazard that d_cosim cannot. At the edge that ends
PRECHARGE, fc_strobe pulses to 1.8 V for 0.43 ns, because the output selects
between pre_strobe, which rises at that edge, and the decision term by the
mode, which changes at the same edge. VBAT-good and FCHIGH are read only at
the end of a whole fccomp strobe, which evaluates fccomp again, so the pulse
costs one fccomp start. It is not repaired.

The CI run on commit 46e7483 gave 1.35 mV and 2.42 mV at ss_hot and 2.5 V
and 3.3 V. There the lowest VOUT of successive 10 us windows of the 2 mA
phase alternates between about 991 mV and 994 mV with the phase of the
pulses, with no trend from 40 us on, so the output has settled and the row
reads the phase of the last two windows. loadstep_drift stays in
signoff/pending with that figure.

49 The idle refresh came too late for M0's off current
======================================================

The refresh of note 45 first ran 4096 cycles after reset and halved its
period only after two legs the same way, down to 64 cycles. At ff, 70 C and
3.3 V, M0's off current (4800 um of pfet_01v8) fills TOP with about 46 uA
more than M1 takes out, which moves VFLY by about 29 %/ms of VBAT/2. With
the shipped counts VFLY rose from the soft-start pulse on, with no leg and
no strobe, and reached 9.98 % at 400 us (`signoff sim` noload at ff_cold,
70 C and 3.3 V on the sources before this fix, schematic). The idle bench
had missed it, because it runs a build that refreshes every 16 cycles, and
its hold figure was a sum of one leg and the drift over the period, taken at
2.5 V.

The sequencer now strobes fccomp after 32 cycles without a strobe, which
costs one sampling of the dividers, and turns on a leg only when the
reading needs one: on the side that the last seen drift moves VFLY away
from, or after 4096 cycles without a leg or a pulse. A drift is seen when a
reading changes with no leg or pulse since the previous one, and is kept
for 4096 cycles. A pulse counts as a push toward VBAT/2. After reset the
drift is taken as rising. At the fast hot corner the legs then come only
down, each when VFLY crosses VBAT/2, and VFLY stays within one leg (1.9 %)
below and one check's drift (0.9 %) above. The new noload bench runs the
settled build, whose refresh counts are the product's, for 400 us at no
load from reset. It gave 2.26 % at ff, 70 C and 3.3 V and 1.68 % at 2.5 V
(row noload_vfly_hot), and 2.13 % at tt, 3.36 % at ss_cold, 3.31 % at
ss_hot and 1.36 % at ff_cold, all at 3.3 V (row idle_hold, which now reads
this bench), each run checked event by event. The worst figure at every
corner is the step of the soft-start pulse, before the first check. The
drift was rising at every corner but ss_cold (-0.07 %/ms).

A falling drift is caught only by the quiet timer until it has been seen,
so the refresh holds VFLY against about 0.2 %/ms of falling drift from
reset. make logic-idle runs the sequencer around a behavioural flying
capacitor with drifts of -0.5 %/ms to 40 %/ms, fccomp offsets of +-0.87 %
and legs of 1.3 % and 1.83 %. The cases it misses are listed in
tests/cases/idle_known_misses.txt: a falling drift of 0.5 %/ms, and 40 %/ms,
which outruns a leg per check.

At no load the output still rises while VFLY is held. At ff, 70 C and 3.3 V
VOUT rose by about 8 mV/ms in the noload run, from leakage into LX and VOUT
that no pulse or load takes back. The run ends at 1.0106 V, and a longer
idle period is not simulated (open item noload_vout).

50 The idle operation drew more than the quiescent limit
========================================================

The quiescent figure of note 48, after the idle checks of note 49, left out
three parts of the idle operation: the refresh legs, because no leg fell in
its window, the sequencer's switching at a check, because its logic window
ended before the first check, and the junction areas and wiring of the
sequencer's cells, because the kit's schematic cell netlists carry neither.
Counted together, the no-load power at tt and 3.0 V was 8.92 uW against the
6 uW limit (runs outside signoff/alt3lvl.toml: the converter over two check
periods, the mapped sequencer on the kit's cells extracted from their
layouts over one check period, and the legs at the rate of the RTL around a
behavioural flying capacitor). The bench had given 5.25 uW.

Three causes added up. Each check strobed fccomp twice: a check that began
at a rising edge ended at the falling edge, the check counter was cleared
only at the next rising edge, and that edge started a second check at once.
The quiet and drift timers counted every clock cycle in 24 flops on the
free clock, beside the 62 flops of the dual-edge state, so idle in RUN
every one of the mapping's 96 flops was clocked in every cycle. The quiet timer
turned on a leg 4096 cycles after the last one whatever the drift, and with
a drift too slow to cross VBAT/2 within that time the legs alternated up
and down. Each leg up draws its charge from the battery (7.6 nJ at 3.0 V),
and the next leg down throws it away.

The sequencer now clears the check counter for a strobe caught at the
falling edge before it can start another check, so each check strobes
fccomp once. Every bit of the state but the decision flag sits on a gated
clock in each bank: a latch, open while the clock rests before the bank's
active edge, holds the bank's enable, which is set only when the bank's
next value differs from the present one, so the gated bank keeps exactly
the value that the free bank would load. The quiet and drift timers count
ticks of a free-running prescaler of 32 cycles on a third gated clock. Idle
in RUN, 13 flops are clocked every cycle: the two copies of the decision
flag, the check counter, the prescaler and the flop that catches a strobe
at the falling edge. The mapping holds 96 flops and three latches. A seen
drift is now kept for 32 768 cycles, the drift taken at reset for 4096,
and the quiet timer turns on a leg only while no drift is kept, so a drift
between about 0.05 %/ms and the fastest one no longer draws alternating
legs (make logic-idle and the leg-rate runs of benches/quiescent_legs.sv).
The first gated register computed each bank's next value in a continuous
assignment of the next-state function, which read the event flops and the
comparator inputs as module signals. Icarus re-evaluates such an assignment
only when the function's arguments change, so the next value went stale
when an event arrived between edges, and pulses in the event testbench
(make logic) ended an edge late. Every input that the function reads is now
one of its arguments. In the OpenROAD flow the gates' latches borrow time
up to the edge that closes them, and STA gives such a path a slack of 0, so
the flow's setup slack is taken over the other endpoints. The clock gating checks hold
96 ns at the slow corner.

The quiescent bench now gives the figure of the whole idle operation. It
runs the converter at no load with the shipped counts and takes its power
over whole check periods without a leg (battery and VDD less the change of
stored energy), with the base power between checks, the energy of a check
and the drift of VFLY. A second converter run, with the short counts that
give a leg at every check, gives the energy and step of a leg each way.
benches/quiescent_legs.sv runs the shipped RTL in Icarus for 1 s at no
load around a flying capacitor with that drift and those steps, and counts
the checks and the legs. The mapped sequencer runs on the kit's cells
extracted by Magic (make seqcells, flow/seqcells.py), capacitance only, with
every transistor's junction areas, and with a wire load on every net: the
kit Liberty's default wire load length for the net's fanout on first metal
at the OpenROAD platform's capacitance per um. Its power is taken over its
check period in RUN that ends 1.75 us after its first check and holds that
check, with FCHIGH low and no leg, and one tick of the idle timers. The figure is the converter's power, the sequencer's, and each
leg's energy at its rate.

At tt and 3.0 V the bench gives 5.58 uW (`signoff sim` quiescent on the
sources of this branch, converter on the schematic of every cell): 2.48 uW
for the converter over its check periods, a base of 1.31 uW and 44.8 pJ
for each check every 32 us, 2.30 uW for the sequencer and 0.80 uW for the
legs. VFLY drifts by 0.015 %/ms there, the leakage into TOP less the charge
that each check's sampling takes from it. That is too slow to cross VBAT/2
between quiet legs, so the legs still alternate, 106 up and 111 down a
second, and the legs up (7.56 nJ each) make the 0.80 uW. In the
sequencer's power by period, the period of the check takes about 6.5 pJ,
the idle periods 1.9 pJ to 2.2 pJ, and the two periods before the check,
where the idle timers take their tick, 3.4 pJ to 3.7 pJ. An earlier run of
the bench, whose logic window ran from the first check to the second and
took 3689 s of analysis time, gave 2.28 uW for the sequencer and 5.56 uW in
all; the window that ends 1.75 us after the first check gives 2.30 uW on
the same waveforms and half the run. The noload bench gives the same VFLY
figures as before the change (2.26 % and 1.68 % at ff and 70 C at 3.3 V and
2.5 V, and 2.13 %, 3.36 %, 3.31 % and 1.36 % at tt, ss_cold, ss_hot and
ff_cold at 3.3 V, `signoff sim` noload, schematic).

At the drifts of the leg-rate runs (0.5 s of benches/quiescent_legs.sv each,
legs of 1.69 % and 1.74 %), the legs no longer alternate at 0.11 %/ms and
0.3 %/ms (31 and 86 legs down, none up) or at -0.07 %/ms and -0.2 %/ms (20
and 60 legs up, none down), where the sequencer before this change gave 60,
29, 52 and 40 legs the other way. At 0.05 %/ms about 40 % fewer legs go up,
and at 0.015 %/ms the legs are as before. A drift that reverses once it has
been seen is now answered only when it is forgotten, up to 32 768 cycles
later. make logic-idle misses the same cases as before but one, the case
of 40 %/ms from VBAT/2 with a leg of 1.3 % after a pulse, which now holds.
