# ==============================================================================
#  test_paths.py  mapped netlists, sensitising vectors and timed paths
# ==============================================================================

import json
import os
from pathlib import Path

import numpy as np
import pytest

from ebbcurrent import characterise, kitlib, liberty, netlist, paths, spice, verify
from ebbcurrent.paths import PathError, TimedPath

ROOT = Path(__file__).parents[1]
SAMPLE = ROOT / "lib" / "ebbcurrent_sample__tt_025C_1v80.lib"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
VIEWS = {
    "inv": (("A",), {"Y": "!A"}),
    "nand2": (("A", "B"), {"Y": "!A | !B"}),
    "xnor2": (("A", "B"), {"Y": "(A&B) | (!A&!B)"}),
}

PAIR = f"""module pair (a, y);
  input a;
  output y;
  wire n1;
  {INVERTER} u1 (.A(a), .Y(n1));
  {INVERTER} u2 (.A(n1), .Y(y));
endmodule
"""

CHAIN = """module chain (a, b, c, y);
  input a;
  input b;
  input c;
  output y;
  wire n1;
  wire n2;
  xnor2 u1 (.A(a), .B(b), .Y(n1));
  nand2 u2 (.A(n1), .B(c), .Y(n2));
  inv u3 (.A(n2), .Y(y));
endmodule
"""


def _design(tmp_path, text=CHAIN, name="chain.v"):
    path = tmp_path / name
    path.write_text(text)
    return paths.read_mapped(path)


# ------------------------------------------------------------------------------
#  Netlist and logic
# ------------------------------------------------------------------------------

def test_read_buses_and_assignments(tmp_path):
    text = ("module bus (a, y);\n  input [1:0] a;\n  output [1:0] y;\n  wire \\n$1 ;\n"
            "  inv u1 (.A(a[0]), .Y(\\n$1 ));\n  inv u2 (.A(\\n$1 ), .Y(y[0]));\n"
            "  assign { y[1], \\n$2 } = { a[1], a[0] };\nendmodule\n")
    design = _design(tmp_path, text, "bus.v")
    assert design.inputs == ["a[1]", "a[0]"] and design.outputs == ["y[1]", "y[0]"]
    values = paths.evaluate(design, VIEWS, {"a[1]": np.array([1], np.uint8),
                                            "a[0]": np.array([0], np.uint8)})
    assert values["y[0]"][0] == 0 and values["y[1]"][0] == 1 and values["n$2"][0] == 0


@pytest.mark.parametrize("text, match", [
    ("", "0 modules"),
    (CHAIN + CHAIN.replace("chain", "other"), "2 modules"),
    (CHAIN.replace("inv u3 (.A(n2), .Y(y));", "assign y = 1'b0;"), "constant"),
    (CHAIN.replace("inv u3 ", "inv \\u3/x "), "cannot read the statement 'inv"),
    (CHAIN.replace("inv u3 (.A(n2), .Y(y));", "assign { y, n3 } = n2;"), "cannot read the statement 'assign"),
    (CHAIN.replace("endmodule", ""), "one flat module"),
])
def test_read_rejects(tmp_path, text, match):
    with pytest.raises(PathError, match=match):
        _design(tmp_path, text)


def test_evaluate_needs_every_input_and_no_loop(tmp_path):
    design = _design(tmp_path)
    with pytest.raises(PathError, match="no level for c"):
        paths.evaluate(design, VIEWS, {"a": np.zeros(1, np.uint8), "b": np.zeros(1, np.uint8)})
    looped = CHAIN.replace(".B(c), .Y(n2)", ".B(y), .Y(n2)")
    design = _design(tmp_path, looped)
    with pytest.raises(PathError, match="loop"):
        paths.evaluate(design, VIEWS, {name: np.zeros(1, np.uint8) for name in "abc"})


# ------------------------------------------------------------------------------
#  Sensitising vectors
# ------------------------------------------------------------------------------

def _path(start, pins, end="y"):
    return TimedPath(start, end, pins, 1e-10)


def test_chain_is_sensitised_with_c_high(tmp_path):
    design = _design(tmp_path)
    path = _path("a", ["u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A", "u3/Y"])
    vector, follows = paths.sensitise(design, VIEWS, path)
    assert vector == {"b": 0, "c": 1}
    assert follows is False           # a high, b low: n1 low, n2 high, y low


def test_false_path_has_no_vector(tmp_path):
    # y = a nand (not a) is always 1, so no side vector makes y follow a
    text = """module false (a, y);
  input a;
  output y;
  wire n1;
  inv u1 (.A(a), .Y(n1));
  nand2 u2 (.A(a), .B(n1), .Y(y));
endmodule
"""
    design = _design(tmp_path, text, "false.v")
    assert paths.sensitise(design, VIEWS, _path("a", ["u2/A", "u2/Y"])) is None


def test_case_without_its_side_inputs_fails(tmp_path):
    design = _design(tmp_path)
    path = _path("a", ["u1/A", "u1/Y"])
    with pytest.raises(PathError, match="side inputs c are not set"):
        paths._check_sides(path, {"b": 0}, design.inputs)
    with pytest.raises(PathError, match="cannot be held"):
        paths._check_sides(path, {"a": 1, "b": 0, "c": 1}, design.inputs)


def test_too_many_side_inputs_fail(tmp_path):
    names = [f"a{index}" for index in range(64)]
    text = (f"module wide ({', '.join(names)}, y);\n"
            + "".join(f"  input {name};\n" for name in names)
            + "  output y;\n  inv u1 (.A(a0), .Y(y));\nendmodule\n")
    design = _design(tmp_path, text, "wide.v")
    with pytest.raises(PathError, match="63 side inputs"):
        paths.sensitise(design, VIEWS, _path("a0", ["u1/A", "u1/Y"]))


def test_true_paths_skip_repeats_and_false_paths(tmp_path):
    design = _design(tmp_path)
    true = _path("a", ["u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A", "u3/Y"])
    other = _path("c", ["u2/B", "u2/Y", "u3/A", "u3/Y"])
    false = TimedPath("a", "y", ["u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A", "u3/Y"], 2e-10)
    kept, skipped = paths.true_paths(design, VIEWS, [true, false, other], 2)
    assert [path for path, *_ in kept] == [true, other] and skipped == []
    with pytest.raises(PathError, match="2 true paths among 2 reported, 3 needed"):
        paths.true_paths(design, VIEWS, [true, false, other], 3)


def test_required_level_is_held(tmp_path):
    design = _design(tmp_path)
    path = _path("a", ["u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A", "u3/Y"])
    vector, follows = paths.sensitise(design, VIEWS, path, require={"b": 1})
    assert vector == {"b": 1, "c": 1} and follows is True
    assert paths.sensitise(design, VIEWS, path, require={"c": 0}) is None


