# ==============================================================================
#  test_liberty.py  Liberty writer, exclusion list and pin capacitance
# ==============================================================================

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ebbcurrent import kitlib, liberty, netlist, verify
from ebbcurrent.characterise import CellPlan, CharacteriseError, Grid, PinCharge, PinPoint
from ebbcurrent.liberty import LibertyError

CASES = Path(__file__).parent / "cases"

WAVEFORM = kitlib.DriverWaveform("ramp", (1e-11, 1e-9), (0.0, 0.5, 1.0),
                                 ((0.0, 1e-11 / 1.2, 1e-11 / 0.6), (0.0, 1e-9 / 1.2, 1e-9 / 0.6)))
HEADER = kitlib.KitHeader(
    path="made-up", library="made-up",
    units=kitlib.Units(1e-9, 1.0, 1e-3, 1e-12, 1e-9, 1e3),
    nom_process=1.0, nom_temperature=25.0, nom_voltage=1.8, operating_conditions="tt_025C_1v80",
    thresholds=kitlib.Thresholds(50, 50, 50, 50, 20, 20, 80, 80), slew_derate=1.0,
    driver_waveform=WAVEFORM)


# ------------------------------------------------------------------------------
#  A made-up nand2 plan
# ------------------------------------------------------------------------------

def _state(pin, other):
    return SimpleNamespace(cell="nand2", pin=pin, output="Y", side=((other, 1),),
                           sense="negative_unate", when=other, sdf_cond=f"{other} == 1'b1",
                           label=f"{pin}_to_Y_{other}1")


def _plan():
    states = (_state("A", "B"), _state("B", "A"))
    logic = SimpleNamespace(name="sky130_fd_sc_hd__nand2_1", inputs=("A", "B"), outputs=("Y",),
                            functions={"Y": "!A | !B"}, states=states,
                            first_state=lambda pin: states[0] if pin == "A" else states[1])
    grid = Grid((1e-11, 1e-10, 1e-9), (1e-15, 1e-14, 1e-13))
    plan = CellPlan(None, logic, None, grid, pin_point=PinPoint(1e-10, 1e-14))

    # charge between the slew thresholds; B's rise is set by A low, its fall by A high
    for pin, other, charges in (("A", "B", ((0.7e-15, -0.6e-15), (0.9e-15, -0.8e-15))),
                                ("B", "A", ((1.2e-15, -0.5e-15), (1.0e-15, -0.7e-15)))):
        for level, (rise, fall) in enumerate(charges):
            plan.pins += [PinCharge(pin, ((other, level),), "rise", rise, 0.6),
                          PinCharge(pin, ((other, level),), "fall", fall, 0.6)]
    for number, state in enumerate(states):
        for i, slew in enumerate(grid.slews):
            for j, load in enumerate(grid.loads):
                for edge, charge in (("rise", 2e-15 * 1.8), ("fall", -1.9e-15 * 1.8)):
                    # the input rising gives the output falling: delay 10 ps a step of i
                    delay = (10 + 10 * i + j + 100 * number + (5 if edge == "fall" else 0)) * 1e-12
                    sign = 1 if edge == "fall" else -1      # the output's direction
                    plan.results[(state.label, edge, slew, load)] = SimpleNamespace(
                        delay=delay, transition=2 * delay, charge=charge * (1 + number),
                        charge_first=0.4 * charge, charge_second=0.5 * charge,
                        input_cross=20e-12 + slew, times=(30e-12, 40e-12, 50e-12),
                        currents=(0.0, sign * 1e-4 * (1 + i), 0.0))
    return plan


def _write(tmp_path, plan, dropped=()):
    view = liberty.cell_view(plan, 3.7536, 1.8, dropped)
    path = tmp_path / "made_up.lib"
    liberty.write(path, "made_up", [view], HEADER, "tt", "a test")
    return path, parse_liberty(path.read_text())


