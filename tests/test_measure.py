# ----------------------------------------------------------------------------
# test_measure.py  known answers and bad input for measure.py
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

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
def test_switch_stress_in_both_orders(first, second):
    ground = np.zeros(5)
    terminals = {"M0": [ground, np.full(5, first)], "M1": [np.full(5, second), ground, ground]}
    volts, name = measure.switch_stress(terminals)
    assert volts == pytest.approx(1.9)
    assert name == ("M0" if first > second else "M1")


def test_switch_stress_sees_a_negative_pair():
    terminals = {"M2": [np.array([0.0, -0.7, 0.0]), np.array([1.65, 1.65, 1.65])]}
    assert measure.switch_stress(terminals)[0] == pytest.approx(2.35)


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

def precharge_waves(time, top, stage):
    vbat = np.full_like(time, 3.0)
    zeros = np.zeros_like(time)
    return {"time": time, "v(vbat)": vbat, "v(top)": np.full_like(time, top), "v(bot)": zeros, "v(lx)": zeros,
            f"v({stage}.g0)": vbat, f"v({stage}.g1)": np.full_like(time, top), f"v({stage}.g2)": zeros,
            f"v({stage}.g3)": np.full_like(time, 1.8)}


@pytest.mark.parametrize("top, error", [(1.545, 3.0), (1.455, 3.0), (1.5, 0.0)])
def test_precharge_known_answer(tmp_path, capsys, top, error):
    time = np.linspace(0, 800e-6, 801)
    path = write_binary(tmp_path / "precharge.raw", precharge_waves(time, top, "xpwr"))
    code = measure.main(["precharge", str(path), "--ramp", "20e-6", "--after", "500e-6", "--stage", "xpwr"])
    assert code == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["vfly_err_pct"]) == pytest.approx(error, abs=1e-6)
    assert float(figures["vsw_max_v"]) == pytest.approx(1.8)


def test_precharge_check_after_the_run_fails(tmp_path):
    time = np.linspace(0, 400e-6, 401)
    path = write_binary(tmp_path / "precharge.raw", precharge_waves(time, 1.5, "xpwr"))
    assert measure.main(["precharge", str(path), "--ramp", "20e-6", "--after", "500e-6", "--stage", "xpwr"]) == 1


def test_wrong_stage_path_fails(tmp_path, capsys):
    time = np.linspace(0, 800e-6, 801)
    path = write_binary(tmp_path / "precharge.raw", precharge_waves(time, 1.5, "xpwr"))
    code = measure.main(["precharge", str(path), "--ramp", "20e-6", "--after", "500e-6", "--stage", "xdut.xpwr"])
    assert code == 1
    assert "=" not in capsys.readouterr().out


def test_precharge_needs_the_stage(tmp_path):
    with pytest.raises(SystemExit):
        measure.main(["precharge", str(tmp_path / "none.raw"), "--ramp", "20e-6", "--after", "500e-6"])
