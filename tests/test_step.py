# ==============================================================================
#  test_step.py  transient step limit against a quarter step
# ==============================================================================

from pathlib import Path
from string import Template

import pytest

from ebbcurrent import netlist, spice, verify

CASES = Path(__file__).parent / "cases"
SLEW = 10e-12                          # s, input 20% to 80%
LOAD = "0.5f"


def _job(header, tmax, tag):
    vdd = spice.corner("tt").vdd
    ramp = SLEW / 0.6
    deck = Template((CASES / "step_fa1.sp").read_text()).substitute(
        model_header=header.rstrip(),
        netlist=netlist.subckt_text(netlist.read_cell("sky130_fd_sc_hd__fa_1")).rstrip(),
        vdd=f"{vdd:g}", ramp_start="100p", ramp_stop=f"{100e-12 + ramp:.4e}", load=LOAD,
        tstep=f"{tmax / 4:.4e}", tstop="400p", tmax=f"{tmax:.4e}",
        half=f"{vdd / 2:g}", low=f"{0.2 * vdd:g}", high=f"{0.8 * vdd:g}")
    return spice.Job(name=f"step check {tag}", deck=deck, outputs={"step.txt": 0})


def _figures(result):
    values = verify.read_named_values(result.path("step.txt"), ["delay", "slew"])
    return values["delay"], values["slew"]


def test_step_rule_matches_a_quarter_step(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    header = spice.model_header("tt")
    ramp = SLEW / 0.6

    # expected output transition from a fine run
    [reference] = spice.run_jobs([_job(header, ramp / 100, "reference")], header, tmp_path)
    _, expected = _figures(reference)

    rule = spice.max_step(ramp, expected)
    fixed = 20e-12
    runs = spice.run_jobs([_job(header, rule, "rule"), _job(header, rule / 4, "quarter"),
                           _job(header, fixed, "fixed")], header, tmp_path)
    (delay, slew), (delay_fine, slew_fine), (_, slew_fixed) = map(_figures, runs)

    assert delay == pytest.approx(delay_fine, rel=0.01, abs=0.1e-12)
    assert slew == pytest.approx(slew_fine, rel=0.01, abs=0.1e-12)

    # a fixed 20 ps step misses the 5% or 2 ps arc bound on this point
    assert abs(slew_fixed - slew_fine) > max(0.05 * slew_fine, 2e-12)


def test_max_step_takes_the_faster_edge():
    assert spice.max_step(20e-12, 100e-12) == pytest.approx(1e-12)
    assert spice.max_step(100e-12, 20e-12) == pytest.approx(1e-12)
    with pytest.raises(ValueError):
        spice.max_step(0.0, 20e-12)
