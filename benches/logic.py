#!/usr/bin/env python3
"""Logic bench: the self-checking testbench of the logic around the analog model, in Icarus."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path.cwd().resolve()
TESTBENCH = "tb/pll_tb.sv"
TOP = "pll_tb"
RUN_LIMIT_S = 300
ICARUS_MAJOR = 13

# Design values of the plan, not fitted to any simulation
DESIGN = {
    "vdd": 1.8,
    "ref_hz": 50e6,
    "refbuf_delay_s": 300e-12,
    "div_delay_s": 250e-12,
    "path_delay_s": 600e-12,
    "pfd_reset_s": 200e-12,
    "pfd_offset_s": 20e-12,
    "pfd_gain": 1.0,
    "pump_unit_a": 2.5e-6,
    "pump_mismatch": 0.03,
    "filter_r_ohm": 9e3,
    "filter_c1_f": 36.4e-12,
    "filter_c2_f": 0.7e-12,
    "preset_v0": 0.54,
    "preset_v1": 0.90,
    "preset_v2": 1.26,
    "preset_tau_s": 40e-9,
    "ring_v0": 0.54,
    "ring_v1": 0.90,
    "ring_v2": 1.26,
    "ring_pole_hz": 150e6,
}

# Band 0 at 851 MHz mid tap down to band 7 at 327 MHz, each tuning about 35 % over the window,
# so the bands span about 270 to 1000 MHz and Kvco is near 250 MHz/V at 500 MHz
BAND_TOP_HZ = 851e6
BAND_STEP = 1.146
TUNING = (0.83, 1.0, 1.18)


def band_mids(top_hz=BAND_TOP_HZ):
    return [top_hz / BAND_STEP**band for band in range(8)]


def ring_points(mids, tuning=TUNING, scale=None, overrides=None):
    """ring_f_bB_vI entries from mid-tap frequencies, a tuning shape and per-band changes."""
    values = {}
    for band, mid in enumerate(mids):
        factor = scale[band] if scale else 1.0
        for point, share in enumerate(tuning):
            values[f"ring_f_b{band}_v{point}"] = mid * factor * share
    for key, value in (overrides or {}).items():
        values[key] = value
    return values


def parameter_sets():
    """Parameter files of the cases: the plan's values, rings that break calibration, and rings
    at the ends of the band range."""
    nominal = dict(DESIGN, **ring_points(band_mids()))

    # A gap around 500 MHz: band 3 starts above it and band 4 tops out below it
    gap = dict(DESIGN, **ring_points(band_mids(), scale=[1.08] * 4 + [0.85] * 4))

    # Bands tuning about 5 %, so the two trim counts differ by about 6 and the code is far above 63
    flat = dict(DESIGN, **ring_points(band_mids(860e6), tuning=(0.975, 1.0, 1.025)))

    # Band 4 is nearer 500 MHz at the mid tap but flattens out below it at the high tap,
    # so band 3 must be kept
    mids = band_mids()
    neighbour = dict(DESIGN, **ring_points(mids, overrides={"ring_f_b4_v2": 498e6}))

    # Rings at the ends of the range. A slow ring whose band 0 tops out at 605 MHz, so at ratio 12
    # every band counts below 64 at the mid tap and band 0 reaches 600 MHz by less than one count
    # of 64 at its high tap; the same ring with band 0 topping out at 601 and at 595 MHz; and a
    # fast ring whose band 7 bottoms out at 397 MHz, so every band counts above 64 at ratio 8.
    # Whether 64.5 edges count as 64 or 65 depends on the window's phase, which is why the 601 MHz
    # ring is there too: its high tap counts 64 at nearly every phase.
    fast_end = dict(DESIGN, **ring_points(band_mids(605e6 / TUNING[2])))
    fast_end_601 = dict(DESIGN, **ring_points(band_mids(601e6 / TUNING[2])))
    fast_end_short = dict(DESIGN, **ring_points(band_mids(595e6 / TUNING[2])))
    slow_end = dict(DESIGN, **ring_points(band_mids(397e6 / TUNING[0] * BAND_STEP**7)))

    return {"nominal": nominal, "gap": gap, "flat": flat, "neighbour": neighbour,
            "fast_end": fast_end, "fast_end_601": fast_end_601, "fast_end_short": fast_end_short,
            "slow_end": slow_end}


@dataclass(frozen=True)
class Case:
    name: str
    parameters: str
    plusargs: tuple = ()
    figure: str | None = None


CASES = (
    Case("coldstart_8", "nominal"),
    Case("coldstart_10", "nominal"),
    Case("coldstart_12", "nominal"),
    Case("unreachable", "gap", figure="cal_fail_flagged"),
    Case("trim_range", "flat"),
    Case("fb_dead", "nominal"),
    Case("loss_of_lock", "nominal"),
    Case("ratio_write", "nominal"),
    Case("reset_mid_search", "nominal"),
    Case("neighbour_rule", "neighbour", plusargs=("+expect_band=3",)),
    Case("fast_end", "fast_end", plusargs=("+ratio=12", "+expect_band=0", "+expect_lock=1")),
    Case("fast_end_601", "fast_end_601", plusargs=("+ratio=12", "+expect_band=0", "+expect_lock=1")),
    Case("fast_end_short", "fast_end_short", plusargs=("+ratio=12", "+expect_band=0", "+expect_lock=0")),
    Case("slow_end", "slow_end", plusargs=("+ratio=8", "+expect_band=7", "+expect_lock=1")),
    Case("phase_walk", "nominal"),
    Case("illegal_writes", "nominal"),
    Case("readback", "nominal"),
    Case("reset_unknowns", "nominal", figure="reset_unknowns"),
)


class BenchError(RuntimeError):
    pass


def write_parameters(path, values):
    lines = ["# Design values of the plan, written by benches/logic.py"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# Reading a case's output

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_COUNTS = ("checks", "failures", "model_errors", "case_done")


@dataclass
class CaseResult:
    name: str
    checks: int
    failures: int
    model_errors: int
    figures: dict = field(default_factory=dict)


def parse_case(text, case):
    """Figures of one case's run; a missing, repeated or garbled line is an error."""
    values = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise BenchError(f"{case.name}: {name} printed twice")
        values[name] = value

    if values.get("case") != case.name:
        raise BenchError(f"{case.name}: the run names case {values.get('case')!r}")
    wanted = _COUNTS + ((case.figure,) if case.figure else ())
    numbers = {}
    for name in wanted:
        if name not in values:
            raise BenchError(f"{case.name}: no {name} line (the case did not finish)")
        try:
            numbers[name] = int(values[name])
        except ValueError:
            raise BenchError(f"{case.name}: {name} = {values[name]!r} is not a whole number") from None
        if numbers[name] < 0:
            raise BenchError(f"{case.name}: {name} = {numbers[name]} is negative")
    if numbers["case_done"] != 1:
        raise BenchError(f"{case.name}: case_done = {numbers['case_done']}")
    if numbers["checks"] == 0:
        raise BenchError(f"{case.name}: no check ran")

    figures = {case.figure: numbers[case.figure]} if case.figure else {}
    return CaseResult(case.name, numbers["checks"], numbers["failures"], numbers["model_errors"], figures)


