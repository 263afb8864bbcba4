# ==============================================================================
#  test_devices.py  device sweeps and stored terminal charge
# ==============================================================================

from string import Template
from pathlib import Path

import numpy as np
import pytest

from ebbcurrent import devices, fits, spice, tables, verify

CASES = Path(__file__).parent / "cases"
CHARGES = ("gate_charge", "drain_charge", "drain_down", "drain_up")


# ------------------------------------------------------------------------------
#  Schedule
# ------------------------------------------------------------------------------

def test_grid_is_73_points_at_25_mV_between_the_rails():
    axis = devices.grid(1.8)
    zero, top = devices.rails(1.8)
    assert len(axis) == 73 + 2 * devices.MARGIN_STEPS
    assert top - zero == 72
    assert axis[zero] == 0.0 and axis[top] == pytest.approx(1.8, abs=1e-15)
    assert axis[1] - axis[0] == pytest.approx(0.025)
    with pytest.raises(ValueError):
        devices.grid(1.8, 0.07)


def test_schedule_ramps_every_row_and_level():
    windows, points, stop = devices.schedule(1.8)
    count = len(devices.grid(1.8))
    assert [window.ramped for window in windows] == ["gate"] * count + ["drain"] * count
    for name in ("gate", "drain"):
        times = [time for time, _ in points[name]]
        assert all(later >= earlier for earlier, later in zip(times, times[1:]))
        assert max(value for _, value in points[name]) == pytest.approx(2.2)
        assert min(value for _, value in points[name]) == pytest.approx(-0.4)
    assert stop > windows[-1].stop


# ------------------------------------------------------------------------------
#  Stored charge against a separate transient
# ------------------------------------------------------------------------------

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


def test_stored_charge_swing_matches_transient_integral(narrow_tables, tmp_path):
    corner = spice.corner("tt")
    header = narrow_tables.header
    kinds = narrow_tables.kinds
    results = spice.run_jobs([_transient_job(kind, header, corner.vdd) for kind in kinds],
                             header, build=tmp_path)

    for kind, result in zip(kinds, results):
        table = tables.core(narrow_tables.tables[kind.key])
        measured = verify.read_named_values(result.path("charge.txt"), CHARGES)

        # the table stores source-referred magnitudes, so a pfet's charges change sign
        gate_swing = kind.polarity * measured["gate_charge"]
        drain_swing = kind.polarity * measured["drain_charge"]
        on_swing = kind.polarity * 0.5 * (measured["drain_up"] - measured["drain_down"])
        assert gate_swing > 0 and drain_swing > 0 and on_swing > 0
        assert table.qg[-1, 0] - table.qg[0, 0] == pytest.approx(gate_swing, rel=0.005)
        assert table.qd[0, -1] - table.qd[0, 0] == pytest.approx(drain_swing, rel=0.005)

        # published per-um values, back to charge
        vdd = corner.vdd
        assert fits.gate_capacitance(table) * kind.w_um * vdd == pytest.approx(gate_swing, rel=0.005)
        assert fits.drain_capacitance(table) * kind.w_um * vdd == pytest.approx(drain_swing, rel=0.005)

        # with the gate on, the stored charge rests on the DC subtraction
        assert table.qd[-1, -1] - table.qd[-1, 0] == pytest.approx(on_swing, rel=0.01)
        assert table.record["charge_path_error"] < 0.02
        assert np.all(np.diff(table.ids[-1, :]) >= 0)


@pytest.mark.parametrize("step", [0.025, 0.0125])
def test_rail_to_rail_part_follows_the_corner_supply(step):
    for vdd in (1.6, 1.8, 1.95):
        axis = devices.grid(vdd, step)
        zero, top = devices.rails(vdd, step)
        count = int(round(vdd / step)) + 1
        assert top - zero + 1 == count
        assert np.array_equal(axis[zero:top + 1], np.arange(count) * step)
        assert axis[top] == pytest.approx(vdd, abs=1e-12)
