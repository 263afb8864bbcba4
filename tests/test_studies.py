# ==============================================================================
#  test_studies.py  ring, taper arithmetic and the chain's input capacitance
# ==============================================================================

import math
from types import SimpleNamespace

import numpy as np
import pytest

from ebbcurrent import fits, netlist, reports, spice, studies, verify


# ------------------------------------------------------------------------------
#  Taper arithmetic
# ------------------------------------------------------------------------------

def test_root_for_cd_twice_cg():
    root = studies.optimum_ratio(2.0)
    assert root * (math.log(root) - 1) == pytest.approx(2.0, abs=1e-9)
    assert root == pytest.approx(4.3191, abs=1e-4)
    assert fits.error_pct(root, studies.SLIDE_AOPT) < 1


def test_root_tends_to_e_for_a_small_ratio():
    assert studies.optimum_ratio(1e-6) == pytest.approx(math.e, rel=1e-3)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(studies.StudyError):
            studies.optimum_ratio(bad)


def test_slide_stages_round_up_and_just_past_an_integer():
    assert studies.slide_stages(4.35) == 3
    assert studies.slide_stages(studies.optimum_ratio(2.0)) == 3
    # ln 100 / ln a - 1 = 3 exactly at a = 100 ** 0.25
    exact = 100 ** 0.25
    assert studies.slide_stages(exact) == 3
    assert studies.slide_stages(exact * 0.999) == 4


def test_stage_count_takes_the_nearest():
    assert studies.stage_count(2.0) == 7
    assert studies.stage_count(3.0) == 4
    assert studies.stage_count(8.0) == 2
    assert studies.stage_count(200.0) == 1


def test_penalty_against_the_best_in_either_order():
    assert studies.penalty_pct(105.0, [100.0, 120.0]) == pytest.approx(5.0)
    assert studies.penalty_pct(105.0, [120.0, 100.0]) == pytest.approx(5.0)
    assert studies.penalty_pct(105.01, [100.0]) > 5
    assert studies.penalty_pct(95.0, [100.0, 120.0]) == 0.0
    with pytest.raises(studies.StudyError):
        studies.penalty_pct(100.0, [0.0])


# ------------------------------------------------------------------------------
#  First-order pieces
# ------------------------------------------------------------------------------

def _fit(key, edge, resistance, w_um):
    return fits.DeviceFit(key=key, model=key.split("_w")[0], w_um=w_um, edge=edge,
                          r_average=resistance, r_differential=resistance,
                          cg_per_um=1e-15, cd_per_um=0.5e-15, cg_strong_per_um=1.5e-15)


def test_inverter_rc_puts_parallel_devices_together():
    cell = netlist.read_cell(studies.RING_CELL)
    fit_by_key = {
        "sky130_fd_pr__nfet_01v8_w0.42_l0.15": _fit("sky130_fd_pr__nfet_01v8_w0.42_l0.15", "fall", 8000.0, 0.42),
        "sky130_fd_pr__pfet_01v8_hvt_w0.84_l0.15": _fit("sky130_fd_pr__pfet_01v8_hvt_w0.84_l0.15", "rise", 12000.0, 0.84),
    }
    rc = studies.inverter_rc(cell, fit_by_key)
    assert rc.r_fall["differential"] == pytest.approx(8000.0)
    assert rc.r_rise["differential"] == pytest.approx(6000.0)
    assert rc.cd == pytest.approx(0.5e-15 * (0.42 + 0.84 + 0.84))
    assert rc.cg == pytest.approx(1e-15 * (0.42 + 0.84 + 0.84))

    # 0.69 x mean R x C by hand
    tau = studies.first_order_tau(rc, "differential", 3e-15)
    assert tau == pytest.approx(math.log(2) * 7000.0 * 3e-15)


def test_one_stage_chain_estimate_by_hand():
    rc = studies.InverterRC({"differential": 4000.0, "average": 4000.0},
                            {"differential": 6000.0, "average": 6000.0}, 1e-15, 2e-15)
    estimate = studies.chain_estimate(rc, 200.0, 2e-15, "differential")
    assert estimate == pytest.approx(math.log(2) * 5000.0 * (1e-15 + 200e-15))


def test_signed_error_fails_on_garbled_input():
    assert reports.signed_error_pct([80.0, 120.0], [100.0, 100.0]).tolist() == [-20.0, 20.0]
    with pytest.raises(ValueError):
        reports.signed_error_pct([1.0], [0.0])
    with pytest.raises(ValueError):
        reports.signed_error_pct([1.0, 2.0], [1.0])


# ------------------------------------------------------------------------------
#  Measured files
# ------------------------------------------------------------------------------

def _result(tmp_path, name, text):
    (tmp_path / name).write_text(text)
    return SimpleNamespace(path=lambda file: tmp_path / file)


def test_ring_result_and_a_garbled_file(tmp_path):
    result = _result(tmp_path, "ring.dat", "span 3.212e-09\nstage_fall 2.8e-11\nstage_rise 3.0e-11\n")
    ring = studies.ring_result(result)
    assert ring.tau_p == pytest.approx(3.212e-9 / 5 / 22)
    assert ring.stage_tau == pytest.approx(2.9e-11)
    _result(tmp_path, "ring.dat", "span 3.212e-09\nstage_fall -2.8e-11\nstage_rise 3.0e-11\n")
    with pytest.raises(studies.StudyError):
        studies.ring_result(result)
    _result(tmp_path, "ring.dat", "span 3.212e-09\n")
    with pytest.raises(spice.SimulationError):
        studies.ring_result(result)


def test_input_charge_signs_are_checked(tmp_path):
    result = _result(tmp_path, "cin.dat", "charge_rise 4.4e-15\ncharge_fall -4.4e-15\n")
    assert studies.input_capacitance(result, 1.8) == pytest.approx(4.4e-15 / 1.8)
    _result(tmp_path, "cin.dat", "charge_rise -4.4e-15\ncharge_fall 4.4e-15\n")
    with pytest.raises(studies.StudyError):
        studies.input_capacitance(result, 1.8)


# ------------------------------------------------------------------------------
#  Input capacitance against the hand value of the cards
# ------------------------------------------------------------------------------

def test_measured_cin_against_the_hand_gate_capacitance(tmp_path, monkeypatch):
    # Cin averages the gate over its swing, so it lies below the strong-inversion
    # hand value; the band still catches a factor of 2.
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    header = spice.model_header("tt")
    cell = netlist.read_cell(studies.RING_CELL)
    kinds = netlist.inventory([cell])
    cin_result, card_result = spice.run_jobs(
        [studies.cin_job(cell, "tt", header), verify.model_card_job(kinds, "tt", header)],
        header, tmp_path)

    per_um = {}
    for index, kind in enumerate(kinds):
        card = verify.read_card(card_result.path(f"card{index}.txt"))
        per_um[kind.model] = fits.hand_gate_capacitance(card["toxe"], card["dlc"], card["cgso"],
                                                        card["cgdo"], kind.l_um)
    hand = sum(per_um[device.model] * device.w_um for device in cell.devices)
    measured = studies.input_capacitance(cin_result, spice.corner("tt").vdd)
    assert 0.7 < measured / hand < 1.0
    assert np.isfinite(measured)
