# ==============================================================================
#  test_characterise.py  cell decks, measurement, scheduling and refinement
# ==============================================================================

import os
from types import SimpleNamespace

import numpy as np
import pytest

from ebbcurrent import cells, characterise, devices, fits, kitlib, netlist, spice, verify
from ebbcurrent.cells import ArcState
from ebbcurrent.characterise import (CharacteriseError, Grid, NotSettled, Request, Stimulus,
                                     Thresholds)

VDD = 1.8
KIT_THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)


INVERTING = ArcState("inv", "A", "Y", (), "negative_unate")


# ------------------------------------------------------------------------------
#  Interpolation
# ------------------------------------------------------------------------------

# corners all differ, and the middle row and column are not their means
CORNER_GRID = Grid((1e-11, 3e-11, 7e-11), (1e-15, 4e-15, 9e-15))
CORNER_VALUES = np.array([[1.0, 2.0, 7.0],
                          [3.0, 11.0, 5.0],
                          [13.0, 6.0, 17.0]])


def _bilinear(x0, x1, y0, y1, f00, f01, f10, f11, x, y):
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return f00 * (1 - u) * (1 - v) + f01 * (1 - u) * v + f10 * u * (1 - v) + f11 * u * v


@pytest.mark.parametrize("slew, load, i, j", [
    (2e-11, 2e-15, 0, 0),              # off the grid in both axes, first cell
    (6e-11, 2.5e-15, 1, 0),            # last slew interval
    (1.5e-11, 8e-15, 0, 1),            # last load interval
    (6.5e-11, 8.5e-15, 1, 1),          # last interval of both
])
def test_interpolation_off_grid(slew, load, i, j):
    s, l, f = CORNER_GRID.slews, CORNER_GRID.loads, CORNER_VALUES
    expected = _bilinear(s[i], s[i + 1], l[j], l[j + 1], f[i, j], f[i, j + 1], f[i + 1, j],
                         f[i + 1, j + 1], slew, load)
    assert characterise.interpolate(CORNER_GRID, CORNER_VALUES, slew, load) == \
        pytest.approx(expected, rel=1e-12)


def test_interpolation_on_grid_and_outside():
    assert characterise.interpolate(CORNER_GRID, CORNER_VALUES, 3e-11, 9e-15) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        characterise.interpolate(CORNER_GRID, CORNER_VALUES, 8e-11, 2e-15)


# ------------------------------------------------------------------------------
#  Grids
# ------------------------------------------------------------------------------

def test_grid_centres_and_split():
    grid = Grid((1e-11, 3e-11, 7e-11), (1e-15, 5e-15, 9e-15))
    centres = dict(grid.centres())
    assert centres[(1, 0)] == (5e-11, 3e-15)
    split = grid.split({(1, 0)})
    assert split.slews == (1e-11, 3e-11, 5e-11, 7e-11)
    assert split.loads == (1e-15, 3e-15, 5e-15, 9e-15)


@pytest.mark.parametrize("slews, loads", [
    ((1e-11,), (1e-15, 2e-15)),
    ((2e-11, 1e-11), (1e-15, 2e-15)),
    ((1e-11, 2e-11), (1.2345678e-15, 2e-15)),
])
def test_grid_rejects(slews, loads):
    with pytest.raises(CharacteriseError):
        Grid(slews, loads)


def test_centre_ratio_floor_and_share():
    assert characterise.centre_ratio(11e-12, 10e-12) == pytest.approx(0.5)     # 2 ps floor
    assert characterise.centre_ratio(105e-12, 100e-12) == pytest.approx(1.0)   # 5%
    assert characterise.centre_ratio(-31e-12, -30e-12) == pytest.approx(0.5)
    with pytest.raises(CharacteriseError):
        characterise.centre_ratio(float("nan"), 1e-12)


# ------------------------------------------------------------------------------
#  Refinement on made-up tables
# ------------------------------------------------------------------------------

def _plane(slew, load):
    """A bilinear delay, which every centre meets exactly."""
    return 20e-12 + 0.4 * slew + 3e3 * load + 2e13 * slew * load


