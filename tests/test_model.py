import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from nelta import model, model_bench

CASES = Path(__file__).parent / "cases"


# mismatch

def test_threshold_sigma_follows_the_area():
    assert model.threshold_sigma("sg13_lv_nmos", 1.0, 1.0) == pytest.approx(3.9e-3)
    assert model.threshold_sigma("sg13_lv_nmos", 0.5, 0.5) == pytest.approx(7.8e-3)
    assert model.threshold_sigma("sg13_hv_nmos", 1.2, 0.45) == pytest.approx(7.0e-3 / math.sqrt(0.54))


def test_threshold_sigma_refuses_unknown_devices_and_sizes():
    with pytest.raises(ValueError):
        model.threshold_sigma("nokit_nmos", 1.0, 1.0)
    with pytest.raises(ValueError):
        model.threshold_sigma("sg13_lv_pmos", -1.0, 1.0)
    with pytest.raises(ValueError):
        model.threshold_sigma("sg13_lv_pmos", float("nan"), 1.0)


def test_mismatch_sigmas_scale_only_threshold_and_mobility_with_the_area():
    small = model.mismatch_sigmas("sg13_lv_nmos", 0.15, 0.13)
    area = math.sqrt(0.15 * 0.13)
    assert small["delvto"] == pytest.approx(3.9e-3 / area)
    assert small["factuo"] == pytest.approx(5.0e-3 / area)
    assert small["w"] == pytest.approx(4e-3)
    assert small["l"] == pytest.approx(2e-3)
    large = model.mismatch_sigmas("sg13_hv_nmos", 1.3, 0.45)
    assert large["delvto"] == pytest.approx(7.0e-3 / math.sqrt(1.3 * 0.45))
    assert (large["w"], large["l"]) == pytest.approx((3e-3, 3e-3))
    assert set(small) == set(model.MISMATCH_TERMS)
    with pytest.raises(ValueError):
        model.mismatch_sigmas("nokit_nmos", 1.0, 1.0)
    with pytest.raises(ValueError):
        model.mismatch_sigmas("sg13_lv_pmos", 0.0, 1.0)


def test_mismatch_coefficients_are_the_kits():
    # The kit's files give delvto and factuo in V um and um, dw and dl in m.
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    kit = {}
    for name in ("sg13g2_moslv_mismatch.lib", "sg13g2_moshv_mismatch.lib"):
        for device, term, value in re.findall(r"^\.param\s+sg13g2_(\w+?)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)",
                                              (models / name).read_text(), re.MULTILINE):
            kit.setdefault(f"sg13_{device}", {})[term] = float(value)
    for device, coefficients in model.MISMATCH.items():
        assert coefficients["delvto"] == pytest.approx(kit[device]["delvto"])
        assert coefficients["factuo"] == pytest.approx(kit[device]["factuo"])
        assert coefficients["w"] == pytest.approx(1e6 * kit[device]["dw"])
        assert coefficients["l"] == pytest.approx(1e6 * kit[device]["dl"])


