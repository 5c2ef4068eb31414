# alt3lvl

alt3lvl is a three-level flying-capacitor step-down converter on SKY130
(sky130A) that makes a 1.0 V always-on rail for a wearable patch from a coin
cell of 2.5 V to 3.3 V. It runs in pulse-frequency modulation with
discontinuous coil current and aims at 78 % efficiency or better at 1 mA at
every corner. The flying capacitor is held at VBAT/2 by redundant state
selection: each pulse uses one of the two half states, chosen from a clocked
comparison of the flying capacitor with VBAT/2 and from the coil-current sign
reported by an indirect current-direction sensor across the low-side
switches. The 1.8 V switches therefore never block more than VBAT/2.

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
block output passes a kit buffer before its adc_bridge.

## 2 Results

The figures below come from the `signoff run signoff/alt3lvl.toml` of the
CI run on commit 7d59629 (`.ci/run` in a clean clone with an empty HOME,
eight cores), made in ngspice on the schematic (no layout is drawn yet),
with the SystemVerilog sequencer co-simulated through d_cosim. The CI log
prints the full table.

| Row | Corner, VBAT | Figure | Limit | Status |
|---|---|---|---|---|
| precharge_vfly | all corners | 2.79 % to 3.72 % | at most 5 % | met |
| precharge_vsw | all corners | 1.71 V to 1.89 V | at most 1.98 V | met |
| startup_settle | all corners | 75.6 us to 133.7 us | at most 200 us | met |
| startup_vsw | all corners | 1.74 V to 1.92 V | at most 1.98 V | met |
| startup_settle_load | tt, 2.5 V, 2 mA | 115.7 us | at most 200 us | met |
| function_tt | tt, 2.5 V / 3.3 V | VOUT mean 1.0010 V / 1.0030 V | 0.97 V to 1.03 V | met |
| function | all corners | 1.0001 V to 1.0103 V | 0.97 V to 1.03 V | met |
| efficiency | all corners | 85.6 % (ff_cold 2.5 V) to 91.6 % | at least 78 % | met |
| vout_steady | all corners | 0.89 % to 2.82 % | at most 3 % | met |
| vfly_steady | all corners | 1.25 % to 2.68 % | at most 5 % | met |
| vsw_steady | all corners | 1.72 V to 1.90 V | at most 1.98 V | met |
| vout_mismatch | tt, 3.3 V, 5 samples | 1.29 % to 2.14 % | at most 3 % | met |
| vfly_mismatch | tt, 3.3 V, 5 samples | 1.49 % to 2.79 % | at most 5 % | met |
| vout_step | tt / worst ss_hot 3.3 V | 1.16 % to 1.90 % / 3.07 % | at most 3 % | missed at ss 3.3 V |
| vfly_step | all corners | 1.37 % to 3.10 % | at most 5 % | met |
| vsw_step | all corners | 1.72 V to 1.90 V | at most 1.98 V | met |
| quiescent | tt, 3.0 V | 0.93 uW | at most 6 uW | met |
| sensor_sign | all corners | 0.47 mA to 0.55 mA | at most 5 mA | met |
| sensor_sign_mismatch | tt, 30 samples | 0.08 mA to 4.27 mA | at most 5 mA | met |
| commutation_undershoot | all corners, 2.5/2.9/3.3 V | 0.024 V to 0.064 V | at most 0.2 V | met (own row) |
| commutation_undershoot_bot | all corners, 2.5/2.9/3.3 V | 0.022 V to 0.123 V | at most 0.2 V | met (own row) |
| vbatgood_low | all corners, 2.5/3.3 V | 2.416 V to 2.440 V | at least 2.3 V | met (own row) |

The efficiency stretch goal (85 %) is met at every corner as well. Both half
states are used at tt: the steady run at 3.3 V has 9 S1 and 9 S2 pulses in
its window (50 us to 150 us). The steady and loadstep benches count the
on-times of every pulse from the gate waveforms: no pulse is without an
on-time and none holds two in any run, and the coil current at the
zero-current turn-off of M2 is -3.6 mA at worst (ss_cold, 2.5 V; -4.5 mA in
mismatch sample 3). The rows still missed, with their worst figure and
reason, are listed in signoff/pending.

The sensor, fccomp, the drivers and the level shifter are drawn (layout/,
built by `make gds`) and signed off in their own configurations,
signoff/alt3lvl_CELL.toml, whose rows run on the extracted cells. DRC (KLayout
and Magic) and LVS (netgen) pass for all four. The table below gives the
figures of `signoff run` of each configuration on the sources of this commit
(extracted layout, the four locked corners).

