import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


# model step output

def test_parse_a_step_run():
    errors, vctrl = loop.parse_step(text("model_step.log"), 9)
    assert errors[0] == pytest.approx(-12e-12)
    assert errors[4] == pytest.approx(273.021e-12)
    assert errors[-1] == pytest.approx(423.884e-12)
    assert vctrl[0] == pytest.approx(0.948422)
    assert vctrl[-1] == pytest.approx(0.956644)


def test_parse_a_step_run_asks_for_every_cycle():
    with pytest.raises(spice.BenchError, match="0 to 9"):
        loop.parse_step(text("model_step.log"), 10)


@pytest.mark.parametrize("case", ["model_step_missing.log", "model_step_garbled.log",
                                  "model_step_assertion.log"])
def test_parse_a_step_run_refuses_bad_output(case):
    with pytest.raises(spice.BenchError):
        loop.parse_step(text(case), 9)


def test_parse_a_step_run_refuses_a_repeated_or_endless_line():
    with pytest.raises(spice.BenchError, match="twice"):
        loop.parse_step(text("model_step.log") + "error_2 = 1e-12\n", 9)
    with pytest.raises(spice.BenchError):
        loop.parse_step(text("model_step.log").replace("error_5 = 3.592320e-10", "error_5 = nan"), 9)
    with pytest.raises(spice.BenchError, match="model_errors"):
        loop.parse_step(text("model_step.log").replace("model_errors = 0\n", ""), 9)


# comparison of the step responses

def test_step_response_error_of_a_known_difference():
    transistor = np.array([-10, -12, -11, -10, -210, -150, -100, -60, -40]) * 1e-12
    model = transistor + np.array([0, 2, -3, 1, 5, -30, 12, 4, 0]) * 1e-12
    assert measure.step_response_error(transistor, model, 200e-12) == pytest.approx(15.0)
    assert measure.step_response_error(transistor, model, -100e-12) == pytest.approx(30.0)


def test_step_response_error_in_both_orders_and_at_either_end():
    transistor = np.zeros(6)
    early = np.array([0, 40, 0, 0, 0, 10]) * 1e-12
    late = early[::-1].copy()
    for model in (early, late):
        assert measure.step_response_error(transistor, model, 200e-12) == pytest.approx(20.0)
        assert measure.step_response_error(model, transistor, 200e-12) == pytest.approx(20.0)


@pytest.mark.parametrize("reference, candidate, step", [
    ([0.0, 1e-12], [0.0], 200e-12),
    ([0.0], [0.0], 200e-12),
    ([0.0, float("nan")], [0.0, 0.0], 200e-12),
    ([0.0, 1e-12], [0.0, 1e-12], 0.0),
    ([[0.0, 1e-12]], [[0.0, 1e-12]], 200e-12),
])
def test_step_response_error_refuses_bad_input(reference, candidate, step):
    with pytest.raises(ValueError):
        measure.step_response_error(reference, candidate, step)


# model ring and calibration's choice

def test_model_frequency_follows_the_band_quadratic():
    values = {"ring_v0": 0.5, "ring_v1": 0.9, "ring_v2": 1.3}
    for band in range(8):
        for index, frequency in enumerate((400e6, 500e6, 560e6)):
            values[f"ring_f_b{band}_v{index}"] = frequency * (1 - 0.1 * band)
    assert loop.model_frequency(values, 0, 0.9) == pytest.approx(500e6)
    assert loop.model_frequency(values, 2, 1.3) == pytest.approx(448e6)
    # f = 500 + 200 (v - 0.9) - 125 (v - 0.9)^2 MHz through the three points
    assert loop.model_frequency(values, 0, 1.1) == pytest.approx(535e6)


class FakeCorner:
    vdd = 1.8


def table(scale):
    """Bands 10 % apart; band 1 runs at 509.1 MHz mid tap and 454.5 MHz low tap."""
    return {band: tuple(f * scale / 1.1**band for f in (500e6, 560e6, 650e6)) for band in range(8)}


def test_choose_codes_takes_the_nearest_band_and_the_rule_code():
    codes = loop.choose_codes(FakeCorner(), table(1.0))
    assert codes["band"] == 1
    # counts of 260 and 232 in 256 cycles, 1418 / 28 = 50.6
    assert codes["dcount"] == 28
    assert codes["rule_code"] == 51
    assert codes["trim_error"] == 0
    assert 0.54 < codes["vctrl"] < 0.9


