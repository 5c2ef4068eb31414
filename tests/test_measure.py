# ----------------------------------------------------------------------------
# test_measure.py  known answers and bad input for measure.py
# ----------------------------------------------------------------------------

import collections
import pathlib
import re

import numpy as np
import pytest

import devices
import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write_binary(path, waves, points=None):
    names = list(waves)
    length = len(waves[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or length}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Binary:")
    table = np.column_stack([waves[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + table.tobytes())
    return path


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def test_binary_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = write_binary(tmp_path / "a.raw", {"time": time, "V(VOUT)": 2 * time})
    waves = measure.read_raw(path)
    assert np.allclose(waves["v(vout)"], 2 * time)


def test_ascii_values():
    waves = measure.read_raw(CASES / "three_points.raw")
    assert list(waves["v(vout)"]) == [1.0, 1.5, 0.5]


@pytest.mark.parametrize("name", ["empty.raw", "cut_header.raw", "garbled_count.raw", "bad_value.raw", "absent.raw"])
def test_bad_files_raise(name):
    with pytest.raises(measure.WaveformError):
        measure.read_raw(CASES / name)


def test_truncated_binary_raises(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = write_binary(tmp_path / "a.raw", {"time": time, "v(vout)": time}, points=20)
    with pytest.raises(measure.WaveformError):
        measure.read_raw(path)


def test_not_finite_raises(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    values = np.ones(11)
    values[4] = np.nan
    with pytest.raises(measure.WaveformError):
        measure.read_raw(write_binary(tmp_path / "a.raw", {"time": time, "v(vout)": values}))


def test_missing_vector_raises():
    with pytest.raises(measure.WaveformError):
        measure.vector({"time": np.zeros(2)}, "v(top)")


def test_command_fails_without_figures(tmp_path, capsys):
    code = measure.main(["quiescent", str(tmp_path / "none.raw"), "--cout", "470e-9", "--cfly", "100e-9",
                         "--coil", "4.7e-6", "--period", "1e-6", "--start", "0"])
    assert code == 1
    assert "=" not in capsys.readouterr().out


def test_command_needs_its_options(tmp_path):
    with pytest.raises(SystemExit):
        measure.main(["steady", str(tmp_path / "none.raw")])


# ----------------------------------------------------------------------------
# Efficiency and power
# ----------------------------------------------------------------------------

def constant(time, value):
    return np.full_like(time, value)


def test_efficiency_known_answer():
    time = np.linspace(0, 10e-6, 1001)
    supplies = [(constant(time, 3.0), constant(time, 0.4e-3)), (constant(time, 1.8), constant(time, 10e-6))]
    load = [(constant(time, 1.0), constant(time, 1e-3))]
    storage = np.zeros_like(time)
    value = measure.efficiency_pct(time, supplies, load, storage, 0, 10e-6)
    assert value == pytest.approx(100 * 1.0e-3 / (1.2e-3 + 18e-6), rel=1e-9)


def test_efficiency_removes_stored_energy():
    # 470 nF charged from 0.99 V to 1.01 V takes 9.4 nJ from the supply.
    time = np.linspace(0, 10e-6, 1001)
    vout = np.linspace(0.99, 1.01, 1001)
    storage = measure.stored_energy([470e-9], [vout], 0.0, np.zeros_like(time))
    stored = 0.5 * 470e-9 * (1.01 ** 2 - 0.99 ** 2)
    supplied = 1e-3 * 10e-6 / 0.8 + stored
    supplies = [(constant(time, 2.5), constant(time, supplied / 2.5 / 10e-6))]
    load = [(constant(time, 1.0), constant(time, 1e-3))]
    assert measure.efficiency_pct(time, supplies, load, storage, 0, 10e-6) == pytest.approx(80.0, rel=1e-6)


def test_efficiency_catches_a_swapped_supply_sign():
    time = np.linspace(0, 1e-6, 11)
    supplies = [(constant(time, 3.0), constant(time, -0.4e-3))]
    load = [(constant(time, 1.0), constant(time, 1e-3))]
    with pytest.raises(measure.WaveformError):
        measure.efficiency_pct(time, supplies, load, np.zeros_like(time), 0, 1e-6)


def test_mean_power_half_duty():
    # 6 mW for half of each 1 us period, so 3 mW mean.
    time = np.linspace(0, 4e-6, 4001)
    current = np.where((time % 1e-6) < 0.5e-6, 2e-3, 0.0)
    power = measure.mean_power(time, [(constant(time, 3.0), current)], np.zeros_like(time), 0, 4e-6)
    assert power == pytest.approx(3e-3, rel=2e-3)


def test_whole_periods():
    time = np.linspace(0, 10.5e-6, 100)
    assert measure.whole_periods(time, 2e-6, 1e-6) == pytest.approx((2e-6, 10e-6))
    with pytest.raises(measure.WaveformError):
        measure.whole_periods(time, 10e-6, 1e-6)


# ----------------------------------------------------------------------------
# Errors, stress and timing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("high, low, worst", [(1.05, 0.97, 5.0), (1.03, 0.95, 5.0)])
def test_worst_error_in_both_orders(high, low, worst):
    time = np.linspace(0, 3e-6, 301)
    wave = np.ones_like(time)
    wave[100] = high
    wave[200] = low
    assert measure.worst_error_pct(time, wave, 1.0, 0, 3e-6) == pytest.approx(worst)


def test_error_against_a_moving_target():
    time = np.linspace(0, 1e-6, 11)
    target = np.linspace(1.25, 1.65, 11)
    wave = target.copy()
    wave[5] *= 1.04
    assert measure.worst_error_pct(time, wave, target, 0, 1e-6) == pytest.approx(4.0)


@pytest.mark.parametrize("first, second", [(1.9, 1.6), (1.6, 1.9)])
def test_device_stress_in_both_orders(first, second):
    ground = np.zeros(5)
    terminals = {"M0": [ground, np.full(5, first)], "M1": [np.full(5, second), ground, ground]}
    volts, name = measure.device_stress(terminals)
    assert volts == pytest.approx(1.9)
    assert name == ("M0" if first > second else "M1")


def test_device_stress_sees_a_negative_pair():
    terminals = {"M2": [np.array([0.0, -0.7, 0.0]), np.array([1.65, 1.65, 1.65])]}
    assert measure.device_stress(terminals)[0] == pytest.approx(2.35)


def test_crossings_tell_the_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(measure.rising_crossings(time, wave, 0.5)) == [0.5, 2.5]
    assert list(measure.falling_crossings(time, wave, 0.5)) == [1.5, 3.5]


def test_settling_known_answer():
    time = np.linspace(0, 100e-6, 10001)
    wave = 1.0 - np.exp(-time / 10e-6)
    expected = -10e-6 * np.log(0.03) - 5e-6
    assert measure.settling_time(time, wave, 1.0, 0.03, 5e-6) == pytest.approx(expected, rel=1e-3)


def test_settling_undershoot_counts():
    time = np.linspace(0, 10e-6, 1001)
    wave = np.ones_like(time)
    wave[(time > 6e-6) & (time < 7e-6)] = 0.9
    assert measure.settling_time(time, wave, 1.0, 0.03, 1e-6) == pytest.approx(7e-6 - 1e-6, abs=1e-8)


def test_settling_outside_at_the_end_is_nan():
    time = np.linspace(0, 10e-6, 101)
    assert np.isnan(measure.settling_time(time, np.full_like(time, 0.9), 1.0, 0.03, 0))


def test_window_keeps_both_ends():
    kept = measure.within_window([1.0, 2.0, 3.0, 4.0], 2.0, 3.0)
    assert list(kept) == [2.0, 3.0]


def test_analysis_time_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 301.25\n")
    assert measure.analysis_seconds(log) == 301.25


def test_analysis_time_missing_raises(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("no such line\n")
    with pytest.raises(measure.WaveformError):
        measure.analysis_seconds(log)
    with pytest.raises(measure.WaveformError):
        measure.analysis_seconds(tmp_path / "none.log")


# ----------------------------------------------------------------------------
# Precharge bench
# ----------------------------------------------------------------------------

STAGE_DECK     = str(CASES / "stage_deck.sp")
CONVERTER_DECK = str(CASES / "converter_deck.sp")


def precharge_waves(time, top, stage):
    vbat = np.full_like(time, 3.0)
    zeros = np.zeros_like(time)
    return {"time": time, "v(vbat)": vbat, "v(top)": np.full_like(time, top), "v(bot)": zeros, "v(lx)": zeros,
            f"v({stage}.g0)": vbat, f"v({stage}.g1)": np.full_like(time, top), f"v({stage}.g2)": zeros,
            f"v({stage}.g3)": np.full_like(time, 1.8), "v(vdd)": np.full_like(time, 1.8), "v(vout)": zeros,
            f"v({stage}.dp)": np.full_like(time, 1.8)}


def precharge_command(path, stage="xpwr"):
    return ["precharge", str(path), "--ramp", "20e-6", "--after", "500e-6", "--stage", stage, "--deck", STAGE_DECK]


@pytest.mark.parametrize("top, error", [(1.545, 3.0), (1.455, 3.0), (1.5, 0.0)])
def test_precharge_known_answer(tmp_path, capsys, top, error):
    time = np.linspace(0, 800e-6, 801)
    path = write_binary(tmp_path / "precharge.raw", precharge_waves(time, top, "xpwr"))
    code = measure.main(precharge_command(path))
    assert code == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["vfly_err_pct"]) == pytest.approx(error, abs=1e-6)
    assert float(figures["vsw_max_v"]) == pytest.approx(1.8)


def test_precharge_check_after_the_run_fails(tmp_path):
    time = np.linspace(0, 400e-6, 401)
    path = write_binary(tmp_path / "precharge.raw", precharge_waves(time, 1.5, "xpwr"))
    assert measure.main(precharge_command(path)) == 1


def test_wrong_stage_path_fails(tmp_path, capsys):
    time = np.linspace(0, 800e-6, 801)
    path = write_binary(tmp_path / "precharge.raw", precharge_waves(time, 1.5, "xpwr"))
    code = measure.main(precharge_command(path, "xdut.xpwr"))
    assert code == 1
    assert "=" not in capsys.readouterr().out


def test_precharge_needs_the_stage(tmp_path):
    with pytest.raises(SystemExit):
        measure.main(["precharge", str(tmp_path / "none.raw"), "--ramp", "20e-6", "--after", "500e-6"])


# ----------------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------------

STAGE = "xdut.xpwr"
VBAT  = 3.3
VFLY  = 1.65
NS    = 1e-9

Pulse = collections.namedtuple("Pulse", "kind current end", defaults=(400 * NS,))


def steps(time, spans, height):
    """Zero, except height over each (begin, end) span, with 1 ns edges centred on the span ends."""
    wave = np.zeros_like(time)
    for begin, end in spans:
        wave += height * np.clip(np.minimum(time - begin, end - time) / NS + 0.5, 0.0, 1.0)
    return wave


def begin_of(index):
    return index * 1e-6 + 100 * NS


def pulse_waves(pulses, step=0.5 * NS):
    """Converter waveforms with one pulse per microsecond, each starting 100 ns into its period.

    An on-time runs from 5 ns to 200 ns after the pulse starts (two shorter ones
    for "double", none for "none"). The zero state follows and ends at the
    pulse's end time with the coil at its given current. An S2 pulse holds M2 on
    from 3 ns on, and ton_start stays high for 600 ns.
    """
    time = np.arange(0.0, len(pulses) * 1e-6 + step / 2, step)
    m1_spans, m0_spans, m2_spans, ton_spans = [], [], [], []
    current = np.zeros_like(time)
    for index, pulse in enumerate(pulses):
        begin = begin_of(index)
        ton_spans.append((begin, begin + 600 * NS))
        on_time = (begin + 5 * NS, begin + 200 * NS)
        if pulse.kind == "s2":
            m0_spans.append(on_time)
            m2_spans.append((begin + 3 * NS, begin + pulse.end))
        else:
            m2_spans.append((begin + 205 * NS, begin + pulse.end))
        if pulse.kind == "s1":
            m1_spans.append(on_time)
        elif pulse.kind == "double":
            m1_spans += [(begin + 5 * NS, begin + 90 * NS), (begin + 110 * NS, begin + 200 * NS)]
        instants = begin + np.array([5 * NS, 200 * NS, pulse.end, pulse.end + 50 * NS])
        current += np.interp(time, instants, [0.0, 30e-3, pulse.current, 0.0], left=0.0, right=0.0)

    bot = steps(time, m0_spans, VBAT - VFLY)
    top = bot + VFLY
    vbat = np.full_like(time, VBAT)
    return {
        "time": time, "v(vbat)": vbat, "v(top)": top, "v(bot)": bot, "v(lx)": bot, "i(l1)": current,
        f"v({STAGE}.g0)": vbat - steps(time, m0_spans, VBAT / 2),
        f"v({STAGE}.g1)": top - steps(time, m1_spans, VFLY),
        f"v({STAGE}.g2)": bot + steps(time, m2_spans, VFLY),
        f"v({STAGE}.g3)": 1.8 - steps(time, m0_spans, 1.8),
        "v(xdut.tonstart)": steps(time, ton_spans, 1.8),
        "v(vout)": np.full_like(time, 1.0), "i(viload)": np.full_like(time, 1e-3),
        "i(vibat)": np.full_like(time, 0.4e-3), "v(vdd)": np.full_like(time, 1.8), "i(vidd)": np.full_like(time, 10e-6),
        f"v({STAGE}.dp)": np.full_like(time, 1.8), "v(xdut.srca)": np.zeros_like(time), "v(xdut.en)": np.zeros_like(time),
        measure.TIMEOUT_NODE: np.zeros_like(time),
    }


def check(waves, start=0.0, stop=None):
    """Pulses with no on-time, pulses with two, and the lowest coil current at an M2 turn-off."""
    missing, extra, currents = measure.pulse_check(waves, STAGE, start, waves["time"][-1] if stop is None else stop)
    return missing, extra, float(np.min(currents))


def test_high_intervals_interpolate_and_mark_cut_ends():
    time = np.arange(6.0)
    wave = np.array([1.0, 0.0, 1.0, 1.0, 0.0, 1.0])
    intervals = measure.high_intervals(time, wave, 0.5)
    assert intervals.shape == (3, 2)
    assert np.isnan(intervals[0, 0]) and np.isnan(intervals[-1, 1])
    assert (intervals[0, 1], intervals[-1, 0]) == (0.5, 4.5)
    assert list(intervals[1]) == [1.5, 3.5]


@pytest.mark.parametrize("kind, no_on_time, extra_on_time", [
    ("s1", 0, 0), ("s2", 0, 0), ("none", 1, 0), ("double", 0, 1)])
def test_each_kind_of_pulse(kind, no_on_time, extra_on_time):
    missing, extra, turnoff = check(pulse_waves([Pulse(kind, -2e-3)]))
    assert (len(missing), len(extra)) == (no_on_time, extra_on_time)
    assert list(missing) + list(extra) == pytest.approx([begin_of(0)] * (no_on_time + extra_on_time))
    assert turnoff == pytest.approx(-2e-3, rel=1e-3)


@pytest.mark.parametrize("kind", ["none", "double"])
@pytest.mark.parametrize("place", [0, 2])
def test_bad_pulse_first_and_last(kind, place):
    pulses = [Pulse("s1", -1e-3), Pulse("s2", -1e-3), Pulse("s1", -1e-3)]
    pulses[place] = Pulse(kind, -1e-3)
    missing, extra, _ = check(pulse_waves(pulses))
    found = missing if kind == "none" else extra
    assert list(found) == pytest.approx([begin_of(place)])
    assert len(missing) + len(extra) == 1


@pytest.mark.parametrize("first, second", [(-2e-3, -4e-3), (-4e-3, -2e-3)])
def test_lowest_turnoff_in_both_orders(first, second):
    _, _, turnoff = check(pulse_waves([Pulse("s1", first), Pulse("s2", second)]))
    assert turnoff == pytest.approx(-4e-3, rel=1e-3)


def test_turnoff_keeps_its_sign():
    # A swapped sign would report -1 mA here.
    _, _, turnoff = check(pulse_waves([Pulse("s1", 1e-3), Pulse("s1", -0.5e-3)]))
    assert turnoff == pytest.approx(-0.5e-3, rel=1e-3)


@pytest.mark.parametrize("gate, swing, counted", [
    ("g1", 0.7 * VFLY, True), ("g1", 0.3 * VFLY, False), ("g0", 0.35 * VBAT, True), ("g0", 0.15 * VBAT, False)])
def test_gate_levels_catch_a_factor_of_two(gate, swing, counted):
    # Each swing lies between the right level and twice or half of it.
    waves = pulse_waves([Pulse("s1" if gate == "g1" else "s2", -1e-3)])
    time = waves["time"]
    reference = waves["v(top)"] if gate == "g1" else waves["v(vbat)"]
    waves[f"v({STAGE}.{gate})"] = reference - steps(time, [(begin_of(0) + 5 * NS, begin_of(0) + 200 * NS)], swing)
    missing, extra, _ = check(waves)
    assert (len(missing), len(extra)) == ((0, 0) if counted else (1, 0))


def test_gate_dip_in_the_zero_state_is_no_on_time():
    waves = pulse_waves([Pulse("s1", -1e-3)])
    dip = steps(waves["time"], [(begin_of(0) + 300 * NS, begin_of(0) + 320 * NS)], 0.4 * VFLY)
    waves[f"v({STAGE}.g1)"] -= dip
    assert len(check(waves)[1]) == 0


def test_end_of_s2_is_not_a_turnoff():
    # M2's gate falls by VBAT/2 with BOT at the end of S2 and must not count.
    waves = pulse_waves([Pulse("s2", -1e-3)])
    assert measure.m2_turnoffs(waves, STAGE) == pytest.approx([begin_of(0) + 400 * NS], abs=0.1 * NS)


def test_m2_off_with_bot_high_is_not_a_zero_current_turnoff():
    waves = pulse_waves([Pulse("s2", -1e-3)])
    gap = steps(waves["time"], [(begin_of(0) + 150 * NS, begin_of(0) + 160 * NS)], VFLY)
    waves[f"v({STAGE}.g2)"] -= gap
    assert measure.m2_turnoffs(waves, STAGE) == pytest.approx([begin_of(0) + 400 * NS], abs=0.1 * NS)


def test_gate_edge_just_before_ton_start_counts():
    waves = pulse_waves([Pulse("s1", -1e-3)])
    waves["v(xdut.tonstart)"] = steps(waves["time"], [(begin_of(0) + 6 * NS, begin_of(0) + 600 * NS)], 1.8)
    missing, extra, _ = check(waves)
    assert (len(missing), len(extra)) == (0, 0)


def test_gate_dip_at_the_start_of_s2_is_not_the_turnoff():
    # M2 turns off early here, at +0.5 mA. A dip of its gate before the coil
    # current rises must not be taken for the turn-off at 0 mA.
    waves = pulse_waves([Pulse("s2", 0.5e-3)])
    dip = steps(waves["time"], [(begin_of(0) + 3.5 * NS, begin_of(0) + 4.5 * NS)], 0.6 * VFLY)
    waves[f"v({STAGE}.g2)"] -= dip
    assert len(measure.m2_turnoffs(waves, STAGE)) == 1
    assert check(waves)[2] == pytest.approx(0.5e-3, rel=1e-3)


def test_turnoff_after_ton_start_falls_belongs_to_its_pulse():
    waves = pulse_waves([Pulse("s1", -1e-3), Pulse("s2", -6.5e-3, end=610 * NS), Pulse("s1", -1e-3)])
    assert check(waves)[2] == pytest.approx(-6.5e-3, rel=1e-3)


def test_pulse_cut_by_the_run_is_left_out():
    waves = pulse_waves([Pulse("s1", -1e-3), Pulse("none", -1e-3)])
    keep = waves["time"] <= begin_of(1) + 100 * NS
    missing, extra, _ = check({name: wave[keep] for name, wave in waves.items()})
    assert (len(missing), len(extra)) == (0, 0)


def test_no_turnoff_raises():
    waves = pulse_waves([Pulse("s1", -1e-3)])
    waves[f"v({STAGE}.g2)"] = waves["v(bot)"].copy()
    with pytest.raises(measure.WaveformError, match="turn-off"):
        check(waves)


@pytest.mark.parametrize("name", ["v(xdut.tonstart)", f"v({STAGE}.g0)", f"v({STAGE}.g1)", f"v({STAGE}.g2)",
                                  "v(bot)", "i(l1)"])
def test_pulse_check_needs_every_vector(name):
    waves = pulse_waves([Pulse("s1", -1e-3)])
    del waves[name]
    with pytest.raises(measure.WaveformError, match=re.escape(name)):
        check(waves)


@pytest.mark.parametrize("start, stop, message", [
    (5e-6, 6e-6, "outside the run"), (0.5e-6, 0.5e-6, "empty"), (0.2e-6, 0.6e-6, "no whole pulse")])
def test_empty_window_raises(start, stop, message):
    with pytest.raises(measure.WaveformError, match=message):
        check(pulse_waves([Pulse("s1", -1e-3)]), start, stop)


def test_garbled_waveforms_raise():
    waves = pulse_waves([Pulse("s1", -1e-3)])
    short = dict(waves, **{"v(bot)": waves["v(bot)"][:-1]})
    with pytest.raises(measure.WaveformError):
        check(short)
    waves["i(l1)"][10] = np.nan
    with pytest.raises(measure.WaveformError):
        check(waves)


# ----------------------------------------------------------------------------
# Steady and load-step commands
# ----------------------------------------------------------------------------

def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_steady_prints_the_pulse_figures(tmp_path, capsys):
    waves = pulse_waves([Pulse("s1", -1.5e-3), Pulse("double", -3e-3), Pulse("s2", -1e-3)])
    path = write_binary(tmp_path / "steady.raw", waves)
    assert measure.main(steady_command(path)) == 0
    figures = printed(capsys)
    assert list(figures) == ["vout_mean_v", "eff_pct", "vout_err_pct", "vfly_err_pct", "vsw_max_v", "vfly_mean_v",
                             "pulses", "s2_pulses", "s1_pulses", "residual_ma", "pulses_no_ontime",
                             "pulses_extra_ontime", "turnoff_min_ma", "turnoff_max_ma", "zero_timeouts"]
    assert (figures["pulses"], figures["s2_pulses"]) == (3, 1)
    assert (figures["pulses_no_ontime"], figures["pulses_extra_ontime"]) == (0, 1)
    assert figures["turnoff_min_ma"] == pytest.approx(-3.0, rel=1e-3)
    assert figures["turnoff_max_ma"] == pytest.approx(-1.0, rel=1e-3)
    assert figures["zero_timeouts"] == 0
    assert figures["vsw_max_v"] == pytest.approx(1.8)


def steady_command(path, start="0"):
    return ["steady", str(path), "--cout", "470e-9", "--cfly", "100e-9", "--coil", "4.7e-6", "--period", "1e-6",
            "--start", start, "--vout", "1.0", "--stage", STAGE, "--deck", CONVERTER_DECK]


def loadstep_command(path, step_end="1e-6", window="0.4e-6"):
    return ["loadstep", str(path), "--start", "0", "--vout", "1.0", "--stage", STAGE, "--deck", CONVERTER_DECK,
            "--step-end", step_end, "--window", window]


def test_loadstep_prints_the_pulse_figures(tmp_path, capsys):
    path = write_binary(tmp_path / "loadstep.raw", pulse_waves([Pulse("none", -2.5e-3), Pulse("s2", -0.5e-3)]))
    assert measure.main(loadstep_command(path)) == 0
    figures = printed(capsys)
    assert list(figures)[:3] == ["vout_err_pct", "vfly_err_pct", "vsw_max_v"]
    assert (figures["pulses_no_ontime"], figures["pulses_extra_ontime"]) == (1, 0)
    assert figures["turnoff_min_ma"] == pytest.approx(-2.5, rel=1e-3)


@pytest.mark.parametrize("fall, drift", [(0.004, 1.6), (-0.004, -1.6)])
def test_loadstep_drift_known_answer(tmp_path, capsys, fall, drift):
    # VOUT moves by -fall volts per microsecond from 0.5 us on. The windows are
    # 0.6 us to 1.0 us and 1.0 us to 1.4 us, so a fall puts their lowest values
    # at 1.0 us and 1.4 us (1.6 mV apart), a rise at 0.6 us and 1.0 us.
    waves = pulse_waves([Pulse("s1", -1e-3), Pulse("s2", -1e-3)])
    time = waves["time"]
    waves["v(vout)"] = 1.0 - fall * np.clip(time - 0.5e-6, 0.0, None) * 1e6
    assert measure.main(loadstep_command(write_binary(tmp_path / "loadstep.raw", waves), "1.4e-6", "0.4e-6")) == 0
    assert printed(capsys)["vout_drift_mv"] == pytest.approx(drift, rel=1e-6)


def test_loadstep_drift_window_outside_the_run_fails(tmp_path):
    waves = pulse_waves([Pulse("s1", -1e-3), Pulse("s2", -1e-3)])
    assert measure.main(loadstep_command(write_binary(tmp_path / "loadstep.raw", waves), "3e-6", "0.4e-6")) == 1
    assert measure.main(loadstep_command(write_binary(tmp_path / "loadstep.raw", waves), "0.5e-6", "0.4e-6")) == 1


def test_loadstep_without_a_turnoff_prints_nothing(tmp_path, capsys):
    waves = pulse_waves([Pulse("s1", -1e-3)])
    waves[f"v({STAGE}.g2)"] = waves["v(bot)"].copy()
    assert measure.main(loadstep_command(write_binary(tmp_path / "loadstep.raw", waves))) == 1
    assert "=" not in capsys.readouterr().out


def test_turnoff_before_the_window_counts(tmp_path, capsys):
    # The window of the efficiency figures starts at the third pulse; a turn-off
    # at -140 mA in the first pulse must still be printed.
    waves = pulse_waves([Pulse("s1", -140e-3), Pulse("s2", -1e-3), Pulse("s1", -1e-3)])
    assert measure.main(steady_command(write_binary(tmp_path / "steady.raw", waves), start="2e-6")) == 0
    assert printed(capsys)["turnoff_min_ma"] == pytest.approx(-140.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(20e-3, -1e-3), (-1e-3, 20e-3)])
def test_highest_turnoff_in_both_orders(tmp_path, capsys, first, second):
    waves = pulse_waves([Pulse("s1", first), Pulse("s2", second)])
    assert measure.main(loadstep_command(write_binary(tmp_path / "loadstep.raw", waves))) == 0
    figures = printed(capsys)
    assert (figures["turnoff_min_ma"], figures["turnoff_max_ma"]) == pytest.approx((-1.0, 20.0), rel=1e-3)


def test_turnoff_at_a_clock_edge_counts():
    # A zero state cut at the clock edge that ends the pulse, 600 ns after its start
    waves = pulse_waves([Pulse("s1", -1e-3), Pulse("s1", -60e-3, end=601 * NS), Pulse("s2", -1e-3)])
    assert check(waves)[2] == pytest.approx(-60e-3, rel=1e-3)


def test_zero_timeouts_are_counted(tmp_path, capsys):
    waves = pulse_waves([Pulse("s1", -1e-3), Pulse("s2", -1e-3), Pulse("s1", -1e-3)])
    waves[measure.TIMEOUT_NODE] = steps(waves["time"], [(0.9e-6, 1.4e-6), (2.9e-6, 3.0e-6)], 1.8)
    assert measure.main(loadstep_command(write_binary(tmp_path / "loadstep.raw", waves))) == 0
    assert printed(capsys)["zero_timeouts"] == 2


def test_missing_timeout_output_fails(tmp_path, capsys):
    waves = pulse_waves([Pulse("s1", -1e-3)])
    del waves[measure.TIMEOUT_NODE]
    assert measure.main(loadstep_command(write_binary(tmp_path / "loadstep.raw", waves))) == 1
    assert "=" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Stress on every device
# ----------------------------------------------------------------------------

def test_stress_counts_the_damper_below_ground(tmp_path, capsys):
    # LX 0.3 V below ground keeps every switch within 1.8 V, but puts 2.1 V
    # between the gate of the off damper pfet (VDD) and its drain.
    waves = pulse_waves([Pulse("s1", -1e-3), Pulse("s2", -1e-3)])
    waves["v(lx)"] = waves["v(lx)"] - steps(waves["time"], [(0.5e-6, 0.52e-6)], 0.3)
    assert measure.main(loadstep_command(write_binary(tmp_path / "loadstep.raw", waves))) == 0
    capture = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in capture.out.splitlines())}
    assert figures["vsw_max_v"] == pytest.approx(2.1)
    assert "xdut.xpwr.xmdp" in capture.err


def test_stress_counts_the_sensor_switch_on_lx():
    # LX at VBAT - VFLY in S2 against a switch gate held 0.4 V below ground
    waves = pulse_waves([Pulse("s2", -1e-3)])
    waves["v(xdut.en)"] = np.full_like(waves["time"], -0.4)
    terminals = measure.stage_terminals(waves, CONVERTER_DECK, STAGE)
    assert measure.device_stress(terminals) == (pytest.approx(VBAT - VFLY + 0.4), "xdut.xmsa")


def test_stress_device_list():
    found = {name: nodes for name, _, nodes in devices.stage_devices([CONVERTER_DECK], STAGE)}
    assert sorted(found) == ["xdut.xmsa", "xdut.xpwr.xm0", "xdut.xpwr.xm1", "xdut.xpwr.xm2", "xdut.xpwr.xm3",
                             "xdut.xpwr.xmdp"]
    assert found["xdut.xpwr.xm1"] == ["lx", "xdut.xpwr.g1", "top", "top"]
    assert found["xdut.xpwr.xm3"] == ["bot", "xdut.xpwr.g3", "0", "0"]


def test_stress_needs_every_terminal(tmp_path, capsys):
    waves = pulse_waves([Pulse("s1", -1e-3)])
    del waves[f"v({STAGE}.dp)"]
    assert measure.main(loadstep_command(write_binary(tmp_path / "loadstep.raw", waves))) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    (".include none.inc\nXdut a b alt3lvl\n", "no such netlist"),
    ("Xdut vbat 0 vdd top bot lx vout nocell\n", "no subcircuit nocell"),
    (".include stage_cells.inc\nXdut vbat 0 vdd top alt3lvl\n", "has 7 ports"),
    (".subckt open a\n", "not closed"),
])
def test_bad_netlists_raise(tmp_path, text, message):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n" + text)
    (tmp_path / "stage_cells.inc").write_text((CASES / "stage_cells.inc").read_text())
    with pytest.raises(devices.NetlistError, match=message):
        devices.stage_devices([deck], STAGE)


