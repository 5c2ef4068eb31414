#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py  converter figures from ngspice waveforms
# ----------------------------------------------------------------------------
"""Efficiency, ripple, error, stress and timing figures of the alt3lvl benches.

Each bench writes its waveforms with ngspice's `write` command, and this module
prints the figures as `name = value` lines for the sign-off tool.
"""

import argparse
import pathlib
import re
import sys

import numpy as np

import devices


class WaveformError(Exception):
    """A waveform file that is missing, empty or cannot be read."""


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def read_raw(path):
    """Read an ngspice raw file (binary or ASCII) into {name: array}, names in lower case."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    data = path.read_bytes()
    if not data:
        raise WaveformError(f"{path}: the waveform file is empty")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"{path}: the header ends before the data")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _header_int(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise WaveformError(f"{path}: the list of variables is cut short")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3 or not fields[0].isdigit():
                    raise WaveformError(f"{path}: unreadable variable line {fields!r}")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
        elif key:
            header[key] = value.strip()
        if len(header) > 50:
            raise WaveformError(f"{path}: not an ngspice raw file")

    count = _header_int(header, "no. variables", path)
    points = _header_int(header, "no. points", path)
    if "complex" in header.get("flags", "").lower():
        raise WaveformError(f"{path}: complex data; a transient is expected")
    if count < 2 or points < 2 or len(names) != count:
        raise WaveformError(f"{path}: {count} variables and {points} points; a transient needs two or more of each")

    if key == "binary":
        body = data[position:]
        if len(body) < 8 * count * points:
            raise WaveformError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
        table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        words = data[position:].decode("ascii", errors="replace").split()
        try:
            table = _ascii_values(words, count, points)
        except ValueError as error:
            raise WaveformError(f"{path}: unreadable value ({error})") from None

    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: the waveforms hold values that are not finite")
    waves = {name: table[:, index].copy() for index, name in enumerate(names)}
    time = waves.get("time")
    if time is None:
        raise WaveformError(f"{path}: no time vector; a transient is expected")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return waves


def _header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: the header has no readable '{key}'") from None


def _ascii_values(words, count, points):
    """ASCII raw data: each point is its index followed by count values."""
    values = []
    index = 0
    while index < len(words):
        int(words[index])
        row = [float(word) for word in words[index + 1:index + 1 + count]]
        if len(row) != count:
            raise ValueError("a point is cut short")
        values.append(row)
        index += 1 + count
    if len(values) != points:
        raise ValueError(f"{len(values)} points, {points} expected")
    return np.array(values)


def vector(waves, name):
    """One waveform by name; a missing one is an error, never a zero."""
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveformError(f"the waveforms hold no {name}; they hold {', '.join(sorted(waves))}") from None


# ----------------------------------------------------------------------------
# Windows and integrals
# ----------------------------------------------------------------------------

def whole_periods(time, start, period):
    """The window from start that holds the largest whole number of periods."""
    if period <= 0:
        raise ValueError("the period must be positive")
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if start < time[0] or count < 1:
        raise WaveformError(f"the run from {time[0]:.3g} s to {time[-1]:.3g} s holds no whole period after {start:.3g} s")
    return start, start + count * period


def value_at(time, wave, instant):
    return float(np.interp(instant, time, wave))


def integral(time, wave, start, stop):
    """Trapezoidal integral of a waveform from start to stop, with the ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, wave, start)], wave[inside], [value_at(time, wave, stop)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def within(time, wave, start, stop):
    """The samples of a waveform from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    return np.concatenate(([value_at(time, wave, start)], wave[inside], [value_at(time, wave, stop)]))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def stored_energy(capacitances, voltages, coil, current):
    """(1/2) C V^2 of each capacitor plus (1/2) L I^2 of the coil."""
    energy = 0.5 * coil * current ** 2
    for capacitance, voltage in zip(capacitances, voltages):
        energy = energy + 0.5 * capacitance * voltage ** 2
    return energy


def efficiency_pct(time, supplies, load, storage, start, stop):
    """Load energy over supply energy less the change of stored energy, in percent.

    supplies and load are lists of (voltage, current) pairs; storage is the
    stored energy as a waveform.
    """
    supplied = sum(integral(time, voltage * current, start, stop) for voltage, current in supplies)
    delivered = sum(integral(time, voltage * current, start, stop) for voltage, current in load)
    spent = supplied - (value_at(time, storage, stop) - value_at(time, storage, start))
    if spent <= 0:
        raise WaveformError(f"the supplies gave {spent:.3g} J net over the window, so no efficiency can be formed")
    return 100.0 * delivered / spent


def mean_power(time, supplies, storage, start, stop):
    """Supply power less the change of stored energy, averaged over the window."""
    supplied = sum(integral(time, voltage * current, start, stop) for voltage, current in supplies)
    stored = value_at(time, storage, stop) - value_at(time, storage, start)
    return (supplied - stored) / (stop - start)


def mean(time, wave, start, stop):
    return integral(time, wave, start, stop) / (stop - start)


def worst_error_pct(time, wave, target, start, stop):
    """Largest deviation of a waveform from its target (a number or a waveform), in percent of the target."""
    samples = within(time, wave, start, stop)
    reference = within(time, target, start, stop) if np.ndim(target) else np.full_like(samples, target)
    if np.any(reference <= 0):
        raise WaveformError("the target of an error figure is not positive")
    return float(np.max(np.abs(samples - reference) / reference) * 100.0)


def device_stress(terminals, time=None, start=None, stop=None):
    """Largest voltage between any two terminals of any device.

    terminals maps a device name to its list of terminal waveforms; returns (volts, device).
    """
    worst, where = -np.inf, ""
    for name, waves in terminals.items():
        if len(waves) < 2:
            raise ValueError(f"device {name} needs two or more terminals")
        for first in range(len(waves)):
            for second in range(first + 1, len(waves)):
                difference = waves[first] - waves[second]
                if time is not None:
                    difference = within(time, difference, start, stop)
                stress = float(np.max(np.abs(difference)))
                if stress > worst:
                    worst, where = stress, name
    return worst, where


def rising_crossings(time, wave, level):
    """Instants at which a waveform rises through a level, interpolated."""
    below = wave[:-1] < level
    above = wave[1:] >= level
    index = np.nonzero(below & above)[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def falling_crossings(time, wave, level):
    return rising_crossings(time, -wave, -level)


def high_intervals(time, wave, level):
    """Begin and end of each stretch in which a waveform is above a level, as the rows of an (n, 2) array.

    The ends are interpolated. A stretch cut by the start or the end of the run
    has nan at that end.
    """
    high = wave > level
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    begins, ends = (time[index] + (level - wave[index]) * (time[index + 1] - time[index])
                    / (wave[index + 1] - wave[index]) for index in (rises, falls))
    if high[0]:
        begins = np.concatenate(([np.nan], begins))
    if high[-1]:
        ends = np.concatenate((ends, [np.nan]))
    return np.column_stack((begins, ends))


def settling_time(time, wave, target, tolerance, start):
    """Time from start until the waveform enters target +- tolerance and stays there to the end of the run.

    Returns nan when the waveform is outside the band at the end of the run.
    """
    after = time >= start
    outside = np.abs(wave[after] - target) > tolerance
    if outside[-1]:
        return float("nan")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times, values = time[after], wave[after]
    edge = target + np.sign(values[last] - target) * tolerance
    crossing = times[last] + (edge - values[last]) * (times[last + 1] - times[last]) / (values[last + 1] - values[last])
    return float(crossing - start)


# ----------------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------------

# An on-time is looked for from 2 ns before ton_start rises, because the gate
# commands leave the sequencer on the same edge through their own buffers.
GATE_LEAD = 2e-9

# A fall of M2's drive counts as a turn-off once it has stayed low this long.
M2_HOLD = 5e-9

# Status output of the sequencer, high for a half period after each zero
# state that it ended on its bound of clock edges
TIMEOUT_NODE = "v(xdut.ztimeout)"


def checked_run(waves):
    """The time vector, once every waveform is known to share it and to be finite."""
    time = vector(waves, "time")
    for name, wave in waves.items():
        if np.shape(wave) != np.shape(time) or not np.all(np.isfinite(wave)):
            raise WaveformError(f"{name} does not match the time vector or holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time runs backwards")
    return time


def pulse_intervals(waves):
    """Begin and end of every pulse in the run, as the rows of an (n, 2) array.

    A pulse lasts while ton_start is high, from its start to the clock edge at
    which the sequencer returns to IDLE.
    """
    return high_intervals(vector(waves, "time"), vector(waves, "v(xdut.tonstart)"), 0.9)


def on_time_starts(waves, stage):
    """Instants at which an on-time starts, with M1 (S1) or M0 (S2) turning on.

    M1 counts as on while its gate is more than half the flying voltage below
    TOP, and M0 while its gate is more than a quarter of VBAT below VBAT. Each
    level is half of that gate's drive.
    """
    time = vector(waves, "time")
    vbat, top = vector(waves, "v(vbat)"), vector(waves, "v(top)")
    m1_on = (top - vector(waves, f"v({stage}.g1)")) > 0.5 * flying_voltage(waves)
    m0_on = (vbat - vector(waves, f"v({stage}.g0)")) > 0.25 * vbat
    on = m1_on | m0_on
    return time[1:][on[1:] & ~on[:-1]]


def m2_turnoffs(waves, stage):
    """Instants of every zero-current turn-off of M2 in the run.

    That turn-off is the fall of M2's gate drive while BOT is near ground (the
    end of the zero state), after which the drive stays low for M2_HOLD. At the
    end of S2 the gate falls with BOT from VBAT/2, but its drive stays up, so it
    is not taken for a turn-off. A dip of the drive that recovers sooner, as at
    the start of S2, is no turn-off either.
    """
    time = vector(waves, "time")
    bot = vector(waves, "v(bot)")
    drive = vector(waves, f"v({stage}.g2)") - bot
    level = 0.5 * float(np.median(flying_voltage(waves)))
    falls = falling_crossings(time, drive, level)
    returns = rising_crossings(time, drive, level)
    held = np.array([not np.any((returns > fall) & (returns < fall + M2_HOLD)) for fall in falls], dtype=bool)
    near_ground = np.interp(falls, time, bot) < 0.2
    return falls[held & near_ground]


def residual_currents(waves, stage, start, stop):
    """Coil current at each zero-current turn-off of M2 from start to stop, in A."""
    instants = within_window(m2_turnoffs(waves, stage), start, stop)
    return np.interp(instants, vector(waves, "time"), vector(waves, "i(l1)"))


def pulse_check(waves, stage, start, stop):
    """Pulses from start to stop with no on-time or more than one, and the coil current at every M2 turn-off.

    Returns the begin instants of the pulses with no on-time, those of the
    pulses with two or more, and the coil current at every zero-current
    turn-off of M2 from start to stop, in A, whether it ends a pulse at the
    sensor's zero, at a clock edge or anywhere else. Only pulses that begin and
    end inside the window count.
    """
    time = checked_run(waves)
    if not (start < stop and start < time[-1] and stop > time[0]):
        raise WaveformError(f"the window from {start:.4g} s to {stop:.4g} s is empty or lies outside the run "
                            f"from {time[0]:.4g} s to {time[-1]:.4g} s")
    if np.median(flying_voltage(waves)) <= 0 or np.median(vector(waves, "v(vbat)")) <= 0:
        raise WaveformError("the flying capacitor or the battery is not charged, so no gate level can be formed")

    intervals = pulse_intervals(waves)
    inside = (intervals[:, 0] >= start) & (intervals[:, 1] <= stop)
    if not np.any(inside):
        raise WaveformError(f"no whole pulse from {start:.4g} s to {stop:.4g} s")
    begins, ends = intervals[inside].T

    # on-times inside each pulse
    starts = on_time_starts(waves, stage)
    counts = np.array([np.count_nonzero((starts >= begin - GATE_LEAD) & (starts <= end))
                       for begin, end in zip(begins, ends)])

    # every M2 turn-off of the window
    turnoffs = within_window(m2_turnoffs(waves, stage), start, stop)
    if not len(turnoffs):
        raise WaveformError(f"no zero-current turn-off of M2 from {start:.4g} s to {stop:.4g} s")
    currents = np.interp(turnoffs, time, vector(waves, "i(l1)"))

    return begins[counts == 0], begins[counts > 1], currents


def zero_timeouts(waves):
    """Zero states that the sequencer ended on its bound of clock edges, from its status output."""
    time = vector(waves, "time")
    level = 0.5 * float(np.median(vector(waves, "v(vdd)")))
    return len(rising_crossings(time, vector(waves, TIMEOUT_NODE), level))


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def stage_terminals(waves, deck, stage):
    """The terminal waveforms of every stressed device of the deck (devices.py), by device path."""
    try:
        found = devices.stage_devices([deck], stage)
    except devices.NetlistError as error:
        raise WaveformError(str(error)) from None
    ground = np.zeros_like(vector(waves, "time"))
    return {name: [ground if node == devices.GROUND else vector(waves, f"v({node})") for node in nodes]
            for name, _, nodes in found}


def stress(waves, options, start, stop):
    """Largest terminal pair of any stressed device from start to stop; the device goes to stderr."""
    volts, device = device_stress(stage_terminals(waves, options.deck, options.stage),
                                  vector(waves, "time"), start, stop)
    print(f"largest terminal pair: {volts:.4f} V on {device}", file=sys.stderr)
    return volts


def flying_voltage(waves):
    return vector(waves, "v(top)") - vector(waves, "v(bot)")


def storage(waves, options):
    return stored_energy([options.cout, options.cfly], [vector(waves, "v(vout)"), flying_voltage(waves)],
                         options.coil, vector(waves, "i(l1)"))


def supplies(waves):
    return [(vector(waves, "v(vbat)"), vector(waves, "i(vibat)")), (vector(waves, "v(vdd)"), vector(waves, "i(vidd)"))]


def within_window(instants, start, stop):
    """The instants from start to stop."""
    instants = np.asarray(instants)
    return instants[(instants >= start) & (instants <= stop)]


def analysis_seconds(path):
    """The analysis time that ngspice's rusage printed into a run log, in s."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such run log")
    found = re.findall(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)", path.read_text(errors="replace"), re.M)
    if not found:
        raise WaveformError(f"{path}: no analysis time in the log")
    return float(found[-1])


