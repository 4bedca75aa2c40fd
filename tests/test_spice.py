import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import cost, spice

DIVIDER = """* The cells of bench {bench}
.subckt halves IN OUT VSS
R1 IN OUT {top}
R2 OUT VSS 1k
.ends halves
"""

UNUSED = """.subckt spare A B
R1 A B 5k
.ends spare
"""


def bench_folder(root, bench, top="1k", spare=False):
    """A bench's folder under a signoff run's spec folder, with signoff's cell file in it."""
    folder = root / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(DIVIDER.format(bench=bench, top=top) + (UNUSED if spare else ""))
    return folder


def deck(folder):
    return "\n".join([
        "* divider", f'.include "{folder / "cells.spice"}"', "V1 in 0 1", "X1 in out 0 halves",
        ".control", "op", "print v(out)", "echo half = $&v(out)", ".endc", ".end"]) + "\n"


def run_in(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return spice.run(deck(folder), folder, "divider")


def times(folder):
    return (folder / "divider.time").read_text()


def test_a_second_bench_with_the_same_deck_takes_the_first_run(tmp_path, monkeypatch):
    first = bench_folder(tmp_path, "osc")
    second = bench_folder(tmp_path, "model", spare=True)
    run_in(first, monkeypatch)
    text = run_in(second, monkeypatch)
    assert spice.measures(text)["half"] == pytest.approx(0.5)
    assert f"shared_with = {first / 'divider'}" in times(second)
    assert cost.read_time(second / "divider.time") == (0, True)
    assert "shared_with" not in times(first)
    assert str(second / "cells.spice") in (second / "divider.sp").read_text()


def test_a_called_cell_that_differs_gives_a_run_of_its_own(tmp_path, monkeypatch):
    run_in(bench_folder(tmp_path, "osc"), monkeypatch)
    second = bench_folder(tmp_path, "model", top="3k")
    text = run_in(second, monkeypatch)
    assert spice.measures(text)["half"] == pytest.approx(0.25)
    assert "shared_with" not in times(second)


def test_a_failed_run_is_run_again_by_the_next_bench(tmp_path, monkeypatch):
    first = bench_folder(tmp_path, "osc")
    (first / "cells.spice").write_text(DIVIDER.format(bench="osc", top="1k").replace("R2 OUT VSS 1k", "X2 OUT VSS missing"))
    with pytest.raises(spice.SimulationError):
        run_in(first, monkeypatch)
    second = bench_folder(tmp_path, "model")
    (second / "cells.spice").write_text((first / "cells.spice").read_text())
    with pytest.raises(spice.SimulationError):
        run_in(second, monkeypatch)
    assert "shared_with" not in times(second)


def test_a_missing_include_fails(tmp_path, monkeypatch):
    folder = bench_folder(tmp_path, "osc")
    (folder / "cells.spice").unlink()
    with pytest.raises(spice.SimulationError, match="does not exist"):
        run_in(folder, monkeypatch)


def test_runs_outside_signoff_share_nothing(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert spice._shared_folder() is None
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench" / "tt"))
    assert spice._shared_folder() is None