class MadeUp:
    """Simulates a plan from a function of slew and load, for both edges and both quantities."""

    def __init__(self, function, functions=None):
        self.function = function
        self.functions = functions or {}
        self.calls = 0
        self.points = {}                  # state label -> points simulated

    def __call__(self, plans):
        self.calls += 1
        for plan in plans:
            for state in plan.logic.states:
                function = self.functions.get(state.label, self.function)
                for slew, load in characterise._wanted(plan, state):
                    self.points[state.label] = self.points.get(state.label, 0) + 1
                    value = function(slew, load)
                    for edge in ("rise", "fall"):
                        plan.results[(state.label, edge, slew, load)] = SimpleNamespace(
                            delay=value, transition=value)


SIDE_HIGH = ArcState("nand", "A", "Y", (("B", 1),), "negative_unate")
SIDE_LOW = ArcState("nand", "A", "Y", (("B", 0),), "positive_unate")


def _plan(states=(INVERTING,)):
    logic = SimpleNamespace(name="inv", states=states)
    grid = Grid((1e-11, 5e-11, 1.5e-10, 4.5e-10), (1e-15, 5e-15, 2e-14, 8e-14))
    return characterise.CellPlan(None, logic, None, grid)


def _bumped(bumps):
    """The plane, raised at chosen centres by a share of their allowance."""
    centres = dict(_plan().grid.centres())
    raised = {centres[index]: share for index, share in bumps.items()}

    def function(slew, load):
        base = _plane(slew, load)
        share = raised.get((slew, load), 0.0)

        # the allowance is taken on the simulated value, which holds the bump
        percent, floor = characterise.ALLOWANCE
        bump = share * floor
        if percent * (base + bump) > floor:
            bump = share * percent * base / (1 - share * percent)
        return base + bump
    return function


def test_plane_needs_one_pass():
    plan = _plan()
    simulate = MadeUp(_plane)
    characterise.refine([plan], simulate)
    assert plan.done and plan.passes == 1 and simulate.calls == 1
    assert plan.worst[0] < 1e-6


def test_just_past_half_the_allowance_splits():
    plan = _plan()
    characterise.refine([plan], MadeUp(_bumped({(1, 2): 0.51})))
    grid = plan.grid_of(INVERTING)
    assert plan.passes == 2 and plan.done
    assert len(grid.slews) == 5 and len(grid.loads) == 5
    assert 1.0e-10 in grid.slews and 5e-14 in grid.loads


def test_only_the_state_that_misses_is_refined_and_run_again():
    plan = _plan((SIDE_HIGH, SIDE_LOW))
    simulate = MadeUp(_plane, {SIDE_LOW.label: _bumped({(1, 2): 0.51})})
    characterise.refine([plan], simulate)
    assert plan.passes == 2 and plan.done and simulate.calls == 2

    # the state that met every centre keeps the first grid and its first runs
    assert plan.grid_of(SIDE_HIGH) == plan.grid
    assert simulate.points[SIDE_HIGH.label] == 16 + 9
    refined = plan.grid_of(SIDE_LOW)
    assert (len(refined.slews), len(refined.loads)) == (5, 5)
    assert simulate.points[SIDE_LOW.label] == 25 + 20          # 8 new points, 12 new centres


def test_just_under_half_the_allowance_does_not_split():
    plan = _plan()
    characterise.refine([plan], MadeUp(_bumped({(1, 2): 0.49})))
    assert plan.passes == 1 and plan.done
    assert plan.grid_of(INVERTING) == plan.grid and len(plan.grid.slews) == 4
    assert plan.worst[0] == pytest.approx(0.49, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.8, 0.6), (0.6, 0.8)])
def test_worst_of_two_misses_in_both_orders(first, second):
    plan = _plan()
    characterise.refine([plan], MadeUp(_bumped({(0, 0): first, (2, 1): second})), passes=1)
    worst = max(first, second)
    where = (0, 0) if first > second else (2, 1)
    assert plan.worst[0] == pytest.approx(worst, rel=1e-6)
    assert plan.worst[4] == where
    assert [entry[4] for entry in plan.misses[:2]].count(where) >= 1


