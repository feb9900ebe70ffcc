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
WORKERS = 2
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


def main():
    corner = spice.Corner.from_env()
    started = time.monotonic()
    workdir = Path(corner.dir)
    runs = []

    def take(result):
        value, cpu = result
        runs.append(cpu)
        return value

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        # blocks that need no ring figures, then the ring's tuning
        image_job = pool.submit(compile_model, workdir)
        pump_job = pool.submit(blocks.pump_currents, corner)
        filter_job = pool.submit(blocks.loop_filter, corner)
        preset_job = pool.submit(blocks.preset, corner)
        refbuf_job = pool.submit(blocks.refbuf_delay, corner)
        pfd_job = pool.submit(blocks.pfd_pump, corner)
        table, longest = blocks.tuning_table(corner, pool)
        runs.append(longest)

        # at the band and vctrl that hold 500 MHz
        band, vctrl = blocks.hold_point(table, corner.vdd)
        pole_job = pool.submit(blocks.bias_pole, corner, band, vctrl)
        path_job = pool.submit(blocks.replica_path, corner, band, vctrl)
        image = take(image_job.result())
        pump = take(pump_job.result())
        filter_values = take(filter_job.result())
        preset = take(preset_job.result())
        refbuf_s = take(refbuf_job.result())
        pfd = take(pfd_job.result())
        # PFD gain: net pump on-time a second of phase error, from the net charge
        pfd["gain"] = pfd["slope_a"] / (blocks.PUMP_CODE * pump["unit_a"])
        pole = take(pole_job.result())
        path = take(path_job.result())

        values = parameters(corner, table, pole, pump, pfd, filter_values, preset, refbuf_s, path)
        parameter_file = workdir / "model.params"
        write_parameters(parameter_file, values, corner.name)
        jobs = {ratio: pool.submit(coldstart, image, parameter_file, ratio, workdir) for ratio in RATIOS}
        starts = {ratio: take(job.result()) for ratio, job in jobs.items()}

        # the ring's own slope where each ratio locked, or where the kept band holds its target
        levels = [tap * corner.vdd for tap in blocks.TAPS]
        points = {}
        for ratio, run in starts.items():
            curve = blocks.quadratic(list(zip(levels, table[int(run["band"])])))
            target = ratio * blocks.REF_HZ
            if not (run["lock"] or run["trim_error"]):
                continue
            where = run["vctrl_lock_v"] if run["lock"] else blocks.solve(curve, target, levels[0], levels[-1])
            if where is not None:
                points[ratio] = (int(run["band"]), where, target, blocks.slope(curve, where))
        order = list(points)
        halves = [order[:2], order[2:]]
        slope_jobs = [(half, pool.submit(blocks.local_kvco, corner, [points[r][:3] for r in half], f"kvco{half[0]}"))
                      for half in halves if half]
        ring_slope = {}
        for half, job in slope_jobs:
            ring_slope.update(zip(half, take(job.result())))

    per_ratio = {}
    for ratio, run in starts.items():
        code = counted_code(run["c_mid"], run["c_outer"])
        figures = {"fc_mhz": math.nan, "pm_deg": math.nan, "lock_time_us": run["lock_time_us"],
                   "counted_code": math.nan if code is None else float(code),
                   "fc_counted_mhz": math.nan, "pm_counted_deg": math.nan,
                   "kvco_fit": math.nan, "kvco_ring": math.nan, "f_ring": math.nan}
        if ratio in points:
            figures["kvco_fit"] = points[ratio][3] / 1e6
            figures["kvco_ring"] = ring_slope[ratio][0] / 1e6
            figures["f_ring"] = ring_slope[ratio][1] / 1e6
        if run["lock"] and ratio in ring_slope:
            fc, pm = loop_figures(run["code"], ring_slope[ratio][0], ratio, pump["unit_a"], pfd["gain"],
                                  filter_values, pole["pole_hz"])
            figures["fc_mhz"], figures["pm_deg"] = fc / 1e6, pm
        elif code is not None and ratio in ring_slope and run["trim_error"]:
            # what the counted code would give, were it inside the pump's range
            fc, pm = loop_figures(code, ring_slope[ratio][0], ratio, pump["unit_a"], pfd["gain"],
                                  filter_values, pole["pole_hz"])
            figures["fc_counted_mhz"], figures["pm_counted_deg"] = fc / 1e6, pm
        per_ratio[ratio] = figures
        state = "locked" if run["lock"] else "no lock"
        flags = [name for name in ("band_error", "trim_error", "timeout_error") if run[name]]
        print(f"ratio {ratio}: {state}{' (' + ', '.join(flags) + ')' if flags else ''}, band {int(run['band'])}, "
              f"code {int(run['code'])}, counts {int(run['c_mid'])} and {int(run['c_outer'])}", file=sys.stderr)

    for name, value in worst(per_ratio).items():
        emit(name, value)
    for ratio, figures in per_ratio.items():
        run = starts[ratio]
        emit(f"band_n{ratio}", int(run["band"]))
        emit(f"code_n{ratio}", int(run["code"]))
        emit(f"fc_n{ratio}_mhz", figures["fc_mhz"])
        emit(f"pm_n{ratio}_deg", figures["pm_deg"])
        emit(f"lock_time_n{ratio}_us", figures["lock_time_us"])
        emit(f"lock_n{ratio}", int(run["lock"]))
        emit(f"band_error_n{ratio}", int(run["band_error"]))
        emit(f"trim_error_n{ratio}", int(run["trim_error"]))
        emit(f"timeout_error_n{ratio}", int(run["timeout_error"]))
        emit(f"c_mid_n{ratio}", int(run["c_mid"]))
        emit(f"c_outer_n{ratio}", int(run["c_outer"]))
        emit(f"counted_code_n{ratio}", figures["counted_code"])
        emit(f"kvco_fit_n{ratio}_mhz_per_v", figures["kvco_fit"])
        emit(f"kvco_ring_n{ratio}_mhz_per_v", figures["kvco_ring"])
        emit(f"f_ring_n{ratio}_mhz", figures["f_ring"])
        if not run["lock"]:
            emit(f"fc_counted_n{ratio}_mhz", figures["fc_counted_mhz"])
            emit(f"pm_counted_n{ratio}_deg", figures["pm_counted_deg"])

    # fitted blocks
    emit("hold_band", band)
    emit("hold_vctrl_v", vctrl)
    emit("ring_pole_mhz", pole["pole_hz"] / 1e6)
    emit("step_kvco_mhz_per_v", pole["kvco_hz_per_v"] / 1e6)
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
    emit("refbuf_delay_ps", refbuf_s * 1e12)
    emit("div_delay_ps", path["divider_s"] * 1e12)
    emit("path_delay_ps", path["path_s"] * 1e12)
    for band_number, frequencies in table.items():
        for tap, frequency in zip(blocks.TAPS, frequencies):
            emit(f"ring_b{band_number}_v{round(tap * 100):02d}_mhz", frequency / 1e6)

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