def test_written_library_reads_back(tmp_path):
    path, library = _write(tmp_path, _plan())
    assert library["time_unit"] == "1ns"
    assert [str(item) for item in library["capacitive_load_unit"]] == ["1", "pf"]
    assert library["slew_derate_from_library"] == 1
    maps = dict(re.findall(r"voltage_map \((\w+), ([0-9.]+)\);", path.read_text()))
    assert maps == {"VPWR": "1.8", "VGND": "0", "VPB": "1.8", "VNB": "0"}

    cell = library.get_group("cell", "sky130_fd_sc_hd__nand2_1")
    assert float(cell["area"]) == pytest.approx(3.7536)
    assert sorted(str(pin.args[0]).strip('"') for pin in cell.get_groups("pg_pin")) == [
        "VGND", "VNB", "VPB", "VPWR"]
    for pin in cell.get_groups("pin"):
        assert pin["related_power_pin"] == "VPWR" and pin["related_ground_pin"] == "VGND"

    # input capacitance: charge between the slew thresholds over 0.6 VDD, largest state
    pin_a = cell.get_group("pin", "A")
    assert float(pin_a["rise_capacitance"]) == pytest.approx(0.9e-15 / 1.08 * 1e12)
    assert float(pin_a["fall_capacitance"]) == pytest.approx(0.8e-15 / 1.08 * 1e12)
    assert float(pin_a["capacitance"]) == pytest.approx(0.5 * (1.7e-15 / 1.08 * 1e12))
    pin_b = cell.get_group("pin", "B")
    assert float(pin_b["rise_capacitance"]) == pytest.approx(1.2e-15 / 1.08 * 1e12)
    assert float(pin_b["fall_capacitance"]) == pytest.approx(0.7e-15 / 1.08 * 1e12)

    # one timing group a state, with its own when and tables by output edge
    output = cell.get_group("pin", "Y")
    assert output["function"] == "!A | !B"
    timings = output.get_groups("timing")
    assert [timing["when"] for timing in timings] == ["B", "A"]
    assert [timing["sdf_cond"] for timing in timings] == ["B == 1'b1", "A == 1'b1"]
    first = timings[0]
    assert first["related_pin"] == "A" and first["timing_sense"] == "negative_unate"
    fall = first.get_group("cell_fall").get_array("values")
    rise = first.get_group("cell_rise").get_array("values")
    assert fall[0][0] == pytest.approx(0.010)       # input rise, output fall
    assert rise[0][0] == pytest.approx(0.015)       # input fall, output rise
    assert fall[2][1] == pytest.approx(0.031)       # off the first row and column
    assert first.get_group("fall_transition").get_array("values")[1][2] == pytest.approx(0.044)
    assert list(first.get_group("cell_fall").get_array("index_1")[0]) == pytest.approx([0.01, 0.1, 1.0])
    assert list(first.get_group("cell_fall").get_array("index_2")[0]) == pytest.approx([0.001, 0.01, 0.1])


def test_current_vectors_and_receiver(tmp_path):
    _, library = _write(tmp_path, _plan())
    cell = library.get_group("cell", "sky130_fd_sc_hd__nand2_1")
    timing = cell.get_group("pin", "Y").get_groups("timing")[0]
    rise = timing.get_groups("output_current_rise")[0].get_groups("vector")
    fall = timing.get_groups("output_current_fall")[0].get_groups("vector")
    assert len(rise) == len(fall) == 9

    # the input falls for the output's rise, at slew index 2 and load index 1
    vector = rise[7]
    assert float(vector["reference_time"]) == pytest.approx(0.02 + 1.0)
    assert list(vector.get_array("index_1")[0]) == pytest.approx([1.0])
    assert list(vector.get_array("index_2")[0]) == pytest.approx([0.01])
    assert list(vector.get_array("index_3")[0]) == pytest.approx([0.03, 0.04, 0.05])
    assert list(vector.get_array("values")[0]) == pytest.approx([0.0, 0.3, 0.0])
    assert list(fall[7].get_array("values")[0]) == pytest.approx([0.0, -0.3, 0.0])

    # receiver halves over half of VDD, in pF
    receiver = cell.get_group("pin", "A").get_group("receiver_capacitance")
    first = receiver.get_group("receiver_capacitance1_rise")
    assert list(first.get_array("index_1")[0]) == pytest.approx([0.01, 0.1, 1.0])
    assert list(first.get_array("values")[0]) == pytest.approx([0.4 * 2e-3 * 2] * 3)
    second = receiver.get_group("receiver_capacitance2_fall")
    assert list(second.get_array("values")[0]) == pytest.approx([0.5 * 1.9e-3 * 2] * 3)


def test_dropped_state_is_not_written(tmp_path):
    _, library = _write(tmp_path, _plan(), dropped={"B_to_Y_A1"})
    output = library.get_group("cell", "sky130_fd_sc_hd__nand2_1").get_group("pin", "Y")
    assert [timing["related_pin"] for timing in output.get_groups("timing")] == ["A"]


