import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rawfile  # noqa: E402
import spice  # noqa: E402

RC_DECK = """rc step to a binary raw file
V1 in 0 PULSE(0 1 1n 1p 1p 20n 40n)
R1 in out 1k
C1 out 0 2p
.control
set num_threads=1
tran 5p 10n
set filetype=binary
write rc.raw v(in) v(out) i(V1)
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    work = tmp_path_factory.mktemp("raw")
    spice.run(RC_DECK, "rc", work)
    return work / "rc.raw"


def test_reads_a_known_rc_step(rc_raw):
    wave = rawfile.read_raw(rc_raw, ["time", "v(in)", "v(out)", "i(v1)"])
    t, out = wave["time"], wave["v(out)"]

    # 2 ns time constant: 1 - exp(-2) two time constants after the step
    assert np.interp(5e-9, t, out) == pytest.approx(1 - math.exp(-2), abs=0.01)
    assert np.all(np.diff(t) > 0)
    assert wave["v(in)"][-1] == pytest.approx(1.0)

    # the source delivers current, so ngspice's branch current is negative
    assert np.interp(1.5e-9, t, wave["i(v1)"]) < 0


def test_names_are_matched_without_case(rc_raw):
    wave = rawfile.read_raw(rc_raw, ["V(OUT)"])
    assert set(wave) == {"V(OUT)"}


def test_all_vectors_without_names(rc_raw):
    assert set(rawfile.read_raw(rc_raw)) == {"time", "v(in)", "v(out)", "i(v1)"}


def test_refuses_a_missing_vector(rc_raw):
    with pytest.raises(rawfile.RawError):
        rawfile.read_raw(rc_raw, ["v(nothere)"])


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read_raw(tmp_path / "none.raw")


def test_refuses_a_cut_file(rc_raw, tmp_path):
    blob = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(rawfile.RawError):
        rawfile.read_raw(cut)


def test_refuses_a_garbled_header(rc_raw, tmp_path):
    blob = rc_raw.read_bytes().replace(b"No. Points:", b"No. Pints:")
    bad = tmp_path / "bad.raw"
    bad.write_bytes(blob)
    with pytest.raises(rawfile.RawError):
        rawfile.read_raw(bad)


def test_refuses_a_text_file(tmp_path):
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nValues:\n 0 0\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read_raw(text)
