# ==============================================================================
#  test_pins.py  pin capacitance under a constant current and the devices
# ==============================================================================

import io
import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ebbcurrent import (bench, cells, characterise, devices, fits, kitlib, liberty, netlist, spice,
                        verify)
from ebbcurrent.characterise import CharacteriseError
from ebbcurrent.liberty import LibertyError
from ebbcurrent.verify import CurrentMatch, CurrentRun

CASES    = Path(__file__).parent / "cases"
EDGES    = CASES / "pins_edges.lib"
VDD      = 1.8
SLEW     = 1.22474e-10                # s, the pin point at tt
KIT      = characterise.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
INVERTER = "sky130_fd_sc_hd__clkinv_8"
NAND     = "sky130_fd_sc_hd__nand2_1"


def _run(edge="rise", setting=True, capacitance=10e-15, side=(), pin="A", cell="inv"):
    return CurrentRun(cell, pin, side, edge, capacitance,
                      verify.drive_current(capacitance, 0.6, VDD, SLEW), setting)


def _plot(run, pin_scale=1.0, reach=1.0, end=None, points=20001):
    """A made-up transient: the capacitor charged by the run's current from the turn,
    the pin pin_scale times slower, both held at reach of the swing."""
    stop = verify.current_stop([run], VDD)
    time = np.linspace(0.0, stop if end is None else end, points)
    turn = characterise.START + verify.CURRENT_TURN / 2
    rate = run.current / run.capacitance

    def node(scale):
        moved = np.clip(rate / scale * np.maximum(time - turn, 0), 0, reach * VDD)
        return moved if run.input_edge == "rise" else VDD - moved

    return {"time": time, f"v({run.pin.lower()})": node(pin_scale), "v(reference)": node(1.0)}


# ------------------------------------------------------------------------------
#  Current and hand times
# ------------------------------------------------------------------------------

