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
6.5 us. ngspice caps the internal step at the printing step, so a 1 ns step
limited a 150 us run to at least 150 000 points. The whole-converter benches
now give 10 ns (50 ns for the idle precharge bench) and leave the step to the
truncation-error control, which still resolves every commutation.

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
