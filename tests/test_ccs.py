# ==============================================================================
#  test_ccs.py  CCS vectors, their charge and the rebuilt waveform
# ==============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from ebbcurrent import ccs, characterise, verify
from ebbcurrent.ccs import Vector

CASES = Path(__file__).parent / "cases"
VDD = 1.8
SHARES_FALL = (0.5, 0.2, 0.8)          # output falling: 50%, then 80% and 20% of VDD
DERATE = 1.0


def _case():
    data = json.loads((CASES / "ccs_clkinv8.json").read_text())
    vectors = [Vector(item["load"], item["reference"], tuple(item["times"]), tuple(item["currents"]))
               for item in data["corners"]]
    return data, vectors


def _ramp_vector(load, rising=True, scale=1.0, start=10e-12, duration=50e-12, points=12):
    """The current of a straight output ramp over 1% to 99% of the swing."""
    times = np.linspace(start, start + duration, points)
    current = load * 0.98 * VDD / duration * (1 if rising else -1) * scale
    return Vector(load, 0.0, tuple(times), tuple([current] * points))


# ------------------------------------------------------------------------------
#  Rebuild on the clkinv_8 case
# ------------------------------------------------------------------------------

def test_rebuild_at_each_index_point_returns_its_run():
    data, vectors = _case()
    for record, vector in zip(data["corners"], vectors):
        rebuilt = ccs.rebuild([vector], [1.0], False, VDD, SHARES_FALL, DERATE)
        assert abs(rebuilt.delay - record["delay"]) <= max(0.01 * abs(record["delay"]), 0.5e-12)
        assert abs(rebuilt.transition - record["transition"]) <= max(
            0.01 * record["transition"], 0.5e-12)


def _target_weights(data):
    slews = (data["corners"][0]["slew"], data["corners"][2]["slew"])
    loads = (data["corners"][0]["load"], data["corners"][1]["load"])
    corners, weights = ccs.bilinear_weights(slews, loads, data["target"]["slew"],
                                            data["target"]["load"])
    assert corners == [(0, 0), (0, 1), (1, 0), (1, 1)]
    return weights


def test_time_per_volt_passes_between_the_slowest_slews():
    data, vectors = _case()
    rebuilt = ccs.rebuild(vectors, _target_weights(data), False, VDD, SHARES_FALL, DERATE)
    target = data["target"]
    assert verify.rebuild_ratio(rebuilt.delay, target["delay"]) <= 1.0
    assert verify.rebuild_ratio(rebuilt.transition, target["transition"]) <= 1.0


def _current_at_fixed_voltage(vectors, weights, load):
    """The rejected method: current interpolated at a fixed voltage, then integrated into C."""
    grid = np.linspace(0.01, 0.8, 400)
    current = np.zeros_like(grid)
    start = 0.0
    for vector, weight in zip(vectors, weights):
        progress = ccs.swing_shares(vector, False, VDD, 0.01)
        current += weight * np.interp(grid, progress, vector.currents)
        start += weight * (vector.times[0] - vector.reference)
    slope = load * -VDD / current
    times = start + np.concatenate([[0.0], np.cumsum(0.5 * (slope[1:] + slope[:-1]) * np.diff(grid))])
    return float(np.interp(0.5, grid, times))


def test_current_at_fixed_voltage_fails_the_same_point():
    data, vectors = _case()
    weights = _target_weights(data)
    delay = _current_at_fixed_voltage(vectors, weights, data["target"]["load"])
    assert verify.rebuild_ratio(delay, data["target"]["delay"]) > 1.0


# ------------------------------------------------------------------------------
#  Waveforms that never cross
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("simulated", [1.5e-12, -30e-12])
def test_never_crossing_scores_1000(simulated):
    flipped = _ramp_vector(1e-15, rising=True, scale=-1.0)
    rebuilt = ccs.rebuild([flipped], [1.0], True, VDD, (0.5, 0.2, 0.8), DERATE)
    assert rebuilt.delay is None and rebuilt.transition is None
    assert verify.rebuild_ratio(rebuilt.delay, simulated) == ccs.NEVER_CROSSES


def test_short_vector_misses_the_upper_threshold():
    half = _ramp_vector(1e-15, scale=0.5)               # reaches only about half the swing
    rebuilt = ccs.rebuild([half], [1.0], True, VDD, (0.5, 0.2, 0.8), DERATE)
    assert rebuilt.delay is None


def test_straight_ramp_rebuilds_exactly():
    vector = _ramp_vector(2e-15, duration=49e-12)
    rebuilt = ccs.rebuild([vector], [1.0], True, VDD, (0.5, 0.2, 0.8), DERATE)
    assert rebuilt.delay == pytest.approx(10e-12 + 24.5e-12, abs=1e-15)
    assert rebuilt.transition == pytest.approx(30e-12, abs=1e-15)