def test_wrong_signed_charge_fails():
    plan = _plan()
    plan.pins[1] = PinCharge("A", (("B", 0),), "fall", 0.6e-15, 0.6)
    with pytest.raises(CharacteriseError, match="pin A input fall with !B"):
        liberty.cell_view(plan, 1.0, 1.8)


def test_pin_without_charge_fails():
    plan = _plan()
    plan.pins = [charge for charge in plan.pins if charge.pin != "B"]
    with pytest.raises(LibertyError, match="pin B"):
        liberty.cell_view(plan, 1.0, 1.8)


def test_corner_must_match_the_kit_header(tmp_path):
    view = liberty.cell_view(_plan(), 1.0, 1.8)
    header = kitlib.KitHeader(**{**HEADER.__dict__, "nom_voltage": 1.6})
    with pytest.raises(LibertyError, match="nom_voltage"):
        liberty.write(tmp_path / "x.lib", "x", [view], header, "tt", "a test")


@pytest.mark.parametrize("scale, text", [(1e-9, "1ns"), (1e-12, "1ps"), (1e-3, "1mA"), (1e3, "1kohm")])
def test_units(scale, text):
    assert liberty.unit_text(scale, text[-1] if not text.endswith("ohm") else "ohm") == text


def test_unit_and_number_rejects():
    with pytest.raises(LibertyError):
        liberty.unit_text(2e-9, "s")
    with pytest.raises(LibertyError):
        liberty.number(float("nan"))


# ------------------------------------------------------------------------------
#  Exclusion list
# ------------------------------------------------------------------------------

def test_exclusions_read(tmp_path):
    path = tmp_path / "excluded.toml"
    path.write_text('[[cell]]\nname = "sky130_fd_sc_hd__nor3_1"\n'
                    'error = "worst centre 0.61 of the allowance after three passes"\n'
                    'measured = "0123456789abcdef"\n'
                    '[[arc]]\ncell = "sky130_fd_sc_hd__nand2_1"\nstate = "B_to_Y_A1"\n'
                    'error = "worst centre 0.55 of the allowance after three passes"\n'
                    'measured = "fedcba9876543210"\n')
    found = liberty.read_exclusions(path)
    assert list(found.cells) == ["sky130_fd_sc_hd__nor3_1"]
    assert list(found.arcs) == [("sky130_fd_sc_hd__nand2_1", "B_to_Y_A1")]
    assert found.measured == {"sky130_fd_sc_hd__nor3_1": "0123456789abcdef",
                              "sky130_fd_sc_hd__nand2_1 B_to_Y_A1": "fedcba9876543210"}


def test_project_exclusion_list_reads():
    liberty.read_exclusions(Path(__file__).parents[1] / "signoff" / "excluded.toml")


@pytest.mark.parametrize("text, match", [
    (None, "missing"),
    ("[[cell]\nname = 1\n", "unreadable"),
    ('[[cell]]\nname = "x"\n', "exactly"),
    ('[[cell]]\nname = "x"\nerror = "slow"\nmeasured = "0123"\n', "measured"),
    ('[[cell]]\nname = "x"\nerror = "worst centre 0.6 after three passes"\n', "exactly"),
    ('[[corner]]\nname = "tt"\n', "unknown"),
])
def test_exclusions_reject(tmp_path, text, match):
    path = tmp_path / "excluded.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LibertyError, match=match):
        liberty.read_exclusions(path)


# ------------------------------------------------------------------------------
#  Pin capacitance against the devices
# ------------------------------------------------------------------------------

def test_pin_capacitance_reads_back(tmp_path):
    path, _ = _write(tmp_path, _plan())
    found = liberty.read_pin_capacitance(path)
    assert found[("sky130_fd_sc_hd__nand2_1", "A")] == pytest.approx(1.95e-15)
    assert found[("sky130_fd_sc_hd__nand2_1", "B")] == pytest.approx(3.9e-15)


@pytest.mark.parametrize("text", [None, "library (x) { garbled"])
def test_pin_capacitance_missing_or_garbled(tmp_path, text):
    path = tmp_path / "x.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LibertyError):
        liberty.read_pin_capacitance(path)