def test_fastest_edge_in_both_orders():
    assert paths.fastest_edge(TimedPath("a", "y", [], 1e-10, [4e-11, 2e-11])) == 1e-11
    assert paths.fastest_edge(TimedPath("a", "y", [], 1e-10, [2e-11, 4e-11])) == 1e-11
    with pytest.raises(PathError, match="no slew"):
        paths.fastest_edge(TimedPath("a", "y", [], 1e-10))


# ------------------------------------------------------------------------------
#  OpenSTA runs
# ------------------------------------------------------------------------------

def _worst(tmp_path):
    return paths.worst_paths(SAMPLE, tmp_path / "x.v", "x", 1e-10, 5e-15, (1e-9, 1e-12),
                             tmp_path / "sta", 3)


def test_sta_missing_warning_or_silent_fails(tmp_path, monkeypatch, fake_sta):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(PathError, match="not on PATH"):
        _worst(tmp_path)
    fake_sta('echo "Warning: pin x not found"\n')
    with pytest.raises(PathError, match="Warning: pin x not found"):
        _worst(tmp_path)
    fake_sta("exit 3\n")
    with pytest.raises(PathError, match="exit 3"):
        _worst(tmp_path)


def test_stale_reports_are_never_read(tmp_path, fake_sta):
    folder = tmp_path / "sta"
    folder.mkdir()
    (folder / "x.list.out").write_text('{"checks": []}')
    (folder / "x.time.out.0").write_text('{"checks": [{"source_path": [{"arrival": 1e-10}]}]}')
    fake_sta("exit 0\n")
    with pytest.raises(PathError, match="wrote no x.list.out"):
        _worst(tmp_path)
    path = TimedPath("a", "y", ["u1/A", "u1/Y"], 1e-10, [1e-11])
    with pytest.raises(PathError, match="request 0 gave no arrival"):
        paths.timed_arrivals(SAMPLE, tmp_path / "x.v", "x", 1e-10, 5e-15, (1e-9, 1e-12), folder,
                             [(path, {}, True, False)])


# ------------------------------------------------------------------------------
#  Figure
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    first = {"error_pct": 4.0, "start": "a"}
    second = {"error_pct": 7.5, "start": "b"}
    assert paths.worst([first, second]) is second
    assert paths.worst([second, first]) is second
    with pytest.raises(PathError):
        paths.worst([])


@pytest.mark.parametrize("timed, own, simulated, share", [
    (130e-12, 110e-12, 100e-12, 20 / 30),      # OpenSTA above ngspice
    (80e-12, 90e-12, 100e-12, 10 / 20),        # and below it
    (130e-12, 90e-12, 100e-12, 40 / 30),       # the merge more than all of the error
])
def test_merge_share_on_either_side(timed, own, simulated, share):
    assert paths.merge_share(timed, own, simulated) == pytest.approx(share)


def test_merge_share_without_error_or_finite_values():
    assert paths.merge_share(1e-10, 9e-11, 1e-10) is None
    with pytest.raises(PathError, match="cannot share"):
        paths.merge_share(1e-10, float("nan"), 1e-10)


def test_worst_own_arcs_in_both_orders():
    first = {"error_pct": 9.0, "own_error_pct": 2.0}
    second = {"error_pct": 3.0, "own_error_pct": 6.5}
    assert paths.worst([first, second], "own_error_pct") is second
    assert paths.worst([second, first], "own_error_pct") is second
    with pytest.raises(PathError, match="no path was compared"):
        paths.worst([], "own_error_pct")


@pytest.mark.parametrize("timed, simulated", [(1e-10, 0.0), (float("nan"), 1e-10), (1e-10, -1e-10)])
def test_error_rejects(timed, simulated):
    with pytest.raises(PathError):
        paths.error_pct(timed, simulated)


def test_missing_report_section_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "_sta", lambda *arguments, **options: '{"paths": []}')
    with pytest.raises(PathError, match="unreadable path report"):
        paths.worst_paths(SAMPLE, tmp_path / "x.v", "x", 1e-10, 5e-15, (1e-9, 1e-12), tmp_path, 3)
    monkeypatch.setattr(paths, "_sta", lambda *arguments, **options: '{"checks": [{"endpoint": "y"}]}')
    with pytest.raises(PathError, match="lacks"):
        paths.worst_paths(SAMPLE, tmp_path / "x.v", "x", 1e-10, 5e-15, (1e-9, 1e-12), tmp_path, 3)
    point = {"instance": "", "pin": "a", "arrival": 0.0}
    report = json.dumps({"checks": [{"startpoint": "a", "endpoint": "y", "source_path": [point]}]})
    monkeypatch.setattr(paths, "_sta", lambda *arguments, **options: report)
    with pytest.raises(PathError, match="lacks 'slew'"):
        paths.worst_paths(SAMPLE, tmp_path / "x.v", "x", 1e-10, 5e-15, (1e-9, 1e-12), tmp_path, 3)


# ------------------------------------------------------------------------------
#  OpenSTA against ngspice on the committed sample
# ------------------------------------------------------------------------------

def test_two_inverters_against_ngspice(tmp_path):
    text = PAIR
    mapped = tmp_path / "pair.v"
    mapped.write_text(text)
    environ = {name: value for name, value in os.environ.items() if name != "SIGNOFF_HEADER"}
    header = spice.model_header("tt", environ=environ)
    waveform = kitlib.read_header(SAMPLE).driver_waveform
    conditions = paths.Conditions(100e-12, 5e-15, (1e-9, 1e-12))
    found, skipped = paths.compare_design(SAMPLE, mapped, conditions, tmp_path / "sta", "tt",
                                          header, waveform, tmp_path / "build", 1, 5)
    assert not skipped and [entry["edge"] for entry in found] == ["rise", "fall"]
    for entry in found:
        assert 20e-12 < entry["simulated"] < 200e-12
        assert entry["error_pct"] < 10.0

        # one arc a stage, so nothing is merged and the own arcs give OpenSTA's arrival
        assert entry["own"] == pytest.approx(entry["timed"], rel=1e-3)


def test_reconvergent_edge_is_not_the_path(tmp_path):
    # s drives both first muxes; with t high the output follows the second one,
    # so the search must hold t low
    text = """module mux (a, b, c, d, s, t, y);
  input a;
  input b;
  input c;
  input d;
  input s;
  input t;
  output y;
  wire n1;
  wire n2;
  mux2i u1 (.A0(a), .A1(b), .S(s), .Y(n1));
  mux2i u2 (.A0(c), .A1(d), .S(s), .Y(n2));
  mux2i u3 (.A0(n1), .A1(n2), .S(t), .Y(y));
endmodule
"""
    views = dict(VIEWS, mux2i=(("A0", "A1", "S"), {"Y": "(!A0&!S) | (!A1&S)"}))
    design = _design(tmp_path, text, "mux.v")
    through_first = _path("s", ["u1/S", "u1/Y", "u3/A0", "u3/Y"])
    vector, _ = paths.sensitise(design, views, through_first)
    assert vector["t"] == 0                      # the last mux selects the path's branch
    assert vector["c"] == vector["d"]            # and its other branch holds still
    assert vector["a"] != vector["b"]

    # With t high and c unlike d every net of the path still follows s, through
    # the second mux, and only the side net n2 shows it.
    other = dict(vector, t=1, c=0, d=1)
    levels = {name: np.array([level, level], np.uint8) for name, level in other.items()}
    levels["s"] = np.array([0, 1], np.uint8)
    values = paths.evaluate(design, views, levels)
    assert all(values[net][0] != values[net][1] for net in ("n1", "y", "n2"))