def test_third_pass_is_the_last():
    # a step along one load, which no finite split removes
    def kinked(slew, load):
        return _plane(slew, load) + (100e-12 if load > 1.3e-14 else 0.0)

    plan = _plan()
    simulate = MadeUp(kinked)
    characterise.refine([plan], simulate)
    assert simulate.calls == 3 and plan.passes == 3
    assert not plan.done and plan.misses


# ------------------------------------------------------------------------------
#  Scheduling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("counts, order", [([10, 30, 20], [1, 2, 0]), ([30, 10, 20], [0, 2, 1]),
                                           ([5, 5, 9], [2, 0, 1])])
def test_dispatch_longest_first(counts, order):
    jobs = [spice.Job(name=f"job{index}", deck="", outputs={}, points=count)
            for index, count in enumerate(counts)]
    assert spice.dispatch_order(jobs) == order


def test_split_by_quarter():
    states = [ArcState("c", pin, "Y", (), "negative_unate") for pin in "ABC"]
    pairs = [[object()] * 85 for _ in states]
    total = 85 * 3 + 85          # a stage with another cell of one state
    batches = characterise.split_batches(None, None, list(zip(states, pairs)), total)
    assert [[state.pin for state, _ in batch.runs] for batch in batches] == [["A"], ["B"], ["C"]]
    whole = characterise.split_batches(None, None, list(zip(states, pairs)), 85 * 12)
    assert len(whole) == 1 and whole[0].count == 255


# ------------------------------------------------------------------------------
#  Measurement on made-up waveforms
# ------------------------------------------------------------------------------

def _item(ramp=30e-12, hold=470e-12):
    return Stimulus(slew=0.6 * ramp, load=1e-15, ramp=ramp, hold=hold, tmax=1e-12)


def _plots(item, delay=20e-12, output_ramp=40e-12, settle=True):
    """An inverter's two transients: the input rising from 0 V, and falling from VDD."""
    time = np.linspace(0.0, item.stop, 20001)
    share = np.clip((time - item.start) / item.ramp, 0, 1)
    middle = item.start + item.ramp / 2 + delay
    moved = np.clip((time - (middle - output_ramp / 2)) / output_ramp, 0, 1)
    if not settle:
        moved = 0.9 * moved
    plots = []
    for v_in, v_out in ((VDD * share, VDD * (1 - moved)), (VDD * (1 - share), VDD * moved)):
        plots.append({"time": time, "v(a)": v_in, "i(vq_a)": np.gradient(v_in, time) * 2e-15,
                      "v(y)": v_out, "i(vo_y)": np.gradient(v_out, time) * item.load})
    return plots


def test_measure_delay_transition_and_charge():
    item = _item()
    rise, fall = characterise.measure(_plots(item), INVERTING, item, VDD, KIT_THRESHOLDS, "made-up")
    for edge in (rise, fall):
        assert edge.delay == pytest.approx(20e-12, abs=0.05e-12)
        assert edge.transition == pytest.approx(0.6 * 40e-12, abs=0.05e-12)
    assert (rise.output_edge, fall.output_edge) == ("fall", "rise")
    assert rise.charge == pytest.approx(2e-15 * VDD, rel=1e-3)
    assert fall.charge == pytest.approx(-2e-15 * VDD, rel=1e-3)
    assert rise.charge_first == pytest.approx(rise.charge_second, rel=1e-3)


def test_measure_derate():
    item = _item()
    derated = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 0.5)
    edge = characterise.measure(_plots(item), INVERTING, item, VDD, derated, "made-up")[0]
    assert edge.transition == pytest.approx(2 * 0.6 * 40e-12, abs=0.1e-12)


def test_measure_unsettled_output():
    item = _item()
    with pytest.raises(NotSettled, match="ends at"):
        characterise.measure(_plots(item, settle=False), INVERTING, item, VDD, KIT_THRESHOLDS, "x")


