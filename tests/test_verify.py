# ==============================================================================
#  test_verify.py  DC playback figure and its bias points
# ==============================================================================

from types import SimpleNamespace

import numpy as np
import pytest

from ebbcurrent import devices, spice, verify
from ebbcurrent.verify import PlaybackPoint

VDD       = 1.8                   # V, tt corner
ION       = 1e-3                  # A
LIMIT_PCT = 5.0                   # spec row playback_ids_worst_pct
KIND      = SimpleNamespace(key="sky130_fd_pr__nfet_01v8_w0.42_l0.15")


# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

def spice_current(vgs, vds):
    return 2e-4 * np.maximum(vgs - 0.4, 0.0) ** 2 * np.tanh(vds / 0.15) + 1e-9 * vds


def table_current(vgs, vds):
    return spice_current(vgs, vds) * (1.0 + 0.01 * vgs * vds) + 2e-8


def write_data(folder, half_rows=None, drawn_rows=None):
    half = verify.half_step_axis(VDD)
    drawn = np.vstack([verify.drawn_points(VDD), [[VDD, VDD]]])
    vds, vgs = np.meshgrid(half, half)
    vgs, vds = vgs.ravel(), vds.ravel()

    grid = np.column_stack([vds, spice_current(vgs, vds), table_current(vgs, vds)])
    index = np.arange(len(drawn), dtype=float)
    points = np.column_stack([index, spice_current(drawn[:, 0], drawn[:, 1]),
                              table_current(drawn[:, 0], drawn[:, 1])])
    for name, data, rows in (("half.dat", grid, half_rows), ("drawn.dat", points, drawn_rows)):
        lines = [" v-sweep  spice  table"]
        lines += [" ".join(f"{value:.15e}" for value in row) for row in data[:rows]]
        (folder / name).write_text("\n".join(lines) + "\n")
    return SimpleNamespace(path=folder.joinpath)


def point(error_pct, vgs=0.5):
    return PlaybackPoint(KIND.key, vgs, 0.5, 1e-4, 1e-4, error_pct)


# ------------------------------------------------------------------------------
#  Bias points
# ------------------------------------------------------------------------------

def test_half_step_axis():
    axis = verify.half_step_axis(VDD)
    grid = devices.grid(VDD)
    assert len(axis) == len(grid) - 1
    assert axis[0] == pytest.approx(grid[0] + 0.5 * devices.STEP)
    assert axis[-1] == pytest.approx(grid[-1] - 0.5 * devices.STEP)
    assert np.allclose(np.diff(axis), devices.STEP)


def test_drawn_points():
    points = verify.drawn_points(VDD)
    assert points.shape == (200, 2)
    assert np.array_equal(points, verify.drawn_points(VDD))
    assert not np.array_equal(points, verify.drawn_points(VDD, seed=verify.PLAYBACK_SEED + 1))
    grid = devices.grid(VDD)
    assert np.all((points >= grid[0]) & (points <= grid[-1]))

    nearest = np.round(points / devices.STEP) * devices.STEP
    assert np.min(np.abs(points - nearest)) > 0.1 * devices.STEP


# ------------------------------------------------------------------------------
#  Error figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("table, simulated, expected", [
    ( 2.1e-4,  2.0e-4, 5.0),
    (-2.1e-4, -2.0e-4, 5.0),
    ( 1.5e-6,  1.0e-6, 5.0),
    ( 1.5e-6,  2.0e-6, 5.0),
    ( 5.0e-7,  0.0,    5.0),
    ( 1.05e-5, 1.0e-5, 5.0),
])
def test_error_floor(table, simulated, expected):
    assert verify.current_error_pct(table, simulated, ION) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("simulated", [2.0e-4, 1.0e-7])
def test_error_either_side_of_limit(simulated):
    floor = max(abs(simulated), verify.ION_SHARE * ION)
    past = verify.current_error_pct(simulated + 0.0501 * floor, simulated, ION)
    under = verify.current_error_pct(simulated + 0.0499 * floor, simulated, ION)
    assert past == pytest.approx(5.01, rel=1e-9) and past > LIMIT_PCT
    assert under == pytest.approx(4.99, rel=1e-9) and under < LIMIT_PCT


def test_error_arrays():
    found = verify.current_error_pct([1.1e-4, 1.0e-7], [1.0e-4, 0.0], ION)
    assert np.allclose(found, [10.0, 1.0], rtol=1e-9)