def test_current_takes_the_capacitor_across_the_window_in_the_slew():
    current = verify.drive_current(17.87e-15, 0.6, VDD, SLEW)
    assert current == pytest.approx(17.87e-15 * 0.6 * VDD / SLEW)
    assert current == pytest.approx(157.6e-6, rel=1e-3)
    for bad in (0.0, -1e-15, float("nan")):
        with pytest.raises(ValueError):
            verify.drive_current(bad, 0.6, VDD, SLEW)
    with pytest.raises(ValueError):
        verify.drive_current(1e-15, 0.6, VDD, 0.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_capacitor_hand_times(edge):
    run = _run(edge)
    [match] = verify.current_times([_plot(run)], [run], VDD, KIT)

    # C 0.6 VDD / I, and C 0.5 VDD / I from the turn
    assert match.capacitor_slew == pytest.approx(SLEW, rel=1e-4)
    assert match.capacitor_delay == pytest.approx(SLEW * 0.5 / 0.6, rel=1e-4)
    assert match.pin_slew == pytest.approx(match.capacitor_slew)
    assert match.slew_ratio == pytest.approx(0.0, abs=1e-3)


def test_runs_mark_one_setting_state_an_edge():
    written = liberty.read_edge_capacitance(EDGES)
    setting = {("A", "rise"): (("B", 1),), ("A", "fall"): (("B", 0),),
               ("B", "rise"): (("A", 0),), ("B", "fall"): (("A", 0),)}
    runs = verify.current_runs(NAND, ("A", "B"), written, setting, SLEW, VDD, KIT)
    assert len(runs) == 8
    assert [(run.pin, run.side, run.input_edge) for run in runs if run.setting] == [
        ("A", (("B", 0),), "fall"), ("A", (("B", 1),), "rise"),
        ("B", (("A", 0),), "rise"), ("B", (("A", 0),), "fall")]
    for run in runs:
        assert run.capacitance == written[(NAND, run.pin)][run.input_edge]
        assert run.capacitance * 0.6 * VDD / run.current == pytest.approx(SLEW)
    with pytest.raises(ValueError, match="input pins"):
        verify.current_runs(NAND, ("A", "B", "C"), written, setting, SLEW, VDD, KIT)
    del setting[("B", "fall")]
    with pytest.raises(ValueError, match="no setting state of the fall edge"):
        verify.current_runs(NAND, ("A", "B"), written, setting, SLEW, VDD, KIT)


def test_held_inputs_and_the_driven_pin_in_the_deck():
    cell = netlist.read_cell(NAND)
    plan = SimpleNamespace(cell=cell, logic=SimpleNamespace(inputs=("A", "B"), outputs=("Y",)),
                           pin_point=characterise.PinPoint(SLEW, 9e-15),
                           drive=SimpleNamespace(transition_floor=lambda output, load, ramp: 40e-12))
    runs = [_run("fall", side=(("B", 1),), cell=NAND),
            _run("rise", side=(("A", 0),), pin="B", cell=NAND)]
    deck = verify.current_job(plan, runs, "tt", "* header").deck
    first, second = deck.split("* A fall with B\n")[1].split("* B rise with !A\n")
    assert "alter @vdrive_a[dc] = 1" in first and "alter @vdrive_b[dc] = 0" in first
    assert "alter @vlevel_b[dc] = 1.8" in first and "alter @vsense[dc] = -1" in first
    assert "alter @vdrive_b[dc] = 1" in second and "alter @vlevel_a[dc] = 0" in second
    assert "alter @vsense[dc] = 1" in second
    assert deck.count("\ntran ") == 2 and "Cl_Y" in deck


@pytest.mark.parametrize("first, second", [(10e-15, 20e-15), (20e-15, 10e-15)])
def test_stop_follows_the_slowest_capacitor_in_both_orders(first, second):
    runs = [CurrentRun("inv", "A", (), "rise", first, 1e-4, True),
            CurrentRun("inv", "A", (), "fall", second, 1e-4, True)]
    slowest = 20e-15 * VDD / 1e-4
    assert verify.current_stop(runs, VDD) == pytest.approx(
        characterise.START + verify.CURRENT_TURN + verify.CURRENT_SPAN * slowest, rel=1e-5)
    with pytest.raises(ValueError, match="no run"):
        verify.current_stop([], VDD)


# ------------------------------------------------------------------------------
#  Ratio rule and worst
# ------------------------------------------------------------------------------

# the capacitor takes 100 ps, so the allowance is 5 ps
@pytest.mark.parametrize("shift, setting, expected", [
    (+1.01, True, 1.01), (-1.01, True, 1.01), (+0.99, True, 0.99), (-0.99, True, 0.99),
    (-20.0, False, 0.0), (+1.01, False, 1.01), (+0.99, False, 0.99)])
def test_ratio_two_sided_in_the_setting_state_only(shift, setting, expected):
    ratio = verify.match_ratio(100e-12 + shift * 5e-12, 100e-12, setting)
    assert ratio == pytest.approx(expected)
    assert (ratio > 1) == (expected > 1)


def test_ratio_floor_against_share():
    assert verify.match_ratio(32.02e-12, 30e-12, True) == pytest.approx(1.01)      # 2 ps
    assert verify.match_ratio(27.98e-12, 30e-12, True) == pytest.approx(1.01)
    assert verify.match_ratio(32.02e-12, 30e-12, False) == pytest.approx(1.01)
    assert verify.match_ratio(27.98e-12, 30e-12, False) == 0.0
    assert verify.match_ratio(62.02e-12, 60e-12, True) == pytest.approx(2.02 / 3)  # 5%
    assert verify.match_ratio(57.98e-12, 60e-12, True) == pytest.approx(2.02 / 3)
    with pytest.raises(ValueError):
        verify.match_ratio(float("nan"), 60e-12, True)
    with pytest.raises(ValueError):
        verify.match_ratio(60e-12, 0.0, True)


# A pin 1.01 allowances off the capacitor, which takes the 122.47 ps slew (5%)
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("setting, scale, past", [
    (True, 1 + 1.01 * 0.05, True), (True, 1 - 1.01 * 0.05, True),
    (True, 1 + 0.99 * 0.05, False), (True, 1 - 0.99 * 0.05, False),
    (False, 1 + 1.01 * 0.05, True), (False, 1 - 1.01 * 0.05, False),
    (False, 0.5, False), (False, 1 + 0.99 * 0.05, False)])
def test_slew_window_just_past_the_bound(edge, setting, scale, past):
    run = _run(edge, setting)
    [match] = verify.current_times([_plot(run, scale)], [run], VDD, KIT)
    assert match.pin_slew == pytest.approx(scale * SLEW, rel=1e-4)
    assert (match.slew_ratio > 1) == past
    assert (match.delay_ratio > 1) == past


def _match(slew_ratio, delay_ratio=0.0, pin="A", side=(), pin_slew=60e-12):
    run = CurrentRun("nand", pin, side, "rise", 2e-15, 1e-5, True)
    return CurrentMatch(run, pin_slew, 60e-12, 50e-12, 50e-12, slew_ratio, delay_ratio)


@pytest.mark.parametrize("first, second", [(0.4, 0.7), (0.7, 0.4)])
def test_worst_and_spread_in_both_orders(first, second):
    later = "B" if second > first else "A"
    worst = verify.current_worst([_match(first, 0.1, "A"), _match(second, 0.1, "B")], "slew")
    assert worst.slew_ratio == 0.7 and worst.run.pin == later
    worst = verify.current_worst([_match(0.1, first, "A"), _match(0.1, second, "B")], "delay")
    assert worst.delay_ratio == 0.7 and worst.run.pin == later
    spread = verify.slew_spread([_match(0.1, side=(("B", 0),), pin_slew=first * 1e-10),
                                 _match(0.1, side=(("B", 1),), pin_slew=second * 1e-10)])
    assert spread[("nand", "A", "rise")] == pytest.approx((1.75, 30e-12))


@pytest.mark.parametrize("first, second", [(0.4, 1.3), (1.3, 0.4)])
def test_bench_table_shows_the_setting_state_and_the_worst_of_each_figure(first, second):
    plans = [SimpleNamespace(cell=SimpleNamespace(name="nand"), logic=SimpleNamespace(inputs=("A",)))]
    written = {("nand", "A"): {"rise": 2e-15, "fall": 1.8e-15}}
    charge = characterise.PinCharge("A", (("B", 1),), "rise", 1e-15, 0.6)
    settings = {"nand": {"A": {"rise": (2e-15, charge), "fall": (1.8e-15, charge)}}}
    matches = []
    for edge in ("rise", "fall"):
        for level, (slew_ratio, delay_ratio) in enumerate(((first, second), (second, first))):
            run = CurrentRun("nand", "A", (("B", level),), edge, written[("nand", "A")][edge],
                             1e-5, level == 1)
            matches.append(CurrentMatch(run, (100 + 10 * level) * 1e-12, 100e-12, 90e-12, 85e-12,
                                        slew_ratio, delay_ratio))
    stream = io.StringIO()
    worst = bench._print_current_table(plans, written, settings, matches, stream)
    assert worst["slew"].slew_ratio == 1.3 and worst["delay"].delay_ratio == 1.3
    assert worst["slew"].run.side == (("B", 0 if first > second else 1),)
    assert worst["delay"].run.side == (("B", 1 if first > second else 0),)
    printed = stream.getvalue()
    rows = [line.split() for line in printed.splitlines() if line.startswith("nand A")]
    assert [row[2] for row in rows] == ["rise", "fall"]
    assert rows[0][3:6] == ["2.000", "B", "110.00"]
    assert rows[0][-2:] == ["1.100", "10.00"]
    assert "worst slew window of 4 runs" in printed and "worst 50% time of 4 runs" in printed


def test_worst_and_spread_reject_nothing_and_not_finite():
    for figure in ("slew", "delay"):
        with pytest.raises(ValueError, match="no pin"):
            verify.current_worst([], figure)
    with pytest.raises(ValueError, match="slew ratio is not finite"):
        verify.current_worst([_match(0.2), _match(float("nan"))], "slew")
    with pytest.raises(ValueError, match="delay ratio is not finite"):
        verify.current_worst([_match(0.2, 0.1), _match(0.2, float("nan"))], "delay")
    with pytest.raises(ValueError, match="no pin time"):
        verify.slew_spread([])
    with pytest.raises(ValueError, match="not positive"):
        verify.slew_spread([_match(0.1, pin_slew=float("nan"))])


# ------------------------------------------------------------------------------
#  Missing or garbled inputs
# ------------------------------------------------------------------------------

def test_edge_capacitance_reads_back():
    found = liberty.read_edge_capacitance(EDGES)
    assert found[(INVERTER, "A")] == pytest.approx({"rise": 18.55e-15, "fall": 13.05e-15})
    assert found[(NAND, "B")]["fall"] == pytest.approx(2.2e-15)


@pytest.mark.parametrize("old, new, match", [
    ("rise_capacitance : 0.0029;", "", "pin B has no rise_capacitance"),
    ("fall_capacitance : 0.01305;", "fall_capacitance : fast;", "pin A: fall_capacitance fast"),
    ("rise_capacitance : 0.0027;", "rise_capacitance : -0.0027;", "pin A: rise_capacitance")])
def test_edge_capacitance_missing_or_garbled(tmp_path, old, new, match):
    path = tmp_path / "edges.lib"
    path.write_text(EDGES.read_text().replace(old, new))
    with pytest.raises(LibertyError, match=match):
        liberty.read_edge_capacitance(path)


def test_a_cell_missing_from_the_netlist(monkeypatch):
    for name, value in (("SIGNOFF_HEADER", CASES / "spice_signoff_header.sp"),
                        ("SIGNOFF_NETLIST", CASES / "netlist_two_cells.spice"),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "25")):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(SystemExit, match=f"{INVERTER} not in SIGNOFF_NETLIST"):
        bench._pin_plans(EDGES)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_missing_waveform_fails(edge):
    run = _run(edge)
    for node in ("v(a)", "v(reference)", "time"):
        plot = _plot(run)
        del plot[node]
        with pytest.raises(spice.SimulationError, match="is missing"):
            verify.current_times([plot], [run], VDD, KIT)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_node_that_never_crosses_fails(edge):
    run = _run(edge)

    # the pin stops short of the upper threshold, then of the lower one
    for reach in (0.75, 0.15):
        with pytest.raises(spice.SimulationError, match=r"v\(a\) never crosses"):
            verify.current_times([_plot(run, reach=reach)], [run], VDD, KIT)

    # too slow to reach the last threshold by the stop
    with pytest.raises(spice.SimulationError, match=r"v\(a\) never crosses"):
        verify.current_times([_plot(run, pin_scale=4.0)], [run], VDD, KIT)


