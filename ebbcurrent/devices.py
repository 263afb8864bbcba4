# ==============================================================================
#  devices.py  device sweeps into current and charge tables
# ==============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from . import spice
from .tables import Table

STEP = 0.025                           # V, grid step of both axes
# The pfet gate lags its ramp by about 0.3 ps, so a 1 ps step left its gate
# charge 0.36% short at VDD; 10 ps a step brings that under 0.05%.
RAMP_PER_STEP = 10e-12                 # s, ramp time across one grid step
SETTLE_STEPS = 18                      # grid steps of time between ramps

# The grid runs 0.4 V past each rail, so that a settled output sits inside the
# table and an overshoot meets measured reverse conduction.  table2D holds its
# edge value outside the grid, and a node settled on that edge stopped ngspice
# with a time step too small.
MARGIN_STEPS = 16


def _steps(vdd, step):
    count = int(round(vdd / step))
    if abs(count * step - vdd) > 1e-9:
        raise ValueError(f"step {step} V does not divide VDD {vdd} V")
    return count


def grid(vdd, step=STEP, margin_steps=MARGIN_STEPS):
    """Both axes, k x step from the margin below 0 V to the margin above VDD."""
    count = _steps(vdd, step)
    return np.arange(-margin_steps, count + margin_steps + 1) * step


def rails(vdd, step=STEP, margin_steps=MARGIN_STEPS):
    """Grid indices of 0 V and of VDD."""
    return margin_steps, margin_steps + _steps(vdd, step)


# ------------------------------------------------------------------------------
#  Ramp schedule
# ------------------------------------------------------------------------------

@dataclass
class Window:
    ramped: str                        # "gate" or "drain"
    level: float                       # V on the other terminal
    start: float                       # s, ramp start
    stop: float                        # s, ramp end


def schedule(vdd, step=STEP):
    """Gate ramps at every Vds row, then drain ramps at every Vgs level."""
    axis = grid(vdd, step)
    ramp = RAMP_PER_STEP * (len(axis) - 1)
    settle = RAMP_PER_STEP * SETTLE_STEPS
    points = {"gate": [(0.0, 0.0)], "drain": [(0.0, 0.0)]}
    windows = []
    now = 0.0
    for ramped in ("gate", "drain"):
        fixed = "drain" if ramped == "gate" else "gate"
        for level in axis:
            # Both terminals move, then hold still before the ramp.  A ramp that
            # starts on the corner of the previous move picks up part of its
            # current and was measured 0.3% low on the drain charge.
            quiet = now + settle
            start = quiet + settle
            stop = start + ramp
            points[fixed] += [(quiet, level), (stop, level)]
            points[ramped] += [(quiet, axis[0]), (start, axis[0]), (stop, axis[-1])]
            windows.append(Window(ramped, float(level), start, stop))
            now = stop
    end = now + settle
    points["gate"].append((end, points["gate"][-1][1]))
    points["drain"].append((end, points["drain"][-1][1]))
    return windows, points, end


def pwl_lines(points, pairs_per_line=6):
    cleaned = []
    for time, value in points:
        if cleaned and abs(time - cleaned[-1][0]) < 1e-18:
            cleaned[-1] = (time, value)
        else:
            cleaned.append((time, value))
    text = [f"{time:.6e} {value:.6g}" for time, value in cleaned]
    return "\n".join("+ " + "  ".join(text[index:index + pairs_per_line])
                     for index in range(0, len(text), pairs_per_line))


# ------------------------------------------------------------------------------
#  Sweep job
# ------------------------------------------------------------------------------

def orientation(kind, vdd, gate="g", drain="d"):
    """Source rail and the node order of sources that drive Vgs and Vds as magnitudes."""
    if kind.polarity > 0:
        return "0", f"{gate} s", f"{drain} s"
    return f"{vdd:g}", f"s {gate}", f"s {drain}"


def sweep_job(kind, corner_name, header):
    chosen = spice.corner(corner_name)
    vdd = chosen.vdd
    windows, points, stop = schedule(vdd)
    tmax = RAMP_PER_STEP / 2
    rail, gate_nodes, drain_nodes = orientation(kind, vdd)
    vgs_expr = "v({})-v({})".format(*gate_nodes.split())
    vds_expr = "v({})-v({})".format(*drain_nodes.split())
    deck = spice.render(
        "device_sweep.sp",
        model=kind.model, corner=corner_name,
        model_header=header.rstrip(), rail=rail, params=kind.params,
        gate_nodes=gate_nodes, drain_nodes=drain_nodes,
        gate_pwl=pwl_lines(points["gate"]), drain_pwl=pwl_lines(points["drain"]),
        low=f"{grid(vdd)[0]:.6g}", high=f"{grid(vdd)[-1]:.6g}", step=f"{STEP:g}",
        tstep=f"{tmax / 2:.4e}", tstop=f"{stop:.6e}", tmax=f"{tmax:.4e}",
        vgs_expr=vgs_expr, vds_expr=vds_expr)
    count = len(grid(vdd))
    return spice.Job(name=f"sweep {kind.key} {corner_name}", deck=deck,
                     outputs={"current.dat": count * count,
                              "ramps.dat": len(windows) * count})