@pytest.mark.parametrize("share, settled", [(0.0095, True), (0.0105, False)])
def test_measure_settle_limit(share, settled):
    item = _item()
    plots = _plots(item)
    for plot in plots:
        final = plot["v(y)"][-1]
        plot["v(y)"] = plot["v(y)"] + (share * VDD if final < VDD / 2 else -share * VDD) * (
            plot["time"] > item.start + item.hold / 2)
    if settled:
        characterise.measure(plots, INVERTING, item, VDD, KIT_THRESHOLDS, "x")
    else:
        with pytest.raises(NotSettled):
            characterise.measure(plots, INVERTING, item, VDD, KIT_THRESHOLDS, "x")


def test_measure_wrong_starting_rail():
    item = _item()
    rising, falling = _plots(item)
    with pytest.raises(CharacteriseError, match="starts at"):
        characterise.measure([falling, falling], INVERTING, item, VDD, KIT_THRESHOLDS, "x")


def test_measure_missing_waveform_and_short_run():
    item = _item()
    plots = _plots(item)
    del plots[0]["i(vq_a)"]
    with pytest.raises(CharacteriseError, match="missing"):
        characterise.measure(plots, INVERTING, item, VDD, KIT_THRESHOLDS, "x")
    plots = _plots(item)
    cut = plots[1]["time"] < item.stop / 2
    plots[1] = {name: values[cut] for name, values in plots[1].items()}
    with pytest.raises(CharacteriseError, match="ends at"):
        characterise.measure(plots, INVERTING, item, VDD, KIT_THRESHOLDS, "x")


@pytest.mark.parametrize("share, coarse", [(1.001, False), (0.999, True)])
def test_step_just_past_a_twentieth(share, coarse):
    item = _item(ramp=1e-9)
    fastest = 20 * item.tmax * share
    edges = [SimpleNamespace(transition=fastest), SimpleNamespace(transition=2 * fastest)]
    assert (characterise.step_too_coarse(item, edges) is not None) == coarse


def test_step_too_coarse_both_orders():
    item = _item()
    fast = SimpleNamespace(transition=10e-12)
    slow = SimpleNamespace(transition=100e-12)
    for edges in ([fast, slow], [slow, fast]):
        assert characterise.step_too_coarse(item, edges) == 10e-12
    fine = Stimulus(item.slew, item.load, item.ramp, item.hold, 0.4e-12)
    assert characterise.step_too_coarse(fine, [fast, slow]) is None


def test_raw_reader_rejects_garbled(tmp_path):
    path = tmp_path / "arcs.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nFlags: real\nVariables:\n"
                     b"\t0\ttime\ttime\n\t1\tv(y)\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(spice.SimulationError, match="short"):
        spice.read_raw(path)
    path.write_bytes(b"garbage")
    with pytest.raises(spice.SimulationError, match="no binary"):
        spice.read_raw(path)


# ------------------------------------------------------------------------------
#  Drive
# ------------------------------------------------------------------------------

def _fits(cell):
    fit = {+1: SimpleNamespace(r_differential=7400.0, cg_per_um=1.26e-15, cd_per_um=0.4e-15),
           -1: SimpleNamespace(r_differential=10600.0, cg_per_um=1.0e-15, cd_per_um=0.26e-15)}
    return {netlist.kind_key(device.model, device.w_um, device.l_um): fit[netlist.polarity(device)]
            for device in cell.devices}


def test_drive_folds_fingers_and_finds_stacks():
    inverter = netlist.read_cell("sky130_fd_sc_hd__clkinv_8")
    found = characterise.drive(inverter, _fits(inverter))
    pull_ups = sum(1 for device in inverter.devices if netlist.polarity(device) < 0)
    assert found.weakest_path[("Y", -1)] == pytest.approx(10600.0 / pull_ups)

    nor3 = netlist.read_cell("sky130_fd_sc_hd__nor3_1")
    found = characterise.drive(nor3, _fits(nor3))
    assert found.weakest_path[("Y", -1)] == pytest.approx(3 * 10600.0)
    assert found.strongest[("Y", +1)] == pytest.approx(7400.0 / 3)


def test_transition_floor_grows_with_the_ramp():
    inverter = netlist.read_cell("sky130_fd_sc_hd__clkinv_8")
    found = characterise.drive(inverter, _fits(inverter))
    fast = found.transition_floor("Y", 1e-15, 1e-12)
    slow = found.transition_floor("Y", 1e-15, 2.5e-9)
    assert slow > 10 * fast