def test_short_transient_and_a_count_that_misses_fail():
    run = _run()
    stop = verify.current_stop([run], VDD)
    with pytest.raises(spice.SimulationError, match="transient ends"):
        verify.current_times([_plot(run, end=0.9 * stop)], [run], VDD, KIT)
    with pytest.raises(spice.SimulationError, match="1 expected"):
        verify.current_times([], [run], VDD, KIT)
    with pytest.raises(spice.SimulationError, match="1 expected"):
        verify.current_times([_plot(run), _plot(run)], [run], VDD, KIT)


def test_value_that_is_not_finite_fails():
    run = _run()
    plot = _plot(run)
    plot["v(a)"][5000] = float("nan")
    with pytest.raises(spice.SimulationError, match="not finite"):
        verify.current_times([plot], [run], VDD, KIT)


def test_swing_capacitance_at_the_slowest_slew():
    receiver = {group: (1e-15, value) for group, value in zip(liberty.RECEIVER_GROUPS,
                                                               (2e-15, 3e-15, 4e-15, 7e-15))}
    pin = SimpleNamespace(cell="nand", pin="A", receiver=receiver)
    assert verify.swing_capacitance(pin) == pytest.approx(4e-15)
    del receiver["receiver_capacitance2_fall"]
    with pytest.raises(ValueError, match="nand pin A: receiver_capacitance2_fall is missing"):
        verify.swing_capacitance(pin)


