import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import cost, spice

DECK = """* divider
V1 in 0 1
R1 in out 1k
R2 out 0 {bottom}
.control
op
echo half = $&v(out)
.endc
.end
"""


def test_each_bench_makes_its_own_run_of_the_same_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec/model/tt"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    for bench in ("osc", "model"):
        folder = tmp_path / "spec" / bench / "tt"
        text = spice.run(DECK.format(bottom="1k"), folder, "divider")
        assert spice.measures(text)["half"] == pytest.approx(0.5)
        assert (folder / "divider.time").is_file()
    totals, runs = cost.tally(tmp_path)
    assert runs == 2 and set(totals) == {("rows", "osc"), ("rows", "model")}


def test_a_failed_run_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.run(DECK.format(bottom="1k").replace("R2 out 0", "X2 out 0 missing"), tmp_path, "divider")
