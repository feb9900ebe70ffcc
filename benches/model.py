#!/usr/bin/env python3
"""Model bench: the blocks on transistors at the corner, the real-number model fitted to them, and
the cold start of the logic and model at each ratio, with the loop's bandwidth and margin."""

import concurrent.futures
import math
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import loop_gain  # noqa: E402
import spice  # noqa: E402

RATIOS = (8, 10, 12)
TRIM_K = 1418
# Block runs at a time: the fault that aims at this bench runs it at three corners at once, alone
WORKERS = 4
ICARUS_MAJOR = 13
VVP_LIMIT_S = 300

# Lines of a cold start; lock_time_us and vctrl_lock_v are nan without lock
COLDSTART_NAMES = ("lock", "lock_time_us", "band", "code", "band_error", "trim_error", "timeout_error",
                   "c_mid", "c_outer", "vctrl_lock_v", "model_errors")
_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


# Model parameter file

def parameters(corner, table, pole, pump, pfd, filter_values, preset, refbuf_s, path):
    values = {
        "vdd": corner.vdd,
        "ref_hz": blocks.REF_HZ,
        "refbuf_delay_s": refbuf_s,
        "div_delay_s": path["divider_s"],
        "path_delay_s": path["path_s"],
        "pfd_reset_s": pfd["reset_s"],
        "pfd_offset_s": pfd["offset_s"],
        "pfd_gain": pfd["gain"],
        "pump_unit_a": pump["unit_a"],
        "pump_mismatch": pump["mismatch"],
        "filter_r_ohm": filter_values["r_ohm"],
        "filter_c1_f": filter_values["c1_f"],
        "filter_c2_f": filter_values["c2_f"],
        "preset_tau_s": preset["tau_s"],
        "ring_pole_hz": pole["pole_hz"],
    }
    for index, level in enumerate(preset["levels_v"]):
        values[f"preset_v{index}"] = level
    for index, tap in enumerate(blocks.TAPS):
        values[f"ring_v{index}"] = tap * corner.vdd
    for band, frequencies in table.items():
        for index, frequency in enumerate(frequencies):
            values[f"ring_f_b{band}_v{index}"] = frequency
    return values


def write_parameters(path, values, corner_name):
    lines = [f"# Model parameters fitted at the {corner_name} corner by benches/model.py"]
    for name, value in values.items():
        value = float(value)
        if not math.isfinite(value):
            raise spice.BenchError(f"model parameter {name} is {value}")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# Logic and model in Icarus

def compile_model(workdir):
    version = Path(workdir) / "iverilog_version.log"
    code, _ = blocks.command(["iverilog", "-V"], workdir, version)
    match = re.search(r"Icarus Verilog version (\d+)\.", version.read_text(errors="replace"))
    if code != 0 or not match:
        raise spice.BenchError(f"iverilog -V gave no version (see {version})")
    if int(match.group(1)) < ICARUS_MAJOR:
        raise spice.BenchError(f"Icarus {match.group(1)} on PATH, {ICARUS_MAJOR} or later needed")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
    if not any(p.parent.name == "rtl" for p in sources) or not any(p.parent.name == "model" for p in sources):
        raise spice.BenchError("rtl/ or model/ holds no SystemVerilog")
    image = Path(workdir) / "model_run.vvp"
    log = Path(workdir) / "iverilog.log"
    code, cpu = blocks.command(["iverilog", "-g2012", "-s", "model_run", "-o", str(image)] + [str(p) for p in sources],
                               workdir, log)
    if code != 0:
        raise spice.BenchError(f"iverilog exited with {code}:\n{log.read_text(errors='replace')[-3000:]}")
    return image, cpu


def parse_coldstart(text):
    """Values of a cold start's lines. A missing or garbled line raises; so does a model error count
    other than zero, and a lock time or lock vctrl that is nan with lock or a number without it."""
    values = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match and match.group(1) in COLDSTART_NAMES:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise spice.BenchError(f"cold start printed {line.strip()!r}") from None
    missing = [name for name in COLDSTART_NAMES if name not in values]
    if missing:
        raise spice.BenchError(f"cold start printed no {', '.join(missing)}")
    for name in ("lock", "band_error", "trim_error", "timeout_error"):
        if values[name] not in (0, 1):
            raise spice.BenchError(f"cold start printed {name} = {values[name]}")
    for name in ("band", "code", "c_mid", "c_outer", "model_errors"):
        if not (math.isfinite(values[name]) and values[name] == int(values[name]) and values[name] >= 0):
            raise spice.BenchError(f"cold start printed {name} = {values[name]}")
    if values["model_errors"] != 0:
        raise spice.BenchError(f"the model reported {int(values['model_errors'])} failed assertion(s)")
    locked = values["lock"] == 1
    for name in ("lock_time_us", "vctrl_lock_v"):
        if math.isnan(values[name]) == locked or math.isinf(values[name]):
            raise spice.BenchError(f"cold start printed lock = {int(values['lock'])} with {name} = {values[name]}")
    return values