def test_stage_without_devices_raises():
    with pytest.raises(devices.NetlistError, match="no transistor"):
        devices.stage_devices([CONVERTER_DECK], "xdut.xnone")


@pytest.mark.parametrize("deck, stage, saves", [
    ("steady.sp", "xdut.xpwr", "stress_xdut.inc"), ("precharge.sp", "xpwr", "stress_xpwr.inc")])
def test_committed_save_lists_are_fresh(tmp_path, deck, stage, saves):
    benches = CASES.parents[1] / "benches"
    library = sorted(str(path) for path in (CASES.parents[1] / "spice").glob("*.spice"))
    output = tmp_path / saves
    assert devices.main(["saves", str(benches / deck), "--library", *library, "--stage", stage,
                         "--output", str(output)]) == 0
    assert output.read_text() == (benches / saves).read_text(), f"benches/{saves} is stale: run make saves"


# ----------------------------------------------------------------------------
# Commutation bench
# ----------------------------------------------------------------------------

def commutation_case(lx_low, settle_spike=0.0):
    time = np.linspace(0, 60e-9, 601)
    waves = precharge_waves(time, 1.65, "xpwr")
    waves["v(lx)"] = -steps(time, [(30e-9, 32e-9)], lx_low) + steps(time, [(1e-9, 3e-9)], settle_spike)
    return waves