# ------------------------------------------------------------------------------
#  Charge of a vector
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("scale, rising, expected", [
    (1.0, True, 0.0), (1.019, True, 1.9), (1.021, True, 2.1),
    (2.0, True, 100.0), (-1.0, True, 200.0), (1.0, False, 0.0), (-1.0, False, 200.0),
])
def test_vector_charge(scale, rising, expected):
    vector = _ramp_vector(3e-15, rising=rising, scale=scale)
    assert ccs.vector_charge_pct(vector, rising, VDD) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("times, currents", [((1e-12,), (1e-6,)), ((2e-12, 1e-12), (1e-6, 1e-6)),
                                             ((1e-12, 2e-12), (1e-6, float("nan")))])
def test_vector_charge_rejects(times, currents):
    with pytest.raises(ValueError):
        ccs.vector_charge_pct(Vector(1e-15, 0.0, times, currents), True, VDD)


# ------------------------------------------------------------------------------
#  Bilinear weights
# ------------------------------------------------------------------------------

SLEWS, LOADS = (1e-11, 3e-11, 7e-11), (1e-15, 4e-15, 9e-15)


@pytest.mark.parametrize("slew, load, cell", [(2e-11, 2e-15, (0, 0)), (6e-11, 2.5e-15, (1, 0)),
                                              (1.5e-11, 8e-15, (0, 1)), (7e-11, 9e-15, (1, 1))])
def test_weights_off_the_grid_and_in_the_last_interval(slew, load, cell):
    corners, weights = ccs.bilinear_weights(SLEWS, LOADS, slew, load)
    i, j = cell
    assert corners[0] == (i, j)
    values = np.array([[1.0, 2.0, 7.0], [3.0, 11.0, 5.0], [13.0, 6.0, 17.0]])
    mixed = sum(weight * values[corner] for corner, weight in zip(corners, weights))
    assert mixed == pytest.approx(characterise.interpolate(
        characterise.Grid(SLEWS, LOADS), values, slew, load))


def test_weights_outside_the_grid_fail():
    with pytest.raises(ValueError):
        ccs.bilinear_weights(SLEWS, LOADS, 8e-11, 2e-15)


# ------------------------------------------------------------------------------
#  Receiver classes
# ------------------------------------------------------------------------------

def _receiver(pin, capacitance, written, direct):
    return verify.ReceiverError("cell", pin, capacitance, "receiver_capacitance1_rise", 1e-10,
                                written, direct)


@pytest.mark.parametrize("capacitance, kind", [(9.99e-15, "small"), (10.0e-15, "large"),
                                               (10.01e-15, "large")])
def test_receiver_class_at_10_ff(capacitance, kind):
    assert _receiver("A", capacitance, 1e-15, 1e-15).kind == kind


def test_receiver_worst_in_both_orders():
    small = [_receiver("A", 2e-15, 2.00e-15, 2.10e-15), _receiver("B", 2e-15, 2.00e-15, 2.26e-15)]
    large = [_receiver("Y", 18e-15, 19.0e-15, 18.0e-15), _receiver("Z", 18e-15, 19.0e-15, 18.5e-15)]
    for order in (small + large, list(reversed(small + large))):
        worst = verify.receiver_worst(order)
        assert worst["small"].pin == "B" and worst["small"].error == pytest.approx(0.26e-15)
        assert worst["large"].pin == "Y" and worst["large"].error == pytest.approx(1.0e-15)


def test_receiver_class_missing_or_not_finite():
    with pytest.raises(ValueError, match="no large pin"):
        verify.receiver_worst([_receiver("A", 2e-15, 2e-15, 2e-15)])
    with pytest.raises(ValueError, match="not finite"):
        verify.receiver_worst([_receiver("A", 2e-15, float("nan"), 2e-15),
                               _receiver("Y", 18e-15, 1e-15, 1e-15)])


# ------------------------------------------------------------------------------
#  OpenSTA's delays
# ------------------------------------------------------------------------------

def test_opensta_ceff_on_a_written_sample(tmp_path):
    sample = Path(__file__).parents[1] / "lib" / "ebbcurrent_sample__tt_025C_1v80.lib"
    points = [(1e-10, 1e-14), (1.5e-9, 1.3e-12)]
    found = verify.opensta_ceff(sample, "sky130_fd_sc_hd__clkinv_8", "A", "Y", points, tmp_path,
                                (1e-9, 1e-12))
    assert len(found) == 2
    (rise, fall), (slow_rise, slow_fall) = found
    assert 10e-12 < rise < 200e-12 and 10e-12 < fall < 200e-12
    assert slow_rise > 10 * rise and slow_fall > 10 * fall


def test_opensta_ceff_fails_on_a_garbled_library(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (garbled) { cell (x) { ")
    with pytest.raises(Exception, match="OpenSTA"):
        verify.opensta_ceff(garbled, "sky130_fd_sc_hd__clkinv_8", "A", "Y", [(1e-10, 1e-14)],
                            tmp_path, (1e-9, 1e-12))
