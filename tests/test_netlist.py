# ==============================================================================
#  test_netlist.py  netlist reader and device inventory checks
# ==============================================================================

import os
import re
from collections import Counter
from pathlib import Path

import pytest

from ebbcurrent.netlist import (CELLS, KIT, NetlistError, cell_path, inventory,
                                parse_subckts, pdk_root, read_cell, spice_number)

CASES = Path(__file__).parent / "cases"
NFET  = "sky130_fd_pr__nfet_01v8"
PFET  = "sky130_fd_pr__pfet_01v8_hvt"

DEVICE_COUNT = {
    "sky130_fd_sc_hd__a21oi_2":  12,
    "sky130_fd_sc_hd__nor3_1":    6,
    "sky130_fd_sc_hd__mux2i_1":  10,
    "sky130_fd_sc_hd__xnor2_1":  10,
    "sky130_fd_sc_hd__fa_1":     28,
    "sky130_fd_sc_hd__clkinv_8": 20,
    "sky130_fd_sc_hd__nand2_1":   4,
    "sky130_fd_sc_hd__buf_1":     4,
    "sky130_fd_sc_hd__clkinv_1":  3,
}

INSTANCE = re.compile(r"^X\S+ \S+ \S+ \S+ \S+ (sky130_fd_pr__\S+) w=(\S+) l=(\S+)\s*$", re.MULTILINE)


# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

def raw_block(cell):
    folder = Path(os.environ["PDK_ROOT"]) / KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    single = folder / f"{cell}.spice"
    source = single if single.is_file() else folder / "sky130_fd_sc_hd.spice"
    block = re.search(rf"^\.subckt {cell} .*?^\.ends", source.read_text(), re.MULTILINE | re.DOTALL)
    assert block, f"{cell} not found in {source}"
    return block.group(0)


def write_cell(root, cell, text):
    folder = root / KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text(text)
    return folder


# ------------------------------------------------------------------------------
#  Kit netlists
# ------------------------------------------------------------------------------

def test_kit_inventory():
    assert pdk_root().is_dir()
    cells = [read_cell(name) for name in CELLS]
    kinds = inventory(cells)

    assert [(kind.model, kind.w_um, kind.l_um, kind.polarity) for kind in kinds] == [
        (NFET, 0.42, 0.15, +1),
        (NFET, 0.52, 0.15, +1),
        (NFET, 0.65, 0.15, +1),
        (PFET, 0.42, 0.15, -1),
        (PFET, 0.79, 0.15, -1),
        (PFET, 0.84, 0.15, -1),
        (PFET, 1.0,  0.15, -1),
    ]
    assert kinds[0].key == "sky130_fd_pr__nfet_01v8_w0.42_l0.15"
    assert kinds[6].key == "sky130_fd_pr__pfet_01v8_hvt_w1_l0.15"

    # raw text against the parsed cells
    raw = Counter()
    for cell in cells:
        found = INSTANCE.findall(raw_block(cell.name))
        assert len(found) == len(cell.devices) == DEVICE_COUNT[cell.name]
        raw.update((model, f"w={w_text} l={l_text}") for model, w_text, l_text in found)
    assert raw == {(kind.model, kind.params): len(kind.instances) for kind in kinds}
    assert sum(raw.values()) == sum(DEVICE_COUNT.values())


def test_params_kept_as_written():
    cell = read_cell("sky130_fd_sc_hd__nand2_1")
    devices = {device.name: device for device in cell.devices}
    assert cell.ports == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert devices["X2"].params == "w=650000u l=150000u"
    assert devices["X0"].params == "w=1e+06u l=150000u"
    assert (devices["X3"].drain, devices["X3"].gate, devices["X3"].source, devices["X3"].body) == \
        ("a_113_47#", "A", "Y", "VNB")


def test_cell_file_of_its_own(tmp_path):
    text = (CASES / "netlist_two_cells.spice").read_text()
    folder = write_cell(tmp_path, "sky130_fd_sc_hd__clkinv_1", text)
    cell = read_cell("sky130_fd_sc_hd__clkinv_1", root=tmp_path)
    assert cell.path == str(folder / "sky130_fd_sc_hd__clkinv_1.spice")
    assert [device.line for device in cell.devices] == [3, 4, 5]