def test_deck_keeps_the_path_ends_and_runs_three_arrivals(tmp_path):
    text = PAIR
    design = _design(tmp_path, text, "pair.v")
    netlists = {INVERTER: netlist.read_cell(INVERTER)}
    waveform = kitlib.read_header(SAMPLE).driver_waveform
    path = TimedPath("a", "y", ["u1/A", "u1/Y", "u2/A", "u2/Y"], 3e-10)
    cases = [(path, {}, True, True, 3e-10, 2e-11, []), (path, {}, False, False, 1e-11, 2e-11, [])]
    job, names, sides = paths.spice_job(design, netlists, cases, "tt", "* header", 1e-10, 5e-15,
                                        waveform)
    assert names == ["arrival0", "arrival1"] and sides == []
    assert set(job.outputs) == {"arrivals.dat"}
    assert "save v(a) v(y)" in job.deck.splitlines()
    ramp = waveform.ramp_time(1e-10)
    stops = [float(line.split()[2]) for line in job.deck.splitlines() if line.startswith("tran ")]
    assert stops == pytest.approx([10e-12 + ramp + 3 * 3e-10, 10e-12 + ramp + 3 * ramp], rel=1e-5)


# ------------------------------------------------------------------------------
#  Held side inputs
# ------------------------------------------------------------------------------

NAND = "sky130_fd_sc_hd__nand2_1"

SIDE = f"""module side (a, b, y);
  input a;
  input b;
  output y;
  wire nb;
  {INVERTER} u0 (.A(b), .Y(nb));
  {NAND} u1 (.A(a), .B(nb), .Y(y));
endmodule
"""


def _watch(level, name="side0_0", case=0, net="n"):
    return paths.SideWatch(case, net, level, name, f"window_first{case}", f"window_last{case}")


def _values(extreme, name="side0_0", case=0):
    return {name: extreme, f"window_first{case}": 1e-11, f"window_last{case}": 9e-11}


def test_watched_sides_are_the_driven_side_nets_at_their_levels(tmp_path):
    design = _design(tmp_path)
    path = _path("a", ["u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A", "u3/Y"])
    assert paths.watched_sides(design, VIEWS, path, {"b": 0, "c": 1}) == []
    text = CHAIN.replace(".B(c)", ".B(n3)").replace("wire n2;", "wire n2;\n  wire n3;") \
        .replace("endmodule", "  inv u4 (.A(c), .Y(n3));\nendmodule")
    design = _design(tmp_path, text, "driven.v")
    assert paths.watched_sides(design, VIEWS, path, {"b": 0, "c": 0}) == [("n3", 1)]


@pytest.mark.parametrize("level, extreme, fails", [
    (0, 0.8999, False), (0, 0.9000, True), (1, 0.9001, False), (1, 0.9000, True),
])
def test_side_move_just_under_and_at_half_of_vdd(level, extreme, fails):
    if fails:
        with pytest.raises(PathError, match="no path is put in its place"):
            paths.side_moves([_watch(level)], _values(extreme), 1.8)
    else:
        [(move, net)] = paths.side_moves([_watch(level)], _values(extreme), 1.8).values()
        assert move == pytest.approx(0.49994, abs=1e-4) and net == "n"


def test_overshoot_past_the_rail_is_no_move():
    sides = [_watch(0, "side0_0", net="low"), _watch(1, "side0_1", net="high")]
    values = dict(_values(-0.30), side0_1=2.10)
    assert paths.side_moves(sides, values, 1.8)[0] == (pytest.approx(-0.30 / 1.8), "low")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_side_move_in_either_order(order):
    sides = [_watch(0, "side0_0", net="small"), _watch(1, "side0_1", net="large")][::order]
    values = dict(_values(0.10), side0_1=1.50)
    move, net = paths.side_moves(sides, values, 1.8)[0]
    assert net == "large" and move == pytest.approx(0.30 / 1.8)


def test_missing_side_measurement_or_empty_window_fails(tmp_path):
    with pytest.raises(PathError, match="no side measurement 'side0_0'"):
        paths.side_moves([_watch(0)], {"window_first0": 1e-11, "window_last0": 9e-11}, 1.8)
    with pytest.raises(PathError, match="window .* is empty"):
        paths.side_moves([_watch(0)], dict(_values(0.1), window_last0=1e-11), 1.8)
    data = tmp_path / "sides.dat"
    data.write_text("window_first0 1e-11\nwindow_last0 9e-11\nside0_0\n")
    with pytest.raises(spice.SimulationError, match="unparsed line"):
        verify.read_named_values(data, ["side0_0"])


def test_side_input_measured_between_the_crossings(tmp_path):
    design = _design(tmp_path, SIDE, "side.v")
    netlists = {cell: netlist.read_cell(cell) for cell in (INVERTER, NAND)}
    environ = {name: value for name, value in os.environ.items() if name != "SIGNOFF_HEADER"}
    header = spice.model_header("tt", environ=environ)
    waveform = kitlib.read_header(SAMPLE).driver_waveform
    path = TimedPath("a", "y", ["u1/A", "u1/Y"], 5e-11, [1e-10, 3e-11])
    cases = [(path, {"b": 0}, rises, not rises, 5e-11, 1.5e-11, [("nb", 1)])
             for rises in (True, False)]
    job, names, sides = paths.spice_job(design, netlists, cases, "tt", header, 1e-10, 5e-15,
                                        waveform)
    assert "save v(a) v(nb) v(y)" in job.deck.splitlines()
    [result] = spice.run_jobs([job], header, tmp_path / "build")
    wanted = [name for side in sides for name in (side.first, side.last, side.name)]
    values = verify.read_named_values(result.path("sides.dat"), wanted)
    arrivals = verify.read_named_values(result.path("arrivals.dat"), names)
    for side in sides:
        assert values[side.last] - values[side.first] == pytest.approx(arrivals[names[side.case]],
                                                                       abs=1e-13)
    moves = paths.side_moves(sides, values, 1.8)
    assert set(moves) == {0, 1}
    assert all(-0.2 < move < 0.2 and net == "nb" for move, net in moves.values()), moves