# ------------------------------------------------------------------------------
#  Step rule against a quarter step, nor3_1 in ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nor3(tmp_path_factory):
    environ = {name: value for name, value in os.environ.items() if name != "SIGNOFF_HEADER"}
    header = spice.model_header("tt", environ=environ)
    build = tmp_path_factory.mktemp("nor3")
    cell = netlist.read_cell("sky130_fd_sc_hd__nor3_1")
    logic = cells.characterise_logic([cell], "tt", header, build)[cell.name]
    kinds = netlist.inventory([cell])
    results = spice.run_jobs([devices.sweep_job(kind, "tt", header) for kind in kinds], header, build)
    version = spice.ngspice_version()
    device_fits = {kind.key: fits.fit_device(kind.key, devices.build_table(kind, "tt", result, version),
                                             verify.STEP_LOAD)
                   for kind, result in zip(kinds, results)}
    waveform = kitlib.read_header(kitlib.kit_liberty_path("tt")).driver_waveform
    return SimpleNamespace(cell=cell, logic=logic, header=header, build=build, waveform=waveform,
                           drive=characterise.drive(cell, device_fits))


@pytest.mark.parametrize("slew, load", [(1e-11, 5e-16), (1.5e-9, 5e-16)])
def test_step_rule_matches_a_quarter_step(nor3, slew, load):
    state = nor3.logic.states[0]
    rule = characterise.stimulus(state, Request(slew, load), nor3.waveform, nor3.drive)
    quarter = Stimulus(rule.slew, rule.load, rule.ramp, rule.hold,
                       characterise.six_digits(rule.tmax / 4))
    batch = characterise.Batch(nor3.cell, nor3.logic, [(state, [(None, rule), (None, quarter)])])
    [result] = spice.run_jobs([characterise.arcs_job(batch, "tt", nor3.header)], nor3.header,
                              nor3.build)
    plots = spice.read_raw(result.path("arcs.raw"))
    coarse = characterise.measure(plots[0:2], state, rule, VDD, KIT_THRESHOLDS, "rule")
    fine = characterise.measure(plots[2:4], state, quarter, VDD, KIT_THRESHOLDS, "quarter")
    assert characterise.step_too_coarse(rule, coarse) is None
    for one, other in zip(coarse, fine):
        assert one.delay == pytest.approx(other.delay, rel=0.01, abs=0.1e-12)
        assert one.transition == pytest.approx(other.transition, rel=0.01, abs=0.1e-12)


def test_a_deck_of_one_point_runs(nor3):
    # a refined state or a bench can hand a batch a single point
    state = nor3.logic.states[0]
    item = characterise.stimulus(state, Request(1e-10, 5e-15), nor3.waveform, nor3.drive)
    batch = characterise.Batch(nor3.cell, nor3.logic, [(state, [(None, item)])])
    job = characterise.arcs_job(batch, "tt", nor3.header)
    assert "let ramps = vector(2)" in job.deck.splitlines()
    [result] = spice.run_jobs([job], nor3.header, nor3.build)
    plots = spice.read_raw(result.path("arcs.raw"))
    assert len(plots) == 2
    edges = characterise.measure(plots, state, item, VDD, KIT_THRESHOLDS, "one point")
    assert all(5e-12 < edge.delay < 5e-10 for edge in edges)


# ------------------------------------------------------------------------------
#  CCS vector points
# ------------------------------------------------------------------------------

def _falling(time, points):
    """A falling output through the given (time, volts) corners, and its load current."""
    volts = np.interp(time, [point[0] for point in points], [point[1] for point in points])
    return volts, np.gradient(volts, time) * 2e-15


def test_last_turn_of_a_clean_edge_is_its_start():
    time = np.linspace(0, 200e-12, 4001)
    volts, _ = _falling(time, [(0, VDD), (20e-12, VDD), (80e-12, 0.0), (200e-12, 0.0)])
    assert characterise.last_turn(time, volts, VDD, 0.0, 10e-12, 200e-12) == pytest.approx(0.0)


