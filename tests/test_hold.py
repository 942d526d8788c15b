import shutil

import numpy as np
import pytest

from nelta import hold, runlog

CASES = "tests/cases"


def test_margin_of_a_held_one_and_zero():
    assert hold.margin(1, 0.80, 0.0, 0.55, 1.2) == pytest.approx(0.25)
    assert hold.margin(0, 0.02, 1.2, 0.55, 1.2) == pytest.approx(0.53)


def test_margin_is_negative_for_a_flipped_cell():
    # A one that flipped: ST low and STB high; its distance from V_M must not count as margin.
    assert hold.margin(1, 0.02, 1.2, 0.55, 1.2) < -0.5
    # The same levels are a good zero.
    assert hold.margin(0, 0.02, 1.2, 0.55, 1.2) > 0.5


def test_margin_is_negative_when_stb_leaves_its_rail():
    # ST well above V_M but STB half-way: the inverter is not holding the state.
    assert hold.margin(1, 0.9, 0.6, 0.55, 1.2) < 0
    assert hold.margin(0, 0.1, 0.6, 0.55, 1.2) < 0


def test_margin_rejects_an_unknown_state():
    with pytest.raises(ValueError):
        hold.margin(2, 0.8, 0.0, 0.55, 1.2)


def test_stable_level_of_a_linear_balance():
    voltage = np.linspace(0.3, 1.2, 91)
    current = 2e-14 * (0.7 - voltage)
    assert hold.stable_level(voltage, current) == pytest.approx(0.7, abs=1e-9)


def test_stable_level_takes_the_highest_stable_point():
    voltage = np.linspace(0.0, 1.2, 121)
    # stable at 0.1 (a zero) and at 0.9 (a one), unstable at 0.5
    current = -(voltage - 0.1) * (voltage - 0.5) * (voltage - 0.9)
    assert hold.stable_level(voltage, current) == pytest.approx(0.9, abs=1e-6)
    assert hold.stable_level(voltage[::-1][::-1], current) == pytest.approx(0.9, abs=1e-6)


def test_stable_level_without_a_one_falls_to_the_bottom():
    voltage = np.linspace(0.2, 1.2, 11)
    assert hold.stable_level(voltage, -np.ones(11)) == pytest.approx(0.2)


def test_traffic_weights_the_high_bit_line_a_quarter():
    voltage = np.linspace(0.0, 1.2, 1201)
    high = 3e-14 * np.ones_like(voltage)          # bit-line high: restores
    low = -1e-14 * voltage                        # bit-line low: drains in proportion to ST
    # 0.25 * 3 = 0.75 * v, so the one settles at 1.0
    assert hold.traffic_level(voltage, high, low) == pytest.approx(1.0, abs=1e-6)
    # Swapping the two sweeps must give a different answer (0.75 * 3 = 0.25 * v has no solution below 1.2).
    assert hold.traffic_level(voltage, low, high) != pytest.approx(1.0, abs=1e-3)


def test_stable_level_rejects_garbled_sweeps():
    with pytest.raises(ValueError):
        hold.stable_level([0.1, 0.2], [1.0, -1.0])
    with pytest.raises(ValueError):
        hold.stable_level([0.1, 0.3, 0.2], [1.0, 0.0, -1.0])
    with pytest.raises(ValueError):
        hold.stable_level([0.1, 0.2, 0.3], [1.0, float("nan"), -1.0])


def _sweep(path, current, stb):
    voltage = np.linspace(0.0, 1.08, 541)
    np.savetxt(path, np.column_stack([voltage, current(voltage), voltage, stb(voltage)]))


def _run(folder, log_text=None, one=lambda v: 4e-14 * (0.9 - v), low=lambda v: 4e-14 * (0.6 - v),
         zero=lambda v: 1e-12 - 1e-6 * v):
    (folder / "run.log").write_text(log_text or open(f"{CASES}/hold_run.log").read())
    _sweep(folder / "one_standby", one, lambda v: np.where(v > 0.51, 0.0, 1.08))
    _sweep(folder / "one_bitline_low", low, lambda v: np.where(v > 0.51, 0.0, 1.08))
    _sweep(folder / "zero_standby", zero, lambda v: np.where(v > 0.51, 0.0, 1.08))


def test_figures_from_a_run(tmp_path):
    _run(tmp_path)
    found = hold.figures(tmp_path)
    # DC one at 0.9 V, transient one at 0.7098 V: the lower counts
    assert found["margin_one_mv"] == pytest.approx(1e3 * (0.7098242 - 0.5138668), abs=0.01)
    assert found["one_dc_mv"] == pytest.approx(900, abs=0.01)
    assert found["margin_zero_mv"] == pytest.approx(513.87, abs=0.01)
    assert found["margin_mv"] == pytest.approx(found["margin_one_mv"])
    # 0.25 (0.9 - v) + 0.75 (0.6 - v) = 0 at v = 0.675
    assert found["traffic_margin_mv"] == pytest.approx(1e3 * (0.675 - 0.5138668), abs=0.1)


def test_figures_take_the_worse_of_dc_and_transient(tmp_path):
    _run(tmp_path, one=lambda v: 4e-14 * (0.6 - v))
    assert hold.figures(tmp_path)["margin_one_mv"] == pytest.approx(1e3 * (0.6 - 0.5138668), abs=0.01)
    text = open(f"{CASES}/hold_run.log").read().replace("7.098242e-01", "6.500000e-01")
    _run(tmp_path, text, one=lambda v: 4e-14 * (0.8 - v))
    assert hold.figures(tmp_path)["margin_one_mv"] == pytest.approx(1e3 * (0.65 - 0.5138668), abs=0.01)


def test_a_one_that_settles_low_is_a_negative_margin(tmp_path):
    # The balance only holds ST at 0.3 V, under V_M, with STB back at VDD: the one is lost.
    _run(tmp_path, one=lambda v: 4e-14 * (0.3 - v))
    assert hold.figures(tmp_path)["margin_one_mv"] < 0


def test_figures_fail_on_a_missing_or_garbled_run(tmp_path):
    _run(tmp_path)
    (tmp_path / "one_bitline_low").unlink()
    with pytest.raises(OSError):
        hold.figures(tmp_path)
    text = open(f"{CASES}/hold_run.log").read()
    _run(tmp_path, text.replace("vm_one              =  5.138668e-01", "vm_one = failed"))
    with pytest.raises(runlog.MissingFigure):
        hold.figures(tmp_path)
    _run(tmp_path)
    (tmp_path / "zero_standby").write_text("garbage\n")
    with pytest.raises(ValueError):
        hold.figures(tmp_path)