def report(figures, out=None):
    # sys.stdout is looked up at each call, so a redirected stream is honoured.
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out or sys.stdout)


def pulse_figures(waves, stage):
    """Pulse and turn-off figures over the whole run, so no event before a measuring window is missed."""
    time = vector(waves, "time")
    no_on_time, extra_on_time, currents = pulse_check(waves, stage, time[0], time[-1])
    return {
        "pulses_no_ontime":    float(len(no_on_time)),
        "pulses_extra_ontime": float(len(extra_on_time)),
        "turnoff_min_ma":      float(np.min(currents)) * 1e3,
        "turnoff_max_ma":      float(np.max(currents)) * 1e3,
        "zero_timeouts":       float(zero_timeouts(waves)),
    }


def steady(waves, options):
    time = vector(waves, "time")
    start, stop = whole_periods(time, options.start, options.period)
    vout = vector(waves, "v(vout)")
    load = [(vout, vector(waves, "i(viload)"))]
    residual = residual_currents(waves, options.stage, start, stop)
    pulse_starts = within_window(rising_crossings(time, vector(waves, "v(xdut.tonstart)"), 0.9), start, stop)
    s2_starts = within_window(falling_crossings(time, vector(waves, f"v({options.stage}.g3)"), 0.9), start, stop)
    figures = {
        "vout_mean_v": mean(time, vout, start, stop),
        "eff_pct": efficiency_pct(time, supplies(waves), load, storage(waves, options), start, stop),
        "vout_err_pct": worst_error_pct(time, vout, options.vout, start, stop),
        "vfly_err_pct": worst_error_pct(time, flying_voltage(waves), vector(waves, "v(vbat)") / 2, start, stop),
        "vsw_max_v": stress(waves, options, start, stop),
        "vfly_mean_v": mean(time, flying_voltage(waves), start, stop),
        "pulses": float(len(pulse_starts)),
        "s2_pulses": float(len(s2_starts)),
        "s1_pulses": float(len(pulse_starts) - len(s2_starts)),
    }
    if len(residual):
        figures["residual_ma"] = float(np.max(np.abs(residual)) * 1e3)
    figures.update(pulse_figures(waves, options.stage))
    return figures


