"""Running ngspice in batch mode and reading what it writes, for the project's bench scripts."""

import math
import os
import re
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class BenchError(RuntimeError):
    pass


# Corner from signoff's environment

@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    process: str
    header: str
    netlist: str
    dir: str
    seed: int | None = None
    res: str | None = None
    cap: str | None = None

    @classmethod
    def from_env(cls, environ=None):
        environ = os.environ if environ is None else environ

        def required(key):
            value = environ.get(key, "").strip()
            if not value:
                raise BenchError(f"{key} is not set (run under signoff or source the development environment)")
            return value

        def number(key):
            text = required(key)
            try:
                value = float(text)
            except ValueError:
                raise BenchError(f"{key}={text!r} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{key}={text!r} is not finite")
            return value

        header = required("SIGNOFF_HEADER")
        netlist = required("SIGNOFF_NETLIST")
        workdir = required("SIGNOFF_DIR")
        for key, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
            if not Path(path).is_file():
                raise BenchError(f"{key} names a missing file: {path}")
        if not Path(workdir).is_dir():
            raise BenchError(f"SIGNOFF_DIR names a missing folder: {workdir}")

        # signoff sets SIGNOFF_SEED empty outside mismatch runs
        seed_text = environ.get("SIGNOFF_SEED", "").strip()
        try:
            seed = int(seed_text) if seed_text else None
        except ValueError:
            raise BenchError(f"SIGNOFF_SEED={seed_text!r} is not an integer") from None

        return cls(
            name=required("SIGNOFF_CORNER"),
            vdd=number("SIGNOFF_VDD"),
            temp=number("SIGNOFF_TEMP"),
            process=required("SIGNOFF_PROCESS"),
            header=str(Path(header).resolve()),
            netlist=str(Path(netlist).resolve()),
            dir=str(Path(workdir).resolve()),
            seed=seed,
            res=environ.get("SIGNOFF_RES") or None,
            cap=environ.get("SIGNOFF_CAP") or None,
        )


# Run priority

# CI starts the bench runs eight at a time on eight cores, and its wall time is set by the longest
# chain of runs that must follow one another: the loop bench's block runs and then its transistor
# run at the fast corner, near 35 CPU minutes. The priorities, all set by lower_priority at a
# bench's start: the model bench and the loop bench at fast keep theirs, the loop bench at its
# other corners lowers itself a little (loop.OTHER_CORNERS_NICE), and the ring and selector benches,
# on no chain that long, lower themselves by FILLER_NICE and take the cores the others leave idle.
# Niceness changes no result.
FILLER_NICE = 19


def lower_priority(steps=FILLER_NICE):
    """Lower this bench process by steps of niceness; every run it starts from then on inherits it.

    The runs stay in the bench's session (see run), where the scheduler weighs niceness."""
    if steps < 0:
        raise BenchError(f"niceness {steps} would raise a run's priority")
    os.nice(steps)


# Running a deck

_ERROR_LINE = re.compile(
    r"^\s*error\b[^=]*:"
    r"|\berror:"
    r"|simulation\(s\) aborted"
    r"|timestep too small"
    r"|\bfailed!\s*$",
    re.IGNORECASE,
)
_MEASURE_NAME = re.compile(
    r"\.?meas(?:ure)?\s+(?:(?:tran|ac|dc|op|noise|sp|tf)\s+)?([^\s=]+)", re.IGNORECASE
)
_DECK_NAME = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.-]*$")
_THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)
_CONTROL = re.compile(r"^\s*\.control\b", re.IGNORECASE | re.MULTILINE)


def error_lines(text, may_fail=()):
    """Lines of an ngspice log that void a run, less the failures of measures named in may_fail."""
    tolerated = {name.lower() for name in may_fail}
    found = []
    for line in text.splitlines():
        if re.match(r"\s*(warning|note)\b", line, re.IGNORECASE):
            continue
        if not _ERROR_LINE.search(line):
            continue
        match = _MEASURE_NAME.search(line)
        if match and match.group(1).lower() in tolerated:
            continue
        found.append(line.strip())
    return found