# ------------------------------------------------------------------------------
#  Numbers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("650000u", 0.65),
    ("1e+06u",  1.0),
    ("0.42",    0.42),
    ("420n",    4.2e-7),
    ("150000U", 0.15),
    ("2meg",    2e6),
    ("2MEGohm", 2e6),
    ("3m",      3e-3),
    ("3M",      3e-3),
    ("1.5k",    1.5e3),
    ("10pF",    1e-11),
    ("5f",      5e-15),
    ("2g",      2e9),
    ("1t",      1e12),
    ("1mil",    25.4e-6),
    ("4V",      4.0),
    (".5",      0.5),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "w=1", "1.2.3", "1e+u6", "0x10"])
def test_spice_number_rejects(text):
    with pytest.raises(ValueError):
        spice_number(text)


# ------------------------------------------------------------------------------
#  Several cells in one text
# ------------------------------------------------------------------------------

def test_two_cells_closed_by_name():
    path = CASES / "netlist_two_cells.spice"
    cells = parse_subckts(path.read_text(), str(path))
    assert list(cells) == ["sky130_fd_sc_hd__clkinv_1", "sky130_fd_sc_hd__nand2_1"]

    nand = cells["sky130_fd_sc_hd__nand2_1"]
    assert nand.ports == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert [device.line for device in nand.devices] == [10, 12, 14, 15]
    assert nand.devices[0].params == "w=1e+06u l=150000u"
    assert [kind.key for kind in inventory(cells.values())] == [
        "sky130_fd_pr__nfet_01v8_w0.42_l0.15",
        "sky130_fd_pr__nfet_01v8_w0.65_l0.15",
        "sky130_fd_pr__pfet_01v8_hvt_w0.84_l0.15",
        "sky130_fd_pr__pfet_01v8_hvt_w1_l0.15",
    ]


# ------------------------------------------------------------------------------
#  Errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, line, words", [
    ("netlist_garbled.spice",       4, "X1"),
    ("netlist_foreign_model.spice", 6, "mylib__nfet"),
    ("netlist_missing_w.spice",     4, "w="),
    ("netlist_unterminated.spice", 10, "no .ends"),
])
def test_case_errors(name, line, words):
    path = CASES / name
    with pytest.raises(NetlistError) as caught:
        parse_subckts(path.read_text(), str(path))
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: ")
    assert words in message


@pytest.mark.parametrize("card, words", [
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=abcu l=150000u", "abcu"),
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u",        "l="),
    ("X0 Y A VGND VNB X1 sky130_fd_pr__nfet_01v8 w=1 l=1",       "5 terminals"),
    (".param size=1",                                            ".param"),
    ("M0 Y A VGND VNB nfet w=1 l=1",                             "M0"),
])
def test_card_errors(card, words):
    text = f".subckt cell A VGND VNB Y\n{card}\n.ends\n"
    with pytest.raises(NetlistError, match=re.escape(words)) as caught:
        parse_subckts(text, "inline.spice")
    assert str(caught.value).startswith("inline.spice:2: ")


def test_unknown_cell(tmp_path):
    folder = write_cell(tmp_path, "sky130_fd_sc_hd__clkinv_1", "")
    with pytest.raises(NetlistError) as caught:
        cell_path("sky130_fd_sc_hd__nosuch_1", root=tmp_path)
    assert str(folder / "sky130_fd_sc_hd__nosuch_1.spice") in str(caught.value)


def test_missing_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NetlistError, match="PDK_ROOT"):
        pdk_root()
    with pytest.raises(NetlistError, match="PDK_ROOT"):
        read_cell("sky130_fd_sc_hd__clkinv_1")

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(NetlistError, match="absent"):
        pdk_root()


def test_wrong_kit():
    with pytest.raises(NetlistError, match="nokit"):
        cell_path("sky130_fd_sc_hd__clkinv_1", kit="nokit")
