# ==============================================================================
#  cli.py  main job, sign-off benches and the pending list
# ==============================================================================

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import devices, fits, netlist, pending, reports, spice, studies, tables, verify

REPORTS = "reports"


# ------------------------------------------------------------------------------
#  Tables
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
    """Tables of the kinds by key, each held to the netlist that names it."""
    loaded = {}
    for kind in kinds:
        table = tables.load(tables.table_path(build, corner_name, kind.key))
        for name, value in (("device", kind.model), ("params", kind.params),
                            ("corner", corner_name)):
            if table.record.get(name) != value:
                raise tables.TableError(f"{kind.key}: table holds {name} "
                                        f"{table.record.get(name)!r}, netlist gives {value!r}")
        loaded[kind.key] = table
    return loaded


# ------------------------------------------------------------------------------
#  Checks
# ------------------------------------------------------------------------------

@dataclass
class Checks:
    figures: dict = field(default_factory=dict)
    dc_worst: dict = field(default_factory=dict)
    transient_worst: object = None
    charge_worst: object = None
    fits: list = field(default_factory=list)
    spreads: dict = field(default_factory=dict)
    steps: list = field(default_factory=list)
    hand: list = field(default_factory=list)


def _settle(device_fits):
    """Settling time of the slowest test inverter into the step load."""
    slowest = max(fit.r_differential for fit in device_fits)
    return slowest, 12 * slowest * (verify.STEP_LOAD + 5e-15)


def run_checks(kinds, corner_name, header, build, driver=None, playback=True, fitting=True):
    loaded = load_tables(kinds, corner_name, build)
    checks = Checks()
    checks.fits = [fits.fit_device(kind.key, loaded[kind.key], verify.STEP_LOAD) for kind in kinds]
    slowest, settle = _settle(checks.fits)
    pairs = verify.pairings(kinds)

    jobs = []
    if playback:
        jobs += [verify.playback_dc_job(kind, loaded[kind.key], corner_name, header) for kind in kinds]
        transient_job, transient_names = verify.playback_tran_job(pairs, loaded, corner_name, header,
                                                                  slowest, driver)
        jobs.append(transient_job)
    if fitting:
        jobs += [verify.inverter_step_job(pairs, corner_name, header, settle),
                 verify.model_card_job(kinds, corner_name, header)]
    results = spice.run_jobs(jobs, header, build)

    if playback:
        for kind, result in zip(kinds, results):
            checks.dc_worst[kind.key] = verify.worst_point(
                verify.playback_dc_points(kind, corner_name, result))
        transient, charges = verify.playback_tran_points(pairs, results[len(kinds)], transient_names,
                                                         corner_name)
        checks.transient_worst = max(transient, key=lambda point: point.ratio)
        checks.charge_worst = max(charges, key=lambda point: point.ratio)
        checks.figures["playback.ids_worst_pct"] = max(
            point.error_pct for point in checks.dc_worst.values())
        checks.figures["playback.delay_worst_of_bound"] = checks.transient_worst.ratio
        checks.figures["playback.gate_charge_worst_of_bound"] = checks.charge_worst.ratio

    if fitting:
        step_result, card_result = results[-2:]
        _fit_checks(checks, kinds, pairs, step_result, card_result)
    return checks


def _fit_checks(checks, kinds, pairs, step_result, card_result):
    # scaling law
    checks.spreads = fits.scaling_spreads(checks.fits)
    checks.figures["fits.scaling_spread_pct"] = max(
        value for spread in checks.spreads.values() for value in spread.values())

    # gate capacitance against the model card
    ratios = {1: [], -1: []}
    for index, (kind, fit) in enumerate(zip(kinds, checks.fits)):
        card = verify.read_card(card_result.path(f"card{index}.txt"))
        hand = fits.hand_gate_capacitance(card["toxe"], card["dlc"], card["cgso"], card["cgdo"],
                                          kind.l_um)
        ratio = fit.cg_strong_per_um / hand
        ratios[kind.polarity].append(ratio)
        checks.hand.append((kind.key, card, hand, fit.cg_strong_per_um, ratio))
    checks.figures["fits.cg_hand_ratio_n"] = verify.worst_ratio(ratios[1])
    checks.figures["fits.cg_hand_ratio_p"] = verify.worst_ratio(ratios[-1])

    # first-order delay against the step responses, edge by edge
    delays = verify.step_delays(pairs, step_result)
    fit_by_key = {fit.key: fit for fit in checks.fits}
    for index, (nfet, pfet) in enumerate(pairs):
        for edge, driver, other in (("fall", nfet, pfet), ("rise", pfet, nfet)):
            measured = delays[index][edge]
            differential, average = (
                fits.step_estimate(fit_by_key[driver.key], fit_by_key[other.key],
                                   verify.STEP_LOAD, method)
                for method in ("differential", "average"))
            checks.steps.append((nfet.key, pfet.key, edge, measured, differential, average,
                                 fits.error_pct(differential, measured),
                                 fits.error_pct(average, measured)))
    checks.figures["fits.de_step_worst_pct"] = max(step[6] for step in checks.steps)
    checks.figures["fits.avg_step_worst_pct"] = max(step[7] for step in checks.steps)


