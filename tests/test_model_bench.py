import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


# cold-start output

def test_parse_a_locked_run():
    values = model.parse_coldstart(text("coldstart_locked.log"))
    assert values["lock"] == 1
    assert values["lock_time_us"] == pytest.approx(26.0101)
    assert (values["band"], values["code"]) == (5, 19)
    assert (values["c_mid"], values["c_outer"]) == (254, 328)
    assert values["vctrl_lock_v"] == pytest.approx(0.906992)


def test_parse_a_run_stopped_by_the_trim():
    values = model.parse_coldstart(text("coldstart_trim_error.log"))
    assert values["lock"] == 0 and values["trim_error"] == 1
    assert math.isnan(values["lock_time_us"]) and math.isnan(values["vctrl_lock_v"])


@pytest.mark.parametrize("case", ["coldstart_missing.log", "coldstart_garbled.log", "coldstart_lock_without_time.log"])
def test_parse_refuses_a_missing_garbled_or_inconsistent_run(case):
    with pytest.raises(spice.BenchError):
        model.parse_coldstart(text(case))


def test_parse_refuses_failed_assertions_and_odd_flags():
    locked = text("coldstart_locked.log")
    with pytest.raises(spice.BenchError):
        model.parse_coldstart(locked.replace("model_errors = 0", "model_errors = 2"))
    with pytest.raises(spice.BenchError):
        model.parse_coldstart(locked.replace("trim_error = 0", "trim_error = 3"))
    with pytest.raises(spice.BenchError):
        model.parse_coldstart(text("coldstart_trim_error.log").replace("vctrl_lock_v = nan", "vctrl_lock_v = 0.9"))


# trim and loop figures

def test_counted_code_is_the_rounded_quotient_either_way_round():
    assert model.counted_code(254, 328) == 19
    assert model.counted_code(328, 254) == 19
    assert model.counted_code(266, 147) == 12
    assert model.counted_code(256, 256) is None


PLAN_FILTER = {"r_ohm": 9e3, "c1_f": 36.4e-12, "c2_f": 0.7e-12}


def test_loop_figures_of_the_plan():
    fc, pm = model.loop_figures(31, 250e6, 10, 2.5e-6, 1.0, PLAN_FILTER, 150e6)
    assert 2.3e6 < fc < 3.3e6
    assert 55 < pm < 75


def test_loop_figures_follow_the_code_and_the_pfd_gain():
    base, _ = model.loop_figures(20, 250e6, 10, 2.5e-6, 1.0, PLAN_FILTER, math.inf)
    double, _ = model.loop_figures(40, 250e6, 10, 2.5e-6, 1.0, PLAN_FILTER, math.inf)
    gained, _ = model.loop_figures(20, 250e6, 10, 2.5e-6, 2.0, PLAN_FILTER, math.inf)
    assert 1.8 < double / base < 2.05
    assert gained == pytest.approx(double)


def test_loop_figures_without_a_crossing_are_nan():
    fc, pm = model.loop_figures(16, 1.0, 12, 1e-12, 1.0, PLAN_FILTER, 150e6)
    assert math.isnan(fc) and math.isnan(pm)


def figures(fc, pm, lock):
    return {"fc_mhz": fc, "pm_deg": pm, "lock_time_us": lock}


@pytest.mark.parametrize("order", [(8, 10, 12), (12, 10, 8)])
def test_worst_takes_each_row_worst_in_either_order(order):
    table = {8: figures(2.4, 61.0, 24.0), 10: figures(3.1, 57.5, 26.5), 12: figures(2.8, 59.0, 25.0)}
    worst = model.worst({ratio: table[ratio] for ratio in order})
    assert worst == {"bw_min_mhz": 2.4, "bw_max_mhz": 3.1, "pm_min_deg": 57.5, "lock_time_us": 26.5}


def test_worst_without_a_figure_at_one_ratio_gives_none():
    worst = model.worst({8: figures(2.4, 61.0, 24.0), 10: figures(math.nan, math.nan, math.nan)})
    assert all(math.isnan(value) for value in worst.values())


# parameter file

def test_parameters_give_every_name_the_model_reads(tmp_path):
    read = set()
    for source in (ROOT / "model").glob("*.sv"):
        read |= set(re.findall(r'param\("([a-z0-9_]+)"\)', source.read_text()))
    assert "ring_pole_hz" in read and "pfd_gain" in read

    class Corner:
        vdd = 1.8
        name = "tt"

    table = {band: (300e6, 400e6, 500e6) for band in range(8)}
    values = model.parameters(
        Corner, table, {"pole_hz": 80e6}, {"unit_a": 2.5e-6, "mismatch": 0.02},
        {"reset_s": 300e-12, "offset_s": -4e-12, "gain": 1.0},
        {"r_ohm": 9e3, "c1_f": 36e-12, "c2_f": 0.7e-12}, {"levels_v": (0.54, 0.9, 1.26), "tau_s": 150e-9},
        130e-12, {"path_s": 1e-9, "divider_s": 190e-12})
    ring_names = {f"ring_f_b{b}_v{i}" for b in range(8) for i in range(3)}
    assert read - {name for name in values} == set()
    assert ring_names <= set(values)

    path = tmp_path / "model.params"
    model.write_parameters(path, values, "tt")
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert {name: float(value) for name, value in lines}["filter_r_ohm"] == 9e3


def test_write_parameters_refuses_a_value_that_is_not_finite(tmp_path):
    with pytest.raises(spice.BenchError):
        model.write_parameters(tmp_path / "model.params", {"filter_r_ohm": float("nan")}, "tt")


# figures of one ratio

FOUND = {"pump": {"unit_a": 2.5e-6}, "pfd": {"gain": 1.0}, "filter": PLAN_FILTER, "pole": {"pole_hz": 150e6}}


def test_lock_points_only_where_the_loop_locked():
    table = {band: (300e6, 500e6, 600e6) for band in range(8)}
    locked = model.parse_coldstart(text("coldstart_locked.log"))
    stopped = model.parse_coldstart(text("coldstart_trim_error.log"))
    points = model.lock_points({8: locked, 10: stopped}, table, 1.8)
    assert list(points) == [8]
    band, vctrl, target, fit_slope = points[8]
    assert (band, target) == (5, 400e6)
    assert vctrl == pytest.approx(0.906992)
    assert fit_slope > 0


def test_ratio_figures_of_a_locked_and_a_stopped_run():
    locked = model.parse_coldstart(text("coldstart_locked.log"))
    figures = model.ratio_figures(8, locked, (5, 0.907, 400e6, 400e6), (250e6, 401e6, 0.905), FOUND)
    expected, margin = model.loop_figures(19, 250e6, 8, 2.5e-6, 1.0, PLAN_FILTER, 150e6)
    assert figures["fc_mhz"] == pytest.approx(expected / 1e6)
    assert figures["pm_deg"] == pytest.approx(margin)
    assert (figures["kvco_fit"], figures["kvco_ring"], figures["counted_code"]) == (400, 250, 19)

    stopped = model.parse_coldstart(text("coldstart_trim_error.log"))
    figures = model.ratio_figures(10, stopped, None, None, FOUND)
    assert math.isnan(figures["fc_mhz"]) and math.isnan(figures["pm_deg"]) and math.isnan(figures["lock_time_us"])
    assert figures["counted_code"] == 12