# ------------------------------------------------------------------------------
#  The written pin capacitance as a driver's load
# ------------------------------------------------------------------------------

DRIVER = "sky130_fd_sc_hd__xnor2_1"

INTO_PIN = f"""module into_pin (a, b, y);
  input a;
  input b;
  output y;
  wire n1;
  {DRIVER} u1 (.A(a), .B(b), .Y(n1));
  {INVERTER} u2 (.A(n1), .Y(y));
endmodule
"""

INTO_CAPACITOR = f"""module into_capacitor (a, b, n1);
  input a;
  input b;
  output n1;
  {DRIVER} u1 (.A(a), .B(b), .Y(n1));
endmodule
"""


@pytest.mark.xfail(strict=True, reason="the charge between the slew thresholds exceeds the "
                   "charge that the pin draws up to the delay threshold: 141.9 ps into the "
                   "written 16.14 fF against 125.5 ps into the pin, +13.1%")
def test_written_pin_capacitance_holds_the_drivers_delay(tmp_path):
    # The first stage of compare4's a[1] to eq: xnor2_1 with B low, A rising and
    # its output falling into clkinv_8 A, whose inverter drives the bench's 5 fF.
    # The same stage into a capacitor of clkinv_8 A's written fall capacitance,
    # the value OpenSTA takes on a falling net, must give the delay into the pin
    # itself within the paths bound of 10%.
    written = liberty.read_edge_capacitance(SAMPLE)[(INVERTER, "A")]["fall"]
    environ = {name: value for name, value in os.environ.items() if name != "SIGNOFF_HEADER"}
    header = spice.model_header("tt", environ=environ)
    waveform = kitlib.read_header(SAMPLE).driver_waveform
    netlists = {cell: netlist.read_cell(cell) for cell in (DRIVER, INVERTER)}
    path = TimedPath("a", "n1", ["u1/A", "u1/Y"], 3e-10)
    cases = [(path, {"b": 0}, True, False, 3e-10, 2e-11, [])]
    jobs = []
    for text, name, load in ((INTO_PIN, "into_pin.v", 5e-15),
                             (INTO_CAPACITOR, "into_capacitor.v", written)):
        design = _design(tmp_path, text, name)
        job, names, _ = paths.spice_job(design, netlists, cases, "tt", header, 1e-10, load,
                                        waveform)
        jobs.append(job)
    into_pin, into_capacitor = (verify.read_named_values(result.path("arrivals.dat"), names)[names[0]]
                                for result in spice.run_jobs(jobs, header, tmp_path / "build"))
    assert 50e-12 < into_pin < 300e-12 and 50e-12 < into_capacitor < 300e-12
    assert paths.error_pct(into_capacitor, into_pin) <= 10.0

    # the whole charge over the swing, which the Liberty wrote before, misses
    swing = liberty.read_library(SAMPLE).pins[0]
    assert verify.swing_capacitance(swing) > 1.3 * written


@pytest.mark.xfail(strict=True, reason="a Miller receiver slows the weak driver's edge more than the written 16.14 fF: 129.6 ps into the capacitor against 159.0 ps into the pin, -18.5%")
def test_written_pin_capacitance_holds_the_drivers_transition(tmp_path):
    # The same stage, whose transition OpenSTA passes on to clkinv_8: into a
    # capacitor of the written fall capacitance the falling output must cross its
    # slew thresholds within the allowance max(5%, 2 ps) of its time into the pin.
    written = liberty.read_edge_capacitance(SAMPLE)[(INVERTER, "A")]["fall"]
    environ = {name: value for name, value in os.environ.items() if name != "SIGNOFF_HEADER"}
    header = spice.model_header("tt", environ=environ)
    lib_header = kitlib.read_header(SAMPLE)
    netlists = {cell: netlist.read_cell(cell) for cell in (DRIVER, INVERTER)}
    path = TimedPath("a", "n1", ["u1/A", "u1/Y"], 3e-10)
    cases = [(path, {"b": 0}, True, False, 3e-10, 2e-11, [])]
    found = []
    for text, name, load in ((INTO_PIN, "into_pin.v", 5e-15),
                             (INTO_CAPACITOR, "into_capacitor.v", written)):
        design = _design(tmp_path, text, name)
        nodes = paths.stage_nodes(design, KIT_VIEWS, path, {"b": 0}, True)
        assert [(node.output, node.output_rises) for node in nodes] == [("n1", False)]
        measures = paths.stage_measures(0, nodes, 1.8, lib_header.thresholds)
        job, names, _ = paths.spice_job(design, netlists, cases, "tt", header, 1e-10, load,
                                        lib_header.driver_waveform, measures)
        _, [stage] = paths.run_stages(job, names, measures, header,
                                      tmp_path / f"build_{design.top}", lib_header.slew_derate)
        found.append(stage.transition)
    into_pin, into_capacitor = found
    assert 20e-12 < into_pin < 300e-12
    assert abs(into_capacitor - into_pin) <= characterise.allowance(into_pin)


# ------------------------------------------------------------------------------
#  Own arcs against OpenSTA's merged slews
# ------------------------------------------------------------------------------

SLEWS = (0.05, 0.4)                   # ns
LOADS = (0.001, 0.02)                 # pF


def _linear(name, base, per_slew, per_load):
    """A table of base + per_slew slew + per_load load, which bilinear reading gives exactly."""
    rows = ", ".join('"' + ", ".join(f"{base + per_slew * slew + per_load * load:.6g}"
                                     for load in LOADS) + '"' for slew in SLEWS)
    return (f'{name} ("grid") {{ index_1 ("{", ".join(map(str, SLEWS))}"); '
            f'index_2 ("{", ".join(map(str, LOADS))}"); values ({rows}); }}')


def _timing(pin, sense, when, delay, transition):
    tables = "\n".join(_linear(name, *delay) for name in ("cell_rise", "cell_fall"))
    tables += "\n" + "\n".join(_linear(name, *transition)
                               for name in ("rise_transition", "fall_transition"))
    when = f'when : "{when}";\n' if when else ""
    return (f'timing () {{\nrelated_pin : "{pin}";\ntiming_sense : {sense};\n'
            f"timing_type : combinational;\n{when}{tables}\n}}\n")


def _cell(name, inputs, output, function, timings):
    pins = "".join(f'pin ("{pin}") {{ direction : input; capacitance : {capacitance}; }}\n'
                   for pin, capacitance in inputs)
    return (f'cell ("{name}") {{\narea : 1;\n{pins}pin ("{output}") {{\ndirection : output;\n'
            f'function : "{function}";\n{"".join(timings)}}}\n}}\n')