def loadstep(waves, options):
    """Errors over the run from --start, and how far VOUT still fell at the end of the high phase.

    vout_drift_mv is the lowest VOUT of the --window before the high phase
    ends (--step-end) below that of the window before it: positive while the
    output is still falling.
    """
    time = vector(waves, "time")
    start, stop = options.start, time[-1]
    vout = vector(waves, "v(vout)")
    end, window = options.step_end, options.window
    if end > stop or end - 2 * window < start:
        raise WaveformError(f"the high phase end at {end:.3g} s leaves no two windows inside the run")
    last = np.min(within(time, vout, end - window, end))
    before = np.min(within(time, vout, end - 2 * window, end - window))
    return {
        "vout_err_pct": worst_error_pct(time, vout, options.vout, start, stop),
        "vfly_err_pct": worst_error_pct(time, flying_voltage(waves), vector(waves, "v(vbat)") / 2, start, stop),
        "vsw_max_v": stress(waves, options, start, stop),
        "vout_drift_mv": float(before - last) * 1e3,
        **pulse_figures(waves, options.stage),
    }


def startup(waves, options):
    time = vector(waves, "time")
    pulses = rising_crossings(time, vector(waves, "v(xdut.tonstart)"), 0.9)
    if not len(pulses):
        raise WaveformError("the converter never started a pulse")
    settle = settling_time(time, vector(waves, "v(vout)"), options.vout, options.vout * options.band / 100, pulses[0])
    return {"first_pulse_us": pulses[0] * 1e6, "settle_us": settle * 1e6,
            "vsw_max_v": stress(waves, options, time[0], time[-1]), **pulse_figures(waves, options.stage)}