def commutation_command(path, cases):
    return ["commutation", str(path), "--cases", str(cases), "--start", "5e-9", "--stage", "xpwr",
            "--deck", STAGE_DECK]


@pytest.mark.parametrize("order", [(0.1, 0.25), (0.25, 0.1)])
def test_commutation_worst_over_cases(tmp_path, capsys, order):
    # The damper pfet's gate sits at VDD (1.8 V), so LX 0.25 V below ground
    # gives 2.05 V in whichever case it falls; a spike before 5 ns is left out.
    for case, low in enumerate(order, start=1):
        write_binary(tmp_path / f"commutation_{case}.raw", commutation_case(low, settle_spike=-1.0))
    assert measure.main(commutation_command(tmp_path / "commutation.raw", 2)) == 0
    assert printed(capsys)["vsw_max_v"] == pytest.approx(2.05)


def test_commutation_missing_case_fails(tmp_path, capsys):
    write_binary(tmp_path / "commutation_1.raw", commutation_case(0.1))
    assert measure.main(commutation_command(tmp_path / "commutation.raw", 2)) == 1
    assert "=" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Idle balance bench
# ----------------------------------------------------------------------------

IDLE_STEP  = 1.8      # % of VBAT/2 over a 1 us leg
IDLE_DRIFT = 0.5      # %/ms