# The !B state of xnor2_1 A gives a rise transition of 230 ps, the B state 50 ps,
# at 100 ps and the inverter's 10 fF; the inverter's delay grows by 0.2 ps a ps.
FAST, SLOW = ((0.05, 0.1, 5), (0.02, 0.1, 2)), ((0.08, 0.1, 5), (0.2, 0.1, 2))
MERGE_LIB = ('library ("merge") {\ndelay_model : table_lookup;\ntime_unit : "1ns";\n'
             'voltage_unit : "1V";\ncurrent_unit : "1mA";\nleakage_power_unit : "1nW";\n'
             'pulling_resistance_unit : "1kohm";\ncapacitive_load_unit (1, pf);\n'
             "nom_process : 1;\nnom_temperature : 25;\nnom_voltage : 1.8;\n"
             + "".join(f"{name}_{edge} : {value};\n" for name, value in
                       (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                        ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80))
                       for edge in ("rise", "fall"))
             + 'lu_table_template ("grid") {\nvariable_1 : input_net_transition;\n'
             'variable_2 : total_output_net_capacitance;\nindex_1 ("1, 2");\nindex_2 ("1, 2");\n}\n'
             + _cell(DRIVER, (("A", 0.004), ("B", 0.004)), "Y", "(A&B) | (!A&!B)",
                     [_timing("A", "negative_unate", "!B", *SLOW),
                      _timing("A", "positive_unate", "B", *FAST),
                      _timing("B", "negative_unate", "!A", *SLOW),
                      _timing("B", "positive_unate", "A", *FAST)])
             + _cell(INVERTER, (("A", 0.01),), "Y", "!A",
                     [_timing("A", "negative_unate", "", (0.01, 0.2, 1), (0.01, 0.1, 2))])
             + "}\n")

INTO_INVERTER = INTO_PIN.replace("into_pin", "merge")
THROUGH_A = TimedPath("a", "y", ["u1/A", "u1/Y", "u2/A", "u2/Y"], 1.7e-10, [1e-10])


def test_own_arcs_leave_out_the_slew_that_opensta_merges(tmp_path):
    lib, mapped = tmp_path / "merge.lib", tmp_path / "merge.v"
    lib.write_text(MERGE_LIB)
    mapped.write_text(INTO_INVERTER)
    design, views = paths.read_mapped(mapped), liberty.read_functions(lib)
    [timed] = paths.timed_arrivals(lib, mapped, "merge", 1e-10, 5e-15, (1e-9, 1e-12),
                                   tmp_path / "sta", [(THROUGH_A, {"b": 1}, True, False)])
    own = paths.own_arrival(design, views, paths.read_arc_tables(lib), THROUGH_A, {"b": 1}, True,
                            timed, 1e-10)
    assert [stage.group.when for stage in own.stages] == ["B", ""]
    assert [stage.load for stage in own.stages] == pytest.approx([10e-15, 5e-15], abs=1e-18)

    # OpenSTA times the inverter at the !B state's 230 ps, the own arcs at 50 ps
    first, second = own.stages
    assert first.delay == pytest.approx(110e-12, abs=1e-15)
    assert second.sta_slew == pytest.approx(230e-12, abs=1e-15)
    assert second.slew == pytest.approx(50e-12, abs=1e-15)
    assert own.arrival == pytest.approx(135e-12, abs=1e-15)
    assert timed.arrival == pytest.approx(171e-12, abs=0.1e-12)


def test_table_is_bilinear_inside_and_carried_on_outside():
    table = ((1e-11, 3e-11), (1e-15, 5e-15), np.array([[1.0, 3.0], [5.0, 11.0]]))
    assert paths.table_value(table, 2e-11, 3e-15) == pytest.approx(5.0)
    assert paths.table_value(table, 1e-11, 5e-15) == pytest.approx(3.0)
    assert paths.table_value(table, 5e-11, 1e-15) == pytest.approx(9.0)      # past the slews
    assert paths.table_value(table, 1e-11, 0.0) == pytest.approx(0.5)       # under the loads
    single = ((5e-11,), (5e-15,), np.array([[7.0]]))
    assert paths.table_value(single, 2e-10, 1e-14) == 7.0


def test_arc_tables_read_the_when_states():
    arcs = paths.read_arc_tables(ROOT / "tests" / "cases" / "synth_cells.lib")
    states = {(arc.pin, arc.when): arc for arc in arcs if arc.cell == DRIVER}
    assert set(states) == {("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")}
    assert states[("A", "B")].tables["cell_rise"][2][0][0] == pytest.approx(84e-12)
    assert states[("A", "B")].sense == "positive_unate"


@pytest.mark.parametrize("old, new, match", [
    ('fall_transition ("grid")', 'fall_transitions ("grid")', "0 fall_transition tables"),
    ('values ("0.09', 'values ("x', "cell_rise is garbled"),
    ('index_1 ("0.05, 0.4")', 'index_1 ("0.4, 0.05")', "does not rise"),
    ("variable_2 : total_output_net_capacitance;", "", "is not indexed"),
])
def test_garbled_arc_tables_fail(tmp_path, old, new, match):
    lib = tmp_path / "garbled.lib"
    assert old in MERGE_LIB
    lib.write_text(MERGE_LIB.replace(old, new, 1))
    with pytest.raises(PathError, match=match):
        paths.read_arc_tables(lib)


# report_dcalc of OpenSTA 3.1.0 on the synth_cells xnor2_1, A to Y, B state only
DCALC = """Library: synth_cells
Cell: sky130_fd_sc_hd__xnor2_1
Arc sense: positive_unate
Arc type: combinational
A ^ -> Y ^
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.100000
|       total_output_net_capacitance = 0.018000
|        0.005000
v      --------------------
0.050000 | 0.084000

Table value = 0.084000
PVT scale factor = 1.000000
Delay = 0.084000

------- input_net_transition = 0.100000
|       total_output_net_capacitance = 0.018000
|        0.005000
v      --------------------
0.050000 | 0.096000

Table value = 0.096000
PVT scale factor = 1.000000
Slew = 0.096000
Driver waveform slew = 0.096000

.............................................

A v -> Y v
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.090000
|       total_output_net_capacitance = 0.017000
|        0.005000
v      --------------------
0.050000 | 0.090000

Table value = 0.090000
PVT scale factor = 1.000000
Delay = 0.090000

------- input_net_transition = 0.090000
|       total_output_net_capacitance = 0.017000
|        0.005000
v      --------------------
0.050000 | 0.063000

Table value = 0.063000
PVT scale factor = 1.000000
Slew = 0.063000
Driver waveform slew = 0.063000

.............................................
"""


def test_dcalc_report_gives_each_arc():
    rise, fall = paths.read_dcalc(DCALC, (1e-9, 1e-12), "x")
    assert (rise.cell, rise.sense, rise.rises, rise.output_rises) == \
        (DRIVER, "positive_unate", True, True)
    assert (rise.slew, rise.load, rise.delay, rise.transition) == \
        pytest.approx((100e-12, 18e-15, 84e-12, 96e-12))
    assert (fall.rises, fall.output_rises) == (False, False)
    assert (fall.slew, fall.load, fall.delay, fall.transition) == \
        pytest.approx((90e-12, 17e-15, 90e-12, 63e-12))


