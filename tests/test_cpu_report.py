import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cpu_report  # noqa: E402


def write(root, bench, run, text):
    folder = root / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_figures_of_one_run():
    log = "fmin_mhz = 177.9\ncpu_s = 754\nlongest_run_cpu_s = 120.5\nring bench at tt: done\n"
    assert cpu_report.read_run(log, "ring/tt") == (754.0, 120.5)


def test_run_without_figures_reads_none():
    assert cpu_report.read_run("ring bench failed: no oscillation\n", "ring/fast") == (None, None)


@pytest.mark.parametrize("text", ["cpu_s = fast\n", "cpu_s = -3\n", "cpu_s = nan\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(cpu_report.ReportError):
        cpu_report.read_run(text, "ring/tt")


@pytest.mark.parametrize("order", [(("tt", 600, 300), ("slow", 900, 500)), (("slow", 900, 500), ("tt", 600, 300))])
def test_total_and_longest_in_either_order(tmp_path, order):
    for run, cpu, longest in order:
        write(tmp_path, "loop", run, f"cpu_s = {cpu}\nlongest_run_cpu_s = {longest}\n")
    write(tmp_path, "ring", "fast", "ring failed\n")
    text = cpu_report.table(cpu_report.collect(tmp_path))
    assert "total 25.0 CPU min over 3 runs (1 printed no cpu_s)" in text
    assert "longest single run: 8.3 CPU min (loop slow)" in text


def test_missing_folder_fails(tmp_path):
    with pytest.raises(cpu_report.ReportError):
        cpu_report.collect(tmp_path / "spec")
    (tmp_path / "spec").mkdir()
    with pytest.raises(cpu_report.ReportError):
        cpu_report.collect(tmp_path / "spec")