def precharge(waves, options):
    time = vector(waves, "time")
    instant = options.ramp + options.after
    if instant > time[-1]:
        raise WaveformError(f"the run ends at {time[-1]:.3g} s, before the check at {instant:.3g} s")
    vfly = value_at(time, flying_voltage(waves), instant)
    half = value_at(time, vector(waves, "v(vbat)"), instant) / 2
    return {"vfly_err_pct": abs(vfly - half) / half * 100.0, "vsw_max_v": stress(waves, options, time[0], time[-1])}


def quiescent(waves, options):
    time = vector(waves, "time")
    start, stop = whole_periods(time, options.start, options.period)
    power = mean_power(time, supplies(waves), storage(waves, options), start, stop)
    return {"power_uw": power * 1e6,
            "pulses": float(len(rising_crossings(time, vector(waves, "v(xdut.tonstart)"), 0.9)))}


QUIET_LEVEL_PCT   = 0.3       # VFLY errors inside this band may read either way


def refresh_legs(waves):
    """Time, VFLY error (% of VBAT/2), pulse starts and refresh legs of a no-load run.

    A leg is a refresh command that rises while the other leg's command is
    low, so the PRECHARGE at reset, which raises both, is no leg. Each leg is
    (rise, fall), with fall None for a leg still on at the end of the run.
    """
    time = vector(waves, "time")
    half_vdd = vector(waves, "v(vdd)") / 2
    up = vector(waves, "v(xdut.preu)") - half_vdd
    down = vector(waves, "v(xdut.pred)") - half_vdd
    error = (flying_voltage(waves) / (vector(waves, "v(vbat)") / 2) - 1.0) * 100.0
    pulses = rising_crossings(time, vector(waves, "v(xdut.tonstart)") - half_vdd, 0.0)

    legs = []
    for command, other in ((up, down), (down, up)):
        falls = falling_crossings(time, command, 0.0)
        for rise in rising_crossings(time, command, 0.0):
            if value_at(time, other, rise + 10e-9) > 0.0:
                continue
            after = falls[falls > rise]
            legs.append((float(rise), float(after[0]) if len(after) else None))
    legs.sort()
    return time, error, pulses, legs


