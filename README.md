# alt3lvl

alt3lvl is a three-level flying-capacitor step-down converter on SKY130
(sky130A) that makes a 1.0 V always-on rail for a wearable patch from a coin
cell of 2.5 V to 3.3 V. It runs in pulse-frequency modulation with
discontinuous coil current and aims at 78 % efficiency or better at 1 mA at
every corner. The flying capacitor is held at VBAT/2 by redundant state
selection: each pulse uses one of the two half states, chosen from a clocked
comparison of the flying capacitor with VBAT/2 and from the coil-current sign
reported by an indirect current-direction sensor across the low-side
switches. Between transitions each switch blocks about VBAT/2. Commutation
and the zero-state turn-off add to that, and the stress rows are not met
(open items in signoff/pending).

## 1 Block diagram

```
             VBAT                                     VDD
              |                                        |
   +----------+-----------------+           +----------+-----------+
   | alt3lvl_power              |           | alt3lvl_seq (SV,     |
   |  precharge   M0  TOP  ---- | -- Cfly --|  d_cosim)            |
   |  level        |             |           |  PRECHARGE, soft     |
   |  shifters    M1            |           |  start, PFM, RSS     |
   |  drivers      +---- LX ----|-- L -- VOUT --+                   |
   |              M2  BOT  ---- | -- Cfly    |  |                   |
   |               |            |           +--+--------------------+
   |              M3  damper    |              |   ^  ^  ^  ^  ^
   +---------------+------------+              |   |  |  |  |  |
                   VSS                         |   |  |  |  |  |
     alt3lvl_sensor (LX vs VSS) --- SIGN, ZERO-+---+  |  |  |  |
     alt3lvl_fccomp (TOP/2 vs VBAT/4, VBAT-good) -----+  |  |  |
     alt3lvl_regcomp (VOUT vs VREF) ---------------------+  |  |
     alt3lvl_ontime (760 ns V / VBAT) ----------------------+  |
     alt3lvl_bias (IBIAS mirrors) -----------------------------+
```

Every sequencer output passes a dac_bridge and a kit buffer
(sky130_fd_sc_hd__buf_2, transistor level) before it reaches a block, and every
block output passes a kit buffer before its adc_bridge. For the quiescent
figure the sequencer is also mapped to sky130_fd_sc_hd cells (`make seqmap`)
and simulated alone at transistor level on the kit's cells extracted from
their layouts (`make seqcells`), with estimated wire loads.

## 2 Results

The datasheet (doc/datasheet.rst) gives every row with its source. The figures below come from the `signoff run signoff/alt3lvl.toml` of a
`.ci/run` in a clean clone of commit 22c015a (empty HOME, eight cores), made
in ngspice on the schematic of every cell, with the SystemVerilog sequencer
co-simulated through d_cosim. The CI log prints the full table. The
sequencer draws no current in d_cosim, so the efficiency figures leave out
the logic. The quiescent row is the exception: its bench now adds the
mapped sequencer, and its figure comes from a later run named below the
table.

