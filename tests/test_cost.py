import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import cost


def write_run(path, user, system):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.with_suffix(".sp").write_text("* run\n.end\n")
    path.write_text(f"user_s = {user}\nsystem_s = {system}\nwall_s = {user + system + 1}\n")


def test_rows_and_faults_add_up_by_bench_and_corner(tmp_path):
    write_run(tmp_path / "spec/loop/tt/loop.time", 100.0, 1.0)
    write_run(tmp_path / "spec/loop/tt/model/charge/pump_charge.time", 20.0, 0.5)
    write_run(tmp_path / "spec/loop/slow/loop.time", 120.0, 1.5)
    write_run(tmp_path / "faults/v4_fixed/spec/supply/fast/supply_tone/supply_tone.time", 30.0, 0.0)
    totals, runs = cost.tally(tmp_path)
    assert runs == 4
    assert totals["rows", "loop"]["tt"] == pytest.approx(121.5)
    assert totals["rows", "loop"]["slow"] == pytest.approx(121.5)
    assert totals["fault v4_fixed", "supply"]["fast"] == pytest.approx(30.0)


def test_a_time_file_without_cpu_figures_fails(tmp_path):
    path = tmp_path / "spec/osc/tt/run.time"
    path.parent.mkdir(parents=True)
    path.write_text("wall_s = 3\n")
    with pytest.raises(cost.CostError):
        cost.tally(tmp_path)


def test_a_deck_without_its_own_time_record_fails(tmp_path):
    write_run(tmp_path / "spec/osc/tt/osc_bands_0/osc_bands_0.time", 60.0, 0.5)
    copied = tmp_path / "spec/model/tt/osc/osc_bands_0/osc_bands_0.sp"
    copied.parent.mkdir(parents=True)
    copied.write_text("* run\n.end\n")
    with pytest.raises(cost.CostError, match="without a time record"):
        cost.tally(tmp_path)


def test_mismatch_samples_count_under_their_corner(tmp_path):
    write_run(tmp_path / "spec/buffer/tt_sample_1/buffer.time", 4.0, 0.0)
    write_run(tmp_path / "spec/buffer/tt_sample_2/buffer.time", 5.0, 0.0)
    totals, runs = cost.tally(tmp_path)
    assert runs == 2
    assert dict(totals["rows", "buffer"]) == {"tt": pytest.approx(9.0)}


def test_a_run_outside_the_known_layout_still_counts(tmp_path):
    write_run(tmp_path / "noise/ring_kicks/ring_kicks.time", 7.0, 0.0)
    totals, runs = cost.tally(tmp_path)
    assert runs == 1
    assert dict(totals["other", "unplaced"]) == {"any": pytest.approx(7.0)}


def test_the_fixed_deck_closes_a_ring_of_kit_inverters():
    deck = cost.unit_deck()
    stages = [line.split() for line in deck.splitlines() if line.startswith("X")]
    assert len(stages) == cost.UNIT_STAGES and all(words[-1] == "sg13g2_inv_1" for words in stages)
    outputs, inputs = {words[1] for words in stages}, {words[2] for words in stages}
    assert outputs == inputs and len(outputs) == cost.UNIT_STAGES


def fake_runs(tmp_path, loop_seconds):
    write_run(tmp_path / "pll/spec/loop/tt/loop.time", loop_seconds, 0.0)
    write_run(tmp_path / "plain/spec/plain/slow/plain.time", 20.0, 0.0)
    return [str(tmp_path / "pll"), "--compare", str(tmp_path / "plain"), "--unit-folder", str(tmp_path / "unit")]


def test_the_whole_run_is_counted_in_the_least_unit(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cost, "time_unit", lambda folder: [12.0, 10.0, 11.0])
    assert cost.main(fake_runs(tmp_path, 380.0)) == 0
    printed = capsys.readouterr().out
    assert "cost_units = 40.0" in printed
    assert "| rows | loop | 380 |" in printed and "| compare | plain |  | 20 |" in printed


def test_a_run_over_the_budget_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(cost, "time_unit", lambda folder: [10.0, 10.0, 10.0])
    assert cost.main(fake_runs(tmp_path, 10.0 * cost.BUDGET_UNITS)) == 1


def test_an_empty_folder_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(cost, "time_unit", lambda folder: [10.0, 10.0, 10.0])
    assert cost.main([str(tmp_path), "--compare", str(tmp_path)]) == 1