def run(deck_text, name, workdir, timeout_s=None, may_fail=()):
    """ngspice in batch mode on deck_text; its log, or BenchError on any error line."""
    if not _DECK_NAME.match(name):
        raise BenchError(f"deck name {name!r} must be a plain file name")
    if not _CONTROL.search(deck_text):
        raise BenchError(f"deck {name} has no .control block")
    if not _THREADS.search(deck_text):
        raise BenchError(f"deck {name} lacks 'set num_threads=1'")

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    if log_path.exists():
        log_path.unlink()

    # Own process group, so that a time-out ends ngspice and anything it started, in this
    # process's session: the kernel's autogroup scheduling shares the cores equally between
    # sessions, whatever their niceness, so a run in a session of its own would ignore it.
    process = subprocess.Popen(
        ["ngspice", "-b", deck_path.name, "-o", log_path.name],
        cwd=workdir,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        process_group=0,
    )
    try:
        console, _ = process.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise BenchError(f"ngspice {name}: no result after {timeout_s} s (log {log_path})") from None

    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if process.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {process.returncode}:\n{_tail(log or console)}")
    errors = error_lines(log, may_fail) + error_lines(console, may_fail)
    if errors:
        raise BenchError(f"ngspice {name} reported errors (log {log_path}):\n" + "\n".join(errors[:20]))
    if not log:
        raise BenchError(f"ngspice {name} wrote no log {log_path}")
    return log


def _tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


# Waveforms from wrdata

def _column_key(name):
    key = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", key)
    return match.group(1) if match else key


def read_wrdata(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by name, with the scale under its own name.

    A name matches a column with the same name, ignoring case and a v(...) wrapper on either side,
    so "out", "v(out)" and "V(OUT)" all find the column ngspice writes as v(out) or out.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"waveform file {path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"waveform file {path} holds no data")

    header = lines[0].split()
    columns = len(header)
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise BenchError(f"waveform file {path} has no header line (set wr_vecnames)")

    tokens = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise BenchError(
                f"{path} line {number}: {len(fields)} fields under {columns} names "
                "(a name with spaces, a missing wr_singlescale or a cut-off file)"
            )
        tokens.extend(fields)
    try:
        data = np.array(tokens, dtype=float).reshape(-1, columns)
    except ValueError:
        bad = next(t for t in tokens if not _is_float(t))
        raise BenchError(f"{path}: {bad!r} is not a number") from None
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise BenchError(f"{path} line {row}: value is not finite")

    keys = [_column_key(name) for name in header]
    result = {header[0]: data[:, 0]}
    for name in names:
        hits = [index for index, key in enumerate(keys) if key == _column_key(name)]
        if not hits:
            raise BenchError(f"{path}: no column {name!r} among {header}")
        if len(hits) > 1:
            raise BenchError(f"{path}: {name!r} matches several columns {[header[i] for i in hits]}")
        result[name] = data[:, hits[0]]
    return result


def _is_float(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


# Measures and figures

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"


def read_measures(log_text, names):
    """Values of `name = value` lines in an ngspice log; the last value of each name counts.

    A measure fails if it is missing, reported failed anywhere in the log, not finite, or an
    average or integral whose window ngspice clipped to nothing (printed with from > to).
    """
    failed = set()
    for line in error_lines(log_text):
        match = _MEASURE_NAME.search(line)
        if match:
            failed.add(match.group(1).lower())

    values = {}
    for name in names:
        key = name.lower()
        if key in failed:
            raise BenchError(f"measure {name} failed")
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*({_NUMBER})(.*)$", re.IGNORECASE | re.MULTILINE)
        matches = pattern.findall(log_text)
        if not matches:
            raise BenchError(f"measure {name} is missing from the log")
        text, rest = matches[-1]
        value = float(text)
        if not math.isfinite(value):
            raise BenchError(f"measure {name} = {text} is not finite")
        window = re.search(rf"from=\s*({_NUMBER})\s+to=\s*({_NUMBER})", rest, re.IGNORECASE)
        if window and float(window.group(1)) >= float(window.group(2)):
            raise BenchError(f"measure {name} has an empty window ({rest.strip()})")
        values[name] = value
    return values


_FIGURE_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")


def emit(name, value):
    if not _FIGURE_NAME.match(name):
        raise BenchError(f"figure name {name!r} is not a plain identifier")
    if isinstance(value, (str, bytes)) or value is None:
        raise BenchError(f"figure {name} has no numeric value ({value!r})")
    if isinstance(value, (bool, np.bool_)):
        value = int(value)
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}", flush=True)
        return
    value = float(value)
    if not math.isfinite(value):
        raise BenchError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)