def summarise(results):
    """The bench's figures from every case's result."""
    names = [result.name for result in results]
    if len(set(names)) != len(names):
        raise BenchError("a case ran twice")
    figures = {}
    for result in results:
        for name, value in result.figures.items():
            if name in figures:
                raise BenchError(f"{name} comes from two cases")
            figures[name] = value
    for name in ("cal_fail_flagged", "reset_unknowns"):
        if name not in figures:
            raise BenchError(f"no case printed {name}")
    if figures["cal_fail_flagged"] not in (0, 1):
        raise BenchError(f"cal_fail_flagged = {figures['cal_fail_flagged']}")
    return {
        "failures": sum(result.failures for result in results),
        "cases": len(results),
        "cal_fail_flagged": figures["cal_fail_flagged"],
        "reset_unknowns": figures["reset_unknowns"],
        "checks": sum(result.checks for result in results),
    }


# Compiling and running

def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
    if not any(path.parent.name == "rtl" for path in files) or not any(path.parent.name == "model" for path in files):
        raise BenchError("rtl/ or model/ holds no SystemVerilog")
    return [str(path) for path in files] + [str(ROOT / TESTBENCH)]


def run(command, workdir, what):
    try:
        done = subprocess.run(
            command, cwd=workdir, stdin=subprocess.DEVNULL, capture_output=True, text=True,
            timeout=RUN_LIMIT_S,
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: no result after {RUN_LIMIT_S} s") from None
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    if done.returncode != 0:
        raise BenchError(f"{what} exited with {done.returncode}:\n{(done.stdout + done.stderr)[-3000:]}")
    return done.stdout + done.stderr


def check_icarus(workdir):
    """The model reads its parameter file with string functions that Icarus 12 lacks."""
    text = run(["iverilog", "-V"], workdir, "iverilog -V")
    match = re.search(r"Icarus Verilog version (\d+)\.", text)
    if not match:
        raise BenchError(f"iverilog -V printed no version: {text[:200]!r}")
    if int(match.group(1)) < ICARUS_MAJOR:
        raise BenchError(f"Icarus {match.group(1)} found on PATH, {ICARUS_MAJOR} or later needed")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("workdir", nargs="?", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)
    workdir = os.environ.get("SIGNOFF_DIR") or args.workdir
    if not workdir:
        raise BenchError("SIGNOFF_DIR is not set and no run folder was given")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    paths = {}
    for name, values in parameter_sets().items():
        paths[name] = workdir / f"{name}.params"
        write_parameters(paths[name], values)

    check_icarus(workdir)
    image = workdir / "logic_tb.vvp"
    before = children_cpu()
    log = run(["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + sources(), workdir, "iverilog")
    if log.strip():
        print(log.strip(), file=sys.stderr)
    longest = children_cpu() - before

    results = []
    for case in CASES:
        before = children_cpu()
        text = run(
            ["vvp", "-n", str(image), f"+params={paths[case.parameters]}", f"+case={case.name}",
             *case.plusargs],
            workdir, f"vvp {case.name}",
        )
        cpu = children_cpu() - before
        longest = max(longest, cpu)
        (workdir / f"{case.name}.log").write_text(text)
        result = parse_case(text, case)
        for line in text.splitlines():
            if line.startswith("FAIL") or line.startswith("model error"):
                print(line, file=sys.stderr)
        print(f"{case.name}: {result.checks} checks, {result.failures} failed, {cpu:.1f} s CPU",
              file=sys.stderr)
        results.append(result)

    figures = summarise(results)
    for name in ("failures", "cases", "cal_fail_flagged", "reset_unknowns", "checks"):
        print(f"{name} = {figures[name]}")
    print(f"cpu_s = {children_cpu():.2f}")
    print(f"longest_run_cpu_s = {longest:.2f}")
    print(f"logic bench: {len(results)} cases, {time.monotonic() - started:.0f} s wall", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
