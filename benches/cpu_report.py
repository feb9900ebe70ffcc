#!/usr/bin/env python3
"""CPU time of every bench run of a signoff run, from the figures each bench prints."""

import argparse
import re
import sys
from pathlib import Path

_FIGURE = re.compile(r"^\s*(cpu_s|longest_run_cpu_s)\s*=\s*(\S+)\s*$")


class ReportError(RuntimeError):
    pass


def read_run(log_text, where):
    """(cpu_s, longest_run_cpu_s) of one run's command.log; None where the bench printed none."""
    found = {}
    for line in log_text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{where}: {name} = {text!r} is not a number") from None
        if not value >= 0:
            raise ReportError(f"{where}: {name} = {text} is not a CPU time")
        found[name] = value
    return found.get("cpu_s"), found.get("longest_run_cpu_s")


def collect(spec_dir):
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise ReportError(f"{spec_dir} is missing, so no bench ran")
    runs = []
    for log in sorted(spec_dir.glob("*/*/command.log")):
        bench, run = log.parent.parent.name, log.parent.name
        cpu, longest = read_run(log.read_text(errors="replace"), f"{bench}/{run}")
        runs.append((bench, run, cpu, longest))
    if not runs:
        raise ReportError(f"{spec_dir} holds no bench run")
    return runs


def table(runs):
    lines = [f"{'bench':<12} {'run':<14} {'CPU min':>8} {'longest run min':>16}"]
    total = 0.0
    longest = None
    for bench, run, cpu, single in runs:
        cpu_text = f"{cpu / 60:8.1f}" if cpu is not None else f"{'none':>8}"
        single_text = f"{single / 60:16.1f}" if single is not None else f"{'none':>16}"
        lines.append(f"{bench:<12} {run:<14} {cpu_text} {single_text}")
        total += cpu or 0.0
        if single is not None and (longest is None or single > longest[2]):
            longest = (bench, run, single)
    missing = sum(cpu is None for _, _, cpu, _ in runs)
    lines.append(f"total {total / 60:.1f} CPU min over {len(runs)} runs"
                 + (f" ({missing} printed no cpu_s)" if missing else ""))
    if longest:
        lines.append(f"longest single run: {longest[2] / 60:.1f} CPU min ({longest[0]} {longest[1]})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_dir", help="build/signoff/NAME/spec")
    args = parser.parse_args(argv)
    try:
        print(table(collect(args.spec_dir)))
    except ReportError as error:
        print(f"cpu report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
