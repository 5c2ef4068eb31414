# ----------------------------------------------------------------------------
# test_quiescent.py  known answers and bad input for quiescent.py
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import measure
import quiescent

SUPPLY = 1.8


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def idle_waves(periods=6, points_per_period=200):
    """A mapped run idle in RUN from 0 s: reg_strobe high in the first half of each period, one check at 1.3 us."""
    time = np.linspace(0, periods * 1e-6, periods * points_per_period + 1)
    waves = {"time": time}
    for name in quiescent.IDLE_LOW:
        waves[f"v({name})"] = np.zeros_like(time)
    for name in quiescent.IDLE_HIGH:
        waves[f"v({name})"] = np.full_like(time, SUPPLY)
    phase = (time % 1e-6) / 1e-6
    waves["v(reg_strobe)"] = np.where((phase > 0.3) & (phase < 0.8), SUPPLY, 0.0)
    waves["v(fc_strobe)"] = np.where((time > 1.3e-6) & (time < 1.8e-6), SUPPLY, 0.0)
    for source, current in (("vlogic", -1.0e-6), ("vclkdrv", -0.2e-6), ("vclkref", -0.05e-6)):
        waves[f"v({source})"] = np.full_like(time, SUPPLY)
        waves[f"i({source})"] = np.full_like(time, current)
    return waves


def converter_waves(levels, length=100e-6):
    time = np.linspace(0, length, 1001)
    return {"time": time} | {node: np.full_like(time, SUPPLY * levels[name]) for name, node in quiescent.INPUTS.items()}


LEVELS = {"reg_low": 0, "fc_high": 1, "vbat_good": 1, "il_pos": 0, "ton_done": 0, "zero": 0}


# ----------------------------------------------------------------------------
# Input levels
# ----------------------------------------------------------------------------

def test_input_levels_known_answer():
    assert quiescent.input_levels(converter_waves(LEVELS), SUPPLY, 20e-6, 100e-6) == LEVELS


def test_input_that_toggles_raises():
    waves = converter_waves(LEVELS)
    waves["v(xdut.reglow_b)"][700:710] = SUPPLY
    with pytest.raises(quiescent.BenchError, match="reg_low"):
        quiescent.input_levels(waves, SUPPLY, 20e-6, 100e-6)


def test_fccomp_glitch_at_a_check_keeps_the_start_level():
    waves = converter_waves(LEVELS)
    waves["v(xdut.fchigh_b)"][500:502] = 0.0
    assert quiescent.input_levels(waves, SUPPLY, 20e-6, 100e-6) == LEVELS


def test_input_toggle_before_the_window_is_ignored():
    waves = converter_waves(LEVELS)
    waves["v(xdut.reglow_b)"][10:20] = SUPPLY
    assert quiescent.input_levels(waves, SUPPLY, 20e-6, 100e-6) == LEVELS


def test_missing_input_raises():
    waves = converter_waves(LEVELS)
    del waves["v(xdut.zero_b)"]
    with pytest.raises(measure.WaveformError):
        quiescent.input_levels(waves, SUPPLY, 20e-6, 100e-6)


def test_window_outside_the_run_raises():
    with pytest.raises(quiescent.BenchError):
        quiescent.input_levels(converter_waves(LEVELS), SUPPLY, 20e-6, 300e-6)


# ----------------------------------------------------------------------------
# Logic power
# ----------------------------------------------------------------------------

def test_period_powers_known_answer():
    powers = quiescent.period_powers(idle_waves(), 0.25e-6, 4)
    assert powers == pytest.approx([SUPPLY * (1.0 + 0.2 - 0.05) * 1e-6] * 4, rel=1e-9)


def test_period_powers_follow_a_step():
    waves = idle_waves()
    waves["i(vlogic)"] = np.where(waves["time"] > 2.25e-6, -2e-6, -1e-6)
    powers = quiescent.period_powers(waves, 0.25e-6, 4)
    assert powers[0] == pytest.approx(SUPPLY * 1.15e-6, rel=1e-3)
    assert powers[3] == pytest.approx(SUPPLY * 2.15e-6, rel=1e-3)


def test_period_powers_need_the_whole_window():
    with pytest.raises(quiescent.BenchError):
        quiescent.period_powers(idle_waves(periods=3), 0.25e-6, 4)


def test_period_powers_need_every_supply():
    waves = idle_waves()
    del waves["i(vclkref)"]
    with pytest.raises(measure.WaveformError):
        quiescent.period_powers(waves, 0.25e-6, 4)


def test_idle_run_passes():
    quiescent.check_idle(idle_waves(), SUPPLY, 0.25e-6, 4)


