# ==============================================================================
#  fits.py  first-order delay parameters from the device tables
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

from . import tables

EPS0 = 8.8541878128e-12               # F/m
EPSROX = 3.9
STRONG_SPAN = 0.1                     # V below VDD over which Cgg is taken


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Table lines
# ------------------------------------------------------------------------------

def _index(axis, value):
    index = int(np.argmin(np.abs(axis - value)))
    if abs(axis[index] - value) > 1e-9:
        raise FitError(f"{value} V is not on the table grid")
    return index


def _driver_span(table):
    """Vds points of the driver from VDD down to VDD/2, with the gate at VDD."""
    vdd = table.vds[-1]
    low = _index(table.vds, vdd / 2)
    return table.vds[low:][::-1]


def _on_current(table, vds):
    current = np.interp(vds, table.vds, table.ids[-1, :])
    if np.any(current <= 0):
        raise FitError(f"{table.record.get('device')}: no on current at Vds {vds.min():.3f} V")
    return current


# ------------------------------------------------------------------------------
#  Delay by the two methods
# ------------------------------------------------------------------------------

def tau_average(table, load):
    """Cload (VOH - V50%) over the mean of Id(VDD, VDD) and Id(VDD, VDD/2)."""
    vdd = table.vds[-1]
    average = float(np.mean(_on_current(table, np.array([vdd, vdd / 2]))))
    return load * (vdd - vdd / 2) / average


def tau_differential(table, load):
    """Integral of Cload dV / Id(VDD, V) from VDD down to VDD/2 on the table grid."""
    vds = _driver_span(table)
    inverse = 1.0 / _on_current(table, vds)
    return load * float(np.sum(-np.diff(vds) * 0.5 * (inverse[1:] + inverse[:-1])))


def effective_resistance(tau, load):
    return tau / (math.log(2) * load)


# ------------------------------------------------------------------------------
#  Capacitance per um
# ------------------------------------------------------------------------------

def gate_capacitance(table):
    """Gate charge swing from Vgs = 0 to VDD at Vds = 0, over VDD and W, in F/um."""
    vdd = table.vgs[-1]
    return float(table.qg[-1, 0] - table.qg[0, 0]) / vdd / table.record["w_um"]


def drain_capacitance(table):
    """Drain charge swing over a full transition with the gate off, over VDD and W."""
    vdd = table.vds[-1]
    return float(table.qd[0, -1] - table.qd[0, 0]) / vdd / table.record["w_um"]


def strong_inversion_capacitance(table, span=STRONG_SPAN):
    """dQg/dVgs near Vgs = VDD at Vds = 0, over W, in F/um."""
    vdd = table.vgs[-1]
    inside = table.vgs >= vdd - span - 1e-9
    if np.count_nonzero(inside) < 3:
        raise FitError("too few points near VDD for the strong-inversion slope")
    slope = np.polyfit(table.vgs[inside], table.qg[inside, 0], 1)[0]
    return float(slope) / table.record["w_um"]


def hand_gate_capacitance(toxe, dlc, cgso, cgdo, length_um):
    """Coxe (L - 2 DLC) + CGSO + CGDO with Coxe = 3.9 eps0 / TOXE, in F/um."""
    if toxe <= 0 or length_um <= 0:
        raise FitError("TOXE and L must be positive")
    coxe = EPSROX * EPS0 / toxe
    per_metre = coxe * (length_um * 1e-6 - 2 * dlc) + cgso + cgdo
    return per_metre * 1e-6


# ------------------------------------------------------------------------------
#  Device fit
# ------------------------------------------------------------------------------

@dataclass
class DeviceFit:
    key: str
    model: str
    w_um: float
    edge: str                         # output edge that the device drives
    r_average: float                  # ohm
    r_differential: float             # ohm
    cg_per_um: float                  # F/um
    cd_per_um: float                  # F/um
    cg_strong_per_um: float           # F/um


def fit_device(key, table, load):
    """Fit of one device on the rail-to-rail part of its table."""
    table = tables.core(table)
    record = table.record
    polarity = record["polarity"]
    return DeviceFit(
        key=key, model=record["device"], w_um=record["w_um"],
        edge="fall" if polarity > 0 else "rise",
        r_average=effective_resistance(tau_average(table, load), load),
        r_differential=effective_resistance(tau_differential(table, load), load),
        cg_per_um=gate_capacitance(table), cd_per_um=drain_capacitance(table),
        cg_strong_per_um=strong_inversion_capacitance(table))


# ------------------------------------------------------------------------------
#  Scaling law
# ------------------------------------------------------------------------------

def spread_pct(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError("spread needs positive finite values")
    return float(100.0 * (values.max() - values.min()) / values.min())


def scaling_spreads(fits):
    """Spread of R kappa and C / kappa across the widths of each model, in percent."""
    by_model = {}
    for fit in fits:
        by_model.setdefault(fit.model, []).append(fit)
    spreads = {}
    for model, group in sorted(by_model.items()):
        unit = min(fit.w_um for fit in group)
        kappa = [fit.w_um / unit for fit in group]
        spreads[model] = {
            "r_average": spread_pct([fit.r_average * k for fit, k in zip(group, kappa)]),
            "r_differential": spread_pct([fit.r_differential * k for fit, k in zip(group, kappa)]),
            "cg": spread_pct([fit.cg_per_um * fit.w_um / k for fit, k in zip(group, kappa)]),
            "cd": spread_pct([fit.cd_per_um * fit.w_um / k for fit, k in zip(group, kappa)]),
        }
    return spreads


def step_estimate(driver, other, load, method):
    """0.69 R_eff (Cload + Cd W of both devices), from the published values."""
    resistance = driver.r_differential if method == "differential" else driver.r_average
    drain = driver.cd_per_um * driver.w_um + other.cd_per_um * other.w_um
    return math.log(2) * resistance * (load + drain)


def error_pct(estimate, reference):
    if not (np.isfinite(estimate) and np.isfinite(reference)) or reference <= 0:
        raise FitError(f"cannot compare {estimate} with {reference}")
    return 100.0 * abs(estimate - reference) / reference
