import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import reference_noise as bench
from pllbench.measure import MeasurementError

FREQUENCIES = np.geomspace(1e3, 4e7, 47)

SCHEMATIC = """.subckt vco_core VDD VSS VCTRL IBIAS_VCO
* mirror
Xbias_diode nbias nbias VSS VSS sg13_lv_nmos w=4u l=1u ng=4
Xdac_bit0 dac0 nbias VSS VSS sg13_lv_nmos w=3u l=1u ng=3
Xfold_sink fold_foot nbias VSS VSS sg13_lv_nmos w=8u l=1u ng=8
Xfold_bias_sink fold_bias nbias VSS VSS sg13_lv_nmos w=8u l=1u ng=8
Xtune_degeneration tune_source VSS VSS rppd w=1u l=43u b=0
Xv3_cap v3 VDD cap_cmim w=20u l=20u
.ends vco_core
"""

# Magic's order of drain and source, fingers as m, the resistor as a chain of segments, a dummy
EXTRACTED = """* vco_core, extracted by Magic
.subckt vco_core VDD VSS VCTRL IBIAS_VCO
Xf2 VSS nbias dac0 VSS sg13_lv_nmos w=1u l=1u m=3
Xf6 VSS nbias fold_bias VSS sg13_lv_nmos w=1u l=1u m=8
Xf7 fold_foot nbias VSS VSS sg13_lv_nmos w=1u l=1u m=8
Xf9 VSS nbias nbias VSS sg13_lv_nmos w=1u l=1u m=4
Xf21 VSS VSS VSS VSS sg13_lv_nmos w=6u l=0.13u m=2
X39 net_45 net_47 VSS rppd l=10.75u w=1u b=0
X118 net_45 net_43 VSS rppd l=10.75u w=1u b=0
X320 tune_source net_43 VSS rppd l=10.75u w=1u b=0
X382 VSS net_47 VSS rppd l=10.75u w=1u b=0
X181 v3 VDD cap_cmim l=20u w=20u
Rfloat0 net_47 0 1e15
.ends vco_core
"""


