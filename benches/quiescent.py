#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# quiescent.py  no-load converter plus mapped sequencer power
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys
import textwrap
import types

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


class BenchError(Exception):
    """A run, a netlist or a measurement that failed."""


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

BOARD = types.SimpleNamespace(cout=470e-9, cfly=100e-9, coil=4.7e-6, period=1e-6, start=20e-6)

MAPPING = ROOT / "build" / "seqmap" / "alt3lvl_seq_settled.spice"
COSIM = ROOT / "build" / "cosim" / "alt3lvl_seq_settled.vvp"

# Sequencer inputs as the converter buffers them, in the mapped run's names
INPUTS = {"reg_low": "v(xdut.reglow_b)", "fc_high": "v(xdut.fchigh_b)", "vbat_good": "v(xdut.vbgood_b)",
          "il_pos": "v(xdut.sign_b)", "ton_done": "v(xdut.tondone_b)", "zero": "v(xdut.zero_b)"}

# fccomp's output moves at each idle check, 32 cycles apart, so its level is
# taken at the start of the window. The mapped run ends before its first check.
CHECKED_INPUTS = ["fc_high"]

# Clock of board.inc: rising edges at 0.5 us + k us, falling at 1.0 us + k us
CLOCK_FIRST_RISE = 0.5e-6

# A build with P precharge cycles leaves PRECHARGE at its P-th rising edge
# and soft start two edges later with REGLOW low, so RUN begins at the rising
# edge 0.5 us + P us. The window starts a quarter period after it, away from
# any edge. The mapping of the settled-start build has P = 2.
SETTLED_PRECHARGE_CYCLES = 2
PERIODS = 4

# ngspice's step control crossed a whole clock edge in one or two steps and
# let flops of the idle bank change (design note 48). A source of no load
# puts a time point every 100 ps over the first 4 ns of each edge, where all
# of the logic's switching lies.
MARK_STEP = 100e-12
MARK_SPAN = 4e-9

# Outputs in RUN with no pulse: held low, held high, or one rise a period
IDLE_LOW = ["g0", "g1", "g2", "pre_en", "pre_up", "pre_dn", "soft_start", "sns_en", "ton_start", "fc_strobe",
            "zero_timeout"]
IDLE_HIGH = ["g3", "damp"]
IDLE_TOGGLING = ["reg_strobe"]

# Logic supply in the mapped run: (source, sign). The twin clock buffer's
# draw is already in the converter run, so it is taken off.
LOGIC_SUPPLIES = [("vlogic", 1), ("vclkdrv", 1), ("vclkref", -1)]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|^\s*warning: .*singular|"
                    r"could not find|unknown subckt", re.I | re.M)


def deck_text(deck, header, netlists, fills=None):
    """DECK with the header and NETLISTS in front of its body and each @KEY@ replaced by FILLS[KEY].

    The deck's own .include lines are made absolute from its folder.
    """
    text = deck.read_text()
    for key, value in (fills or {}).items():
        text = text.replace(f"@{key}@", value)
    if "@" in re.sub(r"(?m)^\*.*$", "", text):
        raise BenchError(f"{deck.name} holds a field that no run fills")
    title, _, body = text.partition("\n")
    body = re.sub(r"(?m)^\.include\s+(\S+)",
                  lambda match: f".include {(deck.parent / match[1]).resolve()}", body)
    front = [title, f'.include "{header}"'] + [f'.include "{netlist}"' for netlist in netlists]
    return "\n".join(front) + "\n" + body