def coldstart(image, parameter_file, ratio, workdir):
    output = Path(workdir) / f"coldstart_{ratio}.log"
    code, cpu = blocks.command(["vvp", "-n", str(image), f"+params={parameter_file}", "+mode=coldstart",
                                f"+ratio={ratio}"], workdir, output, VVP_LIMIT_S)
    text = output.read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("model error"):
            print(f"ratio {ratio}: {line}", file=sys.stderr)
    if code != 0:
        raise spice.BenchError(f"cold start at ratio {ratio} exited with {code}:\n{text[-2000:]}")
    return parse_coldstart(text), cpu


# Loop figures of each ratio

def counted_code(c_mid, c_outer):
    """The trim's code from its two counts, before its range check; None for equal counts."""
    dcount = abs(c_outer - c_mid)
    return math.floor(TRIM_K / dcount + 0.5) if dcount else None


def loop_figures(code, kvco, ratio, unit_a, gain, filter_values, pole_hz):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the plan's G(s); nan, nan where
    |G| has no crossing."""
    loop = loop_gain.Loop(icp_a=code * unit_a * gain, kvco_hz_per_v=kvco, ratio=ratio,
                          r_ohm=filter_values["r_ohm"], c1_f=filter_values["c1_f"],
                          c2_f=filter_values["c2_f"], ref_hz=blocks.REF_HZ, pole_hz=pole_hz)
    try:
        fc = loop_gain.unity_gain_hz(loop)
    except ValueError as error:
        print(f"ratio {ratio}: {error}", file=sys.stderr)
        return math.nan, math.nan
    return fc, loop_gain.phase_margin_deg(loop, fc)


def worst(per_ratio):
    """Row figures over the ratios: any ratio without a figure leaves that row without one."""
    def pick(key, choose):
        values = [figures[key] for figures in per_ratio.values()]
        return math.nan if any(math.isnan(v) for v in values) else choose(values)

    return {
        "bw_min_mhz": pick("fc_mhz", min),
        "bw_max_mhz": pick("fc_mhz", max),
        "pm_min_deg": pick("pm_deg", min),
        "lock_time_us": pick("lock_time_us", max),
    }


def emit(name, value):
    """A figure, or nan where the loop gives none (signoff reads nan as not measured, a failure)."""
    if isinstance(value, float) and math.isnan(value):
        print(f"{name} = nan", flush=True)
    else:
        spice.emit(name, value)


def characterise(corner, pool, take):
    """Every block at the corner, two decks at a time; the ring's tuning sizes its later runs."""
    jobs = {
        "image": pool.submit(compile_model, Path(corner.dir)),
        "pump": pool.submit(blocks.pump_currents, corner),
        "filter": pool.submit(blocks.loop_filter, corner),
        "preset": pool.submit(blocks.preset, corner),
        "refbuf_s": pool.submit(blocks.refbuf_delay, corner),
        "pfd": pool.submit(blocks.pfd_pump, corner),
    }
    found = {"table": take(blocks.tuning_table(corner, pool))}
    found["hold"] = blocks.hold_point(found["table"], corner.vdd)
    jobs["pole"] = pool.submit(blocks.bias_pole, corner, *found["hold"])
    jobs["path"] = pool.submit(blocks.replica_path, corner, *found["hold"])
    found.update({name: take(job.result()) for name, job in jobs.items()})

    # PFD gain: net pump on-time a second of phase error, read from the net charge
    found["pfd"]["gain"] = found["pfd"]["slope_a"] / (blocks.PUMP_CODE * found["pump"]["unit_a"])
    return found


def lock_points(starts, table, vdd):
    """(band, vctrl, target, slope of the fitted curve) where each ratio locked."""
    levels = [tap * vdd for tap in blocks.TAPS]
    points = {}
    for ratio, run in starts.items():
        if run["lock"]:
            curve = blocks.quadratic(list(zip(levels, table[int(run["band"])])))
            vctrl = run["vctrl_lock_v"]
            points[ratio] = (int(run["band"]), vctrl, ratio * blocks.REF_HZ, blocks.slope(curve, vctrl))
    return points


def ratio_figures(ratio, run, point, ring, found):
    """Figures of one ratio. The loop gain takes the ring's own slope where the model locked, since a
    quadratic through the three taps can miss the local slope of a curved tuning characteristic."""
    code = counted_code(run["c_mid"], run["c_outer"])
    figures = {"fc_mhz": math.nan, "pm_deg": math.nan, "lock_time_us": run["lock_time_us"],
               "counted_code": math.nan if code is None else float(code),
               "kvco_fit": math.nan, "kvco_ring": math.nan, "f_ring": math.nan}
    if point is None:
        return figures
    slope, frequency, reached = ring
    figures.update(kvco_fit=point[3] / 1e6, kvco_ring=slope / 1e6, f_ring=frequency / 1e6)
    if reached is None:
        print(f"ratio {ratio}: the ring does not reach {point[2] / 1e6:.0f} MHz within "
              f"{2 * blocks.KVCO_DELTA_V * 1e3:.0f} mV of the model's vctrl, so its slope is read there",
              file=sys.stderr)
    fc, figures["pm_deg"] = loop_figures(run["code"], slope, ratio, found["pump"]["unit_a"], found["pfd"]["gain"],
                                         found["filter"], found["pole"]["pole_hz"])
    figures["fc_mhz"] = fc / 1e6
    return figures