def raw_text(columns, flags="real"):
    """An ASCII rawfile as ngspice writes it."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def spectrum(white, flicker):
    return white + flicker / FREQUENCIES


# RAW FILE

def test_raw_file_keeps_names_with_spaces_and_repeats():
    text = raw_text({"frequency": FREQUENCIES, "onoise_n.xr1.nr1_body 1/f noise": np.ones(47),
                     "onoise_n.xm1.nsg13_lv_nmos_flicker": 2 * np.ones(47), "repeat": 3 * np.ones(47)})
    columns, points = bench.read_raw(text.replace("\trepeat\t", "\tonoise_n.xm1.nsg13_lv_nmos_flicker\t"))
    assert points == 47
    assert np.allclose(columns["frequency"][0], FREQUENCIES)
    assert np.allclose(columns["onoise_n.xr1.nr1_body 1/f noise"][0], 1)
    assert [values[0] for values in columns["onoise_n.xm1.nsg13_lv_nmos_flicker"]] == [2, 3]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.replace("No. Points: 47", "No. Points: 48"),
    lambda text: text.rsplit("\n", 2)[0] + "\n",
    lambda text: text.replace("\t1\tonoise", "\t7\tonoise"),
    lambda text: text.replace("Values:", "Values"),
    lambda text: text.replace("e+03", "e+0x", 1),
])
def test_damaged_raw_file_is_an_error(change):
    text = raw_text({"frequency": FREQUENCIES, "onoise_spectrum": np.ones(47)})
    with pytest.raises(MeasurementError):
        bench.read_raw(change(text))


def test_device_vectors_are_the_totals():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_n.xcore.xf2.nsg13_lv_nmos", "onoise_n.xcore.xf2.nsg13_lv_nmos_flicker",
             "onoise_n.xcore.xf20.nsg13_lv_nmos", "onoise_n.xbias.xr_core0.nr1",
             "onoise_n.xbias.xr_core0.nr1_body thermal noise", "onoise_r.xcore.rfloat1",
             "onoise_r.xcore.rfloat1_thermal", "onoise_r.xcore.rfloat10"]
    assert bench.device_vectors(names) == ["onoise_n.xcore.xf2.nsg13_lv_nmos", "onoise_n.xcore.xf20.nsg13_lv_nmos",
                                           "onoise_n.xbias.xr_core0.nr1", "onoise_r.xcore.rfloat1",
                                           "onoise_r.xcore.rfloat10"]


# NAMES

def test_extracted_instances_take_schematic_names():
    names = bench.core_names(SCHEMATIC, EXTRACTED)
    assert names == {"f2": "dac_bit0", "f6": "fold_bias_sink", "f7": "fold_sink", "f9": "bias_diode",
                     "f21": "dummy_f21", "39": "tune_degeneration", "118": "tune_degeneration",
                     "320": "tune_degeneration", "382": "tune_degeneration", "181": "v3_cap"}


def test_schematic_names_itself():
    names = bench.core_names(SCHEMATIC, SCHEMATIC)
    assert names["dac_bit0"] == "dac_bit0" and names["tune_degeneration"] == "tune_degeneration"


@pytest.mark.parametrize("old, new", [
    ("Xf2 VSS nbias dac0 VSS sg13_lv_nmos w=1u l=1u m=3", "Xf2 VSS nbias dac0 VSS sg13_lv_nmos w=1u l=1u m=2"),
    ("Xf2 VSS nbias dac0", "Xf2 VSS nbias dac9"),
    ("X382 VSS net_47 VSS rppd l=10.75u", "X382 VSS net_47 VSS rppd l=9u"),
    ("X320 tune_source net_43", "X320 fold_foot net_43"),
    ("X181 v3 VDD cap_cmim l=20u w=20u\n", ""),
    ("IBIAS_VCO\nXf2", "IBIAS\nXf2"),
])
def test_netlist_that_does_not_match_is_an_error(old, new):
    assert old in EXTRACTED
    with pytest.raises(MeasurementError):
        bench.core_names(SCHEMATIC, EXTRACTED.replace(old, new))


def test_vectors_fall_into_groups():
    core = bench.core_names(SCHEMATIC, EXTRACTED)
    assert bench.locate("onoise_n.xbias.xp_out_vco.nsg13_lv_pmos", core) == ("bias_block", "p_out_vco")
    assert bench.locate("onoise_n.xcore.x39.nr1", core) == ("reference_path", "tune_degeneration")
    assert bench.locate("onoise_n.xcore.xf21.nsg13_lv_nmos", core) == ("other", "dummy_f21")
    assert bench.locate("onoise_r.xcore.rfloat0", core) == ("other", "core_floating_nodes")
    assert bench.locate("onoise_n.xpump.xup_switch.nsg13_lv_pmos", core) == ("pump", "up_switch")
    assert bench.locate("onoise_n.xband0.xn0.nsg13_lv_nmos", core) == ("other", "band0")
    with pytest.raises(MeasurementError):
        bench.locate("onoise_n.xcore.xf99.nsg13_lv_nmos", core)
    with pytest.raises(MeasurementError):
        bench.locate("onoise_rx", core)


# ARITHMETIC

def test_white_frequency_noise_is_root_white_part_times_gain():
    bias = np.sqrt(spectrum(4e-14, 4e-14 * 2e6))
    fm, white, corner = bench.white_fm(FREQUENCIES, bias, 300e6)
    assert white == pytest.approx(4e-14, rel=1e-3)
    assert corner == pytest.approx(2e6, rel=1e-3)
    assert fm == pytest.approx(math.sqrt(4e-14) * 300e6, rel=1e-3)


def test_bias_noise_without_white_part_is_an_error():
    with pytest.raises(MeasurementError):
        bench.white_fm(FREQUENCIES, 1e-3 / FREQUENCIES, 300e6)


def device_columns(gain=2.0):
    """Contributions at the output for white and flicker parts at VCTRL, with a device drawn as two segments."""
    parts = {
        "onoise_n.xbias.xp_out_vco.nsg13_lv_pmos": (1e-14, 1e-9),
        "onoise_n.xcore.xf9.nsg13_lv_nmos": (2e-14, 4e-9),
        "onoise_n.xcore.x39.nr1": (0.5e-14, 0.0),
        "onoise_n.xcore.x118.nr1": (0.5e-14, 0.0),
        "onoise_n.xpump.xup_switch.nsg13_lv_pmos": (1e-20, 0.0),
        "onoise_n.xband0.xn0.nsg13_lv_nmos": (1e-16, 1e-11),
    }
    columns = {"frequency": [FREQUENCIES]}
    total = np.zeros_like(FREQUENCIES)
    for name, (white, flicker) in parts.items():
        power = spectrum(white, flicker) * gain ** 2
        columns[name] = [np.sqrt(power)]
        columns[name + "_flicker"] = [np.sqrt(power) / 2]
        total += power
    columns["onoise_spectrum"] = [np.sqrt(total)]
    columns["inoise_spectrum"] = [np.sqrt(total) / gain]
    return columns


def test_shares_of_the_white_part():
    total, devices = bench.white_by_device(device_columns(), bench.core_names(SCHEMATIC, EXTRACTED))
    assert total == pytest.approx(4.0101e-14, rel=1e-6)
    assert devices["tune_degeneration"]["white"] == pytest.approx(1e-14, rel=1e-6)
    groups, shares = bench.shares(total, devices)
    assert groups["bias_block"] == pytest.approx(100 * 1e-14 / total, rel=1e-6)
    assert groups["reference_path"] == pytest.approx(100 * 3e-14 / total, rel=1e-6)
    assert groups["pump"] == pytest.approx(100 * 1e-20 / total, rel=1e-6)
    assert groups["other"] == pytest.approx(100 * 1e-16 / total, rel=1e-6)
    assert sum(groups.values()) == pytest.approx(100, rel=1e-6)
    assert shares["bias_diode"] == pytest.approx(100 * 2e-14 / total, rel=1e-4)
    assert shares["band0"] == groups["other"]


def test_contributions_that_do_not_add_up_are_an_error():
    columns = device_columns()
    del columns["onoise_n.xcore.xf9.nsg13_lv_nmos"]
    with pytest.raises(MeasurementError):
        bench.white_by_device(columns, bench.core_names(SCHEMATIC, EXTRACTED))


@pytest.mark.parametrize("missing", ["frequency", "inoise_spectrum", "onoise_spectrum"])
def test_missing_total_is_an_error(missing):
    columns = device_columns()
    del columns[missing]
    with pytest.raises(MeasurementError):
        bench.white_by_device(columns, bench.core_names(SCHEMATIC, EXTRACTED))


def test_no_contribution_vectors_is_an_error():
    columns = {name: values for name, values in device_columns().items() if "spectrum" in name or name == "frequency"}
    with pytest.raises(MeasurementError):
        bench.white_by_device(columns, bench.core_names(SCHEMATIC, EXTRACTED))


def test_worst_setting_is_the_largest():
    figures = [dict(band=2, white_fm_hz_rthz=30.0), dict(band=5, white_fm_hz_rthz=41.0),
               dict(band=7, white_fm_hz_rthz=39.0)]
    assert bench.worst_setting(figures)["band"] == 5
    with pytest.raises(MeasurementError):
        bench.worst_setting([])


def test_zero_total_is_an_error():
    with pytest.raises(MeasurementError):
        bench.shares(0.0, {})
