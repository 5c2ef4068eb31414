#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# converter.py  PFM model of the three-level converter
# ----------------------------------------------------------------------------
"""Efficiency, ripple and flying-capacitor figures of alt3lvl in PFM.

Every pulse is one half state for the on-time, then the zero state until the
coil current is zero, so at a given battery voltage all pulses of one half
state are alike and the load sets only their rate. The parameters come from
block simulations (characterise.py) through a JSON file.
"""

import argparse
import dataclasses
import json
import math
import pathlib
import sys

import numpy as np


class ParameterError(Exception):
    """A parameter file that is missing, unreadable or incomplete."""


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

BENCH_KEYS = ["coil_h", "coil_ohm", "cfly_f", "cfly_esr_ohm", "cout_f", "cout_esr_ohm", "period_s", "vout_v", "vref_v"]

IDLE_CHECK_CYCLES = 32    # CHECK_CYCLES of rtl/alt3lvl_seq.sv

COMMON_KEYS = ["regcomp_energy_j", "boundary_energy_j", "regcomp_offset_v", "vref_kick_v", "fccomp_offset_pct",
               "sequencer_power_w"]

BATTERY_KEYS = ["vbat_v", "on_time_s", "soft_on_time_s", "r_m0_ohm", "r_m1_ohm", "r_m2_ohm", "r_m3_ohm",
                "r_m2_zero_ohm", "r_m3_zero_ohm", "gate_energy_s1_j", "gate_energy_s2_j",
                "commutation_energy_s1_j", "commutation_energy_s2_j", "turnoff_delay_s1_s", "turnoff_delay_s2_s",
                "sensor_energy_s1_j", "sensor_energy_s2_j", "ontime_energy_j", "fccomp_energy_j",
                "stage_idle_w", "sensor_idle_w", "ontime_idle_w", "fccomp_idle_w"]