| Cell | Row | Figure | Limit |
|---|---|---|---|
| alt3lvl_sensor | sensor_sign_extracted | 0.63 mA to 0.85 mA | at most 5 mA |
| alt3lvl_fccomp | fccomp_threshold | -0.08 % to +0.04 % | within 0.5 % |
| alt3lvl_drivers | commutation_undershoot_extracted | 0.024 V to 0.124 V | at most 0.2 V |
| alt3lvl_drivers | commutation_undershoot_bot_extracted | 0.022 V to 0.350 V | at most 0.2 V, missed at ss 3.3 V |
| alt3lvl_lvlshift | lvlshift_delay | 3.28 ns to 7.44 ns | at most 3 ns, missed |

The two missed rows stay in signoff/pending. A level shifter with a
capacitive kick (0.67 ns to 1.40 ns) and a wider BOT-low sense pfet
(0.148 V) meet them (design notes 30 and 32), but neither is built in yet,
because the converter runs that carried them also carried a regcomp that
failed (note 34). The whole-converter benches still simulate the schematics
of all cells (open item extracted_core).

![sensor layout](doc/alt3lvl_sensor.png) ![fccomp layout](doc/alt3lvl_fccomp.png)
![drivers layout](doc/alt3lvl_drivers.png) ![level shifter layout](doc/alt3lvl_lvlshift.png)

The precharge bench holds the power stage in PRECHARGE over the battery
ramp without the clock, and the start-up benches begin where precharge
ends (note 17). The commutation bench runs the power stage alone with the
coil preloaded to 50 mA and 5 mA at the end of each half state, and the
vbatgood bench ramps the battery from 0 V into fccomp alone.

CPU time of the long runs, as the ngspice analysis time that each run
prints, in the CI run on commit fbe6ad0 with eight runs sharing eight cores
and a few short layout and block jobs alongside:

| Bench | Window | Runs | Analysis time | Sum | Budget per run |
|---|---|---|---|---|---|
| steady | 150 us | 13 | 160 s to 374 s | 2867 s | 6 min |
| loadstep | 200 us | 8 | 212 s to 437 s | 2307 s | 6 min |
| quiescent | 200 us | 1 | 193 s | 193 s | 6 min |
| precharge | 800 us, power stage only | 8 | 1 s | 7 s | 6 min |
| startup | 250 us | 8 | 410 s to 771 s | 4383 s | 10 min |
| startup_load | 250 us | 1 | 739 s | 739 s | 10 min |
| vbatgood | 470 us to 660 us, fccomp only | 8 | 126 s to 194 s | 1284 s | 6 min |

The whole CI run took 1891 s on eight cores, within the 40 minutes aimed
at, and the runs above add up to 11 780 s of analysis time. On a machine of
two cores these runs would take about 98 minutes, inside CI's 120-minute
limit. In the CI run on commit 7d59629, with nothing alongside, the same
runs took 2 % to 10 % less. In the CI run on commit a3aba1f they took
20 % to 30 % more (start-up at ff_cold 968 s, 14 972 s in all), the
fccomp-only vbatgood runs as much as the others, and CI took 2547 s, over
the 40 minutes aimed at.
Five runs exceed their budget: steady (374 s) and loadstep (437 s) at
ff_cold and 2.5 V, and the start-up runs at ff_cold (771 s at 2.5 V, 700 s
at 3.3 V) and the loaded start-up (739 s). The co-simulated decks use KLU,
and the integration tolerances cannot be loosened without changing the
circuit's answers (note 20). The pulses hold 93 % of the time points of the
start-up run at ff_cold, spread over every block (note 26), so the open item
cpu_budget in signoff/pending records the five runs.

## 3 Use

The tools below must be installed: ngspice 45 with XSPICE and d_cosim, Icarus
Verilog 13, Python 3 with numpy, pytest and KLayout's Python module
(klayout, for `make gds`), Magic and netgen (used by signoff for LVS), the
sky130A PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending.

The main job runs the steady bench at the typical corner and prints the
efficiency (eff_pct), the mean output (vout_mean_v), the mean flying-capacitor
voltage (vfly_mean_v) and its largest error from VBAT/2 (vfly_err_pct), at
2.5 V and 3.3 V:

```
python3 -m pip install numpy pytest && make steady
```

The tests of the measurement code and the event-order testbench of the
sequencer (Icarus, also `make logic`):

```
python3 -m pip install numpy pytest && make test
```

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
| benches/ | ngspice decks and the waveform measurement (measure.py) |
| signoff/ | the sign-off configurations (the converter and each drawn cell), the locked limits and the list of open items |
| tests/ | pytest tests, the sequencer testbench in tests/rtl, and test inputs in tests/cases |
| doc/ | design review, design notes and layout pictures |