# ------------------------------------------------------------------------------
#  Ring and taper
# ------------------------------------------------------------------------------

@dataclass
class Studies:
    figures: dict = field(default_factory=dict)
    ring: object = None
    estimates: dict = field(default_factory=dict)
    cin: float = 0.0
    ratios: list = field(default_factory=list)
    delays: list = field(default_factory=list)
    chain_estimates: dict = field(default_factory=dict)
    cd_over_cg: float = 0.0


def run_studies(cell, cell_text, kinds, corner_name, header, build, ring=True, taper=True):
    loaded = load_tables(kinds, corner_name, build)
    fit_by_key = {kind.key: fits.fit_device(kind.key, loaded[kind.key], verify.STEP_LOAD)
                  for kind in kinds}
    rc = studies.inverter_rc(cell, fit_by_key)
    result = Studies(cd_over_cg=rc.cd / rc.cg)
    result.estimates = {method: studies.first_order_tau(rc, method, rc.cd + rc.cg)
                        for method in reports.METHODS}
    vdd = spice.corner(corner_name).vdd

    jobs = []
    if ring:
        jobs.append(studies.ring_job(cell, cell_text, corner_name, header,
                                     result.estimates["differential"]))
    if taper:
        jobs.append(studies.cin_job(cell, corner_name, header))
    first = spice.run_jobs(jobs, header, build)

    if ring:
        result.ring = studies.ring_result(first[0])
        tau = result.ring.tau_p
        result.figures["ring.tau_p_ps"] = tau * 1e12
        result.figures["ring.stage_check_pct"] = fits.error_pct(result.ring.stage_tau, tau)
        result.figures["ring.tau_error_pct"] = reports.signed_error_pct(
            [result.estimates["differential"]], [tau])[0]
        result.figures["ring.tau_error_avg_pct"] = reports.signed_error_pct(
            [result.estimates["average"]], [tau])[0]

    if taper:
        slide_root = studies.optimum_ratio(studies.SLIDE_CD_OVER_CG)
        result.figures["taper.slide_aopt_error_pct"] = fits.error_pct(slide_root, studies.SLIDE_AOPT)
        result.figures["taper.slide_stages"] = studies.slide_stages(slide_root)

        result.cin = studies.input_capacitance(first[-1], vdd)
        optimum = studies.optimum_ratio(result.cd_over_cg)
        result.ratios = list(studies.TAPER_RATIOS) + [optimum]
        slowest = max(max(rc.r_fall.values()), max(rc.r_rise.values()))
        job, _ = studies.taper_job(cell, corner_name, header, result.cin, result.ratios, slowest)
        [sweep] = spice.run_jobs([job], header, build)
        result.delays = studies.chain_delays(sweep, result.ratios)
        result.chain_estimates = {
            method: [studies.chain_estimate(rc, ratio, result.cin, method) for ratio in result.ratios]
            for method in reports.METHODS}
        swept = result.delays[:-1]
        result.figures["taper.aopt"] = optimum
        result.figures["taper.best_ratio"] = result.ratios[int(np.argmin(swept))]
        result.figures["taper.aopt_delay_penalty_pct"] = studies.penalty_pct(result.delays[-1], swept)
    return result


def draw_histograms(checks, found, path, caption):
    groups = {
        "step responses": {
            "differential": reports.signed_error_pct([step[4] for step in checks.steps],
                                                     [step[3] for step in checks.steps]),
            "average": reports.signed_error_pct([step[5] for step in checks.steps],
                                                [step[3] for step in checks.steps])},
        "ring tau_p": {method: reports.signed_error_pct([found.estimates[method]], [found.ring.tau_p])
                       for method in reports.METHODS},
        "tapered chains": {method: reports.signed_error_pct(found.chain_estimates[method], found.delays)
                           for method in reports.METHODS},
    }
    reports.first_order_histograms(groups, path, caption)


