# ==============================================================================
#  cli.py  main job, sign-off benches and the pending list
# ==============================================================================

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import devices, netlist, pending, spice, tables, verify


# ------------------------------------------------------------------------------
#  Stages
# ------------------------------------------------------------------------------

def sweep_tables(kinds, corner_name, header, build):
    jobs = [devices.sweep_job(kind, corner_name, header) for kind in kinds]
    results = spice.run_jobs(jobs, header, build)
    version = spice.ngspice_version()
    for kind, result in zip(kinds, results):
        table = devices.build_table(kind, corner_name, result, version)
        tables.save(table, tables.table_path(build, corner_name, kind.key))
    return results


def load_tables(kinds, corner_name, build):
    loaded = []
    for kind in kinds:
        table = tables.load(tables.table_path(build, corner_name, kind.key))
        for name, value in (("device", kind.model), ("params", kind.params),
                            ("corner", corner_name)):
            if table.record.get(name) != value:
                raise tables.TableError(f"{kind.key}: table holds {name} "
                                        f"{table.record.get(name)!r}, netlist gives {value!r}")
        loaded.append(table)
    return loaded


def playback_dc(kinds, corner_name, header, build):
    loaded = load_tables(kinds, corner_name, build)
    jobs = [verify.playback_dc_job(kind, table, corner_name, header)
            for kind, table in zip(kinds, loaded)]
    results = spice.run_jobs(jobs, header, build)
    worst = {}
    for kind, result in zip(kinds, results):
        worst[kind.key] = verify.worst_point(verify.playback_dc_points(kind, corner_name, result))
    return worst


def _print_inventory(kinds):
    print(f"{'model':32s} {'W um':>6s} {'L um':>6s} {'instances':>9s}")
    for kind in kinds:
        print(f"{kind.model:32s} {kind.w_um:6.3g} {kind.l_um:6.3g} {len(kind.instances):9d}")


def _print_playback(worst):
    print(f"{'device':44s} {'Vgs V':>7s} {'Vds V':>7s} {'spice A':>11s} {'table A':>11s} {'error %':>8s}")
    for key, point in worst.items():
        print(f"{key:44s} {point.vgs:7.4f} {point.vds:7.4f} {point.spice_a:11.4e} "
              f"{point.table_a:11.4e} {point.error_pct:8.3f}")


# ------------------------------------------------------------------------------
#  Commands
# ------------------------------------------------------------------------------

def command_run(arguments):
    build = spice.build_folder()
    header = spice.model_header(arguments.corner, environ={
        key: value for key, value in os.environ.items() if key != "SIGNOFF_HEADER"})
    kinds = netlist.inventory(netlist.read_cell(cell) for cell in netlist.CELLS)
    _print_inventory(kinds)

    start = time.perf_counter()
    results = sweep_tables(kinds, arguments.corner, header, build)
    hits = sum(result.hit for result in results)
    print(f"device sweeps: {len(results)} decks, {hits} from the cache, "
          f"{time.perf_counter() - start:.1f} s wall")

    start = time.perf_counter()
    worst = playback_dc(kinds, arguments.corner, header, build)
    print(f"DC playback: {time.perf_counter() - start:.1f} s wall")
    _print_playback(worst)
    figure = max(point.error_pct for point in worst.values())
    print(f"ids_worst_pct = {figure:.4g}")
    return 0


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
    return cells, corner_name, spice.model_header(corner_name)


def bench_playback():
    cells, corner_name, header = _bench_environment()
    kinds = netlist.inventory(cells.values())
    worst = playback_dc(kinds, corner_name, header, spice.build_folder())
    for key, point in worst.items():
        print(f"# {key} worst at Vgs {point.vgs:.4f} V Vds {point.vds:.4f} V: "
              f"{point.error_pct:.3f} %")
    figure = max(point.error_pct for point in worst.values())
    if not np.isfinite(figure):
        raise SystemExit("bench playback: figure is not finite")
    print(f"ids_worst_pct = {figure:.4g}")
    return 0


BENCHES = {"playback": bench_playback}


def command_bench(arguments):
    return BENCHES[arguments.name]()


def command_pending(arguments):
    rows = pending.read(arguments.path)
    pending.show(rows, sys.stdout)
    gates = [row.key for row in pending.gate_rows(rows)]
    if arguments.report:
        gates += pending.pending_gate_items(arguments.report, arguments.config)
    for name in gates:
        print(f"pending: {name} is an accuracy gate, which may never be pending",
              file=sys.stderr)
    return 1 if gates else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebbcurrent")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="device tables and DC playback")
    run.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    run.set_defaults(handler=command_run)

    bench = commands.add_parser("bench", help="a sign-off bench")
    bench.add_argument("name", choices=sorted(BENCHES))
    bench.set_defaults(handler=command_bench)

    listing = commands.add_parser("pending", help="print the pending list, fail on a gate row")
    listing.add_argument("path", nargs="?", default="signoff/pending")
    listing.add_argument("--report", help="sign-off's report.json, whose open items are read too")
    listing.add_argument("--config", default="signoff/ebbcurrent.toml")
    listing.set_defaults(handler=command_pending)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (spice.SimulationError, tables.TableError, netlist.NetlistError,
            pending.PendingError) as error:
        print(f"ebbcurrent: {error}", file=sys.stderr)
        return 1
