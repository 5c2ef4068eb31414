#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet plots from the runs of one sign-off
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import converter  # noqa: E402
import measure  # noqa: E402

SIZE = (6.0, 3.6)      # inches at 100 dpi
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
BATTERIES = [2.5, 3.3]


class PlotError(Exception):
    """A run folder or figure that a plot needs and does not find."""


def run_folder(runs, bench, corner, vbat=None):
    name = corner if vbat is None else f"{corner}_vbat_{vbat:g}"
    folder = runs / bench / name
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    return folder


def waves(runs, bench, corner, vbat):
    path = run_folder(runs, bench, corner, vbat) / f"{bench}.raw"
    if not path.is_file():
        raise PlotError(f"no waveform file {path}")
    return measure.read_raw(path)


def post_figure(folder, name):
    """One figure printed by the bench's measurement into post.log."""
    path = folder / "post.log"
    if not path.is_file():
        raise PlotError(f"no measurement log {path}")
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", path.read_text(), flags=re.M)
    if len(found) != 1:
        raise PlotError(f"{path} holds {len(found)} values of {name}")
    return float(found[0])


def finish(figure, axes, label, target):
    axes[-1].set_xlabel("time (us)" if axes[-1].get_xlabel() == "" else axes[-1].get_xlabel())
    figure.suptitle(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def efficiency(runs, label, target):
    """Model curves at tt against the transistor points at 1 mA of every corner."""
    parameters = converter.load_parameters(run_folder(runs, "model", "tt") / "model_parameters.json")
    loads = np.logspace(-6, np.log10(2e-3), 60)
    figure, axis = plt.subplots(figsize=SIZE)
    for vbat in BATTERIES:
        axis.semilogx(loads * 1e3, converter.curve(parameters, vbat, loads), label=f"model, tt, {vbat:g} V")
    for corner, marker in zip(CORNERS, "os^v"):
        for vbat in BATTERIES:
            value = post_figure(run_folder(runs, "steady", corner, vbat), "eff_pct")
            axis.semilogx([1.0], [value], marker, label=f"transistors, {corner}, {vbat:g} V", markersize=4)
    axis.set_xlabel("load (mA)")
    axis.set_ylabel("efficiency (%)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    finish(figure, [axis], label, target)


def stacked(rows, label, target, time_range=None):
    figure, axes = plt.subplots(len(rows), 1, figsize=(SIZE[0], 1.3 * len(rows) + 0.6), sharex=True)
    for axis, (time, trace, name) in zip(axes, rows):
        keep = slice(None) if time_range is None else (time >= time_range[0]) & (time <= time_range[1])
        axis.plot(time[keep] * 1e6, trace[keep], linewidth=0.7)
        axis.set_ylabel(name, fontsize=7)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    finish(figure, axes, label, target)


def steady(runs, label, target):
    data = waves(runs, "steady", "tt", 2.5)
    time = data["time"]
    rows = [(time, data["v(lx)"], "LX (V)"), (time, data["i(l1)"] * 1e3, "coil (mA)"),
            (time, data["v(vout)"], "VOUT (V)"), (time, measure.flying_voltage(data), "VFLY (V)")]
    stacked(rows, label, target, (time[-1] - 10e-6, time[-1]))


def startup(runs, label, target):
    data = waves(runs, "startup", "tt", 3.3)
    time = data["time"]
    rows = [(time, data["v(vout)"], "VOUT (V)"), (time, measure.flying_voltage(data), "VFLY (V)"),
            (time, data["i(l1)"] * 1e3, "coil (mA)")]
    stacked(rows, label, target)


def loadstep(runs, label, target):
    data = waves(runs, "loadstep", "tt", 2.5)
    time = data["time"]
    rows = [(time, data["i(viload)"] * 1e3, "load (mA)"), (time, data["v(vout)"], "VOUT (V)"),
            (time, measure.flying_voltage(data), "VFLY (V)")]
    stacked(rows, label, target)


PLOTS = {"efficiency": efficiency, "steady": steady, "startup": startup, "loadstep": loadstep}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from one sign-off's run folders.")
    parser.add_argument("runs", help="the runs' spec folder, holding one folder per bench")
    parser.add_argument("--label", required=True, help="the run that made the figures, printed on every plot")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    options = parser.parse_args(argv)

    runs, out = pathlib.Path(options.runs), pathlib.Path(options.out)
    if not runs.is_dir():
        parser.error(f"no run folder {runs}")
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name, draw in PLOTS.items():
            draw(runs, f"{name}: {options.label}", out / f"plot_{name}.png")
    except (PlotError, converter.ParameterError, measure.WaveformError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