def simulate(name, text, folder):
    """Run one deck in FOLDER and return its log; any ngspice error raises."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    found = [line.strip() for line in log.read_text(errors="replace").split("\n") if ERRORS.search(line)]
    if done.returncode or found:
        raise BenchError(f"{name}: ngspice failed ({found[0] if found else 'exit ' + str(done.returncode)}); see {log}")
    return log


# ----------------------------------------------------------------------------
# Converter at no load
# ----------------------------------------------------------------------------

def input_levels(waves, supply, start, stop):
    """Level (0 or 1) of each sequencer input from START to STOP; an input that crosses mid-rail there raises."""
    time = measure.checked_run(waves)
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"the window {start:.3g} s to {stop:.3g} s lies outside the run")
    levels = {}
    for name, node in INPUTS.items():
        wave = measure.within(time, measure.vector(waves, node), start, stop)
        high = wave > supply / 2
        if name not in CHECKED_INPUTS and high.any() and not high.all():
            raise BenchError(f"{name} ({node}) crosses {supply / 2:g} V between {start:.3g} s and {stop:.3g} s, "
                             "so the converter is not idle there")
        levels[name] = int(high[0])
    return levels


def converter(folder, header, netlist, supply):
    """No-load converter power (W), pulses and the sequencer's input levels over the window."""
    link = folder / COSIM.name
    link.unlink(missing_ok=True)
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing; build it with make cosim")
    link.symlink_to(COSIM)
    log = simulate("quiescent", deck_text(ROOT / "benches" / "quiescent.sp", header, [netlist]), folder)
    try:
        waves = measure.read_raw(folder / "quiescent.raw")
        figures = measure.quiescent(waves, BOARD)
        time = measure.checked_run(waves)
        start, stop = measure.whole_periods(time, BOARD.start, BOARD.period)
        levels = input_levels(waves, supply, start, stop)
        seconds = measure.analysis_seconds(log)
    except measure.WaveformError as error:
        raise BenchError(f"quiescent: {error}") from None
    return {"power_w": figures["power_uw"] * 1e-6, "pulses": figures["pulses"], "levels": levels,
            "analysis_s": seconds}


# ----------------------------------------------------------------------------
# Mapped sequencer
# ----------------------------------------------------------------------------

def mapped_cells(path):
    """Kit cells that the mapped netlist instantiates; a garbled netlist raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; build it with make seqmap")
    text = path.read_text(errors="replace")
    if not re.search(r"(?mi)^\.subckt\s+alt3lvl_seq\s", text) or not re.search(r"(?mi)^\.ends\b", text):
        raise BenchError(f"{path} holds no .subckt alt3lvl_seq ... .ends")
    cells = set()
    for line in text.split("\n"):
        if not line.startswith("X"):
            continue
        fields = line.split()
        if len(fields) < 3 or not fields[-1].startswith("sky130_fd_sc_hd__"):
            raise BenchError(f"{path}: unreadable instance line {line!r}")
        if "0" in fields[1:-1]:
            raise BenchError(f"{path}: {fields[0]} has a net named 0, which ngspice joins to ground")
        cells.add(fields[-1])
    if not cells:
        raise BenchError(f"{path} instantiates no kit cell")
    return cells


def check_cells(cells, netlist):
    """Every cell of the mapping must come from the run's cell netlist."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise BenchError(f"{path}: no such cell netlist")
    defined = set(re.findall(r"(?mi)^\.subckt\s+(\S+)", path.read_text(errors="replace")))
    missing = sorted(cells - defined)
    if missing:
        raise BenchError(f"the bench's cell list lacks {len(missing)} cells of the mapping: {' '.join(missing)}")


def time_marks(stop):
    """PWL corners every MARK_STEP over the first MARK_SPAN of each clock edge up to STOP."""
    marks = [0.0]
    edge = CLOCK_FIRST_RISE
    while edge < stop:
        marks += [edge + index * MARK_STEP for index in range(int(round(MARK_SPAN / MARK_STEP)) + 1)]
        edge += BOARD.period / 2
    marks = [mark for mark in marks if mark < stop] + [stop]
    text = " ".join(f"{mark:.7e} 0" for mark in marks)
    return "\n+ ".join(textwrap.wrap(text, 120))


def period_powers(waves, start, periods):
    """Logic supply power (W) of each whole period from START."""
    time = measure.checked_run(waves)
    stop = start + periods * BOARD.period
    if periods < 1 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise BenchError(f"the run from {time[0]:.3g} s to {time[-1]:.3g} s does not hold {periods} periods "
                         f"from {start:.3g} s")
    powers = []
    for index in range(periods):
        begin, end = start + index * BOARD.period, start + (index + 1) * BOARD.period
        energy = 0.0
        for source, sign in LOGIC_SUPPLIES:
            voltage = measure.vector(waves, f"v({source})")
            current = measure.vector(waves, f"i({source})")
            # A source's branch current flows into its positive node.
            energy -= sign * measure.integral(time, voltage * current, begin, end)
        powers.append(energy / BOARD.period)
    return powers