def load_parameters(path):
    """Read and check a parameter file written by characterise.py."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: not a readable parameter file ({error})") from None
    return check_parameters(data, str(path))


def check_parameters(data, source="parameters"):
    if not isinstance(data, dict):
        raise ParameterError(f"{source}: the parameters are not a table")
    for group, keys in (("bench", BENCH_KEYS), ("common", COMMON_KEYS)):
        _check_group(data.get(group), keys, f"{source}: {group}")
    batteries = data.get("batteries")
    if not isinstance(batteries, list) or not batteries:
        raise ParameterError(f"{source}: no characterised battery voltage")
    for entry in batteries:
        _check_group(entry, BATTERY_KEYS, f"{source}: battery entry")
    return data


def _check_group(group, keys, where):
    if not isinstance(group, dict):
        raise ParameterError(f"{where} is missing")
    missing = [key for key in keys if key not in group]
    if missing:
        raise ParameterError(f"{where} has no {', '.join(missing)}")
    for key in keys:
        value = group[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{where}: {key} is {value!r}, not a finite number")


def battery(parameters, vbat):
    """The entry characterised at vbat; the model does not interpolate between battery voltages."""
    for entry in parameters["batteries"]:
        if abs(entry["vbat_v"] - vbat) < 1e-6:
            return entry
    known = ", ".join(f"{entry['vbat_v']:g} V" for entry in parameters["batteries"])
    raise ParameterError(f"no parameters at VBAT = {vbat:g} V (characterised at {known})")


# ----------------------------------------------------------------------------
# One pulse
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Pulse:
    state: str
    lx_v: float            # LX during the on-time
    on_time_s: float
    peak_a: float          # coil current at the end of the on-time
    on_charge_c: float     # charge of the on-time, which passes the flying capacitor
    charge_c: float        # charge into the output over the pulse
    fall_s: float          # zero state, from the on-time end to zero current
    residue_a: float       # coil current left at the M2 turn-off
    conduction_j: float
    residue_j: float
    stage_j: float         # gate, node and commutation energy
    control_j: float       # sensor, on-time ramp and fccomp strobe

    @property
    def loss_j(self):
        return self.conduction_j + self.residue_j + self.stage_j + self.control_j

    @property
    def duration_s(self):
        return self.on_time_s + self.fall_s


def rl_rise(drive_v, resistance, inductance, time):
    """Peak current, charge and integral of i^2 of a coil current rising from zero into R and L."""
    if resistance == 0:
        peak = drive_v / inductance * time
        return peak, 0.5 * peak * time, peak ** 2 * time / 3
    tau = inductance / resistance
    final = drive_v / resistance
    x = time / tau
    peak = final * -math.expm1(-x)
    charge = final * time - tau * peak
    square = final ** 2 * (time + 2 * tau * math.expm1(-x) - 0.5 * tau * math.expm1(-2 * x))
    return peak, charge, square


def rl_fall(peak, back_v, resistance, inductance):
    """Time, charge and integral of i^2 of a coil current falling from peak to zero against back_v."""
    if resistance == 0:
        time = inductance * peak / back_v
        return time, 0.5 * peak * time, peak ** 2 * time / 3
    tau = inductance / resistance
    floor = back_v / resistance
    time = tau * math.log1p(peak / floor)
    charge = tau * peak - floor * time
    square = floor ** 2 * time - floor * tau * peak + 0.5 * tau * peak ** 2
    return time, charge, square


def pulse(parameters, vbat, state, vfly=None, vout=None):
    """One pulse in S1 (LX at VFLY) or S2 (LX at VBAT - VFLY), with its zero state.

    The on-time path is M1 and M3 in S1, and M0 and M2 in S2, and passes the
    flying capacitor in both. The zero state ends a turn-off delay after the
    current crosses zero, which leaves a residue for the damper.
    """
    bench, entry = parameters["bench"], battery(parameters, vbat)
    vfly = vbat / 2 if vfly is None else vfly
    vout = bench["vout_v"] if vout is None else vout
    coil = bench["coil_h"]
    if state == "S1":
        lx, switches = vfly, entry["r_m1_ohm"] + entry["r_m3_ohm"]
    elif state == "S2":
        lx, switches = vbat - vfly, entry["r_m0_ohm"] + entry["r_m2_ohm"]
    else:
        raise ValueError(f"a pulse is S1 or S2, not {state!r}")
    if lx <= vout:
        raise ValueError(f"LX at {lx:.3g} V in {state} cannot drive the output at {vout:.3g} V")

    on_path = switches + bench["coil_ohm"] + bench["cfly_esr_ohm"] + bench["cout_esr_ohm"]
    zero_path = entry["r_m2_zero_ohm"] + entry["r_m3_zero_ohm"] + bench["coil_ohm"] + bench["cout_esr_ohm"]
    on_time = entry["on_time_s"]
    peak, on_charge, on_square = rl_rise(lx - vout, on_path, coil, on_time)
    fall, fall_charge, fall_square = rl_fall(peak, vout, zero_path, coil)

    # The current keeps falling at vout / L through the turn-off delay.
    index = state[-1]
    delay = entry[f"turnoff_delay_s{index}_s"]
    residue = -vout / coil * delay
    residue_charge = 0.5 * residue * delay

    control = entry[f"sensor_energy_s{index}_j"] + entry["ontime_energy_j"] + entry["fccomp_energy_j"]
    return Pulse(state=state, lx_v=lx, on_time_s=on_time, peak_a=peak, on_charge_c=on_charge,
                 charge_c=on_charge + fall_charge + residue_charge, fall_s=fall + max(delay, 0.0),
                 residue_a=residue, conduction_j=on_path * on_square + zero_path * fall_square,
                 residue_j=0.5 * coil * residue ** 2,
                 stage_j=entry[f"gate_energy_s{index}_j"] + entry[f"commutation_energy_s{index}_j"],
                 control_j=control)


# ----------------------------------------------------------------------------
# Converter at a load
# ----------------------------------------------------------------------------

def s2_share(first, second):
    """Share of S2 pulses that holds the flying capacitor: S1 takes its on-time charge, S2 returns it."""
    return first.on_charge_c / (first.on_charge_c + second.on_charge_c)


def operating_point(parameters, vbat, load_a):
    """Losses, rates and efficiency at one load, with the pulse mix that balances the flying capacitor."""
    if load_a <= 0:
        raise ValueError("the load must be positive")
    bench, common, entry = parameters["bench"], parameters["common"], battery(parameters, vbat)
    first, second = pulse(parameters, vbat, "S1"), pulse(parameters, vbat, "S2")
    share = s2_share(first, second)

    def mean(name):
        return (1 - share) * getattr(first, name) + share * getattr(second, name)

    charge = mean("charge_c")
    rate = load_a / charge

    # A decision takes a half period and its pulse the next, and a pulse longer
    # than a half period holds off the following decisions by whole edges.
    half = bench["period_s"] / 2
    extra = max(0, math.ceil(max(first.duration_s, second.duration_s) / half) - 1)
    rate_max = 1 / ((2 + extra) * half)
    decisions = (1 - rate * extra * half) / (2 * half)

    # Pulses further apart than an idle check leave one fccomp strobe per
    # check between them. The checks' legs are left out.
    check = (IDLE_CHECK_CYCLES + 0.5) * bench["period_s"]
    checks = rate * math.floor(1 / (rate * check)) if rate * check < 1 else 0.0

    quiescent = (entry["stage_idle_w"] + entry["sensor_idle_w"] + entry["ontime_idle_w"] + entry["fccomp_idle_w"]
                 + common["sequencer_power_w"])
    losses = {
        "conduction": rate * mean("conduction_j"),
        "residue": rate * mean("residue_j"),
        "stage": rate * mean("stage_j"),
        "pulse_control": rate * mean("control_j"),
        "decisions": max(decisions, 0.0) * (common["regcomp_energy_j"] + common["boundary_energy_j"]),
        "idle_checks": checks * entry["fccomp_energy_j"],
        "quiescent": quiescent,
    }
    output = bench["vout_v"] * load_a
    return {"vbat_v": vbat, "load_a": load_a, "output_w": output, "losses_w": losses,
            "efficiency_pct": 100 * output / (output + sum(losses.values())),
            "pulse_rate_hz": rate, "pulse_rate_max_hz": rate_max, "regulated": rate <= rate_max,
            "s2_share": share, "pulses": (first, second)}


def efficiency_pct(parameters, vbat, load_a):
    return operating_point(parameters, vbat, load_a)["efficiency_pct"]


def worst_efficiency_pct(parameters, load_a, batteries):
    """Lowest efficiency over the given battery voltages, and the voltage where it falls."""
    found = [(efficiency_pct(parameters, vbat, load_a), vbat) for vbat in batteries]
    return min(found)


def curve(parameters, vbat, loads):
    return [operating_point(parameters, vbat, load) for load in loads]


# ----------------------------------------------------------------------------
# Output and flying capacitor
# ----------------------------------------------------------------------------

def regulation(parameters, vbat, load_a):
    """Output ripple and worst output error in percent, and the mean output.

    VOUT falls to the regcomp threshold (VREF, its offset and the kick on
    VREF), droops for the decision and the pulse start (a whole period at
    the load), and each pulse lifts it by its charge over COUT plus the ESR
    drop at the peak current.
    """
    bench, common = parameters["bench"], parameters["common"]
    first, second = pulse(parameters, vbat, "S1"), pulse(parameters, vbat, "S2")
    ripple = max(p.charge_c / bench["cout_f"] + bench["cout_esr_ohm"] * p.peak_a for p in (first, second))
    droop = load_a * bench["period_s"] / bench["cout_f"]
    threshold = bench["vref_v"] + common["regcomp_offset_v"]
    low = threshold - common["vref_kick_v"] - droop
    high = threshold + common["vref_kick_v"] + ripple
    target = bench["vout_v"]
    return {"ripple_v": ripple, "vout_low_v": low, "vout_high_v": high,
            "vout_err_pct": 100 * max(abs(high - target), abs(low - target)) / target,
            "vout_mean_v": threshold + 0.5 * (ripple - droop)}


def flying_balance(parameters, vbat):
    """Largest VFLY step of one pulse and the worst VFLY error from VBAT/2, both in percent of VBAT/2.

    RSS holds VFLY at the fccomp threshold within one step, so the error is the
    comparator's offset plus the larger of the S1 and S2 steps.
    """
    bench, common = parameters["bench"], parameters["common"]
    steps = [100 * p.on_charge_c / bench["cfly_f"] / (vbat / 2)
             for p in (pulse(parameters, vbat, "S1"), pulse(parameters, vbat, "S2"))]
    step = max(steps)
    return {"vfly_step_pct": step, "vfly_err_pct": abs(common["fccomp_offset_pct"]) + step}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

LOADS = np.logspace(-6, np.log10(2e-3), 34)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the model's efficiency curve from a parameter file.")
    parser.add_argument("parameters", help="JSON file written by characterise.py")
    parser.add_argument("--vbat", type=float, action="append", help="battery voltage, V (default: every one characterised)")
    options = parser.parse_args(argv)
    try:
        parameters = load_parameters(options.parameters)
        batteries = options.vbat or [entry["vbat_v"] for entry in parameters["batteries"]]
        print("sequencer power in the model: "
              f"{parameters['common']['sequencer_power_w'] * 1e6:g} uW (no simulation of it yet)")
        print(f"{'vbat_v':>7} {'load_ua':>10} {'eff_pct':>8} {'rate_khz':>9} {'regulated':>9}")
        for vbat in batteries:
            for point in curve(parameters, vbat, LOADS):
                print(f"{vbat:7.2f} {point['load_a'] * 1e6:10.2f} {point['efficiency_pct']:8.2f} "
                      f"{point['pulse_rate_hz'] * 1e-3:9.2f} {'yes' if point['regulated'] else 'no':>9}")
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