# ------------------------------------------------------------------------------
#  Charge between the slew thresholds of a ramp run
# ------------------------------------------------------------------------------

RAMP = SLEW / 0.6                     # s, rail to rail
ORDER = [(pin, level, edge) for pin in ("A", "B") for level in (0, 1) for edge in ("rise", "fall")]


def _ramp_plot(pin, edge, reach=1.0, current=2e-6):
    """A made-up ramp run: the input rail to rail from START in RAMP, drawing a constant
    current while it moves."""
    stop = characterise.START + RAMP + characterise.SETTLE_FLOOR
    time = np.linspace(0.0, stop, 20001)
    moved = np.clip((time - characterise.START) / RAMP, 0, reach)
    moving = (time > characterise.START) & (time < characterise.START + RAMP)
    sign = 1 if edge == "rise" else -1
    return {"time": time, f"v({pin.lower()})": VDD * (moved if edge == "rise" else 1 - moved),
            f"i(vq_{pin.lower()})": sign * current * moving}


def _measure_ramps(monkeypatch, plots):
    monkeypatch.setattr(characterise.spice, "read_raw", lambda path: plots)
    plan = SimpleNamespace(logic=SimpleNamespace(name="nand", inputs=("A", "B")))
    result = SimpleNamespace(path=lambda name: name)
    stop = characterise.START + RAMP + characterise.SETTLE_FLOOR
    return characterise.measure_pins(plan, result, RAMP, stop, VDD, KIT)