def check_idle(waves, supply, start, periods):
    """The sequencer must sit in RUN with no pulse through the window, or this raises."""
    time = measure.checked_run(waves)
    stop = start + periods * BOARD.period
    wrong = []
    for name in IDLE_LOW + IDLE_HIGH + IDLE_TOGGLING:
        wave = measure.within(time, measure.vector(waves, f"v({name})"), start, stop)
        if name in IDLE_LOW and wave.max() > supply / 2:
            wrong.append(f"{name} rose")
        elif name in IDLE_HIGH and wave.min() < supply / 2:
            wrong.append(f"{name} fell")
        elif name in IDLE_TOGGLING:
            rises = measure.within_window(measure.rising_crossings(time, measure.vector(waves, f"v({name})"),
                                                                   supply / 2), start, stop)
            if len(rises) != periods:
                wrong.append(f"{name} rose {len(rises)} times in {periods} periods")
    if wrong:
        raise BenchError(f"the mapped sequencer is not idle in RUN from {start:.3g} s to {stop:.3g} s: "
                         + ", ".join(wrong))


def run_start(precharge_cycles):
    """Start of the idle window of a build with PRECHARGE_CYCLES."""
    return CLOCK_FIRST_RISE + precharge_cycles * BOARD.period + BOARD.period / 4


def logic_power(folder, header, netlist, levels, mapping=MAPPING, precharge_cycles=SETTLED_PRECHARGE_CYCLES,
                periods=PERIODS):
    """Mean power (W) of the mapped sequencer idle in RUN, with its power by period and analysis time.

    LEVELS gives 0 or 1 for each input of INPUTS. The cell netlist must hold
    every kit cell of the mapping, and PRECHARGE_CYCLES must be the one the
    mapping was built with.
    """
    if set(levels) != set(INPUTS) or any(level not in (0, 1) for level in levels.values()):
        raise BenchError(f"input levels {levels} must give 0 or 1 for each of {', '.join(INPUTS)}")
    check_cells(mapped_cells(mapping), netlist)
    settle = run_start(precharge_cycles)
    stop = settle + periods * BOARD.period
    fills = {"marks": time_marks(stop), "stop": f"{stop:.7e}"}
    fills |= {name: str(level) for name, level in levels.items()}
    text = deck_text(ROOT / "benches" / "quiescent_logic.sp", header, [netlist, pathlib.Path(mapping).resolve()],
                     fills)
    log = simulate("quiescent_logic", text, folder)
    try:
        waves = measure.read_raw(folder / "quiescent_logic.raw")
        supply = float(np.median(measure.vector(waves, "v(vlogic)")))
        check_idle(waves, supply, settle, periods)
        powers = period_powers(waves, settle, periods)
        seconds = measure.analysis_seconds(log)
    except measure.WaveformError as error:
        raise BenchError(f"quiescent_logic: {error}") from None
    if not all(power > 0 for power in powers):
        raise BenchError(f"quiescent_logic: a period drew no power ({powers})")
    return {"power_w": float(np.mean(powers)), "periods_w": powers, "analysis_s": seconds}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"quiescent: the run lacks its corner setting {error}", file=sys.stderr)
        return 1

    try:
        analog = converter(folder, header, netlist, supply)
        logic = logic_power(folder, header, netlist, analog["levels"])
    except BenchError as error:
        print(f"quiescent: {error}", file=sys.stderr)
        return 1

    print("sequencer inputs at no load: " + ", ".join(f"{name} {level}" for name, level in analog["levels"].items()))
    print("logic power by period, uW: " + " ".join(f"{power * 1e6:.4f}" for power in logic["periods_w"]))
    measure.report({"power_uw": (analog["power_w"] + logic["power_w"]) * 1e6,
                    "analog_uw": analog["power_w"] * 1e6,
                    "logic_uw": logic["power_w"] * 1e6,
                    "pulses": analog["pulses"],
                    "analysis_s": analog["analysis_s"],
                    "logic_analysis_s": logic["analysis_s"]})
    return 0


if __name__ == "__main__":
    sys.exit(main())