def print_figures(per_ratio, starts, found):
    for name, value in worst(per_ratio).items():
        emit(name, value)
    for ratio, figures in per_ratio.items():
        run = starts[ratio]
        emit(f"band_n{ratio}", int(run["band"]))
        emit(f"code_n{ratio}", int(run["code"]))
        emit(f"fc_n{ratio}_mhz", figures["fc_mhz"])
        emit(f"pm_n{ratio}_deg", figures["pm_deg"])
        emit(f"lock_time_n{ratio}_us", figures["lock_time_us"])
        for name in ("lock", "band_error", "trim_error", "timeout_error", "c_mid", "c_outer"):
            emit(f"{name}_n{ratio}", int(run[name]))
        emit(f"counted_code_n{ratio}", figures["counted_code"])
        emit(f"kvco_fit_n{ratio}_mhz_per_v", figures["kvco_fit"])
        emit(f"kvco_ring_n{ratio}_mhz_per_v", figures["kvco_ring"])
        emit(f"f_ring_n{ratio}_mhz", figures["f_ring"])

    # fitted blocks
    band, vctrl = found["hold"]
    pole, pump, pfd, filter_values, preset, path = (found[name] for name in ("pole", "pump", "pfd", "filter", "preset", "path"))
    emit("hold_band", band)
    emit("hold_vctrl_v", vctrl)
    emit("ring_pole_mhz", pole["pole_hz"] / 1e6)
    emit("step_kvco_mhz_per_v", pole["kvco_hz_per_v"] / 1e6)
    emit("pole_fit_rms_ps", pole["rms_s"] * 1e12)
    emit("pump_unit_ua", pump["unit_a"] * 1e6)
    emit("pump_mismatch_pct", pump["mismatch"] * 100)
    emit("pump_mismatch_max_pct", pump["mismatch_max"] * 100)
    emit("pfd_gain", pfd["gain"])
    emit("pfd_width_gain", pfd["width_gain"])
    emit("pfd_reset_ps", pfd["reset_s"] * 1e12)
    emit("pfd_offset_ps", pfd["offset_s"] * 1e12)
    emit("filter_r_kohm", filter_values["r_ohm"] / 1e3)
    emit("filter_c1_pf", filter_values["c1_f"] * 1e12)
    emit("filter_c2_pf", filter_values["c2_f"] * 1e12)
    for index, level in enumerate(preset["levels_v"]):
        emit(f"preset_v{index}_v", level)
    emit("preset_tau_ns", preset["tau_s"] * 1e9)
    emit("refbuf_delay_ps", found["refbuf_s"] * 1e12)
    emit("div_delay_ps", path["divider_s"] * 1e12)
    emit("path_delay_ps", path["path_s"] * 1e12)
    for band_number, frequencies in found["table"].items():
        for tap, frequency in zip(blocks.TAPS, frequencies):
            emit(f"ring_b{band_number}_v{round(tap * 100):02d}_mhz", frequency / 1e6)


def main():
    corner = spice.Corner.from_env()
    started = time.monotonic()
    runs = []

    def take(result):
        value, cpu = result
        runs.append(cpu)
        return value

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        found = characterise(corner, pool, take)
        parameter_file = Path(corner.dir) / "model.params"
        write_parameters(parameter_file, parameters(corner, found["table"], found["pole"], found["pump"], found["pfd"],
                                                    found["filter"], found["preset"], found["refbuf_s"], found["path"]),
                         corner.name)
        jobs = {ratio: pool.submit(coldstart, found["image"], parameter_file, ratio, corner.dir) for ratio in RATIOS}
        starts = {ratio: take(job.result()) for ratio, job in jobs.items()}

        # the ring's own slope at the lock points, two ratios to a deck
        points = lock_points(starts, found["table"], corner.vdd)
        order = list(points)
        decks = [order[:2], order[2:]]
        slope_jobs = [(group, pool.submit(blocks.local_kvco, corner, [points[r][:3] for r in group], f"kvco{group[0]}"))
                      for group in decks if group]
        ring = {}
        for group, job in slope_jobs:
            ring.update(zip(group, take(job.result())))

    per_ratio = {}
    for ratio, run in starts.items():
        per_ratio[ratio] = ratio_figures(ratio, run, points.get(ratio), ring.get(ratio), found)
        state = "locked" if run["lock"] else "no lock"
        flags = [name for name in ("band_error", "trim_error", "timeout_error") if run[name]]
        print(f"ratio {ratio}: {state}{' (' + ', '.join(flags) + ')' if flags else ''}, band {int(run['band'])}, "
              f"code {int(run['code'])}, counts {int(run['c_mid'])} and {int(run['c_outer'])}", file=sys.stderr)
    print_figures(per_ratio, starts, found)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)
    emit("longest_run_cpu_s", max(runs))
    print(f"model bench at {corner.name}: {time.monotonic() - started:.0f} s wall", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