def test_choose_codes_flags_a_code_out_of_range():
    steep = {band: (f[0] - 150e6, f[1], f[2] + 150e6) for band, f in table(1.0).items()}
    codes = loop.choose_codes(FakeCorner(), steep)
    assert codes["rule_code"] < 16
    assert codes["trim_error"] == 1
    assert codes["code"] == 16


def test_choose_codes_refuses_a_table_that_misses_the_target():
    with pytest.raises(spice.BenchError):
        loop.choose_codes(FakeCorner(), table(3.0))


def test_model_frequency_takes_the_local_points_of_their_band():
    values = {"ring_v0": 0.5, "ring_v1": 0.9, "ring_v2": 1.3}
    for band in range(8):
        for index, frequency in enumerate((400e6, 500e6, 560e6)):
            values[f"ring_f_b{band}_v{index}"] = frequency
    local = loop.local_parameters(values, 3, [(0.86, 490e6), (0.9, 502e6), (0.94, 512e6)])
    assert loop.model_frequency(local, 3, 0.9) == pytest.approx(502e6)
    assert loop.model_frequency(local, 3, 0.86) == pytest.approx(490e6)
    assert loop.model_frequency(local, 2, 0.9) == pytest.approx(500e6)
    assert "ring_local_band" not in values


class ColdCorner:
    vdd = 1.8


def test_logic_codes_take_the_cold_start_band_and_code():
    tables = table(1.0)
    codes = loop.choose_codes(ColdCorner, tables)
    chosen = {"lock": 1, "band": 2, "code": 41, "band_error": 0, "trim_error": 0, "timeout_error": 0}
    picked = loop.logic_codes(ColdCorner, tables, codes, chosen)
    assert (picked["band"], picked["code"], picked["logic_lock"], picked["trim_error"]) == (2, 41, 1, 0)
    low, mid, high = tables[2]
    assert loop.model_frequency({**{f"ring_v{i}": tap * 1.8 for i, tap in enumerate(loop.blocks.TAPS)},
                                 **{f"ring_f_b2_v{i}": f for i, f in enumerate(tables[2])}}, 2,
                                picked["vctrl"]) == pytest.approx(500e6)


def test_logic_codes_without_lock_keep_the_table_and_clear_lock():
    tables = table(1.0)
    codes = loop.choose_codes(ColdCorner, tables)
    chosen = {"lock": 0, "band": 0, "code": 0, "band_error": 0, "trim_error": 1, "timeout_error": 0}
    picked = loop.logic_codes(ColdCorner, tables, codes, chosen)
    assert picked["logic_lock"] == 0
    assert (picked["band"], picked["code"]) == (codes["band"], codes["code"])


# ring curve with the loop's loads

def replica_wave(segments, frequency_of):
    """Replica clock whose frequency follows vctrl through each segment, 1 ps a sample."""
    step = 1e-12
    t = np.arange(0, segments[-1][2], step)
    level = np.full_like(t, segments[0][0])
    for (before, _, end), (after, _, _) in zip(segments[:-1], segments[1:]):
        level[t > end] = after
    phase = np.cumsum(frequency_of(level)) * step
    return t, 0.9 - 0.9 * np.cos(2 * np.pi * phase)


def test_curve_segments_read_the_lock_point_first_and_span_80_mv():
    segments = loop.curve_segments(0.9)
    assert [level for level, _, _ in segments] == pytest.approx([0.9, 0.94, 0.86])
    for _, begin, end in segments:
        assert end - begin == pytest.approx((loop.RATIO + 1) / (loop.CURVE_SLOWEST * loop.TARGET_HZ))
    assert segments[1][1] - segments[0][2] == pytest.approx(loop.CURVE_READINGS[1][1])


def test_curve_points_and_slope_of_a_known_ring():
    segments = loop.curve_segments(0.9)
    # 500 MHz at 0.91 V, 300 MHz/V there, bending by -500 MHz/V^2
    t, wave = replica_wave(segments, lambda v: 500e6 + 300e6 * (v - 0.91) - 500e6 * (v - 0.91) ** 2)
    points = loop.curve_points(t, wave, 1.8, segments)
    assert [level for level, _ in points] == pytest.approx([0.86, 0.9, 0.94])
    assert points[1][1] == pytest.approx(500e6 - 3e6 - 0.05e6, rel=2e-5)
    vctrl, slope = loop.ring_curve(points, 500e6)
    assert vctrl == pytest.approx(0.91, abs=1e-4)
    assert slope == pytest.approx(300e6, rel=2e-3)


