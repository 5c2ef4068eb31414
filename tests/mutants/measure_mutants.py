#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure_mutants.py  one-line slips in measure.py that the tests must catch
# ----------------------------------------------------------------------------
"""Applies each slip to a copy of benches/measure.py and runs the measurement tests on it.

Run by `make mutants`, outside CI. A slip is caught when the tests fail on
its copy. Each slip is a text substitution that must match exactly once.
"""

import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]

SLIPS = [
    ("controller rail left out of the input power",
     'return [(vector(waves, "v(vbat)"), vector(waves, "i(vibat)")), (vector(waves, "v(vdd)"), vector(waves, "i(vidd)"))]',
     'return [(vector(waves, "v(vbat)"), vector(waves, "i(vibat)"))]'),
    ("controller rail current doubled",
     '(vector(waves, "v(vdd)"), vector(waves, "i(vidd)"))]',
     '(vector(waves, "v(vdd)"), 2 * vector(waves, "i(vidd)"))]'),
    ("Cout and Cfly swapped in the stored energy",
     "stored_energy([options.cout, options.cfly]",
     "stored_energy([options.cfly, options.cout]"),
    ("settling time from the last pulse",
     "options.vout * options.band / 100, pulses[0])",
     "options.vout * options.band / 100, pulses[-1])"),
    ("settling time from t = 0",
     "options.vout * options.band / 100, pulses[0])",
     "options.vout * options.band / 100, time[0])"),
    ("settling band doubled",
     "options.vout * options.band / 100, pulses[0])",
     "options.vout * options.band / 50, pulses[0])"),
    ("start-up stress figure set to 0",
     '"vsw_max_v": stress(waves, options, time[0], time[-1]), **pulse_figures(waves, options.stage)}',
     '"vsw_max_v": 0.0, **pulse_figures(waves, options.stage)}'),
    ("steady VOUT error halved",
     '''"eff_pct": efficiency_pct(time, supplies(waves), load, storage(waves, options), start, stop),
        "vout_err_pct": worst_error_pct(time, vout, options.vout, start, stop),''',
     '''"eff_pct": efficiency_pct(time, supplies(waves), load, storage(waves, options), start, stop),
        "vout_err_pct": 0.5 * worst_error_pct(time, vout, options.vout, start, stop),'''),
    ("load-step VOUT error halved",
     '''        "vout_err_pct": worst_error_pct(time, vout, options.vout, start, stop),
        "vfly_err_pct": worst_error_pct(time, flying_voltage(waves), vector(waves, "v(vbat)") / 2, start, stop),
        "vsw_max_v": stress(waves, options, start, stop),
        "vout_drift_mv"''',
     '''        "vout_err_pct": 0.5 * worst_error_pct(time, vout, options.vout, start, stop),
        "vfly_err_pct": worst_error_pct(time, flying_voltage(waves), vector(waves, "v(vbat)") / 2, start, stop),
        "vsw_max_v": stress(waves, options, start, stop),
        "vout_drift_mv"'''),
    ("steady VFLY error against VBAT",
     '''        "vfly_err_pct": worst_error_pct(time, flying_voltage(waves), vector(waves, "v(vbat)") / 2, start, stop),
        "vsw_max_v": stress(waves, options, start, stop),
        "vfly_mean_v"''',
     '''        "vfly_err_pct": worst_error_pct(time, flying_voltage(waves), vector(waves, "v(vbat)"), start, stop),
        "vsw_max_v": stress(waves, options, start, stop),
        "vfly_mean_v"'''),
    ("load-step VFLY error against VBAT",
     '''        "vfly_err_pct": worst_error_pct(time, flying_voltage(waves), vector(waves, "v(vbat)") / 2, start, stop),
        "vsw_max_v": stress(waves, options, start, stop),
        "vout_drift_mv"''',
     '''        "vfly_err_pct": worst_error_pct(time, flying_voltage(waves), vector(waves, "v(vbat)"), start, stop),
        "vsw_max_v": stress(waves, options, start, stop),
        "vout_drift_mv"'''),
    ("quiescent power doubled",
     'return {"power_uw": power * 1e6,',
     'return {"power_uw": 2 * power * 1e6,'),
    ("quiescent power without the stored energy",
     "power = mean_power(time, supplies(waves), storage(waves, options), start, stop)",
     "power = mean_power(time, supplies(waves), np.zeros_like(time), start, stop)"),
    ("precharge error read at 500 us",
     "instant = options.ramp + options.after",
     "instant = options.after"),
    ("precharge error read at the end of the run",
     "instant = options.ramp + options.after",
     "instant = time[-1]"),
    ("load-step drift taken the other way round",
     '"vout_drift_mv": float(before - last) * 1e3,',
     '"vout_drift_mv": float(last - before) * 1e3,'),
    ("sensor sign compared the wrong way",
     "wrong = sign_high != (current_ma > 0)",
     "wrong = sign_high == (current_ma > 0)"),
    ("first good VBAT reading taken for the lowest",
     '"vbatgood_low_v": float(np.min(vbat[good]))',
     '"vbatgood_low_v": float(vbat[good][0])'),
    ("refresh leg judged against the error after it",
     "if abs(before) > QUIET_LEVEL_PCT and np.sign(moved) == np.sign(before):",
     "if abs(before) > QUIET_LEVEL_PCT and np.sign(moved) != np.sign(before):"),
]


def run_slip(old, new):
    """True when the measurement tests fail on a copy of the project with the slip applied."""
    with tempfile.TemporaryDirectory() as folder:
        copy = pathlib.Path(folder)
        for folder_name in ("benches", "spice", "model"):
            shutil.copytree(ROOT / folder_name, copy / folder_name)
        shutil.copytree(ROOT / "tests", copy / "tests", ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
        target = copy / "benches" / "measure.py"
        text = target.read_text()
        if old and text.count(old) != 1:
            raise SystemExit(f"a slip matches {text.count(old)} times, not once: {old[:60]!r}")
        if old:
            target.write_text(text.replace(old, new))
        result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
                                 str(copy / "tests" / "test_measure.py")], capture_output=True, text=True)
        return result.returncode != 0


def main():
    if run_slip("", ""):
        raise SystemExit("the measurement tests fail on an unchanged copy, so no slip can be judged")
    misses = 0
    for name, old, new in SLIPS:
        caught = run_slip(old, new)
        misses += not caught
        print(f"{'caught' if caught else 'MISSED'}  {name}")
    print(f"{len(SLIPS) - misses} of {len(SLIPS)} slips caught")
    return 0


if __name__ == "__main__":
    sys.exit(main())