def test_window_without_its_check_raises():
    waves = idle_waves()
    waves["v(fc_strobe)"][:] = 0.0
    with pytest.raises(quiescent.BenchError, match="fc_strobe rose 0 times"):
        quiescent.check_idle(waves, SUPPLY, 0.25e-6, 4)


def test_second_check_strobe_raises():
    waves = idle_waves()
    waves["v(fc_strobe)"][(waves["time"] > 2.3e-6) & (waves["time"] < 2.8e-6)] = SUPPLY
    with pytest.raises(quiescent.BenchError, match="fc_strobe rose 2 times"):
        quiescent.check_idle(waves, SUPPLY, 0.25e-6, 4)


def test_pulse_in_the_window_raises():
    waves = idle_waves()
    waves["v(ton_start)"][400:450] = SUPPLY
    with pytest.raises(quiescent.BenchError, match="ton_start"):
        quiescent.check_idle(waves, SUPPLY, 0.25e-6, 4)


def test_stalled_decisions_raise():
    waves = idle_waves()
    waves["v(reg_strobe)"][:] = 0.0
    with pytest.raises(quiescent.BenchError, match="reg_strobe"):
        quiescent.check_idle(waves, SUPPLY, 0.25e-6, 4)


def test_precharge_in_the_window_raises():
    waves = idle_waves()
    waves["v(pre_up)"][:] = SUPPLY
    with pytest.raises(quiescent.BenchError, match="pre_up"):
        quiescent.check_idle(waves, SUPPLY, 0.25e-6, 4)


def test_run_start_of_the_settled_build():
    assert quiescent.run_start(2) == pytest.approx(2.75e-6)
    assert quiescent.run_start(500) == pytest.approx(500.75e-6)


def test_time_marks_cover_each_edge():
    text = quiescent.time_marks(1.2e-6).replace("\n+ ", " ")
    values = [float(word) for word in text.split()]
    marks = values[0::2]
    assert all(value == 0 for value in values[1::2])
    assert marks == sorted(marks)
    assert marks[-1] == pytest.approx(1.2e-6)
    for edge in (0.5e-6, 1.0e-6):
        inside = [mark for mark in marks if edge <= mark <= edge + quiescent.MARK_SPAN * (1 + 1e-9)]
        assert len(inside) == round(quiescent.MARK_SPAN / quiescent.MARK_STEP) + 1


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

MAPPED = """* test mapping
.SUBCKT alt3lvl_seq clk rst_n VPWR VGND
X0 VGND VGND VPWR VPWR 1 _NC0 sky130_fd_sc_hd__conb_1
X1 clk 1 VGND VGND VPWR VPWR 2 sky130_fd_sc_hd__nand2_1
.ENDS alt3lvl_seq
"""


def test_mapped_cells_known_answer(tmp_path):
    path = tmp_path / "seq.spice"
    path.write_text(MAPPED)
    assert quiescent.mapped_cells(path) == {"sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__nand2_1"}


def test_missing_mapping_names_make_seqmap(tmp_path):
    with pytest.raises(quiescent.BenchError, match="make seqmap"):
        quiescent.mapped_cells(tmp_path / "none.spice")


@pytest.mark.parametrize("text", [
    MAPPED.replace(".SUBCKT alt3lvl_seq", ".SUBCKT other"),
    MAPPED.replace(".ENDS alt3lvl_seq\n", ""),
    MAPPED.replace("X1 clk 1", "X1 clk 0"),
    MAPPED.replace("sky130_fd_sc_hd__nand2_1", "nand2"),
    ".SUBCKT alt3lvl_seq clk VPWR VGND\n.ENDS alt3lvl_seq\n",
])
def test_garbled_mapping_raises(tmp_path, text):
    path = tmp_path / "seq.spice"
    path.write_text(text)
    with pytest.raises(quiescent.BenchError):
        quiescent.mapped_cells(path)


def test_wire_loads_known_answer(tmp_path):
    path = tmp_path / "seq.spice"
    path.write_text(MAPPED)
    loaded, total = quiescent.wire_loads(path)
    # clk: port and one input pin, fanout 1; net 1: driver and one input, fanout 1
    expected = 2 * quiescent.WIRE_LENGTH_UM[0] * quiescent.WIRE_F_PER_UM
    assert total == pytest.approx(expected, rel=1e-9)
    assert loaded.count("Cwire") == 2
    assert loaded.index("Cwire") < loaded.upper().index(".ENDS")


