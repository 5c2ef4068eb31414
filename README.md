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

The figures below come from ngspice simulations of the schematic (no layout
is drawn yet), with the SystemVerilog sequencer co-simulated through d_cosim.
Each names its run: "sim" is `signoff sim signoff/alt3lvl.toml BENCH` at the
corner and battery voltage given, run on the design as committed here; the
same decks and seeds run in CI (`signoff run`), whose table is printed at the
end of the CI log and is the record.

| Row | Corner, VBAT | Figure | Limit | Run |
|---|---|---|---|---|
| function_tt | tt, 2.5 V | VOUT mean 1.0011 V | 0.97 to 1.03 V | sim steady |
| function_tt | tt, 3.3 V | VOUT mean 1.0028 V | 0.97 to 1.03 V | sim steady |
| efficiency | tt, 2.5 V / 3.3 V | 86.4 % / 90.3 % | at least 78 % | sim steady |
| vout_steady | tt, 2.5 V / 3.3 V | 1.21 % / 1.43 % | at most 3 % | sim steady |
| vfly_steady | tt, 2.5 V / 3.3 V | 1.99 % / 2.28 % | at most 5 % | sim steady |
| vsw_steady | tt, 2.5 V / 3.3 V | 1.84 V / 1.84 V | at most 1.98 V | sim steady |
| RSS states used | tt, 2.5 V / 3.3 V | S1 16, S2 21 / S1 9, S2 9 pulses in 100 us | both in use | sim steady |
| vout_mismatch | tt, 3.3 V, 5 seeds | worst 2.33 % | at most 3 % | sim steady |
| vfly_mismatch | tt, 3.3 V, 5 seeds | worst 2.85 % | at most 5 % | sim steady |
| vout_step | tt, 2.5 V / 3.3 V | 1.19 % / 1.89 % | at most 3 % | sim loadstep |
| vfly_step | tt, 2.5 V / 3.3 V | 2.29 % / 2.57 % | at most 5 % | sim loadstep |
| vsw_step | tt, 2.5 V / 3.3 V | 1.84 V / 1.85 V | at most 1.98 V | sim loadstep |
| quiescent | tt, 3.0 V | 0.93 uW | at most 6 uW | sim quiescent |
| sensor_sign | all four corners | worst 1.49 mA (ff_cold) | at most 5 mA | sim sensor |
| sensor_sign_mismatch | tt, 30 seeds | worst 5.01 mA, 1 of 30 over | at most 5 mA | sim sensor |

The steady figures at tt are from the design as committed. The loadstep,
quiescent, sensor and mismatch figures were run before the last two changes
(the cut of a lost on-time and the low-threshold fccomp input pair), and CI
runs them again. The slow corners and ff_cold at 2.5 V do not meet every row
yet, and the precharge and startup benches stop at their time limit.
signoff/pending lists every row still open, with its best figure and reason.

CPU time of the long runs (ngspice analysis time printed by each run as
analysis_s, one core, with other runs sharing the machine):

| Bench | Window | Analysis time | Budget |
|---|---|---|---|
| steady | 150 us | 324 s to 770 s | 6 min |
| loadstep | 200 us | 405 s to 947 s | 6 min |
| quiescent | 200 us | 612 s | 6 min |
| precharge | 1.6 ms | about 32 min (scaled from 0.15 ms) | 6 min |
| startup | 1.3 ms | over 20 min, stopped | 10 min |

Every long run but the fastest steady runs exceeds its budget, and the
precharge and startup runs are stopped at 10 minutes, so their rows print no
figure. The cost sits at the clock edges, where the kit buffers, bridges and
strobe chains switch (doc/design_notes.rst, note 13).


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
