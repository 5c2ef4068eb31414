#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# characterise.py  block characterisation, model and steady comparison
# ----------------------------------------------------------------------------

import json
import os
import pathlib
import re
import subprocess
import sys
import types

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import converter  # noqa: E402


class SimulationError(Exception):
    """A block or converter run that failed or printed no figure."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|^\s*warning: .*singular", re.I | re.M)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


def deck_text(name, header, netlist, fills):
    """The deck model/NAME.sp with the corner's header and the cells in front of its body.

    Each @KEY@ of the deck is replaced by FILLS[KEY].
    """
    text = (ROOT / "model" / f"{name}.sp").read_text()
    for key, value in fills.items():
        text = text.replace(f"@{key}@", value)
    if "@" in re.sub(r"(?m)^\*.*$", "", text):
        raise SimulationError(f"model/{name}.sp holds a field that no run fills")
    lines = text.split("\n")
    body = "\n".join(lines[1:])
    body = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {(ROOT / 'model' / match[1]).resolve()}", body)
    front = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    return "\n".join(front) + "\n" + body


def simulate(name, folder, header, netlist, fills=None, minutes=30):
    """Run one deck in FOLDER and return its echoed figures; any ngspice error raises."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(name, header, netlist, fills or {}))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {minutes} minutes; see {log}") from None
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.split("\n") if ERRORS.search(line)]
    if done.returncode or found:
        raise SimulationError(f"{name}: ngspice failed ({found[0] if found else 'exit ' + str(done.returncode)}); see {log}")
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", text)
    if failed:
        raise SimulationError(f"{name}: the measure {''.join(failed[0])} failed; see {log}")
    return {key: float(value) for key, value in FIGURE.findall(text)}


def need(figures, keys, source):
    missing = [key for key in keys if key not in figures]
    if missing:
        raise SimulationError(f"{source} printed no {', '.join(missing)}")
    return {key: figures[key] for key in keys}


# ----------------------------------------------------------------------------
# Whole converter
# ----------------------------------------------------------------------------

BOARD = types.SimpleNamespace(cout=470e-9, cfly=100e-9, coil=4.7e-6, period=1e-6, start=50e-6, load=1e-3)


def transistor_steady(folder, header, netlist):
    """Efficiency and pulse figures of the steady converter at 1 mA, by benches/measure.py's functions."""
    link = folder / "alt3lvl_seq_settled.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "cosim" / "alt3lvl_seq_settled.vvp")
    if not link.resolve().is_file():
        raise SimulationError(f"{link.resolve()} is missing; build it with make cosim")
    simulate("steady", folder, header, netlist, minutes=40)
    try:
        waves = measure.read_raw(folder / "steady.raw")
        time = measure.checked_run(waves)
        start, stop = measure.whole_periods(time, BOARD.start, BOARD.period)
        vout = measure.vector(waves, "v(vout)")
        load = [(vout, measure.vector(waves, "i(viload)"))]
        efficiency = measure.efficiency_pct(time, measure.supplies(waves), load, measure.storage(waves, BOARD), start, stop)
        pulses = measure.within_window(measure.rising_crossings(time, measure.vector(waves, "v(xdut.tonstart)"), 0.9), start, stop)
        s2 = measure.within_window(measure.falling_crossings(time, measure.vector(waves, "v(xdut.xpwr.g3)"), 0.9), start, stop)
    except measure.WaveformError as error:
        raise SimulationError(f"steady: {error}") from None
    if not len(pulses):
        raise SimulationError("steady: no pulse in the window")
    return {"eff_pct": efficiency, "vout_mean_v": measure.mean(time, vout, start, stop),
            "vfly_mean_v": measure.mean(time, measure.flying_voltage(waves), start, stop),
            "pulse_rate_khz": len(pulses) / (stop - start) * 1e-3, "s2_share": len(s2) / len(pulses)}


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

# Every block deck runs at these battery voltages, in this order, so the
# corner's own (3.0 V at tt, 2.5 V or 3.3 V elsewhere) is always among them.
BATTERIES = [2.5, 3.0, 3.3]

