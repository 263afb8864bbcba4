# ==============================================================================
#  test_fits.py  first-order delay and capacitance fits
# ==============================================================================

import math

import numpy as np
import pytest

from ebbcurrent import fits
from ebbcurrent.tables import Table

VDD = 1.8
AXIS = np.linspace(0.0, VDD, 73)


def make_table(ids=None, qg=None, qd=None, w_um=0.5, polarity=1):
    vgs, vds = np.meshgrid(AXIS, AXIS, indexing="ij")
    return Table(vgs=AXIS.copy(), vds=AXIS.copy(),
                 ids=ids(vgs, vds) if ids else 1e-4 * vgs * vds + 1e-12,
                 qg=qg(vgs, vds) if qg else 1e-15 * vgs,
                 qd=qd(vgs, vds) if qd else 0.5e-15 * vds,
                 record={"device": "sky130_fd_pr__nfet_01v8", "w_um": w_um, "polarity": polarity})


# ------------------------------------------------------------------------------
#  Delay by hand
# ------------------------------------------------------------------------------

def test_linear_current_gives_one_over_g():
    # Id(VDD, V) = g V, so the integral is (C / g) ln 2 and R_eff is 1 / g
    conductance = 1e-4
    table = make_table(ids=lambda vgs, vds: conductance * vds * vgs / VDD)
    load = 10e-15
    tau = fits.tau_differential(table, load)
    assert fits.effective_resistance(tau, load) == pytest.approx(1 / conductance, rel=1e-3)


def test_average_current_by_hand():
    # Iavg = (g VDD + g VDD / 2) / 2, tau = C (VDD / 2) / Iavg = 2 C / (3 g)
    conductance = 1e-4
    table = make_table(ids=lambda vgs, vds: conductance * vds * vgs / VDD)
    load = 10e-15
    assert fits.tau_average(table, load) == pytest.approx(2 * load / (3 * conductance), rel=1e-9)


def test_step_estimate_from_the_published_values():
    # 0.69 x 7000 ohm x (10 fF + 0.4 fF/um x 0.5 um + 0.25 fF/um x 1.0 um)
    driver = fits.DeviceFit("n", "n", 0.5, "fall", 7000.0, 7100.0, 1.2e-15, 0.4e-15, 1.5e-15)
    other = fits.DeviceFit("p", "p", 1.0, "rise", 11000.0, 11000.0, 1.0e-15, 0.25e-15, 1.3e-15)
    expected = math.log(2) * 7100.0 * (10e-15 + 0.2e-15 + 0.25e-15)
    assert fits.step_estimate(driver, other, 10e-15, "differential") == pytest.approx(expected)
    assert fits.step_estimate(driver, other, 10e-15, "average") == pytest.approx(expected * 7000 / 7100)


def test_no_on_current_fails():
    table = make_table(ids=lambda vgs, vds: 0 * vds)
    with pytest.raises(fits.FitError):
        fits.tau_differential(table, 10e-15)


# ------------------------------------------------------------------------------
#  Capacitance per um
# ------------------------------------------------------------------------------

def test_gate_and_drain_swings_per_um():
    table = make_table(qg=lambda vgs, vds: 0.6e-15 * vgs, qd=lambda vgs, vds: 0.2e-15 * vds, w_um=0.5)
    assert fits.gate_capacitance(table) == pytest.approx(1.2e-15)
    assert fits.drain_capacitance(table) == pytest.approx(0.4e-15)


def test_strong_inversion_takes_the_slope_near_vdd():
    # gate charge bends from 0.5 to 1.5 fF/V at 1 V; only the upper slope counts
    charge = lambda vgs, vds: 1e-15 * (0.5 * vgs + np.maximum(vgs - 1.0, 0.0))
    table = make_table(qg=charge, w_um=0.5)
    assert fits.strong_inversion_capacitance(table) == pytest.approx(3e-15, rel=1e-6)


def test_hand_value_of_the_nfet_card():
    # Coxe = 3.9 eps0 / 4.148 nm = 8.3247e-3 F/m2; (0.15 um - 2 x 9.87908 nm) = 0.130242 um
    value = fits.hand_gate_capacitance(4.148e-9, 9.87908e-9, 2.44907e-10, 2.44907e-10, 0.15)
    assert value == pytest.approx(8.3247e-3 * 0.130242e-6 * 1e-6 + 2 * 2.44907e-16, rel=1e-4)
    assert value == pytest.approx(1.5741e-15, rel=1e-3)
    with pytest.raises(fits.FitError):
        fits.hand_gate_capacitance(0.0, 0.0, 0.0, 0.0, 0.15)


# ------------------------------------------------------------------------------
#  Scaling law and spreads
# ------------------------------------------------------------------------------

def _fit(w_um, resistance, model="m"):
    return fits.DeviceFit(key=f"{model}_{w_um}", model=model, w_um=w_um, edge="fall",
                          r_average=resistance, r_differential=resistance,
                          cg_per_um=1e-15, cd_per_um=0.4e-15, cg_strong_per_um=1.5e-15)


def test_spread_takes_the_least_width_in_either_order():
    exact = [_fit(0.42, 1000.0), _fit(0.84, 500.0)]
    off = [_fit(0.84, 550.0), _fit(0.42, 1000.0)]
    assert fits.scaling_spreads(exact)["m"]["r_differential"] == pytest.approx(0.0, abs=1e-9)
    assert fits.scaling_spreads(off)["m"]["r_differential"] == pytest.approx(10.0)
    assert fits.scaling_spreads(list(reversed(off)))["m"]["r_differential"] == pytest.approx(10.0)


def test_spread_just_past_ten_percent():
    assert fits.spread_pct([1.0, 1.1001]) > 10
    assert fits.spread_pct([1.1001, 1.0]) > 10
    assert fits.spread_pct([1.0, 1.0999]) < 10


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [1.0, 0.0], [1.0, -2.0]])
def test_spread_of_bad_values_fails(values):
    with pytest.raises(fits.FitError):
        fits.spread_pct(values)


def test_error_pct_needs_a_positive_reference():
    assert fits.error_pct(125.0, 100.0) == pytest.approx(25.0)
    assert fits.error_pct(75.0, 100.0) == pytest.approx(25.0)
    with pytest.raises(fits.FitError):
        fits.error_pct(1.0, 0.0)
    with pytest.raises(fits.FitError):
        fits.error_pct(float("nan"), 1.0)


def test_effective_resistance_is_tau_over_ln2_c():
    assert fits.effective_resistance(math.log(2) * 1e3 * 1e-14, 1e-14) == pytest.approx(1e3)
