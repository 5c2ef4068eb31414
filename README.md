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

RESULTS_TABLE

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