| Row | Corner, VBAT | Figure | Limit | Status |
|---|---|---|---|---|
| precharge_vfly | all corners | 2.79 % to 3.72 % | at most 5 % | met |
| precharge_vsw | all corners | 1.94 V to 2.14 V (XMR13) | at most 1.98 V | missed |
| startup_settle | all corners | 75.3 us to 131.6 us | at most 200 us | met |
| startup_vsw | all corners | 2.08 V to 2.58 V (XMR24) | at most 1.98 V | missed |
| function_tt | tt, 2.5 V / 3.3 V | VOUT mean 1.0014 V / 1.0026 V | 0.97 V to 1.03 V | met |
| efficiency | all corners | 88.7 % (ff_cold 2.5 V) to 92.4 % | at least 78 % | met |
| vout_steady | all corners | 0.37 % to 1.61 % | at most 3 % | met |
| vfly_steady | all corners | 0.97 % to 2.61 % | at most 5 % | met |
| vsw_steady | all corners | 2.00 V to 2.47 V (XMR24) | at most 1.98 V | missed |
| vout_mismatch | tt, 3.3 V, 5 samples | 0.61 % to 1.25 % | at most 3 % | met |
| vfly_mismatch | tt, 3.3 V, 5 samples | 1.42 % to 2.27 % | at most 5 % | met |
| vout_step | all corners | 0.78 % to 2.49 % | at most 3 % | met |
| vfly_step | all corners | 1.10 % to 3.38 % | at most 5 % | met |
| vsw_step | all corners | 2.07 V to 2.51 V (XMR24) | at most 1.98 V | missed |
| quiescent, quiescent_noload | tt, 3.0 V | 5.58 uW (2.48 uW converter with its checks, 2.30 uW sequencer, 0.80 uW legs) | at most 6 uW | met |
| sensor_sign | all corners | 0.47 mA to 0.55 mA | at most 5 mA | met |
| sensor_sign_mismatch | tt, 30 samples | 0.08 mA to 4.27 mA | at most 5 mA | met |
| model_eff_20ua, model_agreement | all corners | no figure, the model's pulse deck fails | at least 65 %, within 3 points | pending |
| logic_bench | RTL | 0 failures | 0 | met |
| logic_reset | RTL | 0 unknown bits | 0 | met |
| flow_route | sky130hd | 0 violations | 0 | met |
| flow_slack_slow / flow_slack_fast | ss_100C_1v60 / ff_n40C_1v95 | 0.58 ns / 0.27 ns | at least 0 | met |
| startup_settle_load | tt, 2.5 V, 2 mA | 114.6 us | at most 200 us | met (own row) |
| regcomp_offset_mismatch | tt, 20 samples | -2.36 mV to +2.64 mV (3 sigma) | within 5 mV | met (own row) |
| commutation_undershoot, _bot | all corners, 2.5/2.9/3.3 V | 0.064 V / 0.040 V worst | at most 0.2 V | met (own rows) |
| commutation_vsw | all corners, 2.5/2.9/3.3 V | 1.88 V to 2.10 V (XMR04) | at most 1.98 V | missed (own row) |
| zerokill rows | all corners, 2.5/3.3 V | -2.5 mA to -3.0 mA with 15 mA, -3.0 mA to -3.9 mA with none | within 5 mA | met (own rows) |
| damper_overlap | all corners | 0.19 ns to 0.37 ns | at most 0.5 ns | met (own row) |
| turnoff_lx_low, turnoff_lx_high | all corners | -0.032 V to 1.29 V | -0.09 V to 1.3 V | met (own rows) |
| vbatgood_low | all corners, 2.5/3.3 V | 2.416 V to 2.440 V | at least 2.3 V | met (own row) |

The quiescent bench is a command bench (benches/quiescent.py, design note
50). It runs the no-load converter for 200 us with the shipped counts and
takes its power over whole check periods without a leg, the base power
between checks, the energy of a check and the drift of VFLY. A second
converter run with a leg at every check gives the energy and step of a leg
each way, and benches/quiescent_legs.sv runs the shipped RTL in Icarus for
1 s at that drift and those steps to count the legs. The sequencer, mapped
to kit cells, runs alone at transistor level on the kit's cells extracted
by Magic (`make seqcells`), with a wire load on each net, over one check
period in RUN that holds one check. The figure is the sum, printed as
power_uw, and both the locked row and the own row quiescent_noload read it.
The figures
in the table come from `signoff sim` quiescent at tt and 3.0 V on the
sources of this branch (converter on the schematic of every cell). The
check period is 32 us, a check draws 44.8 pJ beside a base of 1.31 uW,
and VFLY drifts by 0.015 %/ms. A leg up draws 7.56 nJ and a leg down
0.018 nJ. That drift is too slow to cross VBAT/2 between quiet legs, so
the legs alternate (106 up and 111 down a second), and those legs up
are the 0.80 uW of the legs. The sequencer drew 2.30 uW over its check
period, with 3821 fF of estimated wiring.

The no-load balance is held by the noload bench, which runs the converter
for 400 us at no load from reset with the product's refresh counts (design
note 49). Its largest VFLY error is 2.13 % at tt, 3.36 % at ss_cold, 3.31 % at
ss_hot and 1.36 % at ff_cold at 3.3 V (row idle_hold), and 1.68 % and 2.26 % at
ff and 70 C at 2.5 V and 3.3 V (row noload_vfly_hot), from `signoff sim`
noload on the sources of this branch (schematic). At ff, 70 C and 3.3 V the
output leaves the 1.0 V +-3 % band at no load, because it rises by about
8 mV/ms with no pulse or load to take the charge back (open item noload_vout).

Every other whole-converter bench keeps the sequencer in d_cosim and leaves
its power out. At 1 mA the idle logic's 2.30 uW is about 0.19 points of
efficiency (by hand, on the steady figures at tt of an earlier `signoff
sim`, schematic: 91.83 % at 2.5 V and 91.29 % at 3.3 V). While it pulses
the logic switches more than idle, so this is a lower bound.

The stress rows now count every 1.8 V transistor of the power stage and
every other one with a terminal on LX, TOP or BOT (107 devices, design note
35), and measure.py names the worst device. They are missed on the series
stack nodes of the drivers' request gates, the damper's pfet stack, the M0
off sense and the sensor's input switch (note 40); each row stands in
signoff/pending with its device. Every pulse of every steady, load-step and
start-up run holds exactly one on-time, every M2 turn-off of those runs
leaves the coil between -3.1 mA and +1.0 mA, and no zero state ended on the
sequencer's bound of clock edges, each held by its own row.