@pytest.mark.parametrize("table, simulated", [
    (np.nan, 1e-4), (1e-4, np.nan), ([1e-4, np.inf], [1e-4, 1e-4]),
])
def test_error_not_finite(table, simulated):
    with pytest.raises(ValueError, match="not finite"):
        verify.current_error_pct(table, simulated, ION)


@pytest.mark.parametrize("ion", [0.0, -1e-3, np.nan, np.inf])
def test_error_bad_ion(ion):
    with pytest.raises(ValueError, match="Ion"):
        verify.current_error_pct(1e-4, 1e-4, ion)


# ------------------------------------------------------------------------------
#  Worst point
# ------------------------------------------------------------------------------

def test_worst_point_either_order():
    small, large = point(1.5, vgs=0.3), point(4.2, vgs=1.1)
    assert verify.worst_point([small, large]) is large
    assert verify.worst_point([large, small]) is large


def test_worst_point_empty():
    with pytest.raises(ValueError):
        verify.worst_point([])


# ------------------------------------------------------------------------------
#  Playback data files
# ------------------------------------------------------------------------------

def test_playback_points(tmp_path):
    result = write_data(tmp_path)
    points = verify.playback_dc_points(KIND, "tt", result)
    half = verify.half_step_axis(VDD)
    drawn = verify.drawn_points(VDD)
    assert len(points) == len(half) ** 2 + len(drawn)

    ion = spice_current(VDD, VDD)
    for index in (0, 1, len(half), len(half) ** 2 - 1, len(half) ** 2, len(points) - 1):
        found = points[index]
        if index < len(half) ** 2:
            vgs, vds = half[index // len(half)], half[index % len(half)]
        else:
            vgs, vds = drawn[index - len(half) ** 2]
        assert (found.vgs, found.vds) == pytest.approx((vgs, vds), abs=1e-12)
        assert found.spice_a == pytest.approx(spice_current(vgs, vds), rel=1e-12)
        assert found.table_a == pytest.approx(table_current(vgs, vds), rel=1e-12)
        expected = verify.current_error_pct(table_current(vgs, vds), spice_current(vgs, vds), ion)
        assert found.error_pct == pytest.approx(float(expected), rel=1e-9)


@pytest.mark.parametrize("name, half_rows, drawn_rows", [
    ("half.dat",  72 ** 2 - 1, None),
    ("drawn.dat", None,        200),
])
def test_playback_short_file(tmp_path, name, half_rows, drawn_rows):
    result = write_data(tmp_path, half_rows=half_rows, drawn_rows=drawn_rows)
    with pytest.raises(spice.SimulationError, match=name):
        verify.playback_dc_points(KIND, "tt", result)


@pytest.mark.parametrize("name", ["half.dat", "drawn.dat"])
def test_playback_missing_file(tmp_path, name):
    result = write_data(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(spice.SimulationError, match=name):
        verify.playback_dc_points(KIND, "tt", result)


@pytest.mark.parametrize("name", ["half.dat", "drawn.dat"])
def test_playback_garbled_file(tmp_path, name):
    result = write_data(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises((ValueError, spice.SimulationError)):
        verify.playback_dc_points(KIND, "tt", result)


def test_playback_garbled_file_named(tmp_path):
    result = write_data(tmp_path)
    path = tmp_path / "drawn.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(spice.SimulationError, match="drawn.dat"):
        verify.playback_dc_points(KIND, "tt", result)


def test_playback_axis_off_half_steps(tmp_path):
    result = write_data(tmp_path)
    path = tmp_path / "half.dat"
    lines = path.read_text().splitlines()
    first = lines[1].split()
    lines[1] = " ".join([f"{float(first[0]) + 1e-6:.15e}"] + first[1:])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SimulationError, match="half steps"):
        verify.playback_dc_points(KIND, "tt", result)


def test_playback_ion_not_positive(tmp_path):
    result = write_data(tmp_path)
    path = tmp_path / "drawn.dat"
    lines = path.read_text().splitlines()
    last = lines[-1].split()
    lines[-1] = " ".join([last[0], "0.000000000000000e+00", last[2]])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="Ion"):
        verify.playback_dc_points(KIND, "tt", result)


# ------------------------------------------------------------------------------
#  Transient playback and fits inputs
# ------------------------------------------------------------------------------

def test_worst_of_bound_just_past_each_allowance():
    # 5% of 100 ps, and the 2 ps floor under 40 ps
    assert verify.worst_of_bound(105.01e-12, 100e-12) > 1
    assert verify.worst_of_bound(94.99e-12, 100e-12) > 1
    assert verify.worst_of_bound(104.99e-12, 100e-12) < 1
    assert verify.worst_of_bound(22.01e-12, 20e-12) > 1
    assert verify.worst_of_bound(21.99e-12, 20e-12) < 1
    with pytest.raises(ValueError):
        verify.worst_of_bound(float("nan"), 20e-12)
    with pytest.raises(ValueError):
        verify.worst_of_bound(20e-12, 0.0)


def test_worst_ratio_in_either_order():
    assert verify.worst_ratio([0.96, 1.5]) == 1.5
    assert verify.worst_ratio([1.5, 0.96]) == 1.5
    assert verify.worst_ratio([0.6, 1.2]) == 0.6
    assert verify.worst_ratio([1.2, 0.6]) == 0.6
    for bad in ([], [1.0, 0.0], [float("inf")]):
        with pytest.raises(ValueError):
            verify.worst_ratio(bad)


def test_named_values_missing_garbled_and_absent(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text("fall_0 5.6e-11\nrise_0 1.9e-10\n")
    assert verify.read_named_values(path, ["fall_0", "rise_0"])["rise_0"] == pytest.approx(1.9e-10)
    with pytest.raises(spice.SimulationError, match="no value for rise_1"):
        verify.read_named_values(path, ["rise_1"])
    path.write_text("fall_0 5.6e-11\nrise_0 failed here\n")
    with pytest.raises(spice.SimulationError, match="step.dat:2"):
        verify.read_named_values(path, ["fall_0"])
    with pytest.raises(spice.SimulationError, match="missing"):
        verify.read_named_values(tmp_path / "none.dat", ["fall_0"])


CARD = """ BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model xdev0:nshort_model.48

       toxe             4.148e-09
        dlc           9.87908e-09
       cgso           2.44907e-10
       cgdo           2.44907e-10
"""


def test_model_card_values_and_a_missing_entry(tmp_path):
    path = tmp_path / "card0.txt"
    path.write_text(CARD)
    assert verify.read_card(path) == {"toxe": 4.148e-09, "dlc": 9.87908e-09,
                                      "cgso": 2.44907e-10, "cgdo": 2.44907e-10}
    path.write_text(CARD.replace("        dlc           9.87908e-09\n", ""))
    with pytest.raises(spice.SimulationError, match="no dlc"):
        verify.read_card(path)
    path.write_text(CARD.replace("9.87908e-09", "nine"))
    with pytest.raises(spice.SimulationError):
        verify.read_card(path)


def test_pairings_cover_every_device():
    kinds = [SimpleNamespace(key=f"k{index}", polarity=polarity)
             for index, polarity in enumerate((1, -1, -1, 1, -1))]
    pairs = verify.pairings(kinds)
    assert len(pairs) == 6
    assert {kind.key for pair in pairs for kind in pair} == {kind.key for kind in kinds}
    with pytest.raises(ValueError):
        verify.pairings([kind for kind in kinds if kind.polarity > 0])


def test_table_device_sources_and_senses():
    lines = verify._table_device("n0", 3, "in", "out", +1)
    assert lines[0] == "An0i %vd(out 0) %vd(in 0) %id(out 0) ids_d3"
    assert "Fn0g in 0 Vn0g 1" in lines and "Fn0d out 0 Vn0d 1" in lines
    lines = verify._table_device("p0", 4, "in", "out", -1)
    assert lines[0] == "Ap0i %vd(vdd out) %vd(vdd in) %id(vdd out) ids_d4"
    assert "Fp0g vdd in Vp0g 1" in lines and "Fp0d vdd out Vp0d 1" in lines


def test_node_off_the_grid_in_either_direction():
    values = {"high_int0_p0": 1.9, "low_int0_p0": -0.1, "high_outt0_p0": 2.3, "low_outt0_p0": 0.0}
    nodes = [("int0", "int0_p0"), ("outt0", "outt0_p0")]
    assert verify.off_grid(values, nodes, -0.4, 2.2) == "outt0 reached 2.3000 V, grid -0.4000 to 2.2000 V"
    values["high_outt0_p0"] = 2.2
    assert verify.off_grid(values, nodes, -0.4, 2.2) == ""
    values["low_int0_p0"] = -0.41
    assert "int0 reached -0.4100 V" in verify.off_grid(values, nodes, -0.4, 2.2)