# ------------------------------------------------------------------------------
#  Table from the sweep
# ------------------------------------------------------------------------------

def _read(path, columns):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{path}: unreadable data file ({error})") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise spice.SimulationError(f"{path}: expected {columns} columns")
    return data


def _ramp_charge(time, current, dc_current, window, axis):
    """Charge along one ramp at the grid voltages, zero at its start."""
    margin = 1e-6 * (window.stop - window.start)
    inside = (time >= window.start - margin) & (time <= window.stop + margin)
    if np.count_nonzero(inside) < len(axis):
        raise spice.SimulationError(f"ramp at {window.start:.4e} s has too few time points")
    span = time[inside]
    flow = current[inside] - dc_current
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (flow[1:] + flow[:-1]) * np.diff(span))])
    times = window.start + (window.stop - window.start) * (axis - axis[0]) / (axis[-1] - axis[0])
    return np.interp(times, span, charge)


def build_table(kind, corner_name, result, version):
    chosen = spice.corner(corner_name)
    axis = grid(chosen.vdd)
    count = len(axis)
    windows, _, _ = schedule(chosen.vdd)

    current = _read(result.path("current.dat"), 2)
    if len(current) != count * count:
        raise spice.SimulationError(f"{result.path('current.dat')}: {len(current)} rows, "
                                    f"{count * count} expected")
    sweep_axis = current[:count, 0]
    if not np.allclose(sweep_axis, axis, rtol=0, atol=1e-9):
        raise spice.SimulationError(f"{result.path('current.dat')}: Vds axis does not match the grid")
    ids = current[:, 1].reshape(count, count)

    ramps = _read(result.path("ramps.dat"), 5)
    time, vgs, vds, gate_current, drain_current = ramps.T

    gate_charge = {"gate": np.zeros((count, count)), "drain": np.zeros((count, count))}
    drain_charge = {"gate": np.zeros((count, count)), "drain": np.zeros((count, count))}
    for window in windows:
        index = int(round((window.level - axis[0]) / STEP))
        margin = 1e-6 * (window.stop - window.start)
        inside = (time >= window.start - margin) & (time <= window.stop + margin)
        if window.ramped == "gate":
            spline = CubicSpline(axis, ids[:, index])
            dc = spline(vgs[inside])
            gate_charge["gate"][:, index] = _ramp_charge(time, gate_current, 0.0, window, axis)
            drain_charge["gate"][:, index] = _ramp_charge(time, drain_current, dc, window, axis)
        else:
            spline = CubicSpline(axis, ids[index, :])
            dc = spline(vds[inside])
            gate_charge["drain"][index, :] = _ramp_charge(time, gate_current, 0.0, window, axis)
            drain_charge["drain"][index, :] = _ramp_charge(time, drain_current, dc, window, axis)

    # From the lowest corner of the grid: the Vds ramp at the lowest Vgs, then
    # the Vgs ramps, and the other way round for the drain; both charges are
    # then referred to zero at Vgs = Vds = 0.
    zero, top = rails(chosen.vdd)
    qg = gate_charge["drain"][0, :][None, :] + gate_charge["gate"]
    qd = drain_charge["gate"][:, 0][:, None] + drain_charge["drain"]
    qg_other = gate_charge["gate"][:, 0][:, None] + gate_charge["drain"]
    qd_other = drain_charge["drain"][0, :][None, :] + drain_charge["gate"]
    qg, qg_other = qg - qg[zero, zero], qg_other - qg_other[zero, zero]
    qd, qd_other = qd - qd[zero, zero], qd_other - qd_other[zero, zero]
    swing = max(np.ptp(qg), np.ptp(qd))
    path_error = float(max(np.max(np.abs(qg - qg_other)), np.max(np.abs(qd - qd_other))) / swing)

    record = {
        "device": kind.model, "w_um": kind.w_um, "l_um": kind.l_um, "params": kind.params,
        "polarity": kind.polarity, "corner": corner_name, "vdd": chosen.vdd,
        "step": STEP, "rails": [zero, top],
        "temp": chosen.temp, "cache_key": result.key, "ngspice": version,
        "charge_path_error": path_error,
    }
    return Table(vgs=axis.copy(), vds=axis.copy(), ids=ids, qg=qg, qd=qd, record=record)
