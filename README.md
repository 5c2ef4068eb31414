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

The figures below come from the `signoff run signoff/alt3lvl.toml` of the CI
run on this design, made in ngspice on the schematic (no layout is drawn
yet), with the SystemVerilog sequencer co-simulated through d_cosim. The CI
log prints the full table.

| Row | Corner, VBAT | Figure | Limit | Status |
|---|---|---|---|---|
| function_tt | tt, 2.5 V / 3.3 V | VOUT mean 1.0011 V / 1.0028 V | 0.97 V to 1.03 V | met |
| function | all corners | 0.988 V to 1.010 V | 0.97 V to 1.03 V | met |
| efficiency | tt, 2.5 V / 3.3 V | 86.4 % / 90.3 % | at least 78 % | met at tt |
| efficiency | worst, ff_cold 2.5 V | 67.3 % | at least 78 % | missed |
| vout_steady | tt, 2.5 V / 3.3 V | 1.21 % / 1.43 % | at most 3 % | met at tt |
| vfly_steady | tt, 2.5 V / 3.3 V | 1.99 % / 2.28 % | at most 5 % | met at tt |
| vsw_steady | tt, 2.5 V / 3.3 V | 1.84 V / 1.84 V | at most 1.98 V | met at tt |
| vout_mismatch | tt, 3.3 V, 5 samples | 1.07 % to 7.42 % | at most 3 % | missed in 1 |
| vfly_mismatch | tt, 3.3 V, 5 samples | 2.15 % to 4.53 % | at most 5 % | met |
| vout_step | tt, 3.3 V / worst tt 2.5 V | 1.92 % / 8.68 % | at most 3 % | missed |
| quiescent | tt, 3.0 V | 0.93 uW | at most 6 uW | met |
| sensor_sign | all corners | 1.05 mA to 1.49 mA | at most 5 mA | met |
| sensor_sign_mismatch | tt, 30 samples | 0.07 mA to 5.01 mA | at most 5 mA | missed in 1 |
| precharge, startup rows | all corners | no figure, run stopped at 10 min | | open |

Both half states are used at tt: in the steady window (50 us to 150 us)
the run at 2.5 V has 16 S1 and 21 S2 pulses, the run at 3.3 V 9 of each
(`signoff sim`, same deck). The rows still missed, with their worst figure
and reason, are listed in signoff/pending.

CPU time of the long runs, as the ngspice analysis time that each run prints
(analysis_s), in the CI run with eight runs sharing eight cores:

| Bench | Window | Analysis time | Budget |
|---|---|---|---|
| steady | 150 us | 277 s to 630 s | 6 min |
| loadstep | 200 us | 300 s to 608 s | 6 min |
| quiescent | 200 us | 283 s | 6 min |
| precharge | 1.6 ms | stopped at 10 min (about 32 min in a scratch estimate) | 6 min |
| startup | 1.3 ms | stopped at 10 min | 10 min |

Some steady and loadstep runs exceed 6 minutes (up to 630 s), and the
precharge and startup runs do not finish within their limit. The whole CI run
took 2755 s on eight cores. The cost sits at
the clock edges, where the kit buffers, bridges and strobe chains switch
(doc/design_notes.rst, note 13).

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
