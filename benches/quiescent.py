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

BUILD = ROOT / "build"
MAPPING = BUILD / "seqmap" / "alt3lvl_seq_settled.spice"
EXTRACTED = BUILD / "seqmap" / "cells_extracted.spice"
SETTLED = BUILD / "cosim" / "alt3lvl_seq_settled.vvp"
REFRESH = BUILD / "cosim" / "alt3lvl_seq_refresh.vvp"
LEG_BENCH = BUILD / "cosim" / "quiescent_legs.vvp"

# Converter runs: the shipped counts, and a leg at every check
CONVERTER_STOP = 200e-6
LEGS_STOP = 150e-6

# A check's own energy is taken from a quarter period before its strobe to
# three periods after it, which holds the strobe, a leg and their settling.
CHECK_BEFORE = 0.25e-6
CHECK_AFTER = 2.75e-6

# Leg rates from the shipped logic around a behavioural flying capacitor,
# counted once the drift taken at reset has given way to the one seen
LEG_SETTLE_MS = 50.0
LEG_SECONDS = 1.0

# Sequencer inputs as the converter buffers them, in the mapped run's names
INPUTS = {"reg_low": "v(xdut.reglow_b)", "fc_high": "v(xdut.fchigh_b)", "vbat_good": "v(xdut.vbgood_b)",
          "il_pos": "v(xdut.sign_b)", "ton_done": "v(xdut.tondone_b)", "zero": "v(xdut.zero_b)"}

# fccomp's output moves at each idle check, so its level is taken at the
# start of the window. The mapped run starts with the converter and holds
# the idle levels below, which the converter run must confirm. FCHIGH is held
# low whatever the converter read, because under the rising drift taken at
# reset a low reading asks for no leg, so the window holds one check alone.
CHECKED_INPUTS = ["fc_high"]
LOGIC_LEVELS = {"reg_low": 0, "fc_high": 0, "vbat_good": 1, "il_pos": 0, "ton_done": 0, "zero": 0}

# Clock of board.inc: rising edges at 0.5 us + k us, falling at 1.0 us + k us
CLOCK_FIRST_RISE = 0.5e-6

# A build with P precharge cycles leaves PRECHARGE at its P-th rising edge
# and soft start two edges later with REGLOW low, so RUN begins at the rising
# edge 0.5 us + P us. The mapping of the settled-start build has P = 2, and
# its first idle check comes 33 us after reset. The logic's check period is
# the whole periods that end CHECK_TAIL after that check's strobe, as many as
# the converter's check period holds, so they start in RUN and hold one
# check, one tick of the idle timers and the periods between.
SETTLED_PRECHARGE_CYCLES = 2
CHECK_TAIL = 1.75e-6
LOGIC_STOP = 35.25e-6

# ngspice's step control crossed a whole clock edge in one or two steps and
# let flops of the idle bank change (design note 48). A source of no load
# puts a time point every 100 ps over the first 4 ns of each edge, where all
# of the logic's switching lies.
MARK_STEP = 100e-12
MARK_SPAN = 4e-9

# Outputs in RUN with no pulse and no leg: held low, held high, or one rise a
# period, except for the idle check's strobe and the decision that it takes
IDLE_LOW = ["g0", "g1", "g2", "pre_en", "pre_up", "pre_dn", "soft_start", "sns_en", "ton_start", "zero_timeout"]
IDLE_HIGH = ["g3", "damp"]
IDLE_TOGGLING = ["reg_strobe"]
IDLE_CHECKS = ["fc_strobe"]

# Logic supply in the mapped run: (source, sign). The twin clock buffer's
# draw is already in the converter run, so it is taken off.
LOGIC_SUPPLIES = [("vlogic", 1), ("vclkdrv", 1), ("vclkref", -1)]

# Estimated wire load of each net of the mapping: the kit Liberty's default
# wire load model ("Small" in sky130_fd_sc_hd__tt_025C_1v80.lib, length in um
# by fanout, then its slope) on first metal at the capacitance per um of the
# OpenROAD flow's sky130hd platform (setRC.tcl, met1).
WIRE_LENGTH_UM = [23.2746, 32.1136, 48.4862, 64.0974, 86.2649, 84.2649]
WIRE_SLOPE_UM = 8.3631
WIRE_F_PER_UM = 1.72375e-16
SUPPLY_NETS = {"VPWR", "VGND"}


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