def idle(waves, options):
    """Refresh legs at no load, their direction and step, and the drift of VFLY between them.

    A leg is counted once it has ended. It is wrong when it moves VFLY further
    from VBAT/2 from outside QUIET_LEVEL_PCT. The drift is the steepest slope
    of the VFLY error in a window from 1 us after a leg to 1 us before the
    next, with no pulse inside.
    """
    time, error, pulses, legs = refresh_legs(waves)
    legs = [(rise, fall) for rise, fall in legs if fall is not None]
    if not legs:
        raise WaveformError("the run holds no refresh leg")

    steps, wrong = [], 0
    for rise, fall in legs:
        before = value_at(time, error, rise - 50e-9)
        moved = value_at(time, error, fall + 500e-9) - before
        steps.append(abs(moved))
        if abs(before) > QUIET_LEVEL_PCT and np.sign(moved) == np.sign(before):
            wrong += 1

    slopes = []
    for (_, fall), (rise, _) in zip(legs[:-1], legs[1:]):
        start, stop = fall + 1e-6, rise - 1e-6
        if stop <= start or np.any((pulses > start) & (pulses < stop)):
            continue
        slopes.append(abs(value_at(time, error, stop) - value_at(time, error, start)) / ((stop - start) * 1e3))
    if not slopes:
        raise WaveformError("no quiet window between two refresh legs")

    return {"legs": float(len(legs)), "wrong_legs": float(wrong), "step_pct": max(steps),
            "drift_pct_ms": max(slopes), "vfly_err_pct": abs(error[-1])}