def test_ring_curve_catches_a_factor_of_two_in_the_slope():
    flat = [(0.86, 494e6), (0.9, 500e6), (0.94, 506e6)]
    steep = [(0.86, 488e6), (0.9, 500e6), (0.94, 512e6)]
    assert loop.ring_curve(flat, 500e6)[1] == pytest.approx(150e6)
    assert loop.ring_curve(steep, 500e6)[1] == pytest.approx(300e6)


@pytest.mark.parametrize("points", [
    [(0.86, 440e6), (0.9, 450e6), (0.94, 460e6)],       # never reaches 500 MHz nearby
    [(0.86, 512e6), (0.9, 500e6), (0.94, 488e6)],       # falls with vctrl
])
def test_ring_curve_refuses_a_ring_that_misses_the_target_or_falls(points):
    with pytest.raises(loop.spice.BenchError):
        loop.ring_curve(points, 500e6)


def test_curve_points_refuse_a_reading_with_missing_edges():
    segments = loop.curve_segments(0.9)
    t, wave = replica_wave(segments, lambda v: 500e6 + 300e6 * (v - 0.9))
    wave[(t > segments[2][1] + 5e-9) & (t < segments[2][1] + 12e-9)] = 0.0
    with pytest.raises(loop.spice.BenchError, match="replica edges"):
        loop.curve_points(t, wave, 1.8, segments)


# ngspice runs at a time

def test_processes_default_and_a_lower_count_from_the_environment():
    assert loop.processes({}) == loop.PROCESSES
    assert loop.processes({loop.PROCESSES_VARIABLE: "2"}) == 2
    assert loop.processes({loop.PROCESSES_VARIABLE: "64"}) == loop.PROCESSES


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5"])
def test_processes_refuse_a_count_that_is_not_a_whole_positive_number(text):
    with pytest.raises(loop.spice.BenchError):
        loop.processes({loop.PROCESSES_VARIABLE: text})


# the two transistor runs together

RESPONSE_PS = np.array([0, -200, -140, -85, -48, -22, -6, 4, 10, 13, 14])


BLOCK_MA = {"ring": 3.0, "phasebuf": 1.0, "selector": 2.5, "replica": 1.5, "frontend": 0.5, "divider": 0.5}


def transistor_run(step_s, balance_s=40e-12, path_s=-15e-12, drop_output=None, replica_s=55e-12):
    """Cycles of a transistor run as transistor_cycles gives them: the run without the step
    drifts by -8 ps a cycle and the step run adds RESPONSE_PS, the pump balances at balance_s,
    clk_out sits path_s from the pin beyond the PFD error and replica_s after clk_replica, and the
    blocks draw BLOCK_MA, 9 mA in all."""
    period = loop.REF_PERIOD_S
    pad = 100e-9 + period * np.arange(loop.CYCLES)
    pad[loop.STEP_CYCLE:] += step_s
    refclk = pad + 250e-12
    errors = -8e-12 * np.arange(loop.CYCLES) + (RESPONSE_PS * 1e-12 if step_s else 0.0)
    output = np.concatenate([pad[0] - 2e-9 + path_s + errors[0] + np.arange(2) * 2e-9] +
                            [edge + path_s + error + np.arange(10) * 2e-9 for edge, error in zip(pad, errors)])
    replica = output - replica_s
    if drop_output is not None:
        output = np.delete(output, drop_output)
    time_s = np.linspace(90e-9, 330e-9, 2401)
    return {
        "time": time_s, "supply": np.full_like(time_s, 9e-3), "refclk": refclk, "pad": pad, "output": output,
        "replica": replica, "blocks": {group: np.full_like(time_s, current * 1e-3) for group, current in BLOCK_MA.items()},
        "errors": errors, "out_from_pad": errors + path_s,
        "counts": loop.measure.cycle_counts(refclk, output, 1 / loop.TARGET_HZ),
        "vctrl_idle": np.full(loop.CYCLES, 0.9), "vc1_idle": np.full(loop.CYCLES, 0.9),
        "charges": 50e-6 * (errors[:-1] - balance_s),
    }


START_VALUES = {"tfirst": 100.25e-9, "tlast": 80.25e-9}


