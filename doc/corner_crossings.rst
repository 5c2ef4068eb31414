======================================
alt3lvl block benches at the crossings
======================================

1 Crossings
===========

The locked corners pair slow transistors with slow passives and fast with
fast. The shortest bench of each block was run once more at the four
crossings below (`make crossings`, configuration benches/crossings.toml,
schematic, no mismatch), outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Temperature
     - VDD
     - Resistors and capacitors
     - VBAT
   * - ss_cold_rctyp
     - ss
     - 0 C
     - 1.71 V
     - typical
     - 3.3 V
   * - ff_hot_lowvdd
     - ff
     - 70 C
     - 1.71 V
     - low
     - 2.5 V
   * - ff_rchigh
     - ff
     - 0 C
     - 1.89 V
     - high
     - 3.3 V
   * - ss_rclow
     - ss
     - 70 C
     - 1.71 V
     - low
     - 2.5 V

2 Results
=========

The table gives each bench's main figures at the four crossings, in the
order of the table above, from the run of `make crossings` on the sources
of commit 2ae30a0. That commit carried a level shifter with a capacitive
kick and a reworked regcomp (design notes 29, 30 and 34), which are not
kept, so the lvlshift, regcomp, fccomp, vbatgood and commutation rows below
are of those cells and the run must be repeated on the kept ones.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_cold_rctyp
     - ff_hot_lowvdd
     - ff_rchigh
     - ss_rclow
     - Row or budget
   * - regcomp
     - offset, mV
     - -0.50
     - -0.75
     - -0.75
     - -0.75
     - 5 (3 sigma)
   * - regcomp
     - delay, ns
     - 11.4
     - 6.4
     - 4.6
     - 8.4
     -
   * - fccomp
     - threshold error, %
     - +0.05
     - -0.12
     - -0.06
     - -0.12
     - 0.5
   * - ontime
     - on-time, ns
     - 232
     - 242
     - 280
     - 240
     -
   * - ontime
     - soft / minimum on-time, ns
     - 124.6 / 124.8
     - 120.5 / 99.7
     - 137.5 / 88.2
     - 137.6 / 137.1
     - minimum below soft
   * - turnoff
     - delay, ns / residual, mA
     - 12.0 / -2.5
     - 13.6 / -2.9
     - 13.9 / -2.9
     - 13.2 / -2.8
     - -5 mA
   * - sensor
     - wrong-sign current, mA
     - 0.65
     - 0.33
     - 0.70
     - 0.40
     - 5
   * - commutation
     - LX / BOT undershoot, V
     - 0.035 / 0.031
     - 0.049 / 0.034
     - 0.024 / 0.022
     - 0.059 / 0.038
     - 0.2
   * - commutation
     - switch stress, V
     - 1.78
     - 1.80
     - 1.94
     - 1.81
     - 1.98
   * - vbatgood
     - lowest VBAT read as good, V
     - 2.444
     - 2.436
     - 2.413
     - 2.425
     - at least 2.3
   * - lvlshift
     - delay, ns
     - 1.15
     - 0.49
     - 0.49
     - 0.72
     - 3

Every block works at every crossing, and every figure holds its row. One
margin is gone: at ss_cold_rctyp the minimum on-time (124.8 ns) is 0.2 ns
longer than the soft-start on-time (124.6 ns), so soft-start pulses there
last 0.2 ns longer than set. That changes their charge by about 0.2 % and no
row sees it, so no row is added. The commutation bench at ff_rchigh stays
0.04 V under the 1.98 V stress limit, as at ff_cold.