def _nand2_fits():
    cell = netlist.read_cell("sky130_fd_sc_hd__nand2_1")
    per_um = {+1: 1.25e-15, -1: 1.0e-15}
    fits = {netlist.kind_key(device.model, device.w_um, device.l_um):
            SimpleNamespace(cg_per_um=per_um[netlist.polarity(device)]) for device in cell.devices}
    return {cell.name: cell}, fits


def test_pin_ratios_hand_value_and_order():
    cells, fits = _nand2_fits()
    # A drives pfet W 1.0 and nfet W 0.65: 1.0 + 0.8125 fF
    for order in ((("A", 2.0e-15), ("B", 1.5e-15)), (("B", 1.5e-15), ("A", 2.0e-15))):
        capacitances = {("sky130_fd_sc_hd__nand2_1", pin): value for pin, value in order}
        ratios = verify.pin_device_ratios(capacitances, cells, fits)
        by_pin = {item.pin: item for item in ratios}
        assert by_pin["A"].devices == pytest.approx(1.8125e-15)
        assert min(item.ratio for item in ratios) == pytest.approx(1.5 / 1.8125)
        assert max(item.ratio for item in ratios) == pytest.approx(2.0 / 1.8125)


def test_pin_ratios_reject():
    cells, fits = _nand2_fits()
    with pytest.raises(ValueError, match="not in the netlist"):
        verify.pin_device_ratios({("sky130_fd_sc_hd__nor3_1", "A"): 1e-15}, cells, fits)
    with pytest.raises(ValueError, match="drives no device"):
        verify.pin_device_ratios({("sky130_fd_sc_hd__nand2_1", "Y"): 1e-15}, cells, fits)
    with pytest.raises(ValueError, match="no fit"):
        verify.pin_device_ratios({("sky130_fd_sc_hd__nand2_1", "A"): 1e-15}, cells, {})
    with pytest.raises(ValueError, match="not positive"):
        verify.pin_device_ratios({("sky130_fd_sc_hd__nand2_1", "A"): np.nan}, cells, fits)


# ------------------------------------------------------------------------------
#  Reading back vectors and receiver tables
# ------------------------------------------------------------------------------

def test_read_library_round_trip(tmp_path):
    path, _ = _write(tmp_path, _plan())
    found = liberty.read_library(path)
    assert [(timing.pin, timing.when) for timing in found.timings] == [("A", "B"), ("B", "A")]
    first = found.timings[0]
    assert first.slews == pytest.approx((1e-11, 1e-10, 1e-9))
    vector = first.vectors["rise"][(2, 1)]
    assert vector.load == pytest.approx(1e-14)
    assert vector.currents == pytest.approx((0.0, 3e-4, 0.0))
    assert found.pins[0].receiver["receiver_capacitance1_rise"] == pytest.approx((1.6e-15,) * 3)


@pytest.mark.parametrize("old, new, match", [
    ("reference_time : 0.03;", "reference_time : x;", "reference_time"),
    ('index_1 ("1");\n', 'index_1 ("0.5");\n', "off the grid"),
    ("receiver_capacitance2_fall", "receiver_capacitance3_fall", "receiver_capacitance2_fall"),
])
def test_read_library_rejects(tmp_path, old, new, match):
    path, _ = _write(tmp_path, _plan())
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyError, match=match):
        liberty.read_library(path)


def test_a_refined_state_names_the_template_of_its_own_size(tmp_path):
    plan = _plan()
    state = plan.logic.states[1]
    refined = Grid((1e-11, 5e-11, 1e-10, 1e-9), plan.grid.loads)
    plan.grids[state.label] = refined
    base = plan.results[(state.label, "rise", 1e-10, 1e-14)]
    for edge in ("rise", "fall"):
        for load in refined.loads:
            plan.results[(state.label, edge, 5e-11, load)] = base
    path, library = _write(tmp_path, plan)

    text = path.read_text()
    assert 'lu_table_template ("delay_template_3x3")' in text
    assert 'lu_table_template ("delay_template_4x3")' in text
    output = library.get_group("cell", "sky130_fd_sc_hd__nand2_1").get_group("pin", "Y")
    first, second = output.get_groups("timing")
    for group in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert str(first.get_group(group).args[0]).strip('"') == "delay_template_3x3"
        table = second.get_group(group)
        assert str(table.args[0]).strip('"') == "delay_template_4x3"
        assert len(table.get_array("values")) == 4
    assert len(second.get_groups("output_current_rise")[0].get_groups("vector")) == 12