def test_glitch_moves_the_vector_start_to_the_last_turn():
    # dips 8% toward the target, comes back to 1.3% and then falls
    time = np.linspace(0, 300e-12, 6001)
    corners = [(0, VDD), (10e-12, VDD), (30e-12, 0.92 * VDD), (50e-12, 0.987 * VDD),
               (150e-12, 0.0), (300e-12, 0.0)]
    volts, current = _falling(time, corners)
    turn = characterise.last_turn(time, volts, VDD, 0.0, 10e-12, 300e-12)
    assert turn == pytest.approx(0.013, abs=1e-4)
    measured = (15e-12, 0.0, 0.0, (0.5, 0.2, 0.8), 1.0)
    times, currents, error, _ = characterise.ccs_vector(time, volts, current, VDD, 0.0, 2e-15,
                                                        10e-12, 300e-12, measured, "glitch")
    assert times[0] == pytest.approx(50e-12, abs=0.1e-12)
    assert abs(error) <= characterise.VECTOR_CHARGE


def _trial(shares, index_error, error=0.0):
    empty = np.zeros(len(shares))
    return characterise.VectorTrial(list(shares), empty, empty, empty[1:], empty[1:], error,
                                    index_error, [])


@pytest.mark.parametrize("goal", [0.12, 0.88])
def test_point_moves_keep_the_closest_rebuild_in_either_direction(goal):
    def place(shares):
        return _trial(shares, 0.3 + 10 * abs(shares[1] - goal))

    start = _trial([0.01, 0.5, 0.99], 0.3 + 10 * abs(0.5 - goal))
    best = characterise._move_points(start, place)
    assert best.shares[0] == 0.01 and best.shares[-1] == 0.99 and len(best.shares) == 3
    assert abs(best.shares[1] - goal) < 0.98 / (characterise.VECTOR_MOVES + 1)
    assert best.index_error < start.index_error


@pytest.mark.parametrize("error, kept", [(0.0100, True), (0.0101, False), (-0.0101, False)])
def test_point_moves_keep_the_vector_charge(error, kept):
    def place(shares):
        return _trial(shares, 0.1, error if shares[1] < 0.5 else 0.0)

    best = characterise._move_points(_trial([0.01, 0.5, 0.99], 2.0), place)
    assert (best.shares[1] < 0.5) == kept


def test_point_moves_stop_once_within_half():
    calls = []

    def place(shares):
        calls.append(shares)
        return None if shares[1] > 0.6 else _trial(shares, 0.5 if shares[1] < 0.2 else 0.9)

    best = characterise._move_points(_trial([0.01, 0.5, 0.99], 1.0), place)
    assert best.index_error == 0.5 and best.shares[1] < 0.2
    assert len(calls) == characterise.VECTOR_MOVES


def test_point_moves_that_never_improve_change_nothing():
    start = _trial([0.01, 0.3, 0.7, 0.99], 0.8)
    assert characterise._move_points(start, lambda shares: _trial(shares, 0.8)) is start


def test_split_share_at_the_current_stray_and_at_the_middle():
    time = np.linspace(0, 100e-12, 1001)
    volts = np.linspace(0, VDD, 1001)
    current = np.where(time > 70e-12, 5e-6, 1e-6)            # a step at 70 ps
    share = characterise._split_share(time, volts, current, np.array([0.0, 100e-12]),
                                      np.array([1e-6, 5e-6]), [0.0, 1.0], 0, 0.0, VDD)
    assert share == pytest.approx(0.70, abs=0.002)

    # where the output moves back inside the interval, the level splits it in the middle
    back = np.concatenate([np.linspace(0, 0.9 * VDD, 501), np.linspace(0.9 * VDD, 0.5 * VDD, 500)])
    share = characterise._split_share(time, back, current, np.array([0.0, 100e-12]),
                                      np.array([1e-6, 5e-6]), [0.2, 0.4], 0, 0.0, VDD)
    assert share == pytest.approx(0.3)


# ------------------------------------------------------------------------------
#  Input charge between the slew thresholds
# ------------------------------------------------------------------------------

SHARE = 0.6                           # of VDD, between the 20% and 80% crossings