def noload(waves, options):
    """Largest VFLY and VOUT errors of a no-load run, and its refresh legs and pulses, from --start on."""
    time, error, pulses, legs = refresh_legs(waves)
    if options.start >= time[-1]:
        raise WaveformError(f"the window start {options.start:.3g} s is not inside the run")
    output = (vector(waves, "v(vout)") / options.vout - 1.0) * 100.0
    window = time >= options.start
    return {"vfly_err_max_pct": float(np.max(np.abs(error[window]))),
            "vfly_err_end_pct": float(abs(error[-1])),
            "vout_err_max_pct": float(np.max(np.abs(output[window]))),
            "legs": float(sum(rise >= options.start for rise, _ in legs)),
            "pulses": float(np.count_nonzero(pulses >= options.start))}


def sensor(waves, options):
    """Largest swept current at which SIGN reads the wrong sign, and the sensor's supply current.

    The deck sweeps the current out of LX through i(vil) and feeds the sensor
    through i(vsense). The supply current is the mean over --start to --stop.
    """
    time = vector(waves, "time")
    current_ma = vector(waves, "i(vil)") * 1e3
    sign_high = vector(waves, "v(sign_b)") > vector(waves, "v(vdd)") / 2
    wrong = sign_high != (current_ma > 0)
    if options.stop <= options.start or options.stop > time[-1]:
        raise WaveformError(f"the supply window {options.start:.3g} s to {options.stop:.3g} s is not inside the run")
    return {"wrong_sign_ma": float(np.max(np.abs(current_ma) * wrong)),
            "sensor_current_ua": mean(time, vector(waves, "i(vsense)"), options.start, options.stop) * 1e6}


def vbatgood(waves, options):
    """VBAT-good strobe by strobe over a battery ramp and dip.

    Strobe k decides at --start + k periods, where VBAT is taken, and
    VBAT-good is read through its kit buffer 10 ns before the next rising
    edge, half a period later. The dip starts at the first decision with the
    source more than 0.1 V under its peak so far.
    """
    time = vector(waves, "time")
    count = int(np.floor((time[-1] - options.start - options.period / 2) / options.period)) + 1
    if count < 1:
        raise WaveformError("the run holds no whole strobe")
    decide = options.start + options.period * np.arange(count)
    read = decide + options.period / 2 - 10e-9
    vbat = np.interp(decide, time, vector(waves, "v(vbat)"))
    source = np.interp(decide, time, vector(waves, "v(bat)"))
    good = np.interp(read, time, vector(waves, "v(vbgood_buf)")) > np.interp(read, time, vector(waves, "v(vdd)")) / 2
    if not np.any(good):
        raise WaveformError("no strobe read VBAT-good")
    dip = source < np.maximum.accumulate(source) - 0.1
    dip = np.cumsum(dip) > 0
    return {"vbatgood_low_v": float(np.min(vbat[good])), "vbatgood_rise_v": float(vbat[good][0]),
            "vbatgood_dip_low": float(np.any(dip & ~good)),
            "vbatgood_dip_min_v": float(np.min(vbat[dip])) if np.any(dip) else 1e3}


