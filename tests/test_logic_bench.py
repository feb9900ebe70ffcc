import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return next(item for item in logic.CASES if item.name == name)


def read(name):
    return (CASES / name).read_text()


# One case's output

def test_parse_known_output():
    result = logic.parse_case(read("logic_unreachable.log"), case("unreachable"))
    assert (result.checks, result.failures, result.model_errors) == (6, 0, 0)
    assert result.figures == {"cal_fail_flagged": 1}


def test_parse_counts_failures():
    result = logic.parse_case(read("logic_failed.log"), case("ratio_write"))
    assert (result.checks, result.failures, result.model_errors) == (12, 2, 1)
    assert result.figures == {}


def test_unfinished_case_fails():
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.parse_case(read("logic_unfinished.log"), case("loss_of_lock"))


def test_garbled_figure_fails():
    with pytest.raises(logic.BenchError, match="not a whole number"):
        logic.parse_case(read("logic_garbled.log"), case("reset_unknowns"))


def test_missing_figure_fails():
    text = read("logic_unreachable.log").replace("cal_fail_flagged = 1\n", "")
    with pytest.raises(logic.BenchError, match="cal_fail_flagged"):
        logic.parse_case(text, case("unreachable"))


@pytest.mark.parametrize("line", ["checks = 6", "failures = 0", "model_errors = 0", "case_done = 1"])
def test_missing_count_fails(line):
    text = read("logic_unreachable.log").replace(line + "\n", "")
    with pytest.raises(logic.BenchError):
        logic.parse_case(text, case("unreachable"))


def test_repeated_line_fails():
    text = read("logic_failed.log") + "failures = 0\n"
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_case(text, case("ratio_write"))


def test_output_of_another_case_fails():
    with pytest.raises(logic.BenchError, match="names case"):
        logic.parse_case(read("logic_failed.log"), case("readback"))


def test_negative_and_unfinished_counts_fail():
    with pytest.raises(logic.BenchError, match="negative"):
        logic.parse_case(read("logic_failed.log").replace("failures = 2", "failures = -2"),
                         case("ratio_write"))
    with pytest.raises(logic.BenchError, match="case_done"):
        logic.parse_case(read("logic_failed.log").replace("case_done = 1", "case_done = 0"),
                         case("ratio_write"))
    with pytest.raises(logic.BenchError, match="no check"):
        logic.parse_case(read("logic_failed.log").replace("checks = 12", "checks = 0"),
                         case("ratio_write"))


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case("", case("coldstart_8"))


# Figures of the bench

def results(unknowns=0, flagged=1, failures=(0, 2)):
    return [
        logic.CaseResult("unreachable", 6, failures[0], 0, {"cal_fail_flagged": flagged}),
        logic.CaseResult("ratio_write", 12, failures[1], 1),
        logic.CaseResult("reset_unknowns", 2, 0, 0, {"reset_unknowns": unknowns}),
    ]


def test_summary_adds_failures_and_cases():
    figures = logic.summarise(results(unknowns=3))
    assert figures == {"failures": 2, "cases": 3, "cal_fail_flagged": 1, "reset_unknowns": 3, "checks": 20}
    assert logic.summarise(results(failures=(5, 0)))["failures"] == 5
    assert logic.summarise(list(reversed(results(failures=(5, 1)))))["failures"] == 6


def test_summary_keeps_an_unflagged_failure():
    assert logic.summarise(results(flagged=0))["cal_fail_flagged"] == 0


def test_summary_needs_both_figures():
    with pytest.raises(logic.BenchError, match="reset_unknowns"):
        logic.summarise(results()[:2])
    with pytest.raises(logic.BenchError, match="cal_fail_flagged"):
        logic.summarise(results()[1:])


def test_summary_rejects_bad_flag_and_repeats():
    with pytest.raises(logic.BenchError):
        logic.summarise(results(flagged=2))
    with pytest.raises(logic.BenchError, match="twice"):
        logic.summarise(results() + [logic.CaseResult("ratio_write", 1, 0, 0)])


# The parameter files hold the rings that the cases rely on

def mid_count(values, band, point, ratio=10):
    return 256 * values[f"ring_f_b{band}_v{point}"] / (ratio * values["ref_hz"])