# ------------------------------------------------------------------------------
#  Printing
# ------------------------------------------------------------------------------

def _print_inventory(kinds):
    print(f"{'model':32s} {'W um':>6s} {'L um':>6s} {'instances':>9s}")
    for kind in kinds:
        print(f"{kind.model:32s} {kind.w_um:6.3g} {kind.l_um:6.3g} {len(kind.instances):9d}")


def _print_checks(checks, stream=sys.stdout):
    def line(text=""):
        print(text, file=stream)

    if checks.dc_worst:
        line(f"{'DC playback, worst point':44s} {'Vgs V':>7s} {'Vds V':>7s} {'spice A':>11s} "
             f"{'table A':>11s} {'error %':>8s}")
        for key, point in checks.dc_worst.items():
            line(f"{key:44s} {point.vgs:7.4f} {point.vds:7.4f} {point.spice_a:11.4e} "
                 f"{point.table_a:11.4e} {point.error_pct:8.3f}")
        worst = checks.transient_worst
        line(f"transient playback worst: pair {worst.pair} {worst.edge}, slew {worst.slew * 1e12:.0f} ps, "
             f"load {worst.load * 1e15:.1f} fF, spice {worst.spice_value * 1e12:.2f} ps, "
             f"table {worst.table_value * 1e12:.2f} ps, ratio {worst.ratio:.3f}"
             + (f", off the grid: {worst.off_grid}" if worst.off_grid else ""))
        worst = checks.charge_worst
        line(f"gate charge playback worst: pair {worst.pair} gate {worst.edge}, slew {worst.slew * 1e12:.0f} ps, "
             f"load {worst.load * 1e15:.1f} fF, spice {worst.spice_value * 1e15:.4f} fC, "
             f"table {worst.table_value * 1e15:.4f} fC, ratio {worst.ratio:.3f}")
    if checks.fits:
        line()
        line(f"{'device fit':42s} {'edge':>4s} {'Ravg ohm':>9s} {'Rde ohm':>9s} {'Cg fF/um':>9s} "
             f"{'Cd fF/um':>9s} {'Cgg fF/um':>9s}")
        for fit in checks.fits:
            line(f"{fit.key:42s} {fit.edge:>4s} {fit.r_average:9.0f} {fit.r_differential:9.0f} "
                 f"{fit.cg_per_um * 1e15:9.4f} {fit.cd_per_um * 1e15:9.4f} "
                 f"{fit.cg_strong_per_um * 1e15:9.4f}")
    if checks.hand:
        line()
        line(f"{'gate capacitance, strong inversion':42s} {'hand':>8s} {'table':>8s} {'ratio':>7s}")
        for key, _, hand, table, ratio in checks.hand:
            line(f"{key:42s} {hand * 1e15:8.4f} {table * 1e15:8.4f} {ratio:7.3f}")
    if checks.steps:
        line()
        line(f"{'step into 10 fF (n / p)':52s} {'edge':>4s} {'step ps':>8s} {'DE ps':>8s} "
             f"{'avg ps':>8s} {'DE %':>6s} {'avg %':>6s}")
        for nkey, pkey, edge, measured, differential, average, de_error, avg_error in checks.steps:
            name = f"{nkey.split('__')[1]} / {pkey.split('__')[1]}"
            line(f"{name:52s} {edge:>4s} {measured * 1e12:8.2f} {differential * 1e12:8.2f} "
                 f"{average * 1e12:8.2f} {de_error:6.2f} {avg_error:6.2f}")
    if checks.spreads:
        line()
        for model, spread in checks.spreads.items():
            parts = ", ".join(f"{name} {value:.2f}%" for name, value in spread.items())
            line(f"scaling spread {model}: {parts}")