def idle_waves(legs, drift=IDLE_DRIFT, start=-1.0, pulses=()):
    """VFLY error as a drift plus a ramp of IDLE_STEP over each 1 us leg; legs are (instant, +1 up or -1 down)."""
    time = np.linspace(0, 120e-6, 12001)
    error = start + drift * time * 1e3
    up, down, tonstart = (np.zeros_like(time) for _ in range(3))
    for instant, sign in legs:
        inside = (time >= instant) & (time < instant + 1e-6)
        (up if sign > 0 else down)[inside] = 1.8
        error += sign * IDLE_STEP * np.clip((time - instant) / 1e-6, 0.0, 1.0)
    for instant in pulses:
        tonstart[(time >= instant) & (time < instant + 0.3e-6)] = 1.8
    vbat = np.full_like(time, 3.3)
    return {"time": time, "v(vbat)": vbat, "v(vdd)": np.full_like(time, 1.8), "v(top)": 1.65 * (1 + error / 100),
            "v(bot)": np.zeros_like(time), "v(xdut.preu)": up, "v(xdut.pred)": down, "v(xdut.tonstart)": tonstart}


def idle_figures(tmp_path, capsys, waves):
    path = write_binary(tmp_path / "idle.raw", waves)
    assert measure.main(["idle", str(path)]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_idle_known_answer(tmp_path, capsys):
    figures = idle_figures(tmp_path, capsys, idle_waves([(17e-6, 1), (34e-6, -1), (51e-6, 1)]))
    step = IDLE_STEP + IDLE_DRIFT * 1.55e-3
    assert figures["legs"] == 3
    assert figures["wrong_legs"] == 0
    assert figures["step_pct"] == pytest.approx(step, abs=1e-4)
    assert figures["drift_pct_ms"] == pytest.approx(IDLE_DRIFT, rel=1e-3)
    assert "hold_pct" not in figures
    assert figures["vfly_err_pct"] == pytest.approx(abs(-1.0 + IDLE_STEP + IDLE_DRIFT * 0.12), abs=1e-3)


def test_idle_leg_away_from_half_is_wrong(tmp_path, capsys):
    figures = idle_figures(tmp_path, capsys, idle_waves([(17e-6, 1), (34e-6, 1)]))
    assert figures["wrong_legs"] == 1


@pytest.mark.parametrize("drift", [0.5, -0.5])
def test_idle_drift_keeps_no_sign(tmp_path, capsys, drift):
    figures = idle_figures(tmp_path, capsys, idle_waves([(17e-6, 1), (34e-6, -1)], drift=drift))
    assert figures["drift_pct_ms"] == pytest.approx(0.5, rel=1e-3)


def test_idle_window_with_a_pulse_is_left_out(tmp_path, capsys):
    waves = idle_waves([(17e-6, 1), (34e-6, -1), (51e-6, 1)], pulses=[25e-6])
    waves["v(top)"] = np.where((waves["time"] > 24e-6) & (waves["time"] < 30e-6), waves["v(top)"] + 0.1, waves["v(top)"])
    assert idle_figures(tmp_path, capsys, waves)["drift_pct_ms"] == pytest.approx(IDLE_DRIFT, rel=1e-3)


def test_idle_precharge_is_no_leg(tmp_path, capsys):
    waves = idle_waves([(17e-6, 1), (34e-6, -1)])
    first = (waves["time"] > 2e-6) & (waves["time"] < 3.5e-6)
    waves["v(xdut.preu)"][first] = 1.8
    waves["v(xdut.pred)"][first] = 1.8
    assert idle_figures(tmp_path, capsys, waves)["legs"] == 2


def test_idle_needs_the_leg_commands(tmp_path):
    waves = idle_waves([(17e-6, 1), (34e-6, -1)])
    del waves["v(xdut.pred)"]
    assert measure.main(["idle", str(write_binary(tmp_path / "idle.raw", waves))]) == 1


def test_idle_without_a_quiet_window_fails(tmp_path):
    waves = idle_waves([(17e-6, 1)])
    assert measure.main(["idle", str(write_binary(tmp_path / "idle.raw", waves))]) == 1


# ----------------------------------------------------------------------------
# Known answers of each bench command
# ----------------------------------------------------------------------------
# Each test builds a waveform whose figures are worked out by hand in its
# comments, and asserts every figure that a row reads.

def test_precharge_reads_its_own_instant(tmp_path, capsys):
    # TOP rises at 1 V/ms through 1.5 V at 520 us (ramp 20 us + 500 us), so
    # the error is 0 there, 1.33 % at 500 us and 18.7 % at 800 us.
    time = np.linspace(0, 800e-6, 8001)
    waves = precharge_waves(time, 1.5, "xpwr")
    waves["v(top)"] = 1.5 + (time - 520e-6) * 1e3
    assert measure.main(precharge_command(write_binary(tmp_path / "precharge.raw", waves))) == 0
    assert printed(capsys)["vfly_err_pct"] == pytest.approx(0.0, abs=1e-6)


def ramp(time, first, last):
    return first + (last - first) * time / time[-1]


def energy_waves():
    """Three pulses over 3 us with VOUT rising 0.99 V to 1.01 V and VFLY 1.65 V to 1.6995 V.

    Battery 3.3 V at 8 mA, controller rail 1.8 V at 0.5 mA, load 20 mA.
    """
    waves = pulse_waves([Pulse("s1", -1e-3), Pulse("s2", -1e-3), Pulse("s1", -1e-3)])
    time = waves["time"]
    waves["v(vout)"] = ramp(time, 0.99, 1.01)
    waves["v(top)"] = waves["v(bot)"] + ramp(time, 1.65, 1.6995)
    waves["i(vibat)"] = np.full_like(time, 8e-3)
    waves["i(vidd)"] = np.full_like(time, 0.5e-3)
    waves["i(viload)"] = np.full_like(time, 20e-3)
    return waves


def test_steady_known_answer(tmp_path, capsys):
    waves = energy_waves()
    assert measure.main(steady_command(write_binary(tmp_path / "steady.raw", waves))) == 0
    figures = printed(capsys)

    # Over 3 us: supplied 3.3 * 8 mA * 3 us + 1.8 * 0.5 mA * 3 us = 81.9 nJ;
    # stored 0.5 * 470 nF * (1.01^2 - 0.99^2) = 9.494 nJ in Cout and
    # 0.5 * 100 nF * (1.6995^2 - 1.65^2) = 8.290 nJ in Cfly, none in the coil;
    # delivered 20 mA * 1.0 V mean * 3 us = 60 nJ, so 60 / 64.116 = 93.58 %.
    supplied = 3.3 * 8e-3 * 3e-6 + 1.8 * 0.5e-3 * 3e-6
    stored = 0.5 * 470e-9 * (1.01 ** 2 - 0.99 ** 2) + 0.5 * 100e-9 * (1.6995 ** 2 - 1.65 ** 2)
    assert figures["eff_pct"] == pytest.approx(100 * 60e-9 / (supplied - stored), rel=1e-4)
    assert figures["vout_err_pct"] == pytest.approx(1.0, rel=1e-4)
    assert figures["vfly_err_pct"] == pytest.approx(3.0, rel=1e-4)
    assert figures["vout_mean_v"] == pytest.approx(1.0, rel=1e-6)
    assert figures["vsw_max_v"] == pytest.approx(1.8, rel=1e-6)


def test_loadstep_known_answer(tmp_path, capsys):
    # The same VOUT and VFLY ramps: 1 % and 3 % at the end of the run
    waves = energy_waves()
    assert measure.main(loadstep_command(write_binary(tmp_path / "loadstep.raw", waves), "3e-6", "1e-6")) == 0
    figures = printed(capsys)
    assert figures["vout_err_pct"] == pytest.approx(1.0, rel=1e-4)
    assert figures["vfly_err_pct"] == pytest.approx(3.0, rel=1e-4)
    assert figures["vsw_max_v"] == pytest.approx(1.8, rel=1e-6)

    # VOUT rises, so the lowest of the last window (2 us to 3 us) is above
    # that of the one before (1 us to 2 us) by 20 mV / 3
    assert figures["vout_drift_mv"] == pytest.approx(-20.0 / 3, rel=1e-4)


def quiescent_command(path):
    return ["quiescent", str(path), "--cout", "470e-9", "--cfly", "100e-9", "--coil", "4.7e-6", "--period", "1e-6",
            "--start", "0"]


def test_quiescent_known_answer(tmp_path, capsys):
    # Over 20 us: 3.3 V at 1 uA and 1.8 V at 0.5 uA supply 84 pJ, and VOUT
    # falling from 1.0 V to 0.9999 V gives back 0.5 * 470 nF * (1 - 0.9999^2)
    # = 47.0 pJ, so 131.0 pJ over 20 us is 6.55 uW.
    time = np.linspace(0, 20e-6, 2001)
    waves = {"time": time, "v(vbat)": np.full_like(time, 3.3), "i(vibat)": np.full_like(time, 1e-6),
             "v(vdd)": np.full_like(time, 1.8), "i(vidd)": np.full_like(time, 0.5e-6),
             "v(vout)": ramp(time, 1.0, 0.9999), "v(top)": np.full_like(time, 1.65), "v(bot)": np.zeros_like(time),
             "i(l1)": np.zeros_like(time), "v(xdut.tonstart)": np.zeros_like(time)}
    assert measure.main(quiescent_command(write_binary(tmp_path / "quiescent.raw", waves))) == 0
    figures = printed(capsys)
    given_back = 0.5 * 470e-9 * (1.0 - 0.9999 ** 2)
    assert figures["power_uw"] == pytest.approx((84e-12 + given_back) / 20e-6 * 1e6, rel=1e-4)
    assert figures["pulses"] == 0


def startup_command(path):
    return ["startup", str(path), "--vout", "1.0", "--band", "3", "--stage", STAGE, "--deck", CONVERTER_DECK]


def test_startup_known_answer(tmp_path, capsys):
    # Pulses every 1 us from 0.1 us. VOUT ramps from 0 V at 0.1 us to 1.0 V at
    # 50.1 us, so it enters the 3 % band at 48.6 us, 48.5 us after the first
    # pulse, and stays.
    waves = pulse_waves([Pulse("s1" if k % 2 else "s2", -1e-3) for k in range(60)], step=2 * NS)
    time = waves["time"]
    waves["v(vout)"] = np.clip((time - 0.1e-6) / 50e-6, 0.0, 1.0)
    assert measure.main(startup_command(write_binary(tmp_path / "startup.raw", waves))) == 0
    figures = printed(capsys)
    assert figures["first_pulse_us"] == pytest.approx(0.1, abs=1e-3)
    assert figures["settle_us"] == pytest.approx(48.5, abs=1e-3)
    assert figures["vsw_max_v"] == pytest.approx(1.8, rel=1e-6)
    assert figures["pulses_no_ontime"] == 0


def sensor_waves(threshold_ma):
    """A 10 mA triangle from -10 mA through +10 mA at 20 us, SIGN high above threshold_ma."""
    time = np.linspace(0, 40e-6, 40001)
    current = (10.0 - np.abs(time - 20e-6) * 1e6) * 1e-3
    sign = np.where(current * 1e3 > threshold_ma, 1.8, 0.0)
    supply = np.where(time < 9.5e-6, 20e-6, 50e-6)
    return {"time": time, "v(vdd)": np.full_like(time, 1.8), "i(vil)": current, "v(sign_b)": sign,
            "i(vsense)": supply}


@pytest.mark.parametrize("threshold, wrong", [(0.6, 0.6), (-0.4, 0.4)])
def test_sensor_known_answer(tmp_path, capsys, threshold, wrong):
    # SIGN reads high from threshold on: a late threshold is wrong up to it on
    # the positive side, an early one down to it on the negative side. The
    # supply draws 20 uA until 9.5 us.
    path = write_binary(tmp_path / "sensor.raw", sensor_waves(threshold))
    assert measure.main(["sensor", str(path), "--start", "1e-6", "--stop", "9e-6"]) == 0
    figures = printed(capsys)
    assert figures["wrong_sign_ma"] == pytest.approx(wrong, abs=2e-3)
    assert figures["sensor_current_ua"] == pytest.approx(20.0, rel=1e-6)


def test_sensor_with_an_inverted_sign_is_wrong_everywhere(tmp_path, capsys):
    waves = sensor_waves(0.0)
    waves["v(sign_b)"] = 1.8 - waves["v(sign_b)"]
    assert measure.main(["sensor", str(write_binary(tmp_path / "sensor.raw", waves)), "--start", "1e-6",
                         "--stop", "9e-6"]) == 0
    assert printed(capsys)["wrong_sign_ma"] == pytest.approx(10.0, abs=2e-3)


def vbatgood_waves():
    """VBAT rises at 0.11 V/us to 3.3 V at 30 us, dips to 2.2 V at 40 us and is back at 3.3 V at 50 us."""
    time = np.linspace(0, 60e-6, 6001)
    vbat = np.interp(time, [0, 30e-6, 40e-6, 50e-6, 60e-6], [0.0, 3.3, 2.2, 3.3, 3.3])
    good = np.where(vbat > 2.42, 1.8, 0.0)
    return {"time": time, "v(bat)": vbat, "v(vbat)": vbat, "v(vbgood_buf)": good, "v(vdd)": np.full_like(time, 1.8)}


def test_vbatgood_known_answer(tmp_path, capsys):
    # Decisions at 1 us + k us, readings 0.49 us later. Rising, the reading at
    # 22.49 us (2.474 V) is the first good one, and VBAT at its decision is
    # 2.42 V. In the dip, the decision at 38 us reads 2.366 V, low, and the
    # lowest VBAT at a decision is 2.2 V at 40 us. Rising again, the decision
    # at 42 us (2.42 V) reads good.
    path = write_binary(tmp_path / "vbatgood.raw", vbatgood_waves())
    assert measure.main(["vbatgood", str(path), "--start", "1e-6", "--period", "1e-6"]) == 0
    figures = printed(capsys)
    assert figures["vbatgood_low_v"] == pytest.approx(2.42, abs=1e-6)
    assert figures["vbatgood_rise_v"] == pytest.approx(2.42, abs=1e-6)
    assert figures["vbatgood_dip_low"] == 1
    assert figures["vbatgood_dip_min_v"] == pytest.approx(2.2, abs=1e-6)


@pytest.mark.parametrize("decision, vbat", [(10e-6, 1.1), (39e-6, 2.31)])
def test_vbatgood_false_reading_is_the_low_figure(tmp_path, capsys, decision, vbat):
    # A false good reading, before the first true one or inside the dip, must
    # be the figure
    waves = vbatgood_waves()
    time = waves["time"]
    read = decision + 0.49e-6
    waves["v(vbgood_buf)"] = np.where((time > read - 0.2e-6) & (time < read + 0.1e-6), 1.8, waves["v(vbgood_buf)"])
    path = write_binary(tmp_path / "vbatgood.raw", waves)
    assert measure.main(["vbatgood", str(path), "--start", "1e-6", "--period", "1e-6"]) == 0
    assert printed(capsys)["vbatgood_low_v"] == pytest.approx(vbat, abs=1e-6)


def test_vbatgood_never_good_fails(tmp_path):
    waves = vbatgood_waves()
    waves["v(vbgood_buf)"] = np.zeros_like(waves["time"])
    path = write_binary(tmp_path / "vbatgood.raw", waves)
    assert measure.main(["vbatgood", str(path), "--start", "1e-6", "--period", "1e-6"]) == 1


# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

def test_plots_need_their_runs(tmp_path, capsys):
    import plots
    assert plots.main([str(tmp_path), "--label", "test", "--out", str(tmp_path / "out")]) == 1
    assert "no run folder" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        plots.main([str(tmp_path / "none"), "--label", "test", "--out", str(tmp_path / "out")])


def test_plot_figure_must_be_printed_once(tmp_path):
    import plots
    (tmp_path / "post.log").write_text("eff_pct = 90.5\neff_pct = 91.0\n")
    with pytest.raises(plots.PlotError):
        plots.post_figure(tmp_path, "eff_pct")
    (tmp_path / "post.log").write_text("eff_pct = 90.5\n")
    assert plots.post_figure(tmp_path, "eff_pct") == 90.5


# ----------------------------------------------------------------------------
# No-load bench
# ----------------------------------------------------------------------------

def noload_command(path, start=5e-6):
    return ["noload", str(path), "--start", str(start), "--vout", "1.0"]


def noload_waves(peak_at, peak, vout_peak=1.012):
    """VFLY 1 % over VBAT/2 with one excursion to PEAK % at PEAK_AT, and VOUT rising to VOUT_PEAK."""
    waves = idle_waves([(17e-6, -1), (34e-6, -1)], drift=0.0, start=1.0)
    time = waves["time"]
    error = np.where(np.abs(time - peak_at) < 0.5e-6, peak, 1.0)
    waves["v(top)"] = 1.65 * (1 + error / 100)
    waves["v(vout)"] = 1.0 + (vout_peak - 1.0) * time / time[-1]
    return waves


@pytest.mark.parametrize("peak_at, peak", [(60e-6, 6.5), (100e-6, -7.0)])
def test_noload_known_answer(tmp_path, capsys, peak_at, peak):
    path = write_binary(tmp_path / "noload.raw", noload_waves(peak_at, peak))
    assert measure.main(noload_command(path)) == 0
    figures = printed(capsys)
    assert figures["vfly_err_max_pct"] == pytest.approx(abs(peak), abs=1e-6)
    assert figures["vfly_err_end_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["vout_err_max_pct"] == pytest.approx(1.2, abs=1e-6)
    assert figures["legs"] == 2
    assert figures["pulses"] == 0


def test_noload_leaves_out_the_start(tmp_path, capsys):
    path = write_binary(tmp_path / "noload.raw", noload_waves(2e-6, 9.0))
    assert measure.main(noload_command(path)) == 0
    assert printed(capsys)["vfly_err_max_pct"] == pytest.approx(1.0, abs=1e-6)


def test_noload_start_after_the_run_fails(tmp_path, capsys):
    path = write_binary(tmp_path / "noload.raw", noload_waves(60e-6, 6.5))
    assert measure.main(noload_command(path, start=1e-3)) == 1
    assert "=" not in capsys.readouterr().out


def test_noload_needs_its_options(tmp_path):
    path = write_binary(tmp_path / "noload.raw", noload_waves(60e-6, 6.5))
    with pytest.raises(SystemExit):
        measure.main(["noload", str(path)])
