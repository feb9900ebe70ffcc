#!/usr/bin/env python3
"""Flow bench: the logic through the stock OpenROAD flow, timed at the slow and fast corners."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
WORK_HOME = ROOT / "build" / "flow"
DESIGN = "pll_ctrl"
PLATFORM = "sky130hd"
VARIANT = "base"
CORES = 2
FLOW_LIMIT_S = 40 * 60
TIMING_LIMIT_S = 300

# Each corner is timed with its own Liberty alone, as the flow's CORNERS list names them
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# Reports kept beside the bench's own output
KEPT = ("reports/6_finish.rpt", "reports/5_route_drc.rpt", "logs/5_2_route.log", "logs/6_report.json")


class FlowError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not a finite number")
    return value


# Reading the reports

_WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
_CORNER = re.compile(r"^Corner: (\S+)\s*$")


def parse_corner_timing(text, corner):
    """(setup, hold) worst slack in ns from one corner's OpenSTA output."""
    if "corner timing done" not in text:
        raise FlowError(f"{corner}: the timing script did not finish")
    slacks = {}
    for line in text.splitlines():
        match = _WORST.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in slacks:
            raise FlowError(f"{corner}: worst {kind} slack printed twice")
        slacks[kind] = number(value, f"{corner} worst {kind} slack")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"{corner}: no worst {kind} slack")
    return slacks["max"], slacks["min"]


def worst_slacks(per_corner):
    """Worst setup and hold slack over the corners, from {corner: (setup, hold)}."""
    if not per_corner:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in per_corner.values()), min(hold for _, hold in per_corner.values())


def parse_route_violations(log_text, metrics):
    """Violations left after the detailed router's last iteration; the log and the metrics must agree."""
    counts = [match.group(1) for line in log_text.splitlines() if (match := _VIOLATIONS.search(line))]
    if not counts:
        raise FlowError("the detailed route log has no violation count")
    from_log = number(counts[-1], "violations in the detailed route log")
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"the route metrics have no {key}")
    from_metrics = number(str(metrics[key]), key)
    if from_log != from_metrics:
        raise FlowError(f"the route log counts {from_log:g} violations and the metrics {from_metrics:g}")
    if from_log < 0 or from_log != int(from_log):
        raise FlowError(f"{from_log:g} is not a violation count")
    return int(from_log)


def parse_power(report_text, corners):
    """Total power in mW at each corner from the final report's report_power section."""
    lines = report_text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "finish report_power")
    except StopIteration:
        raise FlowError("the final report has no report_power section") from None
    power = {}
    corner = None
    for line in lines[start + 1:]:
        if line.startswith("====="):
            break
        match = _CORNER.match(line.strip())
        if match:
            corner = match.group(1)
            continue
        fields = line.split()
        if fields and fields[0] == "Total" and corner is not None:
            if len(fields) < 5:
                raise FlowError(f"{corner}: garbled power total {line.strip()!r}")
            if corner in power:
                raise FlowError(f"{corner}: power printed twice")
            power[corner] = number(fields[4], f"{corner} total power") * 1e3
            corner = None
    for name in corners:
        if name not in power:
            raise FlowError(f"the final report has no total power at {name}")
    return power


def parse_area(metrics):
    """Standard-cell area (um2) and cell count of the routed logic, fill cells left out."""
    figures = {}
    for name, key in (("cell_area_um2", "finish__design__instance__area__stdcell"),
                      ("cell_count", "finish__design__instance__count__stdcell"),
                      ("flip_flops", "finish__design__instance__count__class:sequential_cell")):
        if key not in metrics:
            raise FlowError(f"the final metrics have no {key}")
        figures[name] = number(str(metrics[key]), key)
        if figures[name] <= 0:
            raise FlowError(f"{key} = {metrics[key]}")
    return figures


def read_metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None


# Running the flow

def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run(command, log_path, limit_s, what, env=None):
    """Run a command in its own process group, so a time-out stops the tools under make too."""
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                       cwd=ROOT, env=env, start_new_session=True)
        except FileNotFoundError:
            raise FlowError(f"{command[0]} is not on PATH") from None
        try:
            status = process.wait(timeout=limit_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{what}: no result after {limit_s} s (log {log_path})") from None
    if status != 0:
        tail = "".join(Path(log_path).read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{what} exited with {status} (log {log_path}):\n{tail}")
    return Path(log_path).read_text(errors="replace")


def tool_environment():
    environment = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name) or not Path(environment[name]).is_dir():
            raise FlowError(f"{name} is not set to a folder")
    return environment


def run_flow(environment):
    shutil.rmtree(WORK_HOME, ignore_errors=True)
    WORK_HOME.mkdir(parents=True)
    command = ["make", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={WORK_HOME}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}", "finish"]
    run(command, WORK_HOME / "flow.log", FLOW_LIMIT_S, "the OpenROAD flow", environment)


def stage_path(folder, name):
    return WORK_HOME / folder / PLATFORM / DESIGN / VARIANT / name


def time_corners(environment):
    libs = Path(environment["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    per_corner = {}
    for corner, lib in CORNER_LIBS.items():
        if not (libs / lib).is_file():
            raise FlowError(f"{libs / lib} is missing")
        corner_env = dict(environment, CORNER_LIB=str(libs / lib), RESULTS_DIR=str(stage_path("results", "")))
        text = run(["openroad", "-no_init", "-exit", "-threads", str(CORES), str(FLOW_DIR / "corner_timing.tcl")],
                   WORK_HOME / f"timing_{corner}.log", TIMING_LIMIT_S, f"timing at {corner}", corner_env)
        per_corner[corner] = parse_corner_timing(text, corner)
    return per_corner


def keep_reports(folder):
    for name in KEPT:
        kind, file = name.split("/")
        source = stage_path(kind, file)
        if source.is_file():
            shutil.copy(source, Path(folder) / file)
    for corner in CORNER_LIBS:
        shutil.copy(WORK_HOME / f"timing_{corner}.log", Path(folder) / f"timing_{corner}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("workdir", nargs="?", help="folder for copies of the reports when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)
    started = time.monotonic()
    environment = tool_environment()

    run_flow(environment)
    per_corner = time_corners(environment)

    setup, hold = worst_slacks(per_corner)
    violations = parse_route_violations(read_text(stage_path("logs", "5_2_route.log")),
                                        read_metrics(stage_path("logs", "5_2_route.json")))
    area = parse_area(read_metrics(stage_path("logs", "6_report.json")))
    power = parse_power(read_text(stage_path("reports", "6_finish.rpt")), CORNER_LIBS)

    folder = os.environ.get("SIGNOFF_DIR") or args.workdir
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        keep_reports(folder)

    for corner, (corner_setup, corner_hold) in per_corner.items():
        print(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"cell_area_um2 = {area['cell_area_um2']:.1f}")
    print(f"cell_count = {area['cell_count']:.0f}")
    print(f"flip_flops = {area['flip_flops']:.0f}")
    for corner in CORNER_LIBS:
        print(f"power_{corner}_mw = {power[corner]:.3f}")
    print(f"cpu_s = {children_cpu():.2f}")
    print(f"flow bench: {time.monotonic() - started:.0f} s wall, run folders in {WORK_HOME}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