BENCH = {"coil_h": 4.7e-6, "coil_ohm": 1.48, "cfly_f": 100e-9, "cfly_esr_ohm": 0.02, "cout_f": 470e-9,
         "cout_esr_ohm": 0.02, "period_s": 1e-6, "vout_v": 1.0, "vref_v": 1.0}

# A pulse of the stage run may differ this much from the model's own pulse
# before the fit counts as failed.
FIT_TOLERANCE = 0.1


def ontime(run):
    figures = run("ontime")
    found = []
    for index in range(1, len(BATTERIES) + 1):
        values = need(figures, [f"ton_ns_{index}", f"ton_soft_ns_{index}", f"ontime_energy_pj_{index}",
                                f"ontime_idle_uw_{index}"], "ontime")
        found.append({"on_time_s": values[f"ton_ns_{index}"] * 1e-9,
                      "soft_on_time_s": values[f"ton_soft_ns_{index}"] * 1e-9,
                      "ontime_energy_j": values[f"ontime_energy_pj_{index}"] * 1e-12,
                      "ontime_idle_w": values[f"ontime_idle_uw_{index}"] * 1e-6})
    return found


def switches(run):
    figures = run("switches")
    names = {"r_m1_ohm": "r_m1_ohm", "r_m3_ohm": "r_m3_s1_ohm", "r_m0_ohm": "r_m0_ohm", "r_m2_ohm": "r_m2_s2_ohm",
             "r_m2_zero_ohm": "r_m2_zero_ohm", "r_m3_zero_ohm": "r_m3_zero_ohm"}
    found = []
    for index in range(1, len(BATTERIES) + 1):
        values = need(figures, [f"{name}_{index}" for name in names.values()], "switches")
        entry = {key: values[f"{name}_{index}"] for key, name in names.items()}
        if min(entry.values()) <= 0:
            raise SimulationError(f"switches: a resistance at {BATTERIES[index - 1]} V is not positive: {entry}")
        found.append(entry)
    return found


def pulses(run, on_times):
    figures = run("pulse", fills={"ontimes": " ".join(f"{time * 1e9:.4f}n" for time in on_times)})
    found = []
    for index in range(1, len(BATTERIES) + 1):
        entry = {}
        for state in (1, 2):
            key = f"{state}{index}"
            values = need(figures, [f"wet_loss_pj_{key}", f"dry_loss_pj_{key}", f"wet_sensor_pj_{key}",
                                    f"wet_q_out_nc_{key}", f"wet_q_fly_nc_{key}", f"wet_ipk_ma_{key}",
                                    f"wet_turnoff_delay_ns_{key}"], "pulse")
            entry |= {f"wet_loss_s{state}_j": values[f"wet_loss_pj_{key}"] * 1e-12,
                      f"gate_energy_s{state}_j": values[f"dry_loss_pj_{key}"] * 1e-12,
                      f"sensor_energy_s{state}_j": values[f"wet_sensor_pj_{key}"] * 1e-12,
                      f"stage_charge_s{state}_c": values[f"wet_q_out_nc_{key}"] * 1e-9,
                      f"stage_fly_charge_s{state}_c": values[f"wet_q_fly_nc_{key}"] * 1e-9,
                      f"stage_peak_s{state}_a": values[f"wet_ipk_ma_{key}"] * 1e-3,
                      f"turnoff_delay_s{state}_s": values[f"wet_turnoff_delay_ns_{key}"] * 1e-9}
        values = need(figures, [f"wet_stage_idle_uw_{index}", f"wet_sensor_idle_uw_{index}"], "pulse")
        entry |= {"stage_idle_w": values[f"wet_stage_idle_uw_{index}"] * 1e-6,
                  "sensor_idle_w": values[f"wet_sensor_idle_uw_{index}"] * 1e-6}
        found.append(entry)
    return found


