# ==============================================================================
#  bench.py  sign-off benches
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from . import fits, liberty, netlist, spice, studies, verify
from .stages import (Checks, load_tables, print_checks, print_studies, run_checks,
                     run_studies)

# ------------------------------------------------------------------------------
#  Figures and environment
# ------------------------------------------------------------------------------

def print_figures(figures, stream=sys.stdout):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not finite")
        print(f"{name.split('.', 1)[1]} = {value:.6g}", file=stream)


def _bench_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"bench: {', '.join(missing)} not set; benches run under signoff")
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist_path.is_file():
        raise SystemExit(f"bench: {netlist_path}: SIGNOFF_NETLIST names no file")
    cells = netlist.parse_subckts(netlist_path.read_text(), str(netlist_path))
    if not cells:
        raise SystemExit(f"bench: {netlist_path}: no cell in the netlist")
    corner_name = os.environ["SIGNOFF_CORNER"]
    chosen = spice.corner(corner_name)

    # tables were swept at the corner's own supply and temperature
    for name, value in (("SIGNOFF_VDD", chosen.vdd), ("SIGNOFF_TEMP", chosen.temp)):
        given = os.environ.get(name)
        if given is None or abs(float(given) - value) > 1e-9:
            raise SystemExit(f"bench: {name} is {given}, corner {corner_name} has {value:g}")
    kinds = netlist.inventory(cells.values())
    return kinds, corner_name, spice.model_header(corner_name), cells


def bench_playback():
    kinds, corner_name, header, cells = _bench_environment()
    if studies.RING_CELL not in cells:
        raise SystemExit(f"bench: {studies.RING_CELL}, the playback driver, is not in SIGNOFF_NETLIST")
    checks = run_checks(kinds, corner_name, header, spice.build_folder(), cells[studies.RING_CELL],
                        fitting=False)
    print_checks(Checks(dc_worst=checks.dc_worst, transient_worst=checks.transient_worst,
                         charge_worst=checks.charge_worst), _Commented(sys.stdout))
    print_figures(checks.figures)
    return 0


def bench_fits():
    kinds, corner_name, header, _ = _bench_environment()
    checks = run_checks(kinds, corner_name, header, spice.build_folder(), playback=False)
    print_checks(checks, _Commented(sys.stdout))
    print_figures(checks.figures)
    return 0


class _Commented:
    """Stream that prefixes each line with '# ', so sign-off reads no figure from it."""

    def __init__(self, stream):
        self.stream = stream

    def write(self, text):
        self.stream.write("".join(f"# {line}" if line.strip() else line
                                  for line in text.splitlines(keepends=True)))


def _bench_studies(ring, taper):
    kinds, corner_name, header, cells = _bench_environment()
    if studies.RING_CELL not in cells:
        raise SystemExit(f"bench: {studies.RING_CELL} is not in SIGNOFF_NETLIST")
    cell = cells[studies.RING_CELL]
    kinds = netlist.inventory([cell])
    found = run_studies(cell, netlist.subckt_text(cell), kinds, corner_name, header,
                        spice.build_folder(), ring=ring, taper=taper)
    print_studies(found, _Commented(sys.stdout))
    print_figures(found.figures)
    return 0


def bench_ring():
    return _bench_studies(ring=True, taper=False)


def bench_taper():
    return _bench_studies(ring=False, taper=True)


def bench_pins(lib):
    """Pin capacitance of the written Liberty against the devices' gate capacitance."""
    kinds, corner_name, _, cells = _bench_environment()
    if not lib:
        raise SystemExit("bench: pins needs --lib, the Liberty to read")
    loaded = load_tables(kinds, corner_name, spice.build_folder())
    fits_by_key = {kind.key: fits.fit_device(kind.key, loaded[kind.key], verify.STEP_LOAD)
                   for kind in kinds}
    capacitances = liberty.read_pin_capacitance(lib)
    ratios = verify.pin_device_ratios(capacitances, cells, fits_by_key)

    stream = _Commented(sys.stdout)
    print(f"{'pin':34s} {'Liberty fF':>10s} {'Cg W fF':>8s} {'ratio':>6s}", file=stream)
    for item in ratios:
        print(f"{item.cell + ' ' + item.pin:34s} {item.liberty * 1e15:10.3f} "
              f"{item.devices * 1e15:8.3f} {item.ratio:6.3f}", file=stream)
    print_figures({"pins.device_ratio_min": min(item.ratio for item in ratios),
                   "pins.device_ratio_max": max(item.ratio for item in ratios)})
    return 0


BENCHES = {"playback": bench_playback, "fits": bench_fits, "ring": bench_ring, "taper": bench_taper,
           "pins": bench_pins}
