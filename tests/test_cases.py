import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench.model import netlist_sources
from pllmodel.parameters import Parameters

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_parameter_set_was_made_from_the_committed_netlists(corner):
    name = f"model_{corner}.json"
    parameters = Parameters.load(CASES / name)
    assert sorted(parameters.netlist_sha256) == netlist_sources(extracted=True), \
        f"{name} does not record the files that the model bench's netlists come from, run make cases"
    changed = parameters.changed_netlists()
    assert not changed, f"{', '.join(changed)} changed since {name} was made, run make cases"
