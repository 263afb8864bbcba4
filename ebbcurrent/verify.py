# ==============================================================================
#  verify.py  table playback against the transistors
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from . import devices, spice, tables

PLAYBACK_SEED = 1                     # seed of the drawn bias points
DRAWN_POINTS = 200
ION_SHARE = 0.01                      # error floor, as a share of Ion


# ------------------------------------------------------------------------------
#  Bias points
# ------------------------------------------------------------------------------

def half_step_axis(vdd, step=devices.STEP):
    axis = devices.grid(vdd, step)
    return 0.5 * (axis[1:] + axis[:-1])


def drawn_points(vdd, count=DRAWN_POINTS, seed=PLAYBACK_SEED, step=devices.STEP):
    """Uniform (Vgs, Vds) draws that miss every grid line by a tenth of a step."""
    generator = np.random.default_rng(seed)
    points = []
    while len(points) < count:
        vgs, vds = generator.uniform(0.0, vdd, 2)
        offsets = [abs(value / step - round(value / step)) for value in (vgs, vds)]
        if min(offsets) > 0.1:
            points.append((vgs, vds))
    return np.array(points)


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def _pair(suffix, gate, drain, kind):
    if kind.polarity > 0:
        return (f"Vsense_{suffix} {drain} {drain}_m 0\n"
                f"X{suffix} {drain}_m {gate} s s {kind.model} {kind.params}\n"
                f"Vtable_{suffix} {drain} {drain}_t 0\n"
                f"A{suffix} %vd({drain} s) %vd({gate} s) %id({drain}_t s) ids_table")
    return (f"Vsense_{suffix} {drain}_m {drain} 0\n"
            f"X{suffix} {drain}_m {gate} s s {kind.model} {kind.params}\n"
            f"Vtable_{suffix} {drain}_t {drain} 0\n"
            f"A{suffix} %vd(s {drain}) %vd(s {gate}) %id(s {drain}_t) ids_table")


def _pwl_of_index(values):
    pairs = [f"{index}, {value:.6f}" for index, value in enumerate(values)]
    return "\n".join("+ " + ", ".join(pairs[start:start + 8]) + ("," if start + 8 < len(pairs) else "")
                     for start in range(0, len(pairs), 8))


def playback_dc_job(kind, table, corner_name, header):
    vdd = spice.corner(corner_name).vdd
    half = half_step_axis(vdd)
    drawn = np.vstack([drawn_points(vdd), [[vdd, vdd]]])
    if kind.polarity > 0:
        rail, gate_nodes, drain_nodes = "0", "g s", "d s"
        drawn_gate_nodes, drawn_drain_nodes = "gx s", "dx s"
    else:
        rail, gate_nodes, drain_nodes = f"{vdd:g}", "s g", "s d"
        drawn_gate_nodes, drawn_drain_nodes = "s gx", "s dx"
    deck = spice.render(
        "playback_dc.sp",
        model=kind.model, w_um=f"{kind.w_um:g}", l_um=f"{kind.l_um:g}", corner=corner_name,
        model_header=header.rstrip(), rail=rail,
        gate_nodes=gate_nodes, drain_nodes=drain_nodes,
        grid_pair=_pair("grid", "g", "d", kind),
        drawn_gate_nodes=drawn_gate_nodes, drawn_drain_nodes=drawn_drain_nodes,
        drawn_gate=_pwl_of_index(drawn[:, 0]), drawn_drain=_pwl_of_index(drawn[:, 1]),
        drawn_pair=_pair("drawn", "gx", "dx", kind),
        half_start=f"{half[0]:.6g}", half_stop=f"{half[-1]:.6g}", step=f"{devices.STEP:g}",
        last_index=len(drawn) - 1)
    return spice.Job(name=f"playback dc {kind.key} {corner_name}", deck=deck,
                     outputs={"half.dat": len(half) ** 2, "drawn.dat": len(drawn)},
                     inputs={"ids.table": tables.table2d_text(table, "ids")})


# ------------------------------------------------------------------------------
#  Figure
# ------------------------------------------------------------------------------

@dataclass
class PlaybackPoint:
    device: str
    vgs: float
    vds: float
    spice_a: float
    table_a: float
    error_pct: float


def current_error_pct(table_current, spice_current, ion):
    """abs(I_table - I_spice) / max(abs(I_spice), 0.01 Ion), in percent."""
    table_current = np.asarray(table_current, dtype=float)
    spice_current = np.asarray(spice_current, dtype=float)
    if not (np.all(np.isfinite(table_current)) and np.all(np.isfinite(spice_current))):
        raise ValueError("a playback current is not finite")
    if not np.isfinite(ion) or ion <= 0:
        raise ValueError(f"Ion must be positive, got {ion}")
    floor = np.maximum(np.abs(spice_current), ION_SHARE * ion)
    return 100.0 * np.abs(table_current - spice_current) / floor


def worst_point(points):
    if not points:
        raise ValueError("no playback point to judge")
    return max(points, key=lambda point: point.error_pct)


def _read(path, rows):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{path}: unreadable data file ({error})") from None
    if data.shape != (rows, 3):
        raise spice.SimulationError(f"{path}: {data.shape} values, ({rows}, 3) expected")
    return data


def playback_dc_points(kind, corner_name, result):
    vdd = spice.corner(corner_name).vdd
    half = half_step_axis(vdd)
    drawn = np.vstack([drawn_points(vdd), [[vdd, vdd]]])

    grid_data = _read(result.path("half.dat"), len(half) ** 2)
    if not np.allclose(grid_data[:len(half), 0], half, atol=1e-9):
        raise spice.SimulationError(f"{result.path('half.dat')}: sweep axis is off the half steps")
    drawn_data = _read(result.path("drawn.dat"), len(drawn))

    ion = drawn_data[-1, 1]
    vds_grid, vgs_grid = np.meshgrid(half, half)
    vgs = np.concatenate([vgs_grid.ravel(), drawn[:-1, 0]])
    vds = np.concatenate([vds_grid.ravel(), drawn[:-1, 1]])
    spice_current = np.concatenate([grid_data[:, 1], drawn_data[:-1, 1]])
    table_current = np.concatenate([grid_data[:, 2], drawn_data[:-1, 2]])
    errors = current_error_pct(table_current, spice_current, ion)
    return [PlaybackPoint(kind.key, float(g), float(d), float(s), float(t), float(e))
            for g, d, s, t, e in zip(vgs, vds, spice_current, table_current, errors)]
