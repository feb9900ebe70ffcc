import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# LVS does not compare resistor bodies, so the string's lengths in the layout script are held to
# the schematic here.


def tcl_list(text, name):
    match = re.search(rf"^set {name} \{{([^}}]*)\}}", text, re.MULTILINE)
    assert match, f"layout/interpolator.tcl sets no {name}"
    return match.group(1).split()


def schematic_string():
    text = (ROOT / "analog" / "interpolator.spice").read_text()
    body = text[text.index(".subckt interpolator "):text.index(".ends interpolator")]
    units = {}
    for index, length in re.findall(r"^Xr(\d)u\d+ \S+ \S+ vss sky130_fd_pr__res_high_po w=1.41 l=([\d.]+)", body, re.MULTILINE):
        units.setdefault(int(index), []).append(float(length))
    return units


def test_string_in_the_layout_script_matches_the_schematic():
    text = (ROOT / "layout" / "interpolator.tcl").read_text()
    lengths = [float(value) for value in tcl_list(text, "lengths")]
    counts = [int(value) for value in tcl_list(text, "units")]
    units = schematic_string()
    assert sorted(units) == list(range(1, 9))
    assert counts == [len(units[k]) for k in range(1, 9)]
    for k, length in enumerate(lengths, start=1):
        assert set(units[k]) == {length}


def test_string_resistors_fit_the_layout_slots():
    text = (ROOT / "layout" / "interpolator.tcl").read_text()
    assert max(int(value) for value in tcl_list(text, "units")) <= 5