The model (model/, design of the command bench in model/README.md) ran
before the drivers and damper of design note 39 were built in and gave
77.9 % to 87.8 % at 20 uA and agreed with the transistors within 0.12 to
1.92 points at 1 mA at every corner (`signoff sim` model on the sources of
commit 56a31e2, schematic). On the drivers built in, its pulse deck finds no
zero crossing of the coil current after the S1 pulse at 3.3 V, so both rows
stand in signoff/pending. The OpenROAD flow's power report gives 17.9 uW
for the routed sequencer at the fast corner and full activity (`signoff sim`
flow on the sources of this branch), which d_cosim does not simulate.

The sensor, fccomp, the drivers and the level shifter are drawn (layout/,
built by `make gds`) and signed off in their own configurations,
signoff/alt3lvl_CELL.toml, whose rows run on the extracted cells. DRC (KLayout
and Magic) and LVS (netgen) pass for all four. The table below gives the
figures of `signoff run` of each configuration in the same CI run (extracted
layout, the four locked corners). The whole-converter benches still
simulate the schematics of all cells (open item extracted_core).

The whole converter on the present extracted core fails. In whole-converter
runs at 1 mA with the sensor, fccomp, drivers and level shifters taken from
their extraction (sequencer in d_cosim, the datasheet's board with no package
inductance, the four locked corners at 2.5 V and 3.3 V, starting in
regulation), alt3lvl_zerokill ends the zero state before the drawn sensor's
SIGN has risen, at most corners and both battery voltages. The kill's copies
of the sensor's blanking and settling are timed against the schematic
sensor, whose SIGN comes a few nanoseconds earlier. M2 then opens with 7 mA
to 33 mA in the coil, LX falls to about -0.55 V to -0.7 V on M2's body diode
until the damper closes, and the coil's energy is burnt in the damper. The
efficiency row fails at ss_hot and 3.3 V with 66.3 % (87.9 % with every cell
as its schematic), and M1 blocks up to 2.31 V from drain to source at 3.3 V
(ff_cold, ss_cold, ss_hot) in steady state, over the load step and at the
first start-up pulse, while the damper's pfet sees up to 2.45 V from LX to
its well. The zero-kill bench and every whole-converter bench use the
schematic sensor, so none of the runs of signoff/alt3lvl.toml shows this.
The runs on the extracted core are not part of signoff/alt3lvl.toml and were
not repeated in its CI.

| Cell | Row | Figure | Limit |
|---|---|---|---|
| alt3lvl_sensor | sensor_sign_extracted | 0.63 mA to 0.85 mA | at most 5 mA |
| alt3lvl_fccomp | fccomp_threshold | -0.08 % to +0.04 % | within 0.5 % |
| alt3lvl_drivers | commutation_undershoot_extracted | 0.024 V to 0.132 V | at most 0.2 V |
| alt3lvl_drivers | commutation_undershoot_bot_extracted | 0.023 V to 0.173 V | at most 0.2 V |
| alt3lvl_lvlshift | lvlshift_delay | 0.67 ns to 1.40 ns | at most 3 ns |

![sensor layout](doc/alt3lvl_sensor.png) ![fccomp layout](doc/alt3lvl_fccomp.png)
![drivers layout](doc/alt3lvl_drivers.png) ![level shifter layout](doc/alt3lvl_lvlshift.png)

The precharge bench holds the power stage in PRECHARGE over the battery
ramp without the clock, and the start-up benches begin where precharge
ends (note 17). The commutation bench runs the power stage alone with the
coil preloaded to 50 mA and 5 mA at the end of each half state, and the
vbatgood bench ramps the battery from 0 V into fccomp alone.

CPU time of the long runs, as the ngspice analysis time that each run
prints, in the CI run on commit 22c015a with the runs sharing eight cores:

| Bench | Window | Runs | Analysis time | Sum | Budget per run |
|---|---|---|---|---|---|
| steady | 150 us | 13 | 256 s to 596 s | 4642 s | 6 min |
| loadstep | 200 us | 8 | 313 s to 603 s | 3399 s | 6 min |
| quiescent | 200 us | 1 | 246 s | 246 s | 6 min |
| precharge | 800 us, power stage only | 8 | 1 s to 3 s | 14 s | 6 min |
| startup | 250 us | 8 | 607 s to 1174 s | 6634 s | 10 min |
| startup_load | 250 us | 1 | 1115 s | 1115 s | 10 min |

The whole CI run took 3158 s on eight cores, over the 30 minutes aimed at,
and the runs above add up to 16 050 s. On a machine of two cores they would
take about 134 minutes, over CI's 120-minute limit, so a two-core CI would
have to leave runs out. The runs now save the terminals of 107 devices for
the stress figures and carry the kill cell and the double-tail regcomp, and
took about 1.5 times the analysis time of the CI run on fbe6ad0. Eighteen
runs exceed their budget (open item cpu_budget).