def commutation(waves, options):
    """Largest terminal pair of any stressed device over every case of the commutation bench.

    Each case is a run of its own, written to RAW with _1, _2 ... before its
    extension. The first --start seconds of a case are left out, because its
    operating point holds LX at the preload voltage.
    """
    raw = pathlib.Path(options.raw)
    worst = -np.inf
    for case in range(1, options.cases + 1):
        case_waves = read_raw(raw.with_name(f"{raw.stem}_{case}{raw.suffix}"))
        time = vector(case_waves, "time")
        worst = max(worst, stress(case_waves, options, options.start, time[-1]))
    return {"vsw_max_v": worst}


BENCHES = {"steady": steady, "commutation": commutation, "loadstep": loadstep, "startup": startup, "precharge": precharge,
           "quiescent": quiescent, "idle": idle, "noload": noload, "sensor": sensor,
           "vbatgood": vbatgood}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one alt3lvl bench from its waveform file.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("raw", help="ngspice raw file written by the bench")
    parser.add_argument("--cout", type=float, default=None, help="output capacitance, F")
    parser.add_argument("--cfly", type=float, default=None, help="flying capacitance, F")
    parser.add_argument("--coil", type=float, default=None, help="coil inductance, H")
    parser.add_argument("--period", type=float, default=None, help="clock period, s")
    parser.add_argument("--start", type=float, default=None, help="start of the measuring window, s")
    parser.add_argument("--stop", type=float, default=None, help="end of the measuring window, s")
    parser.add_argument("--vout", type=float, default=None, help="nominal output, V")
    parser.add_argument("--band", type=float, default=None, help="settling band, % of the nominal output")
    parser.add_argument("--ramp", type=float, default=None, help="start of the battery ramp, s")
    parser.add_argument("--after", type=float, default=None, help="check time after the ramp starts, s")
    parser.add_argument("--stage", default=None, help="instance path of the power stage, such as xdut.xpwr")
    parser.add_argument("--step-end", type=float, default=None, help="end of the load step's high phase, s")
    parser.add_argument("--window", type=float, default=None, help="each of the two windows before --step-end, s")
    parser.add_argument("--cases", type=int, default=None, help="number of commutation cases")
    parser.add_argument("--deck", default=None, help="the run's deck, whose devices the stress figure counts")
    parser.add_argument("--log", default=None, help="run log holding the analysis time")
    options = parser.parse_args(argv)

    needed = {"steady": ["cout", "cfly", "coil", "period", "start", "vout", "stage", "deck"],
              "loadstep": ["start", "vout", "stage", "deck", "step_end", "window"],
              "startup": ["vout", "band", "stage", "deck"],
              "precharge": ["ramp", "after", "stage", "deck"],
              "quiescent": ["cout", "cfly", "coil", "period", "start"],
              "commutation": ["cases", "start", "stage", "deck"],
              "idle": [],
              "noload": ["start", "vout"],
              "sensor": ["start", "stop"],
              "vbatgood": ["start", "period"]}[options.bench]
    missing = [name for name in needed if getattr(options, name) is None]
    if missing:
        parser.error(f"{options.bench} needs {', '.join('--' + name for name in missing)}")
    if options.window is not None and options.window <= 0:
        parser.error("--window must be positive")
    if options.cases is not None and options.cases < 1:
        parser.error("--cases must be 1 or more")

    try:
        waves = None if options.bench == "commutation" else read_raw(options.raw)
        figures = BENCHES[options.bench](waves, options)
        if options.log is not None:
            figures["analysis_s"] = analysis_seconds(options.log)
    except WaveformError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    report({f"{name}": value for name, value in figures.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