def test_linear_sigma_adds_in_quadrature():
    assert model.linear_sigma([3.0, -4.0]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        model.linear_sigma([])
    with pytest.raises(ValueError):
        model.linear_sigma([1.0, float("nan")])


def test_central_change_keeps_its_sign():
    assert model.central_change(5.0, 1.0) == pytest.approx(2.0)
    assert model.central_change(1.0, 5.0) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        model.central_change(float("inf"), 1.0)


# bit-line signal

def test_self_limited_fall_closed_form():
    # 0.05 ln(1 + 10 uA 4 ns / (40 fF 50 mV)) = 0.05 ln 21
    assert model.self_limited_fall(10e-6, 0.05, 40e-15, 4e-9) == pytest.approx(0.05 * math.log(21))
    # early on the fall is I t / C
    assert model.self_limited_fall(10e-6, 0.05, 40e-15, 1e-12) == pytest.approx(0.25e-3, rel=1e-2)
    with pytest.raises(ValueError):
        model.self_limited_fall(10e-6, 0.05, 40e-15, -1e-9)
    with pytest.raises(ValueError):
        model.self_limited_fall(0.0, 0.05, 40e-15, 1e-9)


def exponential_table(current, slope):
    drops = np.linspace(-0.05, 0.6, 131)
    return drops, current * np.exp(-drops / slope)


def test_bitline_fall_matches_the_closed_form_on_an_exponential_table():
    drops, currents = exponential_table(10e-6, 0.05)
    expected = 0.05 * math.log(21)
    assert model.bitline_fall(drops, currents, 40e-15, 4e-9) == pytest.approx(expected, rel=1e-9)
    # twice the capacitance falls less, by the closed form
    assert model.bitline_fall(drops, currents, 80e-15, 4e-9) == pytest.approx(0.05 * math.log(11), rel=1e-9)


def test_bitline_fall_from_a_later_start():
    drops, currents = exponential_table(10e-6, 0.05)
    start = 0.02
    current = 10e-6 * math.exp(-start / 0.05)
    expected = start + 0.05 * math.log1p(current * 4e-9 / (40e-15 * 0.05))
    assert model.bitline_fall(drops, currents, 40e-15, 4e-9, start) == pytest.approx(expected, rel=1e-9)


def test_bitline_fall_across_two_slopes():
    # 10 uA falling to 5 uA over the first 50 mV, then to 1.25 uA over the next 50 mV
    drops = [0.0, 0.05, 0.1]
    currents = [10e-6, 5e-6, 1.25e-6]
    first = 0.05 / math.log(2)
    time_first = 40e-15 * first / 10e-6 * (math.exp(0.05 / first) - 1)
    assert model.bitline_fall(drops, currents, 40e-15, time_first) == pytest.approx(0.05, rel=1e-9)
    second = 0.05 / math.log(4)
    expected = 0.05 + second * math.log1p(5e-6 * 0.5e-9 / (40e-15 * second))
    assert model.bitline_fall(drops, currents, 40e-15, time_first + 0.5e-9) == pytest.approx(expected, rel=1e-9)


def test_bitline_fall_refuses_bad_tables():
    drops, currents = exponential_table(10e-6, 0.05)
    with pytest.raises(ValueError):
        model.bitline_fall(drops, currents[::-1], 40e-15, 1e-9)
    with pytest.raises(ValueError):
        model.bitline_fall(drops[:-1], currents, 40e-15, 1e-9)
    with pytest.raises(ValueError):
        model.bitline_fall(drops, currents, 40e-15, 1e-9, start=-0.1)
    with pytest.raises(ValueError):
        model.bitline_fall(drops, currents, 40e-15, 1e-3)
    garbled = currents.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        model.bitline_fall(drops, garbled, 40e-15, 1e-9)


def test_charge_sharing_drop():
    assert model.charge_sharing_drop(4e-15, 36e-15, 1.2, 0.7) == pytest.approx(0.05)
    assert model.charge_sharing_drop(4e-15, 36e-15, 1.2, 1.2) == 0.0
    with pytest.raises(ValueError):
        model.charge_sharing_drop(4e-15, 36e-15, 0.7, 1.2)


def test_one_fall_adds_its_three_parts():
    # 10 mV of word-line charge, 50 mV shared with the node, 15 mV of leakage
    fall = model.one_fall(0.4e-15, 4e-15, 40e-15, 1.2, 0.7, 100e-9, 6e-9)
    assert fall == pytest.approx(0.010 + 4e-15 * 0.5 / 44e-15 + 0.015)
    with pytest.raises(ValueError):
        model.one_fall(0.4e-15, 4e-15, 40e-15, 1.2, 0.7, -1e-9, 6e-9)


def test_signal_is_the_zero_drop_less_the_one_drop():
    assert model.signal(0.2, 0.05) == pytest.approx(0.15)
    assert model.signal(0.05, 0.2) == pytest.approx(-0.15)


def test_error_pct_both_ways():
    assert model.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        model.error_pct(100.0, 0.0)
    with pytest.raises(ValueError):
        model.error_pct(float("nan"), 100.0)


# sense amplifier and access

def test_offset_sigma_counts_both_devices_of_each_pair():
    assert model.offset_sigma([1.0, 0.5], [3e-3, 4e-3]) == pytest.approx(math.sqrt(26) * 1e-3)
    assert model.offset_sigma([-1.0, 0.5], [3e-3, 4e-3]) == pytest.approx(math.sqrt(26) * 1e-3)
    with pytest.raises(ValueError):
        model.offset_sigma([1.0], [3e-3, 4e-3])
    with pytest.raises(ValueError):
        model.offset_sigma([1.0], [0.0])


def test_sense_margin_splits_the_signal():
    assert model.sense_margin(0.100, 0.005) == pytest.approx(0.035)
    assert model.sense_margin(0.020, 0.005) == pytest.approx(-0.005)
    with pytest.raises(ValueError):
        model.sense_margin(0.100, -0.005)


def test_sense_delay_is_logarithmic_in_the_input():
    # 20 mV is the geometric mean of 10 and 40 mV
    assert model.sense_delay(0.020, 1.0e-9, 0.8e-9, 0.010, 0.040) == pytest.approx(0.9e-9)
    assert model.sense_delay(0.010, 1.0e-9, 0.8e-9, 0.010, 0.040) == pytest.approx(1.0e-9)
    assert model.sense_delay(0.160, 1.0e-9, 0.8e-9, 0.010, 0.040) == pytest.approx(0.6e-9)
    with pytest.raises(ValueError):
        model.sense_delay(0.020, 1.0e-9, 0.8e-9, 0.040, 0.010)
    with pytest.raises(ValueError):
        model.sense_delay(0.020, 0.8e-9, 1.0e-9, 0.010, 0.040)


def test_access_time_adds_its_parts():
    assert model.access_time(0.9e-9, 0.5e-9, 0.3e-9, 0.8e-9) == pytest.approx(1.5e-9)
    with pytest.raises(ValueError):
        model.access_time(0.5e-9, 0.9e-9, 0.3e-9, 0.8e-9)


def test_signal_time_finds_the_first_time():
    assert model.signal_time(lambda time: 1e7 * time, 0.03, 10e-9) == pytest.approx(3e-9)
    assert model.signal_time(lambda time: 0.05 + time, 0.03, 10e-9) == 0.0
    with pytest.raises(ValueError):
        model.signal_time(lambda time: 1e6 * time, 0.03, 10e-9)


# retention

def test_crossing_takes_the_first_fall():
    voltage = np.linspace(0, 1, 11)
    assert model.crossing(voltage, 0.45 - voltage) == pytest.approx(0.45)
    assert model.crossing(voltage, np.cos(2 * np.pi * voltage)) == pytest.approx(0.25, abs=0.02)
    with pytest.raises(ValueError):
        model.crossing(voltage, voltage - 0.45)
    with pytest.raises(ValueError):
        model.crossing(voltage, 0.45 - voltage[:-1])


def test_min_moments_of_two_equal_independent_margins():
    mean, sigma = model.min_moments(0.0, 1.0, 0.0, 1.0, 0.0)
    assert mean == pytest.approx(-1 / math.sqrt(math.pi))
    assert sigma == pytest.approx(math.sqrt(1 - 1 / math.pi))


def test_min_moments_picks_the_lower_margin_in_either_order():
    assert model.min_moments(0.16, 0.01, 0.58, 0.02, -0.5) == pytest.approx((0.16, 0.01), abs=1e-9)
    assert model.min_moments(0.58, 0.02, 0.16, 0.01, -0.5) == pytest.approx((0.16, 0.01), abs=1e-9)
    with pytest.raises(ValueError):
        model.min_moments(0.16, 0.0, 0.58, 0.02, 0.0)
    with pytest.raises(ValueError):
        model.min_moments(0.16, 0.01, 0.58, 0.02, 1.5)


def test_bit_failure_takes_the_weaker_state_in_either_order():
    # only the weak state fails: P = Phi((0.12 - 0.10) / 0.01) = Phi(2)
    expected = 0.9772498680518208
    assert model.bit_failure(0.10, 0.01, 10.0, 0.01, 0.0, 0.12) == pytest.approx(expected)
    assert model.bit_failure(10.0, 0.01, 0.10, 0.01, 0.0, 0.12) == pytest.approx(expected)
    assert model.bit_failure(0.10, 0.01, 10.0, 0.01, 0.0, 0.0) == pytest.approx(7.61985302416e-24, rel=1e-6)


def test_bit_failure_of_two_independent_states_at_their_means():
    # each fails half the time, so both hold a quarter of the time
    assert model.bit_failure(0.12, 0.01, 0.12, 0.02, 0.0, 0.12) == pytest.approx(0.75, abs=1e-6)
    # fully correlated states fail together
    assert model.bit_failure(0.12, 0.01, 0.12, 0.01, 1.0, 0.12) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(ValueError):
        model.bit_failure(0.12, 0.01, 0.12, 0.01, -1.5, 0.12)


def test_macro_yield_is_the_bit_yield_to_the_256th():
    assert model.macro_yield(1e-3) == pytest.approx(0.999 ** 256)
    assert model.macro_yield(1e-3, bits=1) == pytest.approx(0.999)
    assert model.macro_yield(0.0) == 1.0
    assert model.macro_yield(1.0) == 0.0
    with pytest.raises(ValueError):
        model.macro_yield(1.5)
    with pytest.raises(ValueError):
        model.macro_yield(1e-3, bits=2.5)


def test_over_temperature_keeps_a_straight_line_straight():
    values = model.over_temperature([-40, 0, 125], [0.10, 0.14, 0.265], [-40, -20, 60, 125])
    assert values == pytest.approx([0.10, 0.12, 0.20, 0.265])
    with pytest.raises(ValueError):
        model.over_temperature([-40, 0, 125], [0.1, 0.14, 0.265], [150])
    with pytest.raises(ValueError):
        model.over_temperature([0, -40, 125], [0.1, 0.14, 0.265], [0])


# bench helpers

def test_device_sizes_reads_width_and_length_in_either_order():
    sizes = model_bench.device_sizes(CASES / "model_devices.sp", ["xma", "xmd", "xmp", "xmn"])
    assert sizes["xma"] == ("sg13_lv_pmos", 1.2, 0.2)
    assert sizes["xmd"] == ("sg13_hv_nmos", 1.2, 0.45)
    assert sizes["xmp"] == ("sg13_lv_pmos", 0.8, 0.25)
    assert sizes["xmn"] == ("sg13_lv_nmos", 0.15, 0.13)


def test_device_sizes_refuses_a_device_without_its_length_or_a_missing_one():
    with pytest.raises(model_bench.BenchError):
        model_bench.device_sizes(CASES / "model_devices_garbled.sp", ["xma", "xmd"])
    with pytest.raises(model_bench.BenchError):
        model_bench.device_sizes(CASES / "model_devices.sp", ["xma", "xmq"])


def test_cell_states_set_every_storage_node_once():
    text = model_bench.cell_states()
    assert text.count("_st)=") == 256
    assert text.count("_stb)=") == 256
    assert "v(xcore.xarray_xrow15_xcell15_st)={state*one_start}" in text
    assert "v(xcore.xarray_xrow3_xcell15_st)={(1-state)*vdd}" in text
    assert "v(xcore.xarray_xrow15_xcell3_st)=0" in text


def test_render_refuses_a_field_left_empty(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.render("model_wordline", tmp_path, {"header": "h.spice", "root": "/project"})


def test_check_log_fails_a_failed_measure():
    model_bench.check_log(CASES / "model_healthy.log")
    with pytest.raises(model_bench.BenchError):
        model_bench.check_log(CASES / "model_failed.log")


def with_unmoved_terms(folder, *cases):
    """The sweeps of `cases` in `folder`, with every term that has no sweep of its own leaving the balance as it is."""
    for case in cases:
        for sweep in (CASES / case).iterdir():
            shutil.copy(sweep, folder)
    for device in model_bench.CELL_DEVICES:
        for term in model.MISMATCH_TERMS:
            for sign in (1, -1):
                moved = folder / f"hold_27_{device}_{term}_{sign}"
                if not moved.exists():
                    shutil.copy(folder / "hold_27_nominal", moved)
    return folder


def test_hold_at_on_a_hand_made_balance(tmp_path):
    # Stable one at 0.85 V, zero at 0 V, trip point at 0.4625 V. MA's threshold sigma moves the net current
    # by 0.1 pA, which moves the one to 0.86 and 0.84 V; MP's moves STB by 50 mV, which moves the trip
    # point to 0.46875 and 0.45625 V.
    hold = model_bench.hold_at(with_unmoved_terms(tmp_path, "model_hold"), 27, 1.0)
    assert hold["trip"] == pytest.approx(0.4625)
    assert hold["mean_one"] == pytest.approx(0.3875)
    assert hold["mean_zero"] == pytest.approx(0.4625)
    one = math.hypot(0.01, 0.00625)
    assert hold["sigma_one"] == pytest.approx(one)
    assert hold["sigma_zero"] == pytest.approx(0.00625)
    assert hold["correlation"] == pytest.approx(-0.00625 / one)


def test_hold_at_adds_the_mobility_and_width_terms(tmp_path):
    # On top of the thresholds, MA's mobility moves the one as its threshold does, and MN's width moves
    # the trip point as MP's threshold does.
    hold = model_bench.hold_at(with_unmoved_terms(tmp_path, "model_hold", "model_hold_terms"), 27, 1.0)
    one = math.sqrt(2 * 0.01 ** 2 + 2 * 0.00625 ** 2)
    zero = math.sqrt(2) * 0.00625
    assert hold["mean_one"] == pytest.approx(0.3875)
    assert hold["sigma_one"] == pytest.approx(one)
    assert hold["sigma_zero"] == pytest.approx(zero)
    assert hold["correlation"] == pytest.approx(-2 * 0.00625 ** 2 / (one * zero))


def test_hold_at_refuses_a_missing_term(tmp_path):
    with_unmoved_terms(tmp_path, "model_hold")
    (tmp_path / "hold_27_mn_l_-1").unlink()
    with pytest.raises(OSError):
        model_bench.hold_at(tmp_path, 27, 1.0)


def test_hold_at_refuses_a_garbled_or_missing_sweep(tmp_path):
    with pytest.raises((model_bench.BenchError, ValueError)):
        model_bench.hold_at(CASES / "model_hold_garbled", 27, 1.0)
    with pytest.raises(OSError):
        model_bench.hold_at(with_unmoved_terms(tmp_path, "model_hold"), 85, 1.0)


def test_mismatch_params_give_every_term_of_every_device():
    sizes = model_bench.device_sizes(CASES / "model_devices.sp", ["xma", "xmd", "xmp", "xmn"])
    lines = model_bench.mismatch_params({name[1:]: size for name, size in sizes.items()}).splitlines()
    assert len(lines) == 16
    values = dict(re.findall(r"(\w+)=(\S+)", " ".join(lines)))
    assert float(values["mn_w"]) == pytest.approx(0.15e-6)
    assert float(values["mn_w_sigma"]) == pytest.approx(4e-9)
    assert float(values["md_l_sigma"]) == pytest.approx(3e-9)
    assert float(values["ma_delvto"]) == 0.0
    assert float(values["ma_delvto_sigma"]) == pytest.approx(2.2e-3 / math.sqrt(1.2 * 0.2))
    assert float(values["mp_factuo"]) == 1.0
    assert float(values["mp_factuo_sigma"]) == pytest.approx(3.3e-3 / math.sqrt(0.8 * 0.25))
    assert all(line.startswith(".csparam ") for line in lines)
