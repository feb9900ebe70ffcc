import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TEXT = (ROOT / "analog" / "outbuf.spice").read_text()


def body(name):
    return TEXT[TEXT.index(f".subckt {name} "):].split(".ends", 1)[0]


def devices(name):
    """Each kind's devices as a list of their parameter sets."""
    found = {}
    for line in body(name).splitlines():
        match = re.match(r"X(\w+) .* sky130_fd_pr__([np])fet_01v8 (.*)$", line)
        if match:
            found.setdefault(match.group(2), []).append(dict(item.split("=") for item in match.group(3).split()))
    return found


def instances(name):
    return [line.split()[1:] for line in body(name).splitlines() if line.startswith("x")]


@pytest.mark.parametrize("stage", ["second", "third"])
def test_replica_stage_is_a_quarter_of_the_live_one(stage):
    live, quarter = devices(f"outbuf_{stage}"), devices(f"outbuf_{stage}_quarter")
    assert set(live) == set(quarter) == {"n", "p"}
    for kind in "np":
        assert len(live[kind]) == len(quarter[kind]) == 1
        assert float(live[kind][0]["w"]) == pytest.approx(4 * float(quarter[kind][0]["w"]))
        assert live[kind][0]["l"] == quarter[kind][0]["l"]


def test_replica_carries_three_second_stage_dummies_on_mid1():
    dummies = [item for item in instances("outbuf_replica") if item[-1] == "outbuf_second_quarter"]
    assert len(dummies) == 4
    assert all(item[0] == "mid1" for item in dummies)
    assert len({item[1] for item in dummies}) == 4


def test_replica_has_no_mim():
    assert "cap_mim" not in body("outbuf_replica")
    selector = (ROOT / "analog" / "selector.spice").read_text()
    replica = selector[selector.index(".subckt selector_replica "):selector.index(".ends selector_replica")]
    assert "cap_mim" not in replica
