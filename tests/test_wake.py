import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import spice, wake
from pllbench.measure import MeasurementError

EXPECTED = 3
ACTIVE = 10


def edges_of(flags, counts=None):
    flags = np.array(flags, dtype=bool)
    counts = np.full(len(flags), EXPECTED) if counts is None else np.array(counts)
    return flags, counts


# LOCK DETECTOR

def test_lock_rises_one_edge_after_the_32nd_clean_decision():
    flags, counts = edges_of([False] * 80)
    lock, lost = wake.lock_detector(flags, counts, EXPECTED, ACTIVE)
    assert lock == ACTIVE + wake.LOCK_CYCLES
    assert lost is None


def test_a_flag_restarts_the_count_two_edges_after_it_is_sampled():
    flags = [False] * 100
    flags[20] = True
    lock, _ = wake.lock_detector(*edges_of(flags), EXPECTED, ACTIVE)
    # the decision on edge 22 reads the flag of edge 20, so the streak starts again on edge 23
    assert lock == 23 + wake.LOCK_CYCLES


def test_a_count_slip_restarts_the_count_three_edges_later():
    counts = [EXPECTED] * 100
    counts[30] = EXPECTED + 2
    lock, _ = wake.lock_detector(*edges_of([False] * 100, counts), EXPECTED, ACTIVE)
    assert lock == 34 + wake.LOCK_CYCLES


def test_a_count_one_off_in_each_direction_is_no_slip():
    counts = [EXPECTED] * 80
    counts[20], counts[21] = EXPECTED - 1, EXPECTED + 1
    lock, _ = wake.lock_detector(*edges_of([False] * 80, counts), EXPECTED, ACTIVE)
    assert lock == ACTIVE + wake.LOCK_CYCLES


def test_four_flagged_decisions_in_a_row_drop_lock_and_three_do_not():
    flags = [False] * 120
    for index in range(60, 63):
        flags[index] = True
    lock, lost = wake.lock_detector(*edges_of(flags), EXPECTED, ACTIVE)
    assert lock == ACTIVE + wake.LOCK_CYCLES and lost is None
    flags[63] = True
    lock, lost = wake.lock_detector(*edges_of(flags), EXPECTED, ACTIVE)
    # the fourth flagged decision is on edge 65 and the sequencer drops lock on the next
    assert lock == ACTIVE + wake.LOCK_CYCLES and lost == 66


def test_no_lock_when_every_decision_is_flagged():
    lock, lost = wake.lock_detector(*edges_of([True] * 80), EXPECTED, ACTIVE)
    assert lock is None and lost is None


def test_too_few_clean_cycles_give_no_lock():
    lock, _ = wake.lock_detector(*edges_of([False] * (ACTIVE + wake.LOCK_CYCLES)), EXPECTED, ACTIVE)
    assert lock is None


def test_longest_run_of_flags():
    assert wake.longest_run([False, True, True, False, True, True, True, False]) == 3
    assert wake.longest_run([False, False]) == 0


def test_constants_follow_the_logic_package():
    package = (Path(__file__).resolve().parent.parent / "rtl" / "pll_pkg.sv").read_text()
    for name, value in (("LOCK_CYCLES", wake.LOCK_CYCLES), ("FLAGGED_CYCLES", wake.FLAGGED_CYCLES),
                        ("PERSIST_CYCLES", wake.PERSIST_CYCLES), ("RING_START_CYCLES", wake.RING_START_CYCLES)):
        assert re.search(rf"localparam int {name}\s*=\s*{value};", package), name


# WAVEFORM READERS

def test_counts_between_counts_each_interval_once():
    edges = [0.5, 1.0, 1.5, 2.2, 2.9, 3.0]
    assert list(wake.counts_between(edges, [0.0, 1.0, 2.0, 3.0])) == [0, 2, 1, 3]


def test_levels_before_refuse_moments_outside_the_data():
    seconds = np.linspace(0, 1, 11)
    wave = seconds.copy()
    assert list(wake.levels_before(seconds, wave, np.array([0.2, 0.8]), 0.5)) == [False, True]
    with pytest.raises(MeasurementError):
        wake.levels_before(seconds, wave, np.array([1.5]), 0.5)


# SEQUENCE

def test_wake_times_follow_the_sequencer():
    ring, release, enable = wake.wake_times(1e-6)
    assert ring == pytest.approx(1e-6 + wake.LOGIC_DELAY)
    assert release - ring == pytest.approx(8 * wake.PERIOD)
    assert enable - release == pytest.approx(wake.PERIOD)


# STATE OF THE STANDBY

def test_last_voltages_read_the_last_point_of_a_raw_file(tmp_path):
    lines = ["* raw file", "v1 a 0 pwl(0 0 1n 1)", "r1 a b 1k", "c1 b 0 1p", "x1 b sub", ".subckt sub p",
             "r2 p inner 1k", "c2 inner 0 1p", ".ends", ".control", "save all", "tran 10p 1n", "write run.raw",
             ".endc", ".end", ""]
    spice.run("\n".join(lines), tmp_path, "raw")
    found = wake.last_voltages(tmp_path / "run.raw")
    assert found["a"] == pytest.approx(1.0)
    assert 0 < found["x1.inner"] < found["b"] < 1.0


def test_last_voltages_refuse_a_file_without_binary_data(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n")
    with pytest.raises(MeasurementError):
        wake.last_voltages(path)


def test_resistor_nodes_walk_the_hierarchy():
    text = "\n".join([
        ".subckt top A B", "xleft A B left", "xright A B right", "Rtop A B 1k", ".ends top",
        ".subckt left P Q", "Xr1 P mid VSS rppd w=1u l=10u", "Xr2 mid Q VSS rppd w=1u l=10u",
        "Xc Q VSS cap_cmim w=2u l=2u", ".ends left",
        ".subckt right P Q", "Xr1 P tap VSS rppd w=1u l=10u", "Xm tap P VSS VSS sg13_lv_nmos w=1u l=1u",
        "+ ng=1", ".ends right"])
    assert wake.resistor_nodes(text, "top", "xt") == {"xt.xleft.mid"}


def test_resistor_nodes_need_the_top():
    with pytest.raises(MeasurementError):
        wake.resistor_nodes(".subckt other A\n.ends\n")