def decisions(run, folder):
    """Energy, threshold and kick of regcomp, and energy, threshold and idle draw of fccomp with its shifter."""
    run("decide")
    common, found = {}, []
    for index, vbat in enumerate(BATTERIES, start=1):
        try:
            waves = measure.read_raw(folder / f"decide_{index}")
            time = measure.checked_run(waves)
            first = index == 1
            stop = time[-1]
            strobes = 17 if first else 3
            supply = measure.vector(waves, "v(vdd)")
            battery_node, top = measure.vector(waves, "v(vbat)"), measure.vector(waves, "v(top)")

            def energy(pairs, start, end):
                return sum(measure.integral(time, voltage * measure.vector(waves, current), start, end)
                           for voltage, current in pairs)

            regcomp = [(supply, "i(vireg)")]
            boundary = [(supply, "i(vibuf)")]
            fccomp = [(supply, "i(vifc)"), (supply, "i(vils)"), (battery_node, "i(vifcbat)"),
                      (battery_node, "i(vilsbat)"), (top, "i(vitop)")]
            periods = round((stop - 2e-6) / 1e-6)
            idle = energy(fccomp, strobes * 1e-6 + 1e-6, stop) / (stop - strobes * 1e-6 - 1e-6)
            window = strobes * 1e-6 - 0.1e-6
            entry = {"fccomp_energy_j": (energy(fccomp, 1e-6, window + 1e-6) - idle * window) / (strobes - 1),
                     "fccomp_idle_w": idle,
                     "regcomp_energy_j": energy(regcomp, 1e-6, stop - 1e-6) / periods,
                     "boundary_energy_j": energy(boundary, 1e-6, stop - 1e-6) / periods}
            if first:
                common = thresholds(waves, time, vbat)
        except measure.WaveformError as error:
            raise SimulationError(f"decide at {vbat} V: {error}") from None
        found.append(entry)
    return common, found