@pytest.mark.parametrize("text, match", [
    ("", "no arc"),
    (DCALC.replace("Delay = 0.084000", ""), "an arc prints no Delay"),
    (DCALC.replace("Slew = 0.063000", "Slew = fast"), "unparsed line 'Slew = fast'"),
    (DCALC.replace("Arc sense: positive_unate\n", ""), "before its cell and sense"),
    (DCALC.replace("A ^ -> Y ^", "A ^ to Y ^"), "unparsed line"),
])
def test_garbled_dcalc_report_fails(text, match):
    with pytest.raises(PathError, match=match):
        paths.read_dcalc(text, (1e-9, 1e-12), "x")


def test_missing_dcalc_report_fails(tmp_path, fake_sta):
    arrival = json.dumps({"checks": [{"source_path": [{"arrival": 1e-10}]}]})
    fake_sta(f"echo '{arrival}' > \"$EBBCURRENT_OUTPUT.0\"\n")
    with pytest.raises(PathError, match="report_dcalc of u1/A to u1/Y is missing"):
        paths.timed_arrivals(SAMPLE, tmp_path / "x.v", "x", 1e-10, 5e-15, (1e-9, 1e-12),
                             tmp_path / "sta", [(_path("a", ["u1/A", "u1/Y"]), {}, True, False)])
    with pytest.raises(PathError, match="do not pair"):
        paths.timed_arrivals(SAMPLE, tmp_path / "x.v", "x", 1e-10, 5e-15, (1e-9, 1e-12),
                             tmp_path / "sta", [(_path("a", ["u1/A", "u2/Y"]), {}, True, False)])


# flat tables of the chain's cells, and OpenSTA's reports that go with them
def _flat(cell, pin, when, sense, delay, transition):
    def table(value):
        return (5e-11,), (5e-15,), np.array([[value]])
    return paths.ArcTable(cell, pin, "Y", when, sense,
                          {"cell_rise": table(delay), "cell_fall": table(delay),
                           "rise_transition": table(transition),
                           "fall_transition": table(transition)})


CHAIN_ARCS = [_flat("xnor2", "A", "!B", "negative_unate", 30e-12, 20e-12),
              _flat("xnor2", "A", "B", "positive_unate", 50e-12, 40e-12),
              _flat("nand2", "A", "B", "negative_unate", 20e-12, 25e-12),
              _flat("inv", "A", "", "negative_unate", 10e-12, 15e-12)]
THROUGH_CHAIN = _path("a", ["u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A", "u3/Y"])


def _chain_reports(delay=30e-12, slew=1e-10):
    def arc(cell, sense, rises, output_rises, delay, transition, slew=slew):
        return paths.DcalcArc(cell, sense, rises, output_rises, slew, 3e-15, delay, transition)
    return [[arc("xnor2", "negative_unate", True, False, delay, 20e-12),
             arc("xnor2", "positive_unate", True, True, 50e-12, 40e-12)],
            [arc("nand2", "negative_unate", False, True, 20e-12, 25e-12, 40e-12)],
            [arc("inv", "negative_unate", True, False, 10e-12, 15e-12, 40e-12)]]


def test_own_stages_follow_the_vector(tmp_path):
    design = _design(tmp_path)
    timed = paths.Timed(60e-12, _chain_reports())
    own = paths.own_arrival(design, VIEWS, CHAIN_ARCS, THROUGH_CHAIN, {"b": 0, "c": 1}, True,
                            timed, 1e-10)
    assert [stage.group.when for stage in own.stages] == ["!B", "B", ""]
    assert [stage.output_rises for stage in own.stages] == [False, True, False]
    assert own.arrival == pytest.approx(60e-12)


@pytest.mark.parametrize("arcs, timed, match", [
    (CHAIN_ARCS[1:], paths.Timed(60e-12, _chain_reports()), "0 timing groups of xnor2 hold"),
    (CHAIN_ARCS + CHAIN_ARCS[:1], paths.Timed(60e-12, _chain_reports()), "2 timing groups"),
    (CHAIN_ARCS, paths.Timed(60e-12, _chain_reports(delay=35e-12)), "does not give OpenSTA's"),
    (CHAIN_ARCS, paths.Timed(70e-12, _chain_reports()), "sum to 60.000 ps"),
    (CHAIN_ARCS, paths.Timed(60e-12, _chain_reports(slew=2e-10)), "sees 200.000 ps"),
    (CHAIN_ARCS, paths.Timed(60e-12, _chain_reports()[:2]), "2 reported stages for 3 cells"),
    (CHAIN_ARCS, paths.Timed(60e-12, [_chain_reports()[0][1:]] + _chain_reports()[1:]),
     "holds 0 arcs from rise to fall"),
])
def test_own_stages_that_cannot_be_found_fail(tmp_path, arcs, timed, match):
    with pytest.raises(PathError, match=match):
        paths.own_arrival(_design(tmp_path), VIEWS, arcs, THROUGH_CHAIN, {"b": 0, "c": 1}, True,
                          timed, 1e-10)


# ------------------------------------------------------------------------------
#  Both states of xnor2_1 A under a path through B
# ------------------------------------------------------------------------------

COVER = """module cover (a, b, c, y);
  input a;
  input b;
  input c;
  output y;
  wire n1;
  xnor2 u1 (.A(a), .B(b), .Y(n1));
  xnor2 u2 (.A(c), .B(n1), .Y(y));
endmodule
"""
INTO_B = _path("a", ["u1/A", "u1/Y", "u2/B", "u2/Y"])        # u2 B, with c on its A
ONLY_A = _path("c", ["u2/A", "u2/Y"])


def _chosen(design, kept, reported):
    kept = [(path, *paths.sensitise(design, VIEWS, path, require=require))
            for path, require in kept]
    return paths.Chosen(Path("cover.lib"), Path("cover.v"), design, VIEWS, reported, kept, [])


def test_state_levels_are_those_of_the_vector(tmp_path):
    design = _design(tmp_path, COVER, "cover.v")
    assert paths.state_levels(design, VIEWS, INTO_B, {"b": 1, "c": 0}, "xnor2") == [("u2", 0)]
    assert paths.state_levels(design, VIEWS, INTO_B, {"b": 1, "c": 1}, "xnor2") == [("u2", 1)]
    assert paths.state_levels(design, VIEWS, ONLY_A, {"a": 1, "b": 1}, "xnor2") == []