@pytest.mark.parametrize("balance", [40e-12, -40e-12])
def test_transistor_figures_of_two_known_runs(tmp_path, balance):
    figures = loop.transistor_figures(transistor_run(loop.STEP_S, balance), transistor_run(0.0, balance),
                                      START_VALUES, 1.8, tmp_path)
    assert figures["step"] == pytest.approx(200e-12, abs=1e-15)
    assert figures["response"] * 1e12 == pytest.approx(RESPONSE_PS, abs=1e-6)
    assert (figures["count_ok"], figures["correction_ok"]) == (1, 1)
    assert figures["balance"] == pytest.approx(balance, abs=1e-15)
    assert figures["path_offset"] == pytest.approx(-15e-12, abs=1e-15)
    assert figures["static"] == pytest.approx(balance - 15e-12, abs=1e-15)
    assert figures["power"] == pytest.approx(16.2e-3)
    assert figures["block_power"]["ring"] == pytest.approx(5.4e-3)
    assert figures["block_power"]["divider"] == pytest.approx(0.9e-3)
    assert figures["live_minus_replica"] == pytest.approx(55e-12, abs=1e-15)
    assert (tmp_path / "loop_cycles.txt").is_file()


@pytest.mark.parametrize("offset", [12e-12, -30e-12, 110e-12])
def test_transistor_figures_read_the_live_output_against_the_replica(tmp_path, offset):
    figures = loop.transistor_figures(transistor_run(loop.STEP_S), transistor_run(0.0, replica_s=offset),
                                      START_VALUES, 1.8, tmp_path)
    assert figures["live_minus_replica"] == pytest.approx(offset, abs=1e-15)


def test_transistor_figures_show_a_missing_output_edge(tmp_path):
    figures = loop.transistor_figures(transistor_run(loop.STEP_S, drop_output=40), transistor_run(0.0),
                                      START_VALUES, 1.8, tmp_path)
    assert figures["count_ok"] == 0


def test_transistor_figures_refuse_a_missing_output_edge_against_the_replica(tmp_path):
    with pytest.raises(loop.spice.BenchError, match="replica"):
        loop.transistor_figures(transistor_run(loop.STEP_S), transistor_run(0.0, drop_output=40),
                                START_VALUES, 1.8, tmp_path)


@pytest.mark.parametrize("group, scale", [("selector", 1.1), ("replica", 0.0), ("ring", 2.0)])
def test_transistor_figures_refuse_blocks_that_do_not_add_up(tmp_path, group, scale):
    plain = transistor_run(0.0)
    plain["blocks"][group] = plain["blocks"][group] * scale
    with pytest.raises(loop.spice.BenchError, match="add up"):
        loop.transistor_figures(transistor_run(loop.STEP_S), plain, START_VALUES, 1.8, tmp_path)


# supply groups of the transistor deck

def level_text():
    return "\n".join(path.read_text() for path in loop.LEVEL_FILES)


def test_metered_levels_put_every_block_on_its_own_group():
    written = loop.subcircuits(loop.metered_levels(level_text()))
    original = loop.subcircuits(level_text())
    used = set()
    for level in loop.METERED_LEVELS:
        body = written[f"{level}_metered"]
        for line in body:
            fields = line.split()
            if fields and fields[-1] in loop.SUPPLY_GROUPS:
                supplies = [field for field in fields if field.startswith("vdd")]
                assert supplies == [f"vdd_{loop.SUPPLY_GROUPS[fields[-1]]}"]
                used.add(loop.SUPPLY_GROUPS[fields[-1]])
        # joined again, the groups give back the level as drawn
        joined = [" ".join(line.replace(loop.GROUP_SUPPLIES, "vdd").split()) for line in body]
        joined = [line.replace("_metered", "") for line in joined]
        for group in loop.GROUPS:
            joined = [" ".join("vdd" if field == f"vdd_{group}" else field for field in line.split())
                      for line in joined]
        assert joined == [" ".join(line.split()) for line in original[level]]
    assert used == set(loop.GROUPS)


@pytest.mark.parametrize("old, new", [
    ("fb vdd vss divider", "fb vdd vss newdivider"),
    ("fb vdd vss divider", "fb vdd vss divider\nCdecap vdd vss 1p"),
    (".subckt clockcore ", ".subckt clockcore_old "),
    (".subckt ring vctrl", ".subckt ring vdd vctrl"),
])
def test_metered_levels_refuse_a_supply_that_no_group_reads(old, new):
    text = level_text()
    assert text.count(old) == 1
    with pytest.raises(loop.spice.BenchError, match="power by block"):
        loop.metered_levels(text.replace(old, new))