def _print_studies(found, stream=sys.stdout):
    def line(text=""):
        print(text, file=stream)

    if found.ring is not None:
        line(f"ring: tau_p {found.ring.tau_p * 1e12:.2f} ps; one loaded stage falls in "
             f"{found.ring.stage_fall * 1e12:.2f} ps and rises in {found.ring.stage_rise * 1e12:.2f} ps")
        for method, value in found.estimates.items():
            line(f"ring first-order estimate, {method}: {value * 1e12:.2f} ps")
    if found.delays:
        line(f"taper: Cin {found.cin * 1e15:.3f} fF, Cd/Cg {found.cd_over_cg:.4f}, "
             f"a_opt {found.ratios[-1]:.4f}")
        line(f"{'a':>6s} {'stages':>6s} {'delay ps':>9s} {'DE est ps':>9s} {'avg est ps':>10s}")
        for index, (ratio, delay) in enumerate(zip(found.ratios, found.delays)):
            line(f"{ratio:6.3f} {studies.stage_count(ratio):6d} {delay * 1e12:9.2f} "
                 f"{found.chain_estimates['differential'][index] * 1e12:9.2f} "
                 f"{found.chain_estimates['average'][index] * 1e12:10.2f}")


def _print_figures(figures, stream=sys.stdout):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not finite")
        print(f"{name.split('.', 1)[1]} = {value:.6g}", file=stream)


# ------------------------------------------------------------------------------
#  Commands
# ------------------------------------------------------------------------------

def _own_header(corner_name):
    environ = {key: value for key, value in os.environ.items() if key != "SIGNOFF_HEADER"}
    return spice.model_header(corner_name, environ=environ)


def _tables_stage(corner_name, header, build):
    cells = {cell: netlist.read_cell(cell) for cell in netlist.CELLS}
    kinds = netlist.inventory(cells.values())
    _print_inventory(kinds)
    start = time.perf_counter()
    results = sweep_tables(kinds, corner_name, header, build)
    hits = sum(result.hit for result in results)
    print(f"device sweeps: {len(results)} decks, {hits} from the cache, "
          f"{time.perf_counter() - start:.1f} s wall")
    return cells, kinds


def command_tables(arguments):
    _tables_stage(arguments.corner, _own_header(arguments.corner), spice.build_folder())
    return 0


def command_run(arguments):
    build = spice.build_folder()
    header = _own_header(arguments.corner)
    started = time.perf_counter()
    cells, kinds = _tables_stage(arguments.corner, header, build)

    start = time.perf_counter()
    checks = run_checks(kinds, arguments.corner, header, build, cells[studies.RING_CELL])
    print(f"playback and fits: {time.perf_counter() - start:.1f} s wall")

    start = time.perf_counter()
    ring_cell = cells[studies.RING_CELL]
    found = run_studies(ring_cell, netlist.subckt_text(ring_cell), kinds, arguments.corner,
                        header, build)
    print(f"ring and taper: {time.perf_counter() - start:.1f} s wall")
    wall = time.perf_counter() - started

    print()
    _print_checks(checks)
    print()
    _print_studies(found)
    print()
    figures = {**checks.figures, **found.figures}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # reports of this run
    folder = build / REPORTS
    folder.mkdir(parents=True, exist_ok=True)
    command = f"python -m ebbcurrent run --corner {arguments.corner}"
    caption = (f"{command}, {spice.ngspice_version()}, corner {arguments.corner}; "
               f"drawn by ebbcurrent/reports.py")
    draw_histograms(checks, found, folder / "first_order_errors.png", caption)
    with open(folder / f"figures_{arguments.corner}.txt", "w") as stream:
        print(f"# written by {command} with {spice.ngspice_version()}", file=stream)
        _print_checks(checks, stream)
        print(file=stream)
        _print_studies(found, stream)
        print(file=stream)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", file=stream)
    (folder / "run_stats.json").write_text(json.dumps({
        "wall_seconds": wall,
        "runs": [{"name": result.name, "hit": result.hit, "seconds": result.seconds,
                  "analysis_seconds": result.analysis_seconds, "points": result.points}
                 for result in spice.history]}, indent=1))
    if arguments.reports:
        target = Path(arguments.reports)
        target.mkdir(parents=True, exist_ok=True)
        for name in ("first_order_errors.png", f"figures_{arguments.corner}.txt"):
            shutil.copy2(folder / name, target / name)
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
    kinds = netlist.inventory(cells.values())
    return kinds, corner_name, spice.model_header(corner_name), cells


def bench_playback():
    kinds, corner_name, header, cells = _bench_environment()
    if studies.RING_CELL not in cells:
        raise SystemExit(f"bench: {studies.RING_CELL}, the playback driver, is not in SIGNOFF_NETLIST")
    checks = run_checks(kinds, corner_name, header, spice.build_folder(), cells[studies.RING_CELL],
                        fitting=False)
    _print_checks(Checks(dc_worst=checks.dc_worst, transient_worst=checks.transient_worst,
                         charge_worst=checks.charge_worst), _Commented(sys.stdout))
    _print_figures(checks.figures)
    return 0