The quiescent bench now runs its two converter runs side by side with the
mapped sequencer on extracted cells over 35.25 us. At tt the converter run
took 302 s of analysis time and the sequencer 1718 s (`signoff sim`
on the sources of this branch), over its budget. The six noload runs of
400 us took 590 s to 660 s each in `signoff sim` (open item cpu_budget).

## 3 Use

The tools below must be installed: ngspice 45 with XSPICE and d_cosim, Icarus
Verilog 13, Python 3 with numpy, pytest and KLayout's Python module
(klayout, for `make gds`), Magic (for `make seqcells`, and with netgen used by signoff for LVS),
OpenROAD, Yosys and OpenROAD-flow-scripts under $FLOW_HOME (for `make flow` and `make seqmap`), the
sky130A PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending. The model needs numpy alone; its
exponential pulse equations have closed forms, so scipy is not used.

The main job runs the steady bench at the typical corner and prints the
efficiency (eff_pct), the mean output (vout_mean_v), the mean flying-capacitor
voltage (vfly_mean_v) and its largest error from VBAT/2 (vfly_err_pct), at
2.5 V and 3.3 V:

```
python3 -m pip install numpy pytest && make steady
```

The tests of the measurement code and the model, the event-order testbench
of the sequencer (Icarus, also `make logic`), its testbench against a
reference model (`make logic-bench`), its reset test (`make logic-reset`) and
its idle balance around a behavioural flying capacitor (`make logic-idle`,
whose misses are listed in tests/cases/idle_known_misses.txt):

```
python3 -m pip install numpy pytest && make test
```

`make flow` runs the stock OpenROAD flow on the sequencer (sky130hd, 1 MHz,
slow and fast corners with a 5 % derate, in build/flow). `make seqmap` maps
the sequencer to kit cells with the flow's Yosys settings (flow/seqmap.tcl)
and writes SPICE netlists of the product and the settled-start parameters to
build/seqmap, and `make seqcells` extracts the kit cells of the settled-start
mapping from their layouts with Magic (flow/seqcells.py), capacitance only
with junction areas, into build/seqmap/cells_extracted.spice. The quiescent
bench needs both. `make model`
runs the model's command bench at the four corners. `make saves` writes the
save lists of the stress figures (benches/stress_*.inc), which the tests
compare with the netlists. `make layout-png` draws the layout views in doc/
from the built GDS (layout/render.py), and `make plots RUNS=folder
LABEL=text` draws the datasheet's plots (benches/plots.py, which needs
matplotlib) from the run folders of one sign-off. `make mutants` applies
each slip of tests/mutants/measure_mutants.py to a copy of measure.py and
runs the measurement tests on it; every slip listed must be caught.

Two longer runs stay outside CI. `make crossings` runs the block benches
at the crossings of the specification's ranges (benches/crossings.toml,
results in doc/corner_crossings.rst), and `make powerup` runs the whole
power-up at tt and 3.3 V (benches/powerup.toml): reset 1 ms before the
battery ramps from 0 V at 11 V/ms, 500 cycles of VBAT-good in PRECHARGE,
soft start and regulation into 1 kohm, 2.2 ms in all.

The one power-up run so far (`make powerup`, schematic) was made on the
sources of commit 2ae30a0, whose level shifter and regcomp are not kept
(design notes 30 and 34), so it must be repeated. It started its first pulse
at 1819.5 us, 500 us after the battery, which rises through 10 ohm into
10 uF, reached the VBAT-good threshold, with VFLY 1.07 % under VBAT/2. The
output settled within 1.0 V +-3 % 85.7 us after the first pulse and held
0.996 V to 1.010 V over the last 200 us, and no switch terminal pair saw
more than 1.84 V. The run took 3585 s of analysis time.

CI (`.ci/run`) installs its packages, builds the sequencer and the drawn
layouts (`make gds`), runs the tests and
`signoff run` on every configuration in signoff/, and prints signoff/pending.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per leaf cell, and the parents alt3lvl_power.spice and alt3lvl.spice |
| layout/ | klayout.db scripts of the drawn cells and their shared device generators |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice decks, the waveform measurement (measure.py) and the device list of the stress figures (devices.py) |
| model/ | the Python model of the converter and the decks of its command bench |
| flow/ | the OpenROAD flow script, its configuration and SDC, and the Yosys mapping of the sequencer to kit cells for SPICE |
| signoff/ | the sign-off configurations (the converter and each drawn cell), the locked limits and the list of open items |
| tests/ | pytest tests, the sequencer testbench in tests/rtl, test inputs in tests/cases, and the planted faults in tests/faults (design review, section 6) |
| doc/ | design review, design notes and layout pictures |
