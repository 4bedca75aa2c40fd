import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import cost


def write_time(path, user, system):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"user_s = {user}\nsystem_s = {system}\nwall_s = {user + system + 1}\n")


def test_rows_and_faults_add_up_by_bench_and_corner(tmp_path):
    write_time(tmp_path / "spec/loop/tt/loop.time", 100.0, 1.0)
    write_time(tmp_path / "spec/loop/tt/model/charge/pump_charge.time", 20.0, 0.5)
    write_time(tmp_path / "spec/loop/slow/loop.time", 120.0, 1.5)
    write_time(tmp_path / "faults/v4_fixed/spec/supply/fast/supply_tone/supply_tone.time", 30.0, 0.0)
    totals, runs, shared = cost.tally(tmp_path)
    assert runs == 4 and shared == 0
    assert totals["rows", "loop"]["tt"] == pytest.approx(121.5)
    assert totals["rows", "loop"]["slow"] == pytest.approx(121.5)
    assert totals["fault v4_fixed", "supply"]["fast"] == pytest.approx(30.0)
    assert "| all | |" in cost.table(totals)


def test_a_time_file_without_cpu_figures_fails(tmp_path):
    path = tmp_path / "spec/osc/tt/run.time"
    path.parent.mkdir(parents=True)
    path.write_text("wall_s = 3\n")
    with pytest.raises(ValueError):
        cost.tally(tmp_path)


def test_an_empty_folder_exits_non_zero(tmp_path):
    assert cost.main([str(tmp_path)]) == 1


def test_mismatch_samples_count_under_their_corner(tmp_path):
    write_time(tmp_path / "spec/buffer/tt_sample_1/buffer.time", 4.0, 0.0)
    write_time(tmp_path / "spec/buffer/tt_sample_2/buffer.time", 5.0, 0.0)
    totals, runs, shared = cost.tally(tmp_path)
    assert runs == 2
    assert dict(totals["rows", "buffer"]) == {"tt": pytest.approx(9.0)}


def test_a_run_outside_the_known_layout_still_counts(tmp_path):
    write_time(tmp_path / "noise/ring_kicks/ring_kicks.time", 7.0, 0.0)
    totals, runs, shared = cost.tally(tmp_path)
    assert runs == 1
    assert dict(totals["other", "unplaced"]) == {"any": pytest.approx(7.0)}


def test_a_run_taken_from_another_bench_counts_no_cpu(tmp_path, capsys):
    write_time(tmp_path / "spec/osc/tt/osc_bands_0/osc_bands_0.time", 60.0, 0.5)
    shared = tmp_path / "spec/model/tt/osc/osc_bands_0/osc_bands_0.time"
    shared.parent.mkdir(parents=True)
    shared.write_text(f"user_s = 0.00\nsystem_s = 0.00\nwall_s = 4.00\nshared_with = {tmp_path}/spec/osc/tt/osc_bands_0\n")
    assert cost.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "| rows | model | 0 |" in printed
    assert "2 ngspice runs" in printed and "1 of them taken from another bench's run" in printed
