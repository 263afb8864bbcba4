# ==============================================================================
#  test_kitlib.py  kit Liberty header, cell indices and LEF areas
# ==============================================================================

from pathlib import Path
from types import SimpleNamespace

import pytest

from ebbcurrent import kitlib
from ebbcurrent.kitlib import (KitError, kit_lef_path, kit_liberty_path, lef_areas,
                               read_cells, read_header)

CASES  = Path(__file__).parent / "cases"
TINY   = CASES / "kitlib_tiny.lib"
MACROS = CASES / "kitlib_macros.lef"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
INV    = "kitlib_inv"

PS = 1e-12
FF = 1e-15


# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

def variant(folder, old, new):
    text = TINY.read_text()
    assert old in text, f"{old!r} not in {TINY.name}"
    path = folder / "kitlib_variant.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def cell_of(path):
    return read_cells(path, [INV])


def ramp_of(path):
    return read_header(path).driver_waveform.ramp_time(15 * PS)


# ------------------------------------------------------------------------------
#  Kit Liberty and LEF
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    path = kit_liberty_path("tt")
    return SimpleNamespace(path=path, header=read_header(path), cells=read_cells(path, [CLKINV]))


def test_kit_header(kit):
    header = kit.header
    assert header.library == kit.path.stem
    assert header.units.time == pytest.approx(1e-9, rel=1e-12)
    assert header.units.capacitance == pytest.approx(1e-12, rel=1e-12)
    assert header.units.current == pytest.approx(1e-3, rel=1e-12)
    assert header.units.voltage == 1.0

    thresholds = header.thresholds
    assert (thresholds.input_rise, thresholds.input_fall) == (50.0, 50.0)
    assert (thresholds.output_rise, thresholds.output_fall) == (50.0, 50.0)
    assert (thresholds.slew_lower_rise, thresholds.slew_lower_fall) == (20.0, 20.0)
    assert (thresholds.slew_upper_rise, thresholds.slew_upper_fall) == (80.0, 80.0)
    assert header.slew_derate == 1.0


def test_kit_driver_waveform(kit):
    waveform = kit.header.driver_waveform
    assert waveform.name == "ramp"
    assert len(waveform.slews) == 8
    assert waveform.ramp_time(0.01e-9) == pytest.approx(0.01e-9 / 0.6, rel=1e-6)


def test_kit_clkinv_8_indices(kit):
    cell = kit.cells[CLKINV]
    assert len(cell.index_1) == 7
    assert cell.index_1[0] == pytest.approx(0.01e-9, rel=1e-6)
    assert cell.index_1[-1] == pytest.approx(1.5e-9, rel=1e-6)
    assert len(cell.index_2["Y"]) == 7
    assert list(cell.max_capacitance) == ["Y"]
    assert cell.max_capacitance["Y"] == pytest.approx(1.38154e-12, rel=1e-6)
    assert cell.index_2["Y"][-1] == pytest.approx(cell.max_capacitance["Y"], rel=1e-6)


def test_kit_clkinv_8_area():
    areas = lef_areas(kit_lef_path(), [CLKINV])
    assert areas == {CLKINV: pytest.approx(5.98 * 2.72, rel=1e-9)}


# ------------------------------------------------------------------------------
#  Kit names
# ------------------------------------------------------------------------------

def test_unknown_kit_and_corner():
    for call in (lambda: kit_liberty_path(kit="nokit"), lambda: kit_lef_path(kit="nokit")):
        with pytest.raises(KitError, match="kit nokit is not supported"):
            call()
    with pytest.raises(KitError, match="corner 'nocorner' has no kit Liberty"):
        kit_liberty_path("nocorner")


def test_missing_kit_files(tmp_path, monkeypatch):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__tt_025C_1v80.lib: kit Liberty .* not found"):
        kit_liberty_path("tt", root=tmp_path)
    with pytest.raises(KitError, match="sky130_fd_sc_hd.lef: kit LEF not found"):
        kit_lef_path(root=tmp_path)

    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_liberty_path("tt")


# ------------------------------------------------------------------------------
#  Small Liberty
# ------------------------------------------------------------------------------

def test_tiny_header_units():
    header = read_header(TINY)
    units = header.units
    assert units.time == pytest.approx(PS, rel=1e-12)
    assert units.voltage == pytest.approx(1e-3, rel=1e-12)
    assert units.current == pytest.approx(1e-6, rel=1e-12)
    assert units.capacitance == pytest.approx(FF, rel=1e-12)
    assert units.leakage_power == pytest.approx(PS, rel=1e-12)
    assert units.resistance == 1.0
    assert header.nom_voltage == pytest.approx(1.8, rel=1e-12)
    assert header.nom_temperature == 27.0
    assert header.operating_conditions == "typical"
    assert header.thresholds == kitlib.Thresholds(50, 48, 52, 46, 20, 30, 80, 70)


