import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

RC_DECK = """rc step
V1 in 0 PULSE(0 1 1n 1p 1p 20n 40n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 10n
wrdata rc.dat v(in) v(out) i(V1)
meas tran tdelay TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
meas tran vfinal FIND v(out) AT=9n
{extra}
.endc
.end
"""


def rc_deck(extra=""):
    return RC_DECK.format(extra=extra)


# corner

ENV = {
    "SIGNOFF_CORNER": "slow",
    "SIGNOFF_VDD": "1.71",
    "SIGNOFF_TEMP": "125",
    "SIGNOFF_PROCESS": "ss",
    "SIGNOFF_SEED": "",
    "SIGNOFF_RES": "high",
    "SIGNOFF_CAP": "high",
}


@pytest.fixture
def env(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return dict(
        ENV,
        SIGNOFF_HEADER=str(tmp_path / "header.spice"),
        SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
        SIGNOFF_DIR=str(tmp_path),
    )


def test_corner_from_env(env, tmp_path):
    corner = spice.Corner.from_env(env)
    assert corner.name == "slow"
    assert corner.vdd == 1.71
    assert corner.temp == 125.0
    assert corner.process == "ss"
    assert corner.header == str((tmp_path / "header.spice").resolve())
    assert corner.netlist == str((tmp_path / "cells.spice").resolve())
    assert corner.dir == str(tmp_path.resolve())
    assert corner.seed is None
    assert spice.Corner.from_env(dict(env, SIGNOFF_SEED="17")).seed == 17


@pytest.mark.parametrize(
    "key", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
)
def test_corner_refuses_a_missing_variable(env, key):
    del env[key]
    with pytest.raises(spice.BenchError):
        spice.Corner.from_env(env)
    with pytest.raises(spice.BenchError):
        spice.Corner.from_env(dict(env, **{key: ""}))


@pytest.mark.parametrize(
    "key, value",
    [("SIGNOFF_VDD", "1.8V"), ("SIGNOFF_TEMP", "nan"), ("SIGNOFF_SEED", "x"), ("SIGNOFF_HEADER", "/nonexistent/header.spice")],
)
def test_corner_refuses_a_garbled_variable(env, key, value):
    with pytest.raises(spice.BenchError):
        spice.Corner.from_env(dict(env, **{key: value}))


# running ngspice

def test_run_rc_deck(tmp_path):
    log = spice.run(rc_deck(), "rc", tmp_path)
    assert (tmp_path / "rc.sp").is_file()
    assert (tmp_path / "rc.log").read_text() == log

    # 50 % delay of an RC step is RC ln 2
    measures = spice.read_measures(log, ["tdelay", "vfinal"])
    assert measures["tdelay"] == pytest.approx(1e-9 * math.log(2), rel=0.02)
    assert measures["vfinal"] == pytest.approx(1 - math.exp(-8), abs=0.01)

    waves = spice.read_wrdata(tmp_path / "rc.dat", ["in", "v(out)", "i(v1)"])
    t, out = waves["time"], waves["v(out)"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(10e-9)
    assert np.interp(3e-9, t, out) == pytest.approx(1 - math.exp(-2), abs=0.01)
    assert np.interp(3e-9, t, waves["in"]) == pytest.approx(1.0, abs=1e-6)
    # source current is negative while it charges the capacitor
    assert np.interp(1.5e-9, t, waves["i(v1)"]) == pytest.approx(-math.exp(-0.5) * 1e-3, rel=0.02)


def test_run_fails_on_an_error_line(tmp_path):
    with pytest.raises(spice.BenchError, match="no such vector"):
        spice.run(rc_deck("wrdata bad.dat v(nowhere)"), "rc", tmp_path)


def test_run_fails_on_an_unknown_subcircuit(tmp_path):
    deck = rc_deck().replace("C1 out 0 1p", "C1 out 0 1p\nX1 out 0 nosuch")
    with pytest.raises(spice.BenchError, match="unknown subckt"):
        spice.run(deck, "rc", tmp_path)


def test_run_fails_on_a_non_zero_exit(tmp_path):
    deck = rc_deck().replace("C1 out 0 1p", "C1 out 0 1p\n.include /nonexistent/models.spice")
    with pytest.raises(spice.BenchError, match="exited with"):
        spice.run(deck, "rc", tmp_path)


def test_run_fails_on_a_failed_measure_unless_allowed(tmp_path):
    extra = "meas tran never WHEN v(out)=2 RISE=1"
    with pytest.raises(spice.BenchError, match="never"):
        spice.run(rc_deck(extra), "rc", tmp_path)
    log = spice.run(rc_deck(extra), "rc", tmp_path, may_fail=["never"])
    assert spice.read_measures(log, ["tdelay"])["tdelay"] > 0
    with pytest.raises(spice.BenchError, match="never failed"):
        spice.read_measures(log, ["never"])


def test_run_passes_harmless_warnings(tmp_path):
    deck = rc_deck().replace("C1 out 0 1p", "C1 out 0 1p\nC2 floating 0 1p")
    log = spice.run(deck, "rc", tmp_path)
    assert "singular matrix" in log


def test_run_fails_on_a_time_out(tmp_path):
    deck = rc_deck().replace("tran 5p 10n", "tran 1f 1m 0 1f")
    with pytest.raises(spice.BenchError, match="no result after"):
        spice.run(deck, "slow", tmp_path, timeout_s=0.5)


@pytest.mark.parametrize(
    "deck, name",
    [
        (rc_deck().replace("set num_threads=1", ""), "rc"),
        ("rc\nR1 a 0 1k\n.tran 1n 10n\n.end\n", "rc"),
        (rc_deck(), "../rc"),
    ],
)
def test_run_refuses_a_deck_against_the_rules(tmp_path, deck, name):
    with pytest.raises(spice.BenchError):
        spice.run(deck, name, tmp_path)


def test_error_lines_pass_the_warnings_of_a_real_log():
    assert spice.error_lines((CASES / "warnings.log").read_text()) == []


# waveforms

def write(path, text):
    path.write_text(text)
    return path


DATA = (
    " time            v(out)          ref             i(vdd)         \n"
    " 0.00000000e+00  1.00000000e-01  1.80000000e+00 -2.00000000e-03 \n"
    " 1.00000000e-12  2.00000000e-01  1.70000000e+00 -3.00000000e-03 \n"
)


@pytest.mark.parametrize("out_name, ref_name", [("out", "ref"), ("v(out)", "v(ref)"), ("V(OUT)", "REF")])
def test_read_wrdata_matches_names_with_or_without_v(tmp_path, out_name, ref_name):
    waves = spice.read_wrdata(write(tmp_path / "w.dat", DATA), [out_name, ref_name, "i(vdd)"])
    assert set(waves) == {"time", out_name, ref_name, "i(vdd)"}
    assert waves["time"] == pytest.approx([0.0, 1e-12])
    assert waves[out_name] == pytest.approx([0.1, 0.2])
    assert waves[ref_name] == pytest.approx([1.8, 1.7])
    assert waves["i(vdd)"] == pytest.approx([-2e-3, -3e-3])


@pytest.mark.parametrize(
    "text, names",
    [
        (DATA, ["missing"]),
        (DATA, ["vdd"]),
        (DATA.replace("ref   ", "v(out)"), ["out"]),
        (DATA.splitlines(keepends=True)[0], ["out"]),
        ("".join(DATA.splitlines(keepends=True)[1:]), ["out"]),
        (DATA.replace("2.00000000e-01", "nan           "), ["out"]),
        (DATA.replace("time   ", "time  x"), ["out"]),
    ],
)
def test_read_wrdata_refuses_bad_files(tmp_path, text, names):
    with pytest.raises(spice.BenchError):
        spice.read_wrdata(write(tmp_path / "w.dat", text), names)


@pytest.mark.parametrize("case", ["garbled.dat", "cutoff.dat", "absent.dat"])
def test_read_wrdata_refuses_garbled_cases(case):
    with pytest.raises(spice.BenchError):
        spice.read_wrdata(CASES / case, ["out", "ref"])


# measures

def test_read_measures_of_a_real_log():
    log = (CASES / "measures.log").read_text()
    values = spice.read_measures(log, ["dotok", "okdelay", "z", "EDGE_PS"])
    assert values == {"dotok": 1.74357e-09, "okdelay": 6.935673e-10, "z": 1.387135e-09, "EDGE_PS": 12.5}


@pytest.mark.parametrize("name", ["dotbad", "baddelay", "badfind", "badavg", "absent", "tdelay"])
def test_read_measures_refuses_failed_and_missing(name):
    log = (CASES / "measures.log").read_text()
    with pytest.raises(spice.BenchError):
        spice.read_measures(log, ["dotok", name])


def test_read_measures_takes_the_last_value_and_refuses_non_numbers():
    log = "gain = 1.5\nother = 3\ngain = 2.5e-3 at= 1e-9\nbad = nan\n"
    assert spice.read_measures(log, ["gain", "other"]) == {"gain": 2.5e-3, "other": 3.0}
    with pytest.raises(spice.BenchError):
        spice.read_measures(log, ["bad"])
    with pytest.raises(spice.BenchError):
        spice.read_measures("word = high\n", ["word"])


# figures

def test_emit_prints_name_equals_number(capsys):
    spice.emit("fmax_mhz", 612.3456789)
    spice.emit("monotonic", np.int64(128))
    spice.emit("locked", True)
    spice.emit("jitter_ps", np.float64(1.25e-3))
    assert capsys.readouterr().out.splitlines() == [
        "fmax_mhz = 612.346",
        "monotonic = 128",
        "locked = 1",
        "jitter_ps = 0.00125",
    ]


@pytest.mark.parametrize("name, value", [("f", float("nan")), ("f", float("inf")), ("f", None), ("f", "1.0"), ("f max", 1.0), ("", 1.0)])
def test_emit_refuses_bad_figures(name, value):
    with pytest.raises(spice.BenchError):
        spice.emit(name, value)


def test_lower_priority_reaches_the_runs_started_after_it():
    # in a process of its own, since niceness can't be raised back
    script = (
        "import os, subprocess, sys\n"
        f"sys.path.insert(0, {str(BENCHES)!r})\n"
        "import spice\n"
        "base = os.nice(0)\n"
        "spice.lower_priority(3)\n"
        "child = subprocess.run([sys.executable, '-c', 'import os; print(os.nice(0))'],\n"
        "                       capture_output=True, text=True, check=True).stdout\n"
        "print(base, int(child))\n"
    )
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True)
    base, child = map(int, done.stdout.split())
    assert child == min(base + 3, 19)


def test_run_keeps_ngspice_in_this_session_with_a_group_of_its_own(tmp_path):
    # niceness counts only inside one session under the kernel's autogroup scheduling
    (tmp_path / "ids.py").write_text(
        "import os\nopen('ids.txt', 'w').write(f'{os.getsid(0)} {os.getpgrp()}')\n")
    deck = "ids\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\nshell python3 ids.py\n.endc\n.end\n"
    spice.run(deck, "ids", tmp_path)
    session, group = map(int, (tmp_path / "ids.txt").read_text().split())
    assert session == os.getsid(0)
    assert group != os.getpgrp()


def test_lower_priority_refuses_to_raise_a_priority():
    with pytest.raises(spice.BenchError):
        spice.lower_priority(-1)