def test_wire_load_past_the_table_follows_the_slope(tmp_path):
    loads = "\n".join(f"X{index} clk VGND VGND VPWR VPWR n{index} sky130_fd_sc_hd__inv_1" for index in range(8))
    path = tmp_path / "seq.spice"
    path.write_text(f".SUBCKT alt3lvl_seq clk VPWR VGND\n{loads}\n.ENDS alt3lvl_seq\n")
    _, total = quiescent.wire_loads(path)
    length = quiescent.WIRE_LENGTH_UM[-1] + 3 * quiescent.WIRE_SLOPE_UM
    assert total == pytest.approx(length * quiescent.WIRE_F_PER_UM, rel=1e-9)


def test_wire_loads_need_the_subcircuit(tmp_path):
    path = tmp_path / "seq.spice"
    path.write_text(MAPPED.replace(".ENDS alt3lvl_seq\n", ""))
    with pytest.raises(quiescent.BenchError):
        quiescent.wire_loads(path)


def test_cells_missing_from_the_netlist_are_named(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO\n.ends\n")
    with pytest.raises(quiescent.BenchError, match="sky130_fd_sc_hd__nand2_1"):
        quiescent.check_cells({"sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__nand2_1"}, netlist)
    quiescent.check_cells({"sky130_fd_sc_hd__conb_1"}, netlist)


def test_unfilled_field_raises(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nV1 a 0 {@level@ * vdd}\n.end\n")
    with pytest.raises(quiescent.BenchError):
        quiescent.deck_text(deck, "header.spice", ["cells.spice"])
    text = quiescent.deck_text(deck, "header.spice", ["cells.spice"], {"level": "1"})
    assert text.split("\n")[:3] == ["title", '.include "header.spice"', '.include "cells.spice"']


def test_logic_run_needs_every_level(tmp_path):
    with pytest.raises(quiescent.BenchError, match="input levels"):
        quiescent.launch_logic(tmp_path, "header.spice", {"reg_low": 0})


def test_logic_run_needs_the_extracted_cells(tmp_path):
    with pytest.raises(quiescent.BenchError, match="make seqcells"):
        quiescent.launch_logic(tmp_path, "header.spice", quiescent.LOGIC_LEVELS, cells=tmp_path / "none.spice")


def test_missing_build_names_make_cosim(tmp_path):
    with pytest.raises(quiescent.BenchError, match="make cosim"):
        quiescent.link_build(tmp_path, tmp_path / "none.vvp")


def test_command_fails_without_its_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert quiescent.main() == 1
    assert "=" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Converter runs
# ----------------------------------------------------------------------------

VBAT = 3.0
CHECK_EVERY = 33e-6


def converter_run(checks, legs=(), base=1e-6, check_energy=40e-12, leg_energy=(3e-9, 0.1e-9), step=0.02,
                  drift=0.5, length=200e-6):
    """No-load converter waves: base power, an fccomp strobe at each of CHECKS with its energy, and legs.

    LEGS holds (start, "up" or "down"); a leg draws its energy over 1 us and
    moves VFLY by STEP volts, and VFLY drifts by DRIFT % of VBAT/2 per ms.
    """
    time = np.arange(0, length, 10e-9)
    current = np.full_like(time, base / VBAT)
    strobe = np.zeros_like(time)
    for check in checks:
        inside = (time >= check) & (time < check + 0.5e-6)
        strobe[inside] = SUPPLY
        current[inside] += check_energy / VBAT / 0.5e-6
    up, down = np.zeros_like(time), np.zeros_like(time)
    fly = VBAT / 2 * (1 + drift / 100 * time * 1e3)
    for start, direction in legs:
        inside = (time >= start) & (time < start + 1e-6)
        (up if direction == "up" else down)[inside] = SUPPLY
        current[inside] += leg_energy[0 if direction == "up" else 1] / VBAT / 1e-6
        fly += np.clip((time - start) / 1e-6, 0, 1) * (step if direction == "up" else -step)
    zero = np.zeros_like(time)
    waves = {"time": time, "v(vbat)": np.full_like(time, VBAT), "i(vibat)": current,
             "v(vdd)": np.full_like(time, SUPPLY), "i(vidd)": zero, "v(vout)": np.ones_like(time),
             "v(top)": fly, "v(bot)": zero, "i(l1)": zero, "v(xdut.tonstart)": zero,
             "v(xdut.fcstrobe)": strobe, "v(xdut.preu)": up, "v(xdut.pred)": down}
    for name, node in quiescent.INPUTS.items():
        waves[node] = np.full_like(time, SUPPLY * quiescent.LOGIC_LEVELS[name])
    return waves


def test_converter_known_answer():
    checks = [30.5e-6 + index * CHECK_EVERY for index in range(5)]
    shipped = quiescent.converter(converter_run(checks, drift=0.0), SUPPLY)
    assert shipped["periods"] == 4
    assert shipped["period_s"] == pytest.approx(CHECK_EVERY, rel=1e-3)
    assert shipped["base_w"] == pytest.approx(1e-6, rel=1e-3)
    assert shipped["check_j"] == pytest.approx(40e-12, rel=1e-2)
    assert shipped["power_w"] == pytest.approx(1e-6 + 40e-12 / CHECK_EVERY, rel=1e-3)
    assert shipped["levels"] == quiescent.LOGIC_LEVELS


def test_converter_drift_known_answer():
    checks = [30.5e-6 + index * CHECK_EVERY for index in range(5)]
    assert quiescent.converter(converter_run(checks, drift=0.5), SUPPLY)["drift_pct_ms"] == pytest.approx(0.5)


def test_converter_leaves_out_the_periods_with_a_leg():
    checks = [30.5e-6 + index * CHECK_EVERY for index in range(5)]
    waves = converter_run(checks, legs=[(checks[1] + 1e-6, "down")], drift=0.0)
    shipped = quiescent.converter(waves, SUPPLY)
    assert shipped["periods"] == 3
    assert shipped["power_w"] == pytest.approx(1e-6 + 40e-12 / CHECK_EVERY, rel=1e-3)


def test_converter_needs_two_quiet_periods():
    checks = [30.5e-6, 30.5e-6 + CHECK_EVERY]
    with pytest.raises(quiescent.BenchError, match="check periods"):
        quiescent.converter(converter_run(checks), SUPPLY)


def test_legs_known_answer():
    checks = [30.5e-6 + index * 17e-6 for index in range(8)]
    legs = [(check + 1e-6, "up" if index % 2 else "down") for index, check in enumerate(checks)]
    waves = converter_run(checks, legs=legs, drift=0.5)
    shipped = {"base_w": 1e-6, "check_j": 40e-12, "drift_pct_ms": 0.5}
    found = quiescent.legs(waves, SUPPLY, shipped)
    assert found["up_count"] == 3 and found["down_count"] == 4
    assert found["up_j"] == pytest.approx(3e-9, rel=1e-3)
    assert found["down_j"] == pytest.approx(0.1e-9, rel=1e-2)
    assert found["up_pct"] == pytest.approx(0.02 / (VBAT / 2) * 100, rel=1e-2)
    assert found["down_pct"] == pytest.approx(0.02 / (VBAT / 2) * 100, rel=1e-2)


def test_legs_away_from_the_middle_raise():
    checks = [30.5e-6 + index * 17e-6 for index in range(8)]
    legs = [(check + 1e-6, "up" if index % 2 else "down") for index, check in enumerate(checks)]
    waves = converter_run(checks, legs=legs, step=-0.02, drift=0.0)
    with pytest.raises(quiescent.BenchError, match="not toward"):
        quiescent.legs(waves, SUPPLY, {"base_w": 1e-6, "check_j": 40e-12, "drift_pct_ms": 0.0})


def test_legs_need_both_directions():
    checks = [30.5e-6 + index * 17e-6 for index in range(8)]
    waves = converter_run(checks, legs=[(check + 1e-6, "down") for check in checks], drift=0.0)
    with pytest.raises(quiescent.BenchError, match="leg up"):
        quiescent.legs(waves, SUPPLY, {"base_w": 1e-6, "check_j": 40e-12, "drift_pct_ms": 0.0})


# ----------------------------------------------------------------------------
# Leg rates
# ----------------------------------------------------------------------------

def test_leg_rates_of_a_rising_drift(monkeypatch):
    """A rising drift of 0.11 %/ms against legs of 1.7 % gives one leg down for each 1.7 % and no leg up."""
    monkeypatch.setattr(quiescent, "LEG_SECONDS", 0.2)
    rates = quiescent.leg_rates(0.11, 1.7, 1.7)
    assert rates["legs_up"] == 0
    assert rates["legs_down"] == pytest.approx(0.11e3 / 1.7, abs=5)
    assert 1 / rates["checks"] == pytest.approx(32e-6, rel=0.05)


def test_leg_rates_need_the_build(monkeypatch, tmp_path):
    monkeypatch.setattr(quiescent, "LEG_BENCH", tmp_path / "none.vvp")
    with pytest.raises(quiescent.BenchError, match="make cosim"):
        quiescent.leg_rates(0.11, 1.7, 1.7)