def test_tiny_cell():
    cell = read_cells(TINY, [INV])[INV]
    assert cell.index_1 == pytest.approx((10 * PS, 30 * PS, 100 * PS), rel=1e-12)
    assert cell.index_2["Y"] == pytest.approx((1 * FF, 8 * FF, 40 * FF), rel=1e-12)
    assert cell.max_capacitance == {"Y": pytest.approx(40 * FF, rel=1e-12)}


def test_ramp_between_slews():
    waveform = read_header(TINY).driver_waveform
    assert waveform.ramp_time(10 * PS) == pytest.approx(20 * PS, rel=1e-12)
    assert waveform.ramp_time(15 * PS) == pytest.approx(25 * PS, rel=1e-12)
    assert waveform.ramp_time(60 * PS) == pytest.approx(90 * PS, rel=1e-12)
    assert waveform.ramp_time(100 * PS) == pytest.approx(150 * PS, rel=1e-12)


@pytest.mark.parametrize("slew", [5 * PS, 101 * PS])
def test_ramp_outside_index(slew):
    waveform = read_header(TINY).driver_waveform
    with pytest.raises(KitError, match="outside index_1 of normalized_driver_waveform ramp"):
        waveform.ramp_time(slew)


GARBLED = [
    pytest.param('time_unit : "1ps"', 'time_unit : "1xs"', read_header,
                 "time_unit", id="time_unit"),
    pytest.param('capacitive_load_unit(1, "ff")', 'capacitive_load_unit(1, "nf")', read_header,
                 "capacitive_load_unit", id="capacitive_load_unit"),
    pytest.param("input_threshold_pct_rise : 50.0;", "", read_header,
                 "input_threshold_pct_rise is missing", id="threshold"),
    pytest.param("slew_derate_from_library : 1.0", "slew_derate_from_library : abc", read_header,
                 "slew_derate_from_library 'abc' is not a number", id="derate"),
    pytest.param('index_1("10, 30, 100")', 'index_1("10, 3O, 100")', cell_of,
                 "cell kitlib_inv pin Y cell_rise from A: index_1", id="index"),
    pytest.param('index_2("1, 8, 40")', 'index_2("1, 8, 45")', cell_of,
                 "cell kitlib_inv: index_2 of pin Y cell_fall from A differs", id="split_index"),
    pytest.param("max_capacitance : 40.0;", "", cell_of,
                 "cell kitlib_inv pin Y: max_capacitance is missing", id="max_capacitance"),
    pytest.param('"0, 15, 30"', '"0, 12, 30"', ramp_of,
                 "normalized_driver_waveform ramp values", id="bent_ramp"),
]


@pytest.mark.parametrize("old, new, reader, words", GARBLED)
def test_garbled_liberty(tmp_path, old, new, reader, words):
    path = variant(tmp_path, old, new)
    with pytest.raises(KitError) as caught:
        reader(path)
    message = str(caught.value)
    assert path.name in message
    assert words in message


def test_missing_cell():
    with pytest.raises(KitError, match=r"kitlib_tiny.lib: cell kitlib_none is not in the library"):
        read_cells(TINY, ["kitlib_none"])


def test_one_parse_until_the_file_changes(tmp_path):
    path = tmp_path / "kitlib_copy.lib"
    path.write_text(TINY.read_text())
    misses = kitlib._parse.cache_info().misses
    read_header(path)
    read_cells(path, [INV])
    assert kitlib._parse.cache_info().misses == misses + 1

    path.write_text(path.read_text().replace("slew_derate_from_library : 1.0",
                                             "slew_derate_from_library : 0.75"))
    assert read_header(path).slew_derate == 0.75
    assert kitlib._parse.cache_info().misses == misses + 2


# ------------------------------------------------------------------------------
#  Small LEF
# ------------------------------------------------------------------------------

def test_lef_reads_only_named_macros():
    assert lef_areas(MACROS, [INV]) == {INV: pytest.approx(1.38 * 2.72, rel=1e-9)}


def test_lef_garbled_size():
    line = MACROS.read_text().splitlines().index("  SIZE 1.380 BY two ;") + 1
    with pytest.raises(KitError, match=rf"kitlib_macros.lef:{line}: MACRO kitlib_garbled: SIZE line"):
        lef_areas(MACROS, ["kitlib_garbled"])


def test_lef_missing_macro():
    with pytest.raises(KitError, match="kitlib_macros.lef: no MACRO kitlib_none"):
        lef_areas(MACROS, [INV, "kitlib_none"])
