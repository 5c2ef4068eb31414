# alt3lvl converter model

## 1 Model

The model describes alt3lvl in pulse-frequency modulation with discontinuous
coil current. Each pulse holds one half state for the on-time and then the
zero state until the coil current has returned to zero. The on-time is set by
alt3lvl_ontime at the battery voltage, so at one battery voltage every S1
pulse is alike, and so is every S2 pulse. The load sets only the pulse rate,
and the efficiency from 1 uA to 2 mA is one curve per battery voltage.

In S1 LX sits at VFLY through M1 and M3, and in S2 at VBAT - VFLY through M0
and M2. With R the switch pair plus the coil and capacitor ESR, and
tau = L / R, the on-time gives

    Ipk = (VLX - VOUT) / R * (1 - exp(-ton / tau))
    Qon = (VLX - VOUT) / R * ton - tau * Ipk

The zero state (M2 and M3, resistance Rz, tau_z = L / Rz) drives the coil
with -VOUT until the current is zero:

    tfall = tau_z * ln(1 + Ipk * Rz / VOUT)
    Qzero = tau_z * Ipk - VOUT / Rz * tfall

Conduction loss is the integral of R i^2 over both parts, in closed form. The
sensor turns M2 off a delay td after the zero crossing, which leaves a
residue of Ires = -VOUT td / L, and the damper dissipates L Ires^2 / 2.

The flying capacitor loses Qon in S1 and gains Qon in S2, so redundant state
selection holds it with an S2 share of Qon(S1) / (Qon(S1) + Qon(S2)). The
pulse rate that holds the load is Iload over the mean charge per pulse.
A decision takes one half period and its pulse the next, so decisions run at
1 MHz, and pulses at most at 1 MHz while a pulse fits in a half period.

The power drawn beyond the load is the sum of the terms in the table below.

| Term | Per | Source |
|---|---|---|
| Conduction | pulse | switch resistances, on-time, coil |
| Zero-current residue | pulse | sensor turn-off delay |
| Gate and node charge | pulse | pulse run with a 1 H coil (no current) |
| Commutation | pulse | pulse run with the coil, less the three terms above |
| Sensor, on-time ramp, fccomp strobe and its shifter | pulse | pulse, ontime and decide runs |
| regcomp and the clock and strobe buffers | decision | decide run |
| fccomp strobe of an idle check, one per 32.5 periods between pulses | idle check | decide run |
| Quiescent | second | idle draw of every block, from a transient |
| Sequencer | second | none yet, see section 4 |

The output error is the ripple (pulse charge over COUT plus the ESR drop at
the peak current), the regcomp offset, the kick on VREF and the droop of one
period of load before a pulse arrives. The VFLY error is the fccomp offset
plus the larger VFLY step of one pulse (Qon over CFLY).

## 2 Characterisation

The command bench `model` (model/characterise.py) runs the decks of this
folder through the corner's header and cell netlist, at VBAT = 2.5 V, 3.0 V
and 3.3 V, so the corner's own battery voltage is always among them. Every
figure comes from those runs, and none is typed in.

| Deck | Blocks | Parameters |
|---|---|---|
| ontime.sp | alt3lvl_ontime, alt3lvl_bias | on-time and soft-start on-time, energy per pulse, idle draw with IBIAS |
| switches.sp | alt3lvl_power | resistance of M0 to M3 in S1, S2 and the zero state at 15 mA |
| pulse.sp | alt3lvl_power, alt3lvl_sensor, alt3lvl_zerokill, alt3lvl_bias | one S1 and one S2 pulse: peak current, charge, turn-off delay, stage and sensor energy, idle draw |
| decide.sp | alt3lvl_regcomp, alt3lvl_fccomp, alt3lvl_lvlshift | energy per decision and per fccomp strobe, regcomp and fccomp thresholds, VREF kick, idle draw |
| steady.sp | whole converter | efficiency at 1 mA, for the comparison only |

Each pulse of pulse.sp follows the sequencer's timing (half state for the
on-time of ontime.sp, zero state with the sensor enabled up to the next clock
edge). The command fails if the model's peak current or charge differ from the
pulse run by more than 10 %, or if the run lost less than the model's own
conduction and residue. The thresholds come from ramps at 2.5 V only.

The parameters are written to model_parameters.json in the run folder, and
`python3 model/converter.py FILE` prints the curves from that file alone. A
missing or unreadable file, or one that lacks a parameter, stops the model
with an error that names it.

## 3 Figures

The command prints the figures in the table below. Model figures are marked
as such, and the transistor figure comes from the schematic steady run.

| Figure | Meaning |
|---|---|
| eff_20ua_pct | model efficiency at 20 uA, the worst of 2.5 V, 3.3 V and the corner's VBAT |
| eff_1ma_pct | model efficiency at 1 mA, corner's VBAT |
| transistor_eff_1ma_pct | steady converter at 1 mA, corner's VBAT (measure.py's efficiency) |
| agree_pts | absolute difference of the two 1 mA figures, in points |
| eff_20ua_2v5_pct, ... | model efficiency at 20 uA at each battery voltage |
| pulse_rate_1ma_khz, s2_share | model pulse rate and S2 share at 1 mA, with the transistor ones beside them |
| vout_err_pct, ripple_mv, vout_mean_v | model output error, ripple and mean at 1 mA |
| vfly_step_pct, vfly_err_pct | model VFLY step and error, in percent of VBAT/2 |

The runs of `make model` gave the figures in the table below, with the
blocks and the steady converter as schematics (run folders
build/model/CORNER/spec/model/CORNER).

| Corner | VBAT | Model 1 mA | Transistors 1 mA | Agreement | Model 20 uA, worst | at VBAT |
|---|---|---|---|---|---|---|
| tt | 3.0 V | 90.65 % | 91.74 % | 1.09 points | 85.21 % | 3.3 V |
| ss_cold | 2.5 V | 91.09 % | 90.97 % | 0.12 points | 87.75 % | 3.3 V |
| ss_hot | 2.5 V | 90.79 % | 92.32 % | 1.53 points | 85.09 % | 3.3 V |
| ff_cold | 3.3 V | 87.42 % | 89.35 % | 1.92 points | 77.86 % | 3.3 V |

The model's pulse rate at 1 mA is 8 % to 10 % above the steady run's (221 kHz
against 200 kHz at tt), because the converter's pulses carry about 3 % more
peak current than the stage run's. At ss_cold the steady run's pulses outlast
the half period and end at the second clock edge, which the model, with its
486 ns pulse, does not predict.

## 4 Limitations

The sequencer is co-simulated in d_cosim and draws no current, and no
simulation of its power exists yet. The model keeps it as the parameter
sequencer_power_w, set to zero, and the command says so in its output. Every
model efficiency is therefore high by the sequencer's share, which the plan
puts near 2 uW.

The kit buffers at the sequencer boundary are counted for the clock and the
regcomp strobe only. The model does not interpolate between the characterised
battery voltages.