def test_ramp_charge_between_the_slew_crossings(monkeypatch):
    currents = [1e-6 * (1 + number) for number in range(len(ORDER))]
    plots = [_ramp_plot(pin, edge, current=current)
             for (pin, _, edge), current in zip(ORDER, currents)]
    found = _measure_ramps(monkeypatch, plots)
    assert [(charge.pin, charge.side[0][1], charge.input_edge) for charge in found] == ORDER
    for charge, current in zip(found, currents):
        sign = 1 if charge.input_edge == "rise" else -1
        assert charge.share == pytest.approx(0.6)
        assert charge.charge == pytest.approx(sign * current * 0.6 * RAMP, rel=1e-3)

    # the larger state of each edge, over 0.6 VDD
    capacitances = characterise.pin_capacitance(found, VDD)
    assert capacitances["A"]["rise"][0] == pytest.approx(3e-6 * RAMP / VDD, rel=1e-3)
    assert capacitances["B"]["fall"][0] == pytest.approx(8e-6 * RAMP / VDD, rel=1e-3)


@pytest.mark.parametrize("pin, level, edge, reach, when", [
    ("A", 1, "rise", 0.7, "B"), ("A", 0, "fall", 0.7, "!B"), ("B", 1, "rise", 0.1, "A"),
    ("B", 0, "fall", 0.1, "!A")])
def test_ramp_run_short_of_a_crossing_names_pin_edge_and_state(monkeypatch, pin, level, edge,
                                                               reach, when):
    plots = [_ramp_plot(*entry[::2]) for entry in ORDER]
    plots[ORDER.index((pin, level, edge))] = _ramp_plot(pin, edge, reach)
    with pytest.raises(CharacteriseError, match=f"nand pin {pin} input {edge} with {when}: "
                                                "the input never crosses"):
        _measure_ramps(monkeypatch, plots)


def test_ramp_run_missing_a_waveform_or_short_fails(monkeypatch):
    plots = [_ramp_plot(*entry[::2]) for entry in ORDER]
    del plots[1]["i(vq_a)"]
    with pytest.raises(CharacteriseError, match="pin A input fall with !B: waveform"):
        _measure_ramps(monkeypatch, plots)
    plots[1] = {name: values[:15000] for name, values in _ramp_plot("A", "fall").items()}
    with pytest.raises(CharacteriseError, match="pin A input fall with !B: transient ends"):
        _measure_ramps(monkeypatch, plots)
    with pytest.raises(CharacteriseError, match="7 transients, 8 expected"):
        _measure_ramps(monkeypatch, plots[:7])