def bench_fits():
    kinds, corner_name, header, _ = _bench_environment()
    checks = run_checks(kinds, corner_name, header, spice.build_folder(), playback=False)
    _print_checks(checks, _Commented(sys.stdout))
    _print_figures(checks.figures)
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
    _print_studies(found, _Commented(sys.stdout))
    _print_figures(found.figures)
    return 0


def bench_ring():
    return _bench_studies(ring=True, taper=False)


def bench_taper():
    return _bench_studies(ring=False, taper=True)


BENCHES = {"playback": bench_playback, "fits": bench_fits, "ring": bench_ring, "taper": bench_taper}


def command_bench(arguments):
    return BENCHES[arguments.name]()


def _tree_rss(root):
    """Resident memory of a process and all its descendants, in bytes."""
    parents = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            parents[int(entry.name)] = int(fields[1])
        except (OSError, IndexError, ValueError):
            continue
    members, frontier = {root}, [root]
    while frontier:
        current = frontier.pop()
        children = [pid for pid, parent in parents.items() if parent == current]
        members.update(children)
        frontier += children
    total = 0
    for pid in members:
        try:
            for line in Path(f"/proc/{pid}/status").read_text().splitlines():
                if line.startswith("VmRSS:"):
                    total += int(line.split()[1]) * 1024
        except (OSError, ValueError):
            continue
    return total


def _timed_run(corner_name, build):
    environ = dict(os.environ, EBBCURRENT_BUILD=str(build))
    start = time.perf_counter()
    peak = 0
    with tempfile.TemporaryFile("w+") as output:
        process = subprocess.Popen([sys.executable, "-m", "ebbcurrent", "run", "--corner", corner_name],
                                   env=environ, stdout=output, stderr=subprocess.STDOUT)
        while process.poll() is None:
            peak = max(peak, _tree_rss(process.pid))
            time.sleep(0.1)
        wall = time.perf_counter() - start
        if process.returncode != 0:
            output.seek(0)
            raise spice.SimulationError(f"main job failed:\n{output.read()[-3000:]}")
    stats = json.loads((build / REPORTS / "run_stats.json").read_text())
    return wall, peak, stats


def command_measure(arguments):
    rows = []
    with tempfile.TemporaryDirectory(prefix="ebbcurrent-measure-") as folder:
        build = Path(folder) / "build"
        for label in ("cold", "warm"):
            wall, peak, stats = _timed_run(arguments.corner, build)
            runs = stats["runs"]
            fresh = [run for run in runs if not run["hit"]]
            analysis = sum(run["analysis_seconds"] or 0.0 for run in fresh)
            points = sum(run["points"] for run in fresh)
            ratio = f"{wall / (analysis / spice.WORKERS):6.2f}" if analysis > 0 else f"{'n/a':>6s}"
            rows.append((label, len(runs), len(fresh), points, wall, analysis, ratio, peak / 2**20))

    print(f"{'cache':6s} {'decks':>6s} {'run':>4s} {'points':>10s} {'wall s':>8s} "
          f"{'analysis s':>10s} {'ratio':>6s} {'peak MB':>8s}")
    for label, decks, fresh, points, wall, analysis, ratio, peak in rows:
        print(f"{label:6s} {decks:6d} {fresh:4d} {points:10d} {wall:8.1f} {analysis:10.1f} "
              f"{ratio} {peak:8.0f}")
    print("ratio: wall time over the sum of ngspice analysis times of the decks run, over two "
          "workers; peak: resident memory of the whole process tree, sampled every 0.1 s")
    return 0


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

    run = commands.add_parser("run", help="device tables, playback and fits")
    run.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    run.add_argument("--reports", help="folder that also gets the histograms and figures")
    run.set_defaults(handler=command_run)

    sweep = commands.add_parser("tables", help="device sweeps and table files only")
    sweep.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    sweep.set_defaults(handler=command_tables)

    measure = commands.add_parser("measure", help="the main job from a cold and a warm cache")
    measure.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    measure.set_defaults(handler=command_measure)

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
            pending.PendingError, fits.FitError, ValueError) as error:
        print(f"ebbcurrent: {error}", file=sys.stderr)
        return 1