def launch(name, text, folder):
    """Start one deck in FOLDER; finish() waits for it."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    out = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    return types.SimpleNamespace(name=name, process=process, log=log, out=out)


def finish(run):
    """Wait for a launched deck and return its log; any ngspice error raises."""
    code = run.process.wait()
    run.out.close()
    found = [line.strip() for line in run.log.read_text(errors="replace").split("\n") if ERRORS.search(line)]
    if code or found:
        raise BenchError(f"{run.name}: ngspice failed ({found[0] if found else 'exit ' + str(code)}); see {run.log}")
    return run.log


def link_build(folder, build):
    """Link a co-simulation build into the run folder under its own name."""
    if not build.is_file():
        raise BenchError(f"{build} is missing; build it with make cosim")
    link = folder / build.name
    link.unlink(missing_ok=True)
    link.symlink_to(build)
    return build.name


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


def supply_energy(waves, start, stop):
    """Energy drawn from the battery and VDD pins from START to STOP, in J."""
    time = measure.vector(waves, "time")
    return sum(measure.integral(time, voltage * current, start, stop) for voltage, current in measure.supplies(waves))


def stored_power(waves, start, stop):
    """Supply power less the change of stored energy from START to STOP, in W."""
    time = measure.vector(waves, "time")
    return measure.mean_power(time, measure.supplies(waves), measure.storage(waves, BOARD), start, stop)


def flying_error(waves, instant):
    """VFLY's error from VBAT/2 at INSTANT, in percent."""
    time = measure.vector(waves, "time")
    vbat = measure.value_at(time, measure.vector(waves, "v(vbat)"), instant)
    return (measure.value_at(time, measure.flying_voltage(waves), instant) / (vbat / 2) - 1) * 100


def strobes(waves, node, supply, after):
    """Rises of a strobe through mid-rail from AFTER on."""
    time = measure.vector(waves, "time")
    rises = measure.rising_crossings(time, measure.vector(waves, node), supply / 2)
    return [float(rise) for rise in rises if rise >= after]


def check_periods(waves, supply, want_leg):
    """Whole check periods from BOARD.start, as (begin, end, leg) with leg None, "up" or "down".

    A period runs from a quarter period before one fccomp strobe to the same
    point before the next, and holds no pulse. Periods with a leg are kept
    when WANT_LEG holds, the others when it does not.
    """
    time, _, pulses, legs = measure.refresh_legs(waves)
    rises = strobes(waves, "v(xdut.fcstrobe)", supply, BOARD.start)
    up = measure.vector(waves, "v(xdut.preu)") - measure.vector(waves, "v(vdd)") / 2
    periods = []
    for first, second in zip(rises, rises[1:]):
        begin, end = first - CHECK_BEFORE, second - CHECK_BEFORE
        if any(begin <= pulse < end for pulse in pulses):
            continue
        inside = [rise for rise, _ in legs if begin <= rise < end]
        if len(inside) > 1:
            raise BenchError(f"two legs between the checks at {first:.4g} s and {second:.4g} s")
        leg = None
        if inside:
            leg = "up" if measure.value_at(time, up, inside[0] + 10e-9) > 0 else "down"
        if (leg is not None) == want_leg:
            periods.append((begin, end, leg))
    return periods


def converter(waves, supply):
    """Power, check energy, drift and input levels of the run with the shipped counts."""
    periods = check_periods(waves, supply, want_leg=False)
    if len(periods) < 2:
        raise BenchError(f"the shipped-count run holds {len(periods)} check periods with no leg and no pulse "
                         f"after {BOARD.start:.3g} s, 2 needed")
    span = sum(end - begin for begin, end, _ in periods)
    checked = sum(stored_power(waves, begin, end) * (end - begin) for begin, end, _ in periods) / span
    base_time = sum(end - begin - CHECK_BEFORE - CHECK_AFTER for begin, end, _ in periods)
    base = sum(supply_energy(waves, begin + CHECK_BEFORE + CHECK_AFTER, end) for begin, end, _ in periods) / base_time
    check = float(np.mean([supply_energy(waves, begin, begin + CHECK_BEFORE + CHECK_AFTER)
                           - base * (CHECK_BEFORE + CHECK_AFTER) for begin, _, _ in periods]))
    drift = float(np.mean([(flying_error(waves, end) - flying_error(waves, begin)) / ((end - begin) * 1e3)
                           for begin, end, _ in periods]))
    levels = input_levels(waves, supply, periods[0][0], periods[0][1])
    return {"power_w": checked, "base_w": base, "check_j": check, "drift_pct_ms": drift, "levels": levels,
            "periods": len(periods), "period_s": span / len(periods)}