def thresholds(waves, time, vbat):
    """regcomp and fccomp thresholds from the decisions of the rising and the falling ramp."""
    supply = float(measure.vector(waves, "v(vdd)")[0])
    strobe = measure.vector(waves, "v(strobe)")
    rises = measure.rising_crossings(time, strobe, supply / 2)
    falls = measure.falling_crossings(time, strobe, supply / 2)
    rises = rises[(rises > 1e-6) & (rises < 17e-6)]
    low, high, vout, vref, top, vbat_at = [], [], [], [], [], []
    for rise in rises:
        fall = falls[falls > rise][0]
        low.append(measure.value_at(time, measure.vector(waves, "v(reglow)"), fall - 5e-9) > supply / 2)
        high.append(measure.value_at(time, measure.vector(waves, "v(fchigh)"), rise + 0.95e-6) > supply / 2)
        vout.append(measure.value_at(time, measure.vector(waves, "v(vout)"), rise))
        vref.append(measure.value_at(time, measure.vector(waves, "v(vref)"), rise))
        top.append(measure.value_at(time, measure.vector(waves, "v(top)"), rise))
        vbat_at.append(measure.value_at(time, measure.vector(waves, "v(vbat)"), rise))
    vout, vref, top, vbat_at = map(np.array, (vout, vref, top, vbat_at))
    middle = len(rises) // 2

    def flip(decisions, values):
        """Mean of the values at the first change of decision on the way up and on the way down."""
        points = []
        for part in (slice(0, middle), slice(middle, len(rises))):
            seen = np.array(decisions[part])
            changes = np.nonzero(seen[1:] != seen[:-1])[0]
            if not len(changes):
                raise SimulationError("decide: a ramp crossed no threshold")
            points.append(0.5 * (values[part][changes[0]] + values[part][changes[0] + 1]))
        return 0.5 * sum(points)

    vref_pin = measure.vector(waves, "v(vref)")[time > 1e-6]
    return {"regcomp_offset_v": flip(low, vout - vref),
            "vref_kick_v": float(np.max(np.abs(vref_pin - BENCH["vref_v"]))),
            "fccomp_offset_pct": 100 * (flip(high, top / (vbat_at / 2)) - 1)}


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def parameters(folder, header, netlist, corner):
    """Every model parameter at the corner, from the block runs, with the stage fit checked."""

    def run(name, fills=None):
        return simulate(name, folder, header, netlist, fills=fills)

    times = ontime(run)
    resistances = switches(run)
    stage = pulses(run, [entry["on_time_s"] for entry in times])
    common, deciding = decisions(run, folder)
    batteries = [{"vbat_v": vbat} | times[index] | resistances[index] | stage[index] | deciding[index]
                 for index, vbat in enumerate(BATTERIES)]
    regcomp = [entry.pop("regcomp_energy_j") for entry in batteries]
    boundary = [entry.pop("boundary_energy_j") for entry in batteries]
    common |= {"regcomp_energy_j": float(np.mean(regcomp)), "boundary_energy_j": float(np.mean(boundary)),
               "sequencer_power_w": 0.0}

    # Commutation energy is what the stage run lost beyond the dry pulse and
    # the model's conduction and residue at the same pulse.
    for entry in batteries:
        entry |= {"commutation_energy_s1_j": 0.0, "commutation_energy_s2_j": 0.0}
    draft = {"bench": BENCH, "common": common, "batteries": batteries, "corner": corner}
    converter.check_parameters(draft, "characterised parameters")
    for entry in batteries:
        for index, state in ((1, "S1"), (2, "S2")):
            model = converter.pulse(draft, entry["vbat_v"], state)
            for what, ours, theirs in (("peak current", model.peak_a, entry[f"stage_peak_s{index}_a"]),
                                       ("charge", model.charge_c, entry[f"stage_charge_s{index}_c"])):
                if abs(ours / theirs - 1) > FIT_TOLERANCE:
                    raise SimulationError(f"fit: the model's {what} of an {state} pulse at {entry['vbat_v']} V is "
                                          f"{ours:.4g} against {theirs:.4g} from the stage run")
            rest = entry[f"wet_loss_s{index}_j"] - entry[f"gate_energy_s{index}_j"] - model.conduction_j - model.residue_j
            if rest < -FIT_TOLERANCE * entry[f"wet_loss_s{index}_j"]:
                raise SimulationError(f"fit: the stage run of an {state} pulse at {entry['vbat_v']} V lost "
                                      f"{-rest * 1e12:.3g} pJ less than the model's conduction and residue")
            entry[f"commutation_energy_s{index}_j"] = rest
    return converter.check_parameters(draft, "characterised parameters")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd_v": float(os.environ["SIGNOFF_VDD"]),
                  "temp_c": float(os.environ["SIGNOFF_TEMP"]), "vbat_v": float(os.environ["SIGNOFF_VBAT"])}
    except (KeyError, ValueError) as error:
        print(f"model: the run lacks its corner setting {error}", file=sys.stderr)
        return 1

    try:
        found = parameters(folder, header, netlist, corner)
        path = folder / "model_parameters.json"
        path.write_text(json.dumps(found, indent=1) + "\n")
        model = converter.load_parameters(path)
        vbat = corner["vbat_v"]
        ends = sorted({BATTERIES[0], BATTERIES[-1], vbat})
        worst, worst_vbat = converter.worst_efficiency_pct(model, 20e-6, ends)
        point = converter.operating_point(model, vbat, BOARD.load)
        output = converter.regulation(model, vbat, BOARD.load)
        flying = converter.flying_balance(model, vbat)
        transistor = transistor_steady(folder, header, netlist)
    except (SimulationError, converter.ParameterError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("sequencer power in the model: none, as no simulation of it exists yet")
    print(f"worst 20 uA efficiency at VBAT = {worst_vbat:g} V")
    figures = {"eff_20ua_pct": worst,
               "agree_pts": abs(point["efficiency_pct"] - transistor["eff_pct"]),
               "eff_1ma_pct": point["efficiency_pct"],
               "transistor_eff_1ma_pct": transistor["eff_pct"]}
    for vbat_end in ends:
        figures["eff_20ua_" + f"{vbat_end:.1f}".replace(".", "v") + "_pct"] = converter.efficiency_pct(model, vbat_end, 20e-6)
    figures |= {"pulse_rate_1ma_khz": point["pulse_rate_hz"] * 1e-3,
                "transistor_pulse_rate_1ma_khz": transistor["pulse_rate_khz"],
                "s2_share": point["s2_share"], "transistor_s2_share": transistor["s2_share"],
                "vout_err_pct": output["vout_err_pct"], "ripple_mv": output["ripple_v"] * 1e3,
                "vout_mean_v": output["vout_mean_v"], "transistor_vout_mean_v": transistor["vout_mean_v"],
                "vfly_step_pct": flying["vfly_step_pct"], "vfly_err_pct": flying["vfly_err_pct"]}
    measure.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
