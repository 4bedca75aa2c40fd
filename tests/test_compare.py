import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import compare

CASE = Path(__file__).resolve().parent / "cases" / "compare"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "pll"
    shutil.copytree(CASE, folder)
    return folder


def row(text, label):
    lines = [line for line in text.splitlines() if line.startswith(f"| {label} |")]
    assert len(lines) == 1, label
    return [cell.strip() for cell in lines[0].strip("|").split("|")][1:]


# TABLE

def test_figures_stand_beside_each_other(run, capsys):
    assert compare.main([str(run)]) == 0
    text = capsys.readouterr().out
    assert row(text, "dynamic sensitivity at 400 MHz (%/%)") == ["0.027", "12.56", "0.137", "-", "0.181", "-"]
    assert row(text, "gain at the 480 MHz setting (MHz/V)") == ["301", "-441", "205", "-", "415", "-"]
    assert row(text, "band 0 at VC_LOW (MHz)") == ["222.3", "-", "202.7", "78.76", "253", "-"]


def test_plain_rows_have_no_compensated_figure(run, capsys):
    compare.main([str(run)])
    text = capsys.readouterr().out
    assert row(text, "static sensitivity at 400 MHz, supplies at which it swings (%/%)") == ["", "20.2", "", "-", "",
                                                                                           "-"]
    assert row(text, "band points that do not swing") == ["", "10", "", "0", "", "58"]


# MISSING OR GARBLED

def test_missing_report_fails(run, capsys):
    (run / "report.json").unlink()
    assert compare.main([str(run)]) == 1
    assert "report.json: no such file" in capsys.readouterr().err


def test_report_that_is_not_json_fails(run, capsys):
    (run / "report.json").write_text("SIGNOFF OPEN\n")
    assert compare.main([str(run)]) == 1
    assert "not JSON" in capsys.readouterr().err


def test_missing_bench_log_fails(run, capsys):
    (run / "spec" / "plain" / "slow" / "command.log").unlink()
    assert compare.main([str(run)]) == 1
    assert "plain/slow/command.log: no such file" in capsys.readouterr().err


def test_missing_compensated_figure_fails(run, capsys):
    log = run / "spec" / "supply" / "fast" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("ring_ma")))
    assert compare.main([str(run)]) == 1
    assert "supply at fast: ring_ma is missing" in capsys.readouterr().err


def test_missing_oscillator_figure_fails(run, capsys):
    log = run / "spec" / "osc" / "tt" / "command.log"
    log.write_text(log.read_text().replace("gain_mhz_per_v = 301\n", ""))
    assert compare.main([str(run)]) == 1
    assert "osc at tt: gain_mhz_per_v is missing" in capsys.readouterr().err


def test_plain_figure_missing_without_its_cause_fails(run, capsys):
    log = run / "spec" / "plain" / "slow" / "command.log"
    log.write_text(log.read_text().replace("overlap_min_pct = 27.6\n", ""))
    assert compare.main([str(run)]) == 1
    assert "plain at slow: overlap_min_pct is missing" in capsys.readouterr().err


def test_plain_count_missing_fails(run, capsys):
    log = run / "spec" / "plain" / "tt" / "command.log"
    log.write_text(log.read_text().replace("stopped_runs = 5\n", ""))
    assert compare.main([str(run)]) == 1
    assert "plain at tt: stopped_runs is missing" in capsys.readouterr().err


def test_garbled_figure_fails(run):
    log = run / "spec" / "supply" / "tt" / "command.log"
    log.write_text(log.read_text().replace("static_400_pct = 0.067", "static_400_pct = 0.0.67"))
    with pytest.raises(compare.ReportError, match="'0.0.67' is not a number"):
        compare.read_run(run)


def test_figure_printed_twice_fails(run):
    log = run / "spec" / "supply" / "tt" / "command.log"
    log.write_text(log.read_text() + "ring_ma = 2.5\n")
    with pytest.raises(compare.ReportError, match="ring_ma is printed twice"):
        compare.read_run(run)


# RUN FOLDERS

def test_a_folder_that_starts_with_the_corner_serves(run, capsys):
    (run / "spec" / "osc" / "slow").rename(run / "spec" / "osc" / "slow.1")
    assert compare.main([str(run)]) == 0
    assert row(capsys.readouterr().out, "band 0 at VC_LOW (MHz)") == ["222.3", "-", "202.7", "78.76", "253", "-"]


def test_two_folders_for_one_corner_fail(run, capsys):
    shutil.copytree(run / "spec" / "plain" / "fast", run / "spec" / "plain" / "fast.1")
    shutil.copytree(run / "spec" / "plain" / "fast", run / "spec" / "plain" / "fast.2")
    shutil.rmtree(run / "spec" / "plain" / "fast")
    assert compare.main([str(run)]) == 1
    assert "2 run folders for fast" in capsys.readouterr().err


def test_the_plain_ring_may_come_from_a_run_of_its_own(run, tmp_path, capsys):
    plain = tmp_path / "plain"
    (plain / "spec").mkdir(parents=True)
    (run / "spec" / "plain").rename(plain / "spec" / "plain")
    assert compare.main([str(run)]) == 1
    capsys.readouterr()
    assert compare.main([str(run), "--plain", str(plain)]) == 0
    assert row(capsys.readouterr().out, "band 0 at VC_LOW (MHz)") == ["222.3", "-", "202.7", "78.76", "253", "-"]