def legs(waves, supply, shipped):
    """Energy and step of a leg up and a leg down, from the run with a leg at every check."""
    periods = check_periods(waves, supply, want_leg=True)
    found = {"up": [], "down": []}
    for begin, end, leg in periods:
        energy = supply_energy(waves, begin, end) - shipped["base_w"] * (end - begin) - shipped["check_j"]
        step = flying_error(waves, end) - flying_error(waves, begin) - shipped["drift_pct_ms"] * (end - begin) * 1e3
        found[leg].append((energy, step))
    for leg, entries in found.items():
        if not entries:
            raise BenchError(f"the short-count run holds no whole check period with a leg {leg}")
    up = np.array(found["up"])
    down = np.array(found["down"])
    if np.mean(up[:, 1]) <= 0 or np.mean(down[:, 1]) >= 0:
        raise BenchError(f"the legs moved VFLY by {np.mean(up[:, 1]):+.3f} % up and {np.mean(down[:, 1]):+.3f} % "
                         "down, not toward VBAT/2")
    return {"up_j": float(np.mean(up[:, 0])), "down_j": float(np.mean(down[:, 0])),
            "up_pct": float(np.mean(up[:, 1])), "down_pct": float(-np.mean(down[:, 1])),
            "up_count": len(up), "down_count": len(down)}


def leg_rates(drift, step_up, step_down):
    """Checks, legs up and legs down per second of the shipped logic at this drift and these steps."""
    if not LEG_BENCH.is_file():
        raise BenchError(f"{LEG_BENCH} is missing; build it with make cosim")
    arguments = [f"+drift={drift:.6g}", f"+step_up={step_up:.6g}", f"+step_down={step_down:.6g}",
                 f"+settle={LEG_SETTLE_MS:g}", f"+seconds={LEG_SECONDS:g}"]
    done = subprocess.run(["vvp", "-n", str(LEG_BENCH)] + arguments, capture_output=True, text=True)
    found = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", done.stdout))
    needed = ["seconds", "checks", "legs_up", "legs_down", "pulses"]
    if done.returncode or any(name not in found for name in needed):
        raise BenchError(f"the leg-rate run failed (exit {done.returncode}): {(done.stdout + done.stderr)[-400:]}")
    seconds = float(found["seconds"])
    if int(found["pulses"]):
        raise BenchError(f"the leg-rate run started {found['pulses']} pulses at no load")
    return {name: float(found[name]) / seconds for name in ("checks", "legs_up", "legs_down")}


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
    marks = [mark for mark in marks if mark < stop - MARK_STEP / 2] + [stop]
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
    """The sequencer must sit in RUN with no pulse and no leg through the window, with one idle check, or this raises."""
    time = measure.checked_run(waves)
    stop = start + periods * BOARD.period
    wrong = []
    for name in IDLE_LOW + IDLE_HIGH + IDLE_TOGGLING + IDLE_CHECKS:
        wave = measure.within(time, measure.vector(waves, f"v({name})"), start, stop)
        rises = measure.within_window(measure.rising_crossings(time, measure.vector(waves, f"v({name})"),
                                                               supply / 2), start, stop)
        if name in IDLE_LOW and wave.max() > supply / 2:
            wrong.append(f"{name} rose")
        elif name in IDLE_HIGH and wave.min() < supply / 2:
            wrong.append(f"{name} fell")
        elif name in IDLE_TOGGLING and not periods - 2 <= len(rises) <= periods:
            wrong.append(f"{name} rose {len(rises)} times in {periods} periods")
        elif name in IDLE_CHECKS and len(rises) != 1:
            wrong.append(f"{name} rose {len(rises)} times, once expected")
    if wrong:
        raise BenchError(f"the mapped sequencer is not idle in RUN from {start:.3g} s to {stop:.3g} s: "
                         + ", ".join(wrong))