def test_missing_states_are_added_from_the_reported_paths(tmp_path):
    design = _design(tmp_path, COVER, "cover.v")
    chosen = {"cover": _chosen(design, [(ONLY_A, None)], [ONLY_A, INTO_B])}
    holders = paths.cover_states(chosen, "xnor2")
    for level in (0, 1):
        [holder] = holders[level]
        assert holder.added and holder.path is INTO_B and holder.instance == "u2"
        assert holder.vector["c"] == level
    assert [path for path, *_ in chosen["cover"].kept] == [ONLY_A, INTO_B, INTO_B]


def test_a_kept_path_gives_its_other_state_first(tmp_path):
    design = _design(tmp_path, COVER, "cover.v")
    other = _path("b", ["u1/B", "u1/Y", "u2/B", "u2/Y"])
    chosen = {"cover": _chosen(design, [(INTO_B, {"c": 1})], [other, INTO_B])}
    holders = paths.cover_states(chosen, "xnor2")
    assert [(holder.added, holder.level) for holder in holders[1]] == [(False, 1)]
    [added] = holders[0]
    assert added.added and added.path is INTO_B and added.vector["c"] == 0


def test_states_are_sought_in_every_design(tmp_path):
    plain = _design(tmp_path, COVER, "cover.v")
    chosen = {"first": _chosen(plain, [(ONLY_A, None)], [ONLY_A]),
              "second": _chosen(plain, [(ONLY_A, None)], [ONLY_A, INTO_B])}
    holders = paths.cover_states(chosen, "xnor2")
    assert {holder.top for level in (0, 1) for holder in holders[level]} == {"second"}
    assert len(chosen["first"].kept) == 1 and len(chosen["second"].kept) == 3


def test_no_path_through_b_fails(tmp_path):
    design = _design(tmp_path, COVER, "cover.v")
    chosen = {"cover": _chosen(design, [(ONLY_A, None)], [ONLY_A])}
    with pytest.raises(PathError, match="no reported path of cover passes xnor2 B with A at 0"):
        paths.cover_states(chosen, "xnor2")


# ------------------------------------------------------------------------------
#  The worst path stage by stage
# ------------------------------------------------------------------------------

KIT_VIEWS = {DRIVER: (("A", "B"), {"Y": "(A&B) | (!A&!B)"}), INVERTER: (("A",), {"Y": "!A"})}

# thresholds all unlike, so that each line shows which one it took
SKEWED = kitlib.Thresholds(input_rise=40, input_fall=60, output_rise=45, output_fall=55,
                           slew_lower_rise=10, slew_lower_fall=30, slew_upper_rise=90,
                           slew_upper_fall=70)


def _stage_case(rises):
    # with b high u1 follows a and u2 inverts it
    return (THROUGH_A, {"b": 1}, rises, not rises, 3e-10, 2e-11, [])


def test_stage_lines_name_nodes_thresholds_and_edges(tmp_path):
    design = _design(tmp_path, INTO_PIN, "into_pin.v")
    nodes = paths.stage_nodes(design, KIT_VIEWS, THROUGH_A, {"b": 1}, True)
    assert [(node.input, node.output, node.rises, node.output_rises) for node in nodes] == \
        [("a", "n1", True, True), ("n1", "y", True, False)]
    measures = paths.stage_measures(1, nodes, 1.8, SKEWED)
    assert [line for measure in measures for line in measure.lines] == [
        "meas tran transition1_in trig v(a) val=0.18 rise=1 targ v(a) val=1.62 rise=1",
        "meas tran delay1_0 trig v(a) val=0.72 rise=1 targ v(n1) val=0.81 rise=1",
        "meas tran transition1_0 trig v(n1) val=0.18 rise=1 targ v(n1) val=1.62 rise=1",
        "meas tran delay1_1 trig v(n1) val=0.72 rise=1 targ v(y) val=0.99 fall=1",
        "meas tran transition1_1 trig v(y) val=1.26 fall=1 targ v(y) val=0.54 fall=1"]
    assert [measure.slew for measure in measures] == ["transition1_in", "transition1_0"]

    # the falling start takes the fall thresholds at the inputs
    falling = paths.stage_measures(1, paths.stage_nodes(design, KIT_VIEWS, THROUGH_A, {"b": 1},
                                                        False), 1.8, SKEWED)
    assert falling[1].lines[0] == ("meas tran delay1_1 trig v(n1) val=1.08 fall=1 "
                                   "targ v(y) val=0.81 rise=1")

    # the deck measures them after the second case's transient and saves every node
    netlists = {cell: netlist.read_cell(cell) for cell in (DRIVER, INVERTER)}
    waveform = kitlib.read_header(SAMPLE).driver_waveform
    job, names, _ = paths.spice_job(design, netlists, [_stage_case(True), _stage_case(True)],
                                    "tt", "* header", 1e-10, 5e-15, waveform, measures)
    lines = job.deck.splitlines()
    assert "save v(a) v(n1) v(y)" in lines and set(job.outputs) == {"arrivals.dat", "stages.dat"}
    assert lines.index(measures[0].lines[0]) > [index for index, line in enumerate(lines)
                                                if line.startswith("tran ")][1]
    for measure in measures:
        for name in measure.names():
            assert f'echo "{name} $&{name}" >> stages.dat' in lines
    with pytest.raises(PathError, match=r"stage measurements of cases \[1\], the deck holds 1"):
        paths.spice_job(design, netlists, [_stage_case(True)], "tt", "* header", 1e-10, 5e-15,
                        waveform, measures)


def test_stages_that_do_not_chain_or_switch_fail(tmp_path):
    design = _design(tmp_path, INTO_PIN, "into_pin.v")
    with pytest.raises(PathError, match="u2/A to u2/Y of a to y: its input n1 is not the net a"):
        paths.stage_nodes(design, KIT_VIEWS, _path("a", ["u2/A", "u2/Y", "u1/A", "u1/Y"]),
                          {"b": 1}, True)
    with pytest.raises(PathError, match="u2/A to u2/Y of a to y: the vector does not carry"):
        paths.stage_nodes(_design(tmp_path), VIEWS, THROUGH_CHAIN, {"b": 0, "c": 0}, True)
    nodes = paths.stage_nodes(design, KIT_VIEWS, THROUGH_A, {"b": 1}, True)
    with pytest.raises(PathError, match="starts at n1, the stage before ends at y"):
        paths.stage_measures(0, [nodes[1], nodes[1]], 1.8, SKEWED)


def _stage_measures(tmp_path):
    design = _design(tmp_path, INTO_PIN, "into_pin.v")
    nodes = paths.stage_nodes(design, KIT_VIEWS, THROUGH_A, {"b": 1}, True)
    return paths.stage_measures(0, nodes, 1.8, SKEWED)


STAGE_VALUES = {"transition0_in": "8.0e-11", "delay0_0": "6.0e-11", "transition0_0": "4.0e-11",
                "delay0_1": "3.0e-11", "transition0_1": "2.0e-11"}