def _charges(first, second, edge="rise"):
    sign = 1 if edge == "rise" else -1
    other = "fall" if edge == "rise" else "rise"
    return [characterise.PinCharge("B", (("A", 0),), edge, sign * first, SHARE),
            characterise.PinCharge("B", (("A", 1),), edge, sign * second, SHARE),
            characterise.PinCharge("B", (("A", 0),), other, -sign * 1e-15, SHARE)]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("first, second, level", [(3.0e-15, 3.6e-15, 1), (3.6e-15, 3.0e-15, 0)])
def test_pin_capacitance_takes_the_larger_state_in_both_orders(edge, first, second, level):
    found = characterise.pin_capacitance(_charges(first, second, edge), VDD)
    value, setting = found["B"][edge]
    assert value == pytest.approx(3.6e-15 / (SHARE * VDD))
    assert setting.side == (("A", level),)
    other = "fall" if edge == "rise" else "rise"
    assert found["B"][other][0] == pytest.approx(1e-15 / (SHARE * VDD))


@pytest.mark.parametrize("shares, level", [((0.6, 0.5), 1), ((0.5, 0.6), 0)])
def test_pin_capacitance_divides_each_charge_by_its_own_window(shares, level):
    charges = [characterise.PinCharge("B", (("A", number),), "rise", 3e-15, share)
               for number, share in enumerate(shares)]
    charges.append(characterise.PinCharge("B", (), "fall", -1e-15, SHARE))
    value, setting = characterise.pin_capacitance(charges, VDD)["B"]["rise"]
    assert value == pytest.approx(3e-15 / (0.5 * VDD))
    assert setting.side == (("A", level),)


def test_pin_capacitance_rejects_a_wrong_sign_and_a_missing_edge():
    charges = _charges(3.0e-15, 3.6e-15)
    flipped = [charges[0], characterise.PinCharge("B", (("A", 1),), "rise", -3.6e-15, SHARE),
               charges[2]]
    with pytest.raises(CharacteriseError, match="pin B input rise with A: .* wrong sign"):
        characterise.pin_capacitance(flipped, VDD)
    with pytest.raises(CharacteriseError, match="no fall edge"):
        characterise.pin_capacitance(charges[:2], VDD)
    with pytest.raises(CharacteriseError, match="no input charge"):
        characterise.pin_capacitance([], VDD)
    with pytest.raises(CharacteriseError, match="wrong sign"):
        characterise.pin_capacitance([characterise.PinCharge("B", (), "rise", float("nan"),
                                                             SHARE)], VDD)


@pytest.mark.parametrize("share", [0.0, -0.6, 1.2, float("nan")])
def test_pin_capacitance_rejects_a_garbled_window(share):
    charges = _charges(3.0e-15, 3.6e-15)
    charges[1] = characterise.PinCharge("B", (("A", 1),), "rise", 3.6e-15, share)
    with pytest.raises(CharacteriseError, match="pin B input rise with A: slew thresholds"):
        characterise.pin_capacitance(charges, VDD)


def test_side_states_cover_every_level_of_the_others():
    assert characterise.side_states(("A", "B", "CIN"), "B") == [
        (("A", 0), ("CIN", 0)), (("A", 0), ("CIN", 1)), (("A", 1), ("CIN", 0)),
        (("A", 1), ("CIN", 1))]
    assert characterise.side_states(("A",), "A") == [()]


def test_pin_point_is_the_fourth_kit_index_of_the_widest_output():
    kit = kitlib.KitCell("fa", (1e-11, 2e-11, 5e-11, 1.2e-10, 3e-10),
                         {"COUT": (1e-15, 2e-15, 4e-15, 8e-15, 1.6e-14),
                          "SUM": (1e-15, 2e-15, 4e-15, 9e-15, 1.5e-14)}, {})
    point = characterise.pin_point(kit, ("SUM", "COUT"))
    assert (point.slew, point.load) == (1.2e-10, 8e-15)
    short = kitlib.KitCell("inv", (1e-11, 2e-11, 5e-11), {"Y": (1e-15, 2e-15, 4e-15)}, {})
    with pytest.raises(CharacteriseError, match="4 needed"):
        characterise.pin_point(short, ("Y",))
