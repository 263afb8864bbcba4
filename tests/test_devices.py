# ==============================================================================
#  test_devices.py  device sweeps and stored terminal charge
# ==============================================================================

from string import Template
from pathlib import Path

import numpy as np
import pytest

from ebbcurrent import devices, netlist, spice

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
#  Schedule
# ------------------------------------------------------------------------------

def test_grid_is_73_points_at_25_mV():
    axis = devices.grid(1.8)
    assert len(axis) == 73
    assert axis[1] - axis[0] == pytest.approx(0.025)
    with pytest.raises(ValueError):
        devices.grid(1.8, 0.07)


def test_schedule_ramps_every_row_and_level():
    windows, points, stop = devices.schedule(1.8)
    assert [window.ramped for window in windows] == ["gate"] * 73 + ["drain"] * 73
    for name in ("gate", "drain"):
        times = [time for time, _ in points[name]]
        assert all(later >= earlier for earlier, later in zip(times, times[1:]))
        assert max(value for _, value in points[name]) == pytest.approx(1.8)
    assert stop > windows[-1].stop


# ------------------------------------------------------------------------------
#  Stored charge against a separate transient
# ------------------------------------------------------------------------------

def _kinds_at_042():
    kinds = netlist.inventory([netlist.read_cell("sky130_fd_sc_hd__fa_1")])
    chosen = {kind.polarity: kind for kind in kinds if kind.w_um == pytest.approx(0.42)}
    assert set(chosen) == {1, -1}
    return chosen[1], chosen[-1]


def _transient_job(kind, header, vdd):
    # Gate ramp at Vds = 0, drain ramp with the gate off, and with the gate on a
    # drain ramp down and up, whose DC current cancels in the difference.
    if kind.polarity > 0:
        rail = 0.0
        gate = "0 0 0.5n 0 1.5n {v} 2n {v} 2.2n 0 3.6n 0 3.8n {v}"
        drain = "0 0 2.5n 0 3.5n {v} 4n {v} 4.2n 0 4.5n 0 4.7n {v}"
    else:
        rail = vdd
        gate = "0 {v} 0.5n {v} 1.5n 0 2n 0 2.2n {v} 3.6n {v} 3.8n 0"
        drain = "0 {v} 2.5n {v} 3.5n 0 4n 0 4.2n {v} 4.5n {v} 4.7n 0"
    deck = Template((CASES / "charge_transient.sp").read_text()).substitute(
        model_header=header.rstrip(), rail=f"{rail:g}", model=kind.model, params=kind.params,
        gate_pwl=gate.format(v=f"{vdd:g}"), drain_pwl=drain.format(v=f"{vdd:g}"))
    return spice.Job(name=f"charge check {kind.key}", deck=deck, outputs={"charge.txt": 0})


def _read_charges(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    assert set(values) == {"gate_charge", "drain_charge", "drain_down", "drain_up"}
    return values


def test_stored_charge_swing_matches_transient_integral(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    corner = spice.corner("tt")
    header = spice.model_header("tt")
    kinds = _kinds_at_042()
    jobs = [devices.sweep_job(kind, "tt", header) for kind in kinds]
    jobs += [_transient_job(kind, header, corner.vdd) for kind in kinds]
    results = spice.run_jobs(jobs, header, build=tmp_path)
    version = spice.ngspice_version()

    for index, kind in enumerate(kinds):
        table = devices.build_table(kind, "tt", results[index], version)
        measured = _read_charges(results[index + 2].path("charge.txt"))

        # the table stores source-referred magnitudes, so a pfet's charges change sign
        gate_swing = kind.polarity * measured["gate_charge"]
        drain_swing = kind.polarity * measured["drain_charge"]
        on_swing = kind.polarity * 0.5 * (measured["drain_up"] - measured["drain_down"])
        assert gate_swing > 0 and drain_swing > 0 and on_swing > 0
        assert table.qg[-1, 0] - table.qg[0, 0] == pytest.approx(gate_swing, rel=0.005)
        assert table.qd[0, -1] - table.qd[0, 0] == pytest.approx(drain_swing, rel=0.005)

        # with the gate on, the stored charge rests on the DC subtraction
        assert table.qd[-1, -1] - table.qd[-1, 0] == pytest.approx(on_swing, rel=0.01)
        assert table.record["charge_path_error"] < 0.02
        assert np.all(np.diff(table.ids[-1, :]) >= 0)


def test_grid_follows_the_corner_supply():
    for vdd, count in ((1.6, 65), (1.8, 73), (1.95, 79)):
        axis = devices.grid(vdd)
        assert len(axis) == count
        assert axis[-1] == pytest.approx(vdd)