def run_start(precharge_cycles):
    """Start of RUN, a quarter period after its first rising edge, in a build with PRECHARGE_CYCLES."""
    return CLOCK_FIRST_RISE + precharge_cycles * BOARD.period + BOARD.period / 4


def wire_loads(path):
    """The mapping with a wire capacitor on every net that drives a load, and the nets' total capacitance (F)."""
    text = pathlib.Path(path).read_text(errors="replace")
    header = re.search(r"(?mi)^\.subckt\s+alt3lvl_seq\s+(.*)$", text)
    ends = re.search(r"(?mi)^\.ends\b.*$", text)
    if not header or not ends:
        raise BenchError(f"{path} holds no .subckt alt3lvl_seq ... .ends")
    pins = {}
    for net in header[1].split():
        pins[net] = pins.get(net, 0) + 1
    for line in text[header.end():ends.start()].split("\n"):
        if line.startswith("X"):
            for net in line.split()[1:-1]:
                pins[net] = pins.get(net, 0) + 1
    lines, total = [], 0.0
    for index, (net, count) in enumerate(sorted(pins.items())):
        fanout = count - 1
        if net in SUPPLY_NETS or fanout < 1:
            continue
        if fanout <= len(WIRE_LENGTH_UM):
            length = WIRE_LENGTH_UM[fanout - 1]
        else:
            length = WIRE_LENGTH_UM[-1] + WIRE_SLOPE_UM * (fanout - len(WIRE_LENGTH_UM))
        capacitance = length * WIRE_F_PER_UM
        total += capacitance
        lines.append(f"Cwire{index} {net} VGND {capacitance:.4e}")
    if not lines:
        raise BenchError(f"{path}: no net of the mapping drives a load")
    loaded = text[:ends.start()] + "* estimated wire loads\n" + "\n".join(lines) + "\n" + text[ends.start():]
    return loaded, total


def launch_logic(folder, header, levels, mapping=MAPPING, cells=EXTRACTED, stop=LOGIC_STOP):
    """Start the mapped sequencer on extracted kit cells with wire loads, at the idle input LEVELS."""
    if set(levels) != set(INPUTS) or any(level not in (0, 1) for level in levels.values()):
        raise BenchError(f"input levels {levels} must give 0 or 1 for each of {', '.join(INPUTS)}")
    if not pathlib.Path(cells).is_file():
        raise BenchError(f"{cells} is missing; build it with make seqcells")
    check_cells(mapped_cells(mapping) | {"sky130_fd_sc_hd__buf_2"}, cells)
    loaded, wiring = wire_loads(mapping)
    (folder / "alt3lvl_seq_loaded.spice").write_text(loaded)
    fills = {"marks": time_marks(stop), "stop": f"{stop:.7e}"}
    fills |= {name: str(level) for name, level in levels.items()}
    text = deck_text(ROOT / "benches" / "quiescent_logic.sp", header,
                     [pathlib.Path(cells).resolve(), folder / "alt3lvl_seq_loaded.spice"], fills)
    return launch("quiescent_logic", text, folder), wiring


