import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import core_op
from pllbench.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "core_op_schematic.spice").read_text()
EXTRACTED = (CASES / "core_op_extracted.spice").read_text()


def test_extracted_instances_by_model_nets_and_width():
    assert core_op.instances(SCHEMATIC, EXTRACTED) == {
        "reference_diode": "f5", "mp1": "f3", "amp1_tail_source": "f6",
        "pair1a": "f7", "load1a": "f2", "tail1": "f9",
    }


def test_schematic_maps_onto_itself():
    found = core_op.instances(SCHEMATIC, SCHEMATIC)
    assert found and all(name == instance for name, instance in found.items())


def test_total_width_counts_the_multiplier():
    devices = core_op.mos_devices(EXTRACTED)
    assert devices["f5"][4] == pytest.approx(80e-6)
    assert devices["f9"] == ("sg13_lv_nmos", "vbias", "vss", frozenset({"vss", "common1"}), pytest.approx(10e-6))


def test_deck_reads_the_extracted_instance(monkeypatch, tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    monkeypatch.setattr(core_op, "SCHEMATIC", schematic)
    text = core_op.deck(str(CASES / "core_op_extracted.spice"), 1.14, 15, 0.91, [])
    assert "echo mp1.vds = $&@n.xcore.xf3.nsg13_lv_pmos[vds]" in text
    assert "echo reference_diode.ids = $&@n.xcore.xf5.nsg13_lv_pmos[ids]" in text


def test_missing_device_fails():
    with pytest.raises(MeasurementError, match="mp1: 0 instances"):
        core_op.instances(SCHEMATIC, EXTRACTED.replace("Xf3 VDD v1 v3", "Xf3 VDD v1 v3_open"))


def test_ambiguous_device_fails():
    twin = "Xf10 VDD v1 v3 VDD sg13_lv_pmos w=10u l=0.5u m=8\n.ends"
    with pytest.raises(MeasurementError, match="mp1: 2 instances"):
        core_op.instances(SCHEMATIC, EXTRACTED.replace(".ends", twin))


def test_garbled_line_fails():
    with pytest.raises(MeasurementError, match="unparsed"):
        core_op.instances(SCHEMATIC, EXTRACTED.replace("Xf2 VDD vload n1 VDD", "Xf2 VDD vload n1"))


def test_other_port_order_fails():
    with pytest.raises(MeasurementError, match="ports"):
        core_op.instances(SCHEMATIC, EXTRACTED.replace("OUTP OUTN", "OUTN OUTP", 1))