# ------------------------------------------------------------------------------
#  Correct, exchanged and doubled clkinv_8 values in ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    environ = {name: value for name, value in os.environ.items() if name != "SIGNOFF_HEADER"}
    header = spice.model_header("tt", environ=environ)
    build = tmp_path_factory.mktemp("pins")
    cell = netlist.read_cell(INVERTER)
    logic = cells.characterise_logic([cell], "tt", header, build)[cell.name]
    kinds = netlist.inventory([cell])
    results = spice.run_jobs([devices.sweep_job(kind, "tt", header) for kind in kinds], header,
                             build)
    version = spice.ngspice_version()
    device_fits = {kind.key: fits.fit_device(kind.key,
                                             devices.build_table(kind, "tt", result, version),
                                             verify.STEP_LOAD)
                   for kind, result in zip(kinds, results)}

    # written values from the characterisation's own ramp runs
    kit_path = kitlib.kit_liberty_path("tt")
    kit = kitlib.read_cells(kit_path, [cell.name])[cell.name]
    kit_header = kitlib.read_header(kit_path)
    thresholds = characterise.Thresholds.from_header(kit_header)
    plan = characterise.CellPlan(cell, logic, characterise.drive(cell, device_fits),
                                 characterise.Grid.rounded(kit.index_1, kit.index_2["Y"]),
                                 thresholds=thresholds, vdd=VDD,
                                 pin_point=characterise.pin_point(kit, logic.outputs))
    characterise.run_pins([plan], "tt", header, kit_header.driver_waveform, thresholds, build)
    found = characterise.pin_capacitance(plan.pins, VDD)["A"]
    return SimpleNamespace(cell=cell, logic=logic, header=header, build=build, plan=plan,
                           thresholds=thresholds, rise=found["rise"][0], fall=found["fall"][0])


@pytest.fixture(scope="module")
def inverter_matches(inverter):
    """Runs of the correct, exchanged and doubled values, in that order."""
    slew = inverter.plan.pin_point.slew
    setting = {("A", "rise"): (), ("A", "fall"): ()}
    jobs, layout = [], []
    for rise, fall in ((inverter.rise, inverter.fall), (inverter.fall, inverter.rise),
                       (2 * inverter.rise, 2 * inverter.fall)):
        runs = verify.current_runs(INVERTER, ("A",), {(INVERTER, "A"): {"rise": rise, "fall": fall}},
                                   setting, slew, VDD, inverter.thresholds)
        jobs.append(verify.current_job(inverter.plan, runs, "tt", inverter.header))
        layout.append(runs)
    return [verify.current_times(spice.read_raw(result.path("current.raw")), runs, VDD,
                                 inverter.thresholds)
            for runs, result in zip(layout, spice.run_jobs(jobs, inverter.header, inverter.build))]


def test_capacitor_crosses_the_window_in_the_slew(inverter, inverter_matches):
    slew = inverter.plan.pin_point.slew
    assert slew == pytest.approx(SLEW, rel=1e-5)
    for matches in inverter_matches:
        for match in matches:
            run = match.run
            hand = run.capacitance * 0.6 * VDD / run.current
            assert hand == pytest.approx(slew, rel=1e-9)
            assert match.capacitor_slew == pytest.approx(hand, rel=0.01)


def test_correct_values_pass_and_exchanged_or_doubled_fail(inverter, inverter_matches):
    # the edges differ by more than the 5% share, so an exchange can show
    assert inverter.rise > 1.05 * inverter.fall
    correct, exchanged, doubled = inverter_matches
    assert [match.run.input_edge for match in correct] == ["rise", "fall"]
    assert all(match.slew_ratio <= 1.0 for match in correct)
    assert verify.current_worst(correct, "slew").slew_ratio <= 1.0

    # exchanged, the rising pin is slower than its capacitor and the falling one faster
    rising, falling = exchanged
    assert rising.slew_ratio > 1.0 and rising.pin_slew > rising.capacitor_slew
    assert falling.slew_ratio > 1.0 and falling.pin_slew < falling.capacitor_slew

    # doubled, the pin takes about half the slew
    assert all(match.slew_ratio > 1.0 and match.pin_slew < 0.6 * match.capacitor_slew
               for match in doubled)