def test_stage_values_read_back_over_the_derate(tmp_path):
    data = tmp_path / "stages.dat"
    data.write_text("".join(f"{name} {value}\n" for name, value in STAGE_VALUES.items()))
    first, second = paths.read_stages(data, _stage_measures(tmp_path), 0.5)
    assert (first.slew, first.delay, first.transition) == pytest.approx((160e-12, 60e-12, 80e-12))
    assert (second.slew, second.delay, second.transition) == \
        pytest.approx((80e-12, 30e-12, 40e-12))


@pytest.mark.parametrize("values, derate, match", [
    ({name: value for name, value in STAGE_VALUES.items() if name != "delay0_1"}, 1.0,
     "no value for delay0_1"),
    (dict(STAGE_VALUES, transition0_1="fast"), 1.0, "unparsed line 'transition0_1 fast'"),
    (dict(STAGE_VALUES, transition0_1=""), 1.0, "unparsed line 'transition0_1 '"),
    (dict(STAGE_VALUES, delay0_0="nan"), 1.0, "a delay of nan s"),
    (dict(STAGE_VALUES, transition0_0="0"), 1.0, "output transition of 0.0 s"),
    (STAGE_VALUES, 0.0, "slew derate 0.0"),
])
def test_missing_or_garbled_stage_values_fail(tmp_path, values, derate, match):
    data = tmp_path / "stages.dat"
    data.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    with pytest.raises(PathError, match=match):
        paths.read_stages(data, _stage_measures(tmp_path), derate)
    with pytest.raises(PathError, match="data file is missing"):
        paths.read_stages(tmp_path / "none.dat", _stage_measures(tmp_path), 1.0)


def _own_stage(instance, sta_slew, sta_delay, sta_transition, slew, delay, transition):
    return paths.OwnStage(instance, CHAIN_ARCS[3], True, False, 5e-15, slew, delay, transition,
                          sta_slew, sta_delay, sta_transition)


# OpenSTA 5 ps over ngspice at u1 and 8 ps under it at u2, so the larger error is
# the smaller signed one
OWN_STAGES = [_own_stage("u1", 100e-12, 45e-12, 30e-12, 100e-12, 43e-12, 28e-12),
              _own_stage("u2", 60e-12, 22e-12, 25e-12, 28e-12, 27e-12, 24e-12)]
SPICE_STAGES = [paths.SpiceStage(101e-12, 40e-12, 29e-12),
                paths.SpiceStage(29e-12, 30e-12, 26e-12)]


@pytest.mark.parametrize("order", [1, -1])
def test_stage_table_picks_the_worst_stage_in_either_order(order):
    own = paths.OwnPath(67e-12, OWN_STAGES[::order])
    rows = paths.stage_rows(own, SPICE_STAGES[::order])
    worst = paths.worst_stage(rows)
    assert worst.instance == "u2" and (worst.sta_delay - worst.spice_delay) == \
        pytest.approx(-8e-12)

    # OpenSTA's transition is the next stage's input slew, the arc's own at the end
    assert rows[0].sta_transition == own.stages[1].sta_slew
    assert rows[1].sta_transition == own.stages[1].sta_transition
    lines = paths.stage_table(rows)
    assert len(lines) == 2 + len(rows) and "-8.00" in lines[2 + rows.index(worst)]
    assert paths.stage_cause(worst).startswith("worst stage ")
    assert "-8.00 ps from ngspice, of which -5.00 ps against the own arcs" in \
        paths.stage_cause(worst)


def test_stage_count_unlike_the_path_fails():
    with pytest.raises(PathError, match="ngspice measures 1 stages, the path has 2"):
        paths.stage_rows(paths.OwnPath(67e-12, OWN_STAGES), SPICE_STAGES[:1])
    with pytest.raises(PathError, match="no stage was compared"):
        paths.worst_stage([])


def test_stage_delays_sum_to_the_arrival_in_ngspice(tmp_path):
    design = _design(tmp_path, INTO_PIN, "into_pin.v")
    netlists = {cell: netlist.read_cell(cell) for cell in (DRIVER, INVERTER)}
    environ = {name: value for name, value in os.environ.items() if name != "SIGNOFF_HEADER"}
    header = spice.model_header("tt", environ=environ)
    lib_header = kitlib.read_header(SAMPLE)
    cases = [_stage_case(True), _stage_case(False)]
    measures = [measure for number, case in enumerate(cases)
                for measure in paths.stage_measures(
                    number, paths.stage_nodes(design, KIT_VIEWS, THROUGH_A, case[1], case[2]),
                    1.8, lib_header.thresholds)]
    job, names, _ = paths.spice_job(design, netlists, cases, "tt", header, 1e-10, 5e-15,
                                    lib_header.driver_waveform, measures)
    arrivals, simulated = paths.run_stages(job, names, measures, header, tmp_path / "build",
                                           lib_header.slew_derate)

    # the deck without the stage nodes gives the same arrivals
    plain, plain_names, _ = paths.spice_job(design, netlists, cases, "tt", header, 1e-10, 5e-15,
                                            lib_header.driver_waveform)
    [result] = spice.run_jobs([plain], header, tmp_path / "build")
    alone = verify.read_named_values(result.path("arrivals.dat"), plain_names)
    for number, name in enumerate(names):
        stages = [stage for measure, stage in zip(measures, simulated) if measure.case == number]
        assert len(stages) == 2
        assert sum(stage.delay for stage in stages) == pytest.approx(arrivals[name], abs=0.5e-12)
        assert abs(arrivals[name] - alone[name]) <= paths.DECK_MATCH
        assert all(5e-12 < stage.transition < 500e-12 for stage in stages), stages


def test_a_node_that_never_crosses_fails(tmp_path):
    # y is measured falling on an edge that makes it rise
    design = _design(tmp_path, PAIR, "pair.v")
    netlists = {INVERTER: netlist.read_cell(INVERTER)}
    environ = {name: value for name, value in os.environ.items() if name != "SIGNOFF_HEADER"}
    header = spice.model_header("tt", environ=environ)
    lib_header = kitlib.read_header(SAMPLE)
    path = TimedPath("a", "y", ["u1/A", "u1/Y", "u2/A", "u2/Y"], 1e-10)
    nodes = [paths.StageNode("u1", "a", "n1", True, False), paths.StageNode("u2", "n1", "y", False,
                                                                              False)]
    measures = paths.stage_measures(0, nodes, 1.8, lib_header.thresholds)
    job, names, _ = paths.spice_job(design, netlists, [(path, {}, True, True, 1e-10, 2e-11, [])],
                                    "tt", header, 1e-10, 5e-15, lib_header.driver_waveform,
                                    measures)
    with pytest.raises(PathError, match="delay0_1"):
        paths.run_stages(job, names, measures, header, tmp_path / "build", 1.0)
