import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from combine_fingers import combine

CASE = (ROOT / "tests/cases/fingers.spice").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv_" in line]


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_become_one_instance():
    combined = devices(combine(CASE))
    assert len(combined) == 3
    first = parameters(combined[0])
    assert combined[0][1:5] == ["D1", "G1", "S", "VSS"]
    assert first["m"] == "2" and first["w"] == "6u" and first["pre_layout"] == "0"


def test_junctions_follow_a_swapped_finger():
    first = parameters(devices(combine(CASE))[0])

    # The second finger has its drain on S, so its source junction counts towards D1.
    assert float(first["ad"][:-1]) == pytest.approx((1.14 + 1.14) / 2)
    assert float(first["as"][:-1]) == pytest.approx((2.04 + 1.5) / 2)
    assert float(first["ps"][:-1]) == pytest.approx((12.68 + 8) / 2)


def test_fingers_of_other_width_stay_apart():
    widths = sorted(parameters(words)["w"] for words in devices(combine(CASE)) if words[1] == "D2")
    assert widths == ["3u", "6u"]


def test_other_lines_are_kept():
    text = combine(CASE)
    assert text.splitlines()[0] == "* pair, extracted by Magic"
    assert "X4 D1 VSS rppd l=12u w=1u b=0" in text
    assert "Cw0 D1 D2 2.05e-15" in text
    assert text.rstrip().endswith(".ends")