def test_nominal_bands_follow_the_plan():
    values = logic.parameter_sets()["nominal"]
    assert values["ring_f_b7_v0"] == pytest.approx(270e6, rel=0.02)
    assert values["ring_f_b0_v2"] == pytest.approx(1000e6, rel=0.02)
    kvco = (values["ring_f_b4_v2"] - values["ring_f_b4_v0"]) / (values["ring_v2"] - values["ring_v0"])
    assert kvco == pytest.approx(250e6, rel=0.1)
    for band in range(7):
        assert values[f"ring_f_b{band}_v0"] < values[f"ring_f_b{band + 1}_v2"]


def test_gap_leaves_500_mhz_unreached():
    values = logic.parameter_sets()["gap"]
    assert mid_count(values, 3, 0) > 258
    assert mid_count(values, 4, 2) < 254


def test_flat_bands_ask_for_a_code_above_63():
    values = logic.parameter_sets()["flat"]
    dcount = mid_count(values, 4, 2) - mid_count(values, 4, 1)
    assert mid_count(values, 4, 0) < 256 < mid_count(values, 4, 2)
    assert 1418 / (dcount + 1) > 63


def test_neighbour_band_misses_at_its_outer_tap():
    values = logic.parameter_sets()["neighbour"]
    assert abs(mid_count(values, 4, 1) - 256) < abs(mid_count(values, 3, 1) - 256)
    assert mid_count(values, 4, 2) < 256
    assert mid_count(values, 3, 0) < 256 < mid_count(values, 3, 1)


def window_edges(values, band, point, ratio, cycles=64):
    return cycles * values[f"ring_f_b{band}_v{point}"] / (ratio * values["ref_hz"])


@pytest.mark.parametrize("name, top", [("fast_end", 605e6), ("fast_end_601", 601e6)])
def test_fast_end_band_0_reaches_by_less_than_a_count(name, top):
    values = logic.parameter_sets()[name]
    assert values["ring_f_b0_v2"] == pytest.approx(top, rel=1e-9)
    for band in range(8):
        assert window_edges(values, band, 1, 12) < 64
    assert abs(window_edges(values, 0, 1, 12) - 64) < abs(window_edges(values, 1, 1, 12) - 64)
    assert 64 < window_edges(values, 0, 2, 12) < 65
    assert window_edges(values, 1, 2, 12) < 64
    assert window_edges(values, 0, 1, 12, 256) < 256 <= window_edges(values, 0, 2, 12, 256)


def test_fast_end_short_band_0_misses():
    values = logic.parameter_sets()["fast_end_short"]
    assert window_edges(values, 0, 2, 12, 256) < 255
    assert window_edges(values, 0, 1, 12) < 64


def test_slow_end_band_7_reaches_from_above():
    values = logic.parameter_sets()["slow_end"]
    assert values["ring_f_b7_v0"] == pytest.approx(397e6, rel=1e-9)
    for band in range(8):
        assert window_edges(values, band, 1, 8) > 64
    assert 63 < window_edges(values, 7, 0, 8) < 64
    assert window_edges(values, 7, 0, 8, 256) <= 256 < window_edges(values, 7, 1, 8, 256)


def test_range_end_cases_name_ratio_band_and_outcome():
    expected = {"fast_end": ("12", "0", "1"), "fast_end_601": ("12", "0", "1"),
                "fast_end_short": ("12", "0", "0"), "slow_end": ("8", "7", "1")}
    for name, (ratio, band, lock) in expected.items():
        assert case(name).parameters == name
        assert case(name).plusargs == (f"+ratio={ratio}", f"+expect_band={band}", f"+expect_lock={lock}")


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "nominal.params"
    logic.write_parameters(path, logic.parameter_sets()["nominal"])
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    read_back = {name: float(value) for name, value in (line.split() for line in lines)}
    assert read_back == pytest.approx(logic.parameter_sets()["nominal"], rel=1e-8)
    assert len(read_back) == 21 + 24


# Icarus version

@pytest.mark.parametrize("text, ok", [
    ("Icarus Verilog version 13.0 (stable) (v13_0)\n", True),
    ("Icarus Verilog version 14.1 (devel)\n", True),
    ("Icarus Verilog version 12.0 (stable) ()\n", False),
    ("iverilog: no version here\n", False),
])
def test_icarus_version(monkeypatch, tmp_path, text, ok):
    monkeypatch.setattr(logic, "run", lambda command, workdir, what: text)
    if ok:
        logic.check_icarus(tmp_path)
    else:
        with pytest.raises(logic.BenchError):
            logic.check_icarus(tmp_path)