def logic_power(folder, run, check_period, precharge_cycles=SETTLED_PRECHARGE_CYCLES):
    """Mean power (W) of the mapped sequencer over one check period in RUN, with its power by period.

    CHECK_PERIOD is the converter's, in s. PRECHARGE_CYCLES must be the one
    the mapping was built with.
    """
    log = finish(run)
    try:
        waves = measure.read_raw(folder / "quiescent_logic.raw")
        supply = float(np.median(measure.vector(waves, "v(vlogic)")))
        checks = strobes(waves, "v(fc_strobe)", supply, run_start(precharge_cycles))
        if not checks:
            raise BenchError("quiescent_logic: no idle check in RUN")
        periods = int(round(check_period / BOARD.period))
        start = checks[0] + CHECK_TAIL - periods * BOARD.period
        if start < run_start(precharge_cycles) - 1e-9:
            raise BenchError(f"quiescent_logic: a check period of {periods} cycles before the check at "
                             f"{checks[0]:.4g} s starts before RUN")
        check_idle(waves, supply, start, periods)
        powers = period_powers(waves, start, periods)
        seconds = measure.analysis_seconds(log)
    except measure.WaveformError as error:
        raise BenchError(f"quiescent_logic: {error}") from None
    if not all(power > 0 for power in powers):
        raise BenchError(f"quiescent_logic: a period drew no power ({powers})")
    return {"power_w": float(np.mean(powers)), "periods_w": powers, "analysis_s": seconds}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def analysed(name, folder, run):
    """Waveforms and analysis time of a finished converter run."""
    log = finish(run)
    try:
        waves = measure.read_raw(folder / f"{name}.raw")
        measure.checked_run(waves)
        return waves, measure.analysis_seconds(log)
    except measure.WaveformError as error:
        raise BenchError(f"{name}: {error}") from None


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"quiescent: the run lacks its corner setting {error}", file=sys.stderr)
        return 1

    try:
        deck = ROOT / "benches" / "quiescent.sp"
        shipped_run = launch("quiescent", deck_text(deck, header, [netlist], {
            "build": link_build(folder, SETTLED), "run": "quiescent", "stop": f"{CONVERTER_STOP:.7e}"}), folder)
        legs_run = launch("quiescent_legs", deck_text(deck, header, [netlist], {
            "build": link_build(folder, REFRESH), "run": "quiescent_legs", "stop": f"{LEGS_STOP:.7e}"}), folder)
        logic_run, wiring = launch_logic(folder, header, LOGIC_LEVELS)

        waves, seconds = analysed("quiescent", folder, shipped_run)
        shipped = converter(waves, supply)
        differ = [name for name in INPUTS if name not in CHECKED_INPUTS
                  and shipped["levels"][name] != LOGIC_LEVELS[name]]
        if differ:
            raise BenchError(f"the converter at no load holds {', '.join(differ)} away from the mapped run's levels")
        pulses = len(measure.refresh_legs(waves)[2])
        leg = legs(analysed("quiescent_legs", folder, legs_run)[0], supply, shipped)
        rates = leg_rates(shipped["drift_pct_ms"], leg["up_pct"], leg["down_pct"])
        logic = logic_power(folder, logic_run, shipped["period_s"])
    except (BenchError, measure.WaveformError) as error:
        print(f"quiescent: {error}", file=sys.stderr)
        return 1

    legs_w = rates["legs_up"] * leg["up_j"] + rates["legs_down"] * leg["down_j"]
    print("sequencer inputs at no load: " + ", ".join(f"{name} {level}" for name, level in shipped["levels"].items()))
    print("logic power by period, uW: " + " ".join(f"{power * 1e6:.4f}" for power in logic["periods_w"]))
    measure.report({"power_uw": (shipped["power_w"] + logic["power_w"] + legs_w) * 1e6,
                    "analog_uw": shipped["power_w"] * 1e6,
                    "logic_uw": logic["power_w"] * 1e6,
                    "legs_uw": legs_w * 1e6,
                    "base_uw": shipped["base_w"] * 1e6,
                    "check_pj": shipped["check_j"] * 1e12,
                    "check_period_us": shipped["period_s"] * 1e6,
                    "check_periods": shipped["periods"],
                    "drift_pct_ms": shipped["drift_pct_ms"],
                    "leg_up_nj": leg["up_j"] * 1e9,
                    "leg_down_nj": leg["down_j"] * 1e9,
                    "leg_up_pct": leg["up_pct"],
                    "leg_down_pct": leg["down_pct"],
                    "checks_per_s": rates["checks"],
                    "legs_up_per_s": rates["legs_up"],
                    "legs_down_per_s": rates["legs_down"],
                    "wiring_ff": wiring * 1e15,
                    "pulses": pulses,
                    "analysis_s": seconds,
                    "logic_analysis_s": logic["analysis_s"]})
    return 0


if __name__ == "__main__":
    sys.exit(main())
