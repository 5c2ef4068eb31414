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
CI run on commit 28c0504 (`.ci/run` in a clean clone with an empty HOME,
eight cores), made in ngspice on the schematic (no layout is drawn yet),
with the SystemVerilog sequencer co-simulated through d_cosim. An earlier
`signoff run` on commit 0e5252f, which holds the same circuits and benches,
gave the same figures. The CI log prints the full table.

| Row | Corner, VBAT | Figure | Limit | Status |
|---|---|---|---|---|
| precharge_vfly | all corners | 2.79 % to 3.72 % | at most 5 % | met |
| precharge_vsw | all corners | 1.71 V to 1.89 V | at most 1.98 V | met |
| startup_settle | all corners | 74.6 us to 135.1 us | at most 200 us | met |
| startup_vsw | tt 3.3 V / worst ss_cold 3.3 V | 1.90 V / 2.38 V | at most 1.98 V | missed at ss 3.3 V |
| startup_settle_load | tt, 2.5 V, 2 mA | 114.7 us | at most 200 us | met |
| function_tt | tt, 2.5 V / 3.3 V | VOUT mean 1.0009 V / 1.0029 V | 0.97 V to 1.03 V | met |
| function | all corners | 0.9997 V to 1.0102 V | 0.97 V to 1.03 V | met |
| efficiency | all corners | 81.0 % (ff_cold 2.5 V) to 90.3 % | at least 78 % | met |
| vout_steady | all corners | 0.89 % to 2.83 % | at most 3 % | met |
| vfly_steady | all corners | 1.29 % to 3.18 % | at most 5 % | met |
| vsw_steady | tt / worst ss_cold 3.3 V | 1.84 V / 2.30 V | at most 1.98 V | missed at ss 3.3 V |
| vout_mismatch | tt, 3.3 V, 5 samples | 1.08 % to 2.23 % | at most 3 % | met |
| vfly_mismatch | tt, 3.3 V, 5 samples | 2.30 % to 3.01 % | at most 5 % | met |
| vout_step | tt / worst ss_hot 3.3 V | 1.18 % to 1.88 % / 3.10 % | at most 3 % | missed at ss 3.3 V |
| vfly_step | all corners | 1.41 % to 3.31 % | at most 5 % | met |
| vsw_step | tt / worst ss_cold 3.3 V | 1.84 V / 2.31 V | at most 1.98 V | missed at ss 3.3 V |
| quiescent | tt, 3.0 V | 0.93 uW | at most 6 uW | met |
| sensor_sign | all corners | 1.05 mA to 1.49 mA | at most 5 mA | met |
| sensor_sign_mismatch | tt, 30 samples | 0.07 mA to 5.01 mA | at most 5 mA | missed in 1 |

Both half states are used at tt: the steady run at 2.5 V has 16 S1 and 21
S2 pulses in its window (50 us to 150 us), the run at 3.3 V 9 of each. The
on-times of every pulse of every steady, loadstep and start-up run of the
table were counted from the gate waveforms of the 0e5252f run with a
scratch script (not yet
part of the measurement): no pulse is without an on-time and none holds
two, and the coil current at the zero-current turn-off of M2 is above
-5 mA everywhere except at ss_cold 2.5 V (-6.9 mA at worst). Before the fix
of doc/design_notes.rst note 19, such pulses caused most of the misses at
the corners. The rows still missed, with their worst figure and reason,
are listed in signoff/pending.

The precharge bench holds the power stage in PRECHARGE over the battery
ramp without the clock, and the start-up benches begin where precharge
ends (note 17).

CPU time of the long runs, as the ngspice analysis time that each run
prints (analysis_s), in the same CI run with eight runs sharing eight
cores:

| Bench | Window | Runs | Analysis time | Sum | Budget per run |
|---|---|---|---|---|---|
| steady | 150 us | 13 | 319 s to 746 s | 5394 s | 6 min |
| loadstep | 200 us | 8 | 374 s to 687 s | 3926 s | 6 min |
| quiescent | 200 us | 1 | 276 s | 276 s | 6 min |
| precharge | 800 us, power stage only | 8 | 1.0 s to 2.1 s | 13 s | 6 min |
| startup | 250 us | 8 | 915 s to 1488 s | 8883 s | 10 min |
| startup_load | 250 us | 1 | 1286 s | 1286 s | 10 min |

The whole CI run took 3472 s on eight cores against the 40 minutes aimed
at, and its long runs add up to 19 800 s of analysis time. On a machine of
two cores the same runs would take about 165 minutes at the per-point cost
seen with eight runs side by side, and about 100 minutes at the cost of a
run alone (about 0.6 times as much), so CI may exceed its 120-minute limit
there. Nine of the 13 steady runs, every loadstep run and every start-up
run exceed their budget. The points fall about equally on the 10 ns step cap, the
regulation comparator's evaluation and reset at each clock edge, and the
commutations of each pulse (note 18).

## 3 Use

The tools below must be installed: ngspice 45 with XSPICE and d_cosim, Icarus
Verilog 13, Python 3 with numpy and pytest, the sky130A PDK under
$PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending.

The main job runs the steady bench at the typical corner and prints the
efficiency (eff_pct), the mean output (vout_mean_v), the mean flying-capacitor
voltage (vfly_mean_v) and its largest error from VBAT/2 (vfly_err_pct), at
2.5 V and 3.3 V:

```
python3 -m pip install numpy pytest && make steady
```

The tests of the measurement code:

```
python3 -m pip install numpy pytest && make test
```

CI (`.ci/run`) installs its packages, builds the sequencer, runs the tests and
`signoff run` on every configuration in signoff/, and prints signoff/pending.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per leaf cell, and the parents alt3lvl_power.spice and alt3lvl.spice |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice decks and the waveform measurement (measure.py) |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests, with their inputs in tests/cases |
| doc/ | design review and design notes |
