# ==============================================================================
#  cli.py  commands of the main job, benches and the pending list
# ==============================================================================

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from . import (arcs, bench, fits, liberty, netlist, pending, record, reports, spice, stages,
               studies, tables)

# ------------------------------------------------------------------------------
#  Commands
# ------------------------------------------------------------------------------

def command_tables(arguments):
    stages.tables_stage(arguments.corner, stages.own_header(arguments.corner), spice.build_folder())
    return 0


def _command_text(arguments):
    command = f"python -m ebbcurrent {arguments.command} --corner {arguments.corner}"
    if getattr(arguments, "skip_excluded", False):
        command += " --skip-excluded"
    if getattr(arguments, "cells", "library") != "library":
        command += f" --cells {arguments.cells}"
    return command


def _library(arguments, header, build, kinds, fitted=None):
    start = time.perf_counter()
    names = stages.CI_CELLS if arguments.cells == "ci" else stages.LIBRARY_CELLS
    found = stages.library_stage(arguments.corner, header, build, kinds, names=names,
                                 skip_excluded=arguments.skip_excluded, fitted=fitted)
    print(f"library: {len(found.views)} cells written to {found.path}, sample {found.sample}, "
          f"{time.perf_counter() - start:.1f} s wall")
    print(f"measuring digest {stages.measurement_digest(arguments.corner, header)}")
    for name in found.skipped:
        print(f"library: {name} not simulated, left out by {stages.EXCLUDED} "
              f"({found.exclusions.cells[name]})")
    stages.print_library(found)
    folder = build / stages.REPORTS
    folder.mkdir(parents=True, exist_ok=True)
    command = _command_text(arguments)
    with open(folder / f"library_{arguments.corner}.txt", "w") as stream:
        print(f"# written by {command} with {spice.ngspice_version()}", file=stream)
        stages.print_library(found, stream)
    _arc_estimates(arguments, found, folder)
    return found


def _arc_estimates(arguments, found, folder):
    """First-order estimates of every written arc state against its measured delay."""
    written = {view.name for view in found.views}
    plans = [plan for plan in found.plans if plan.cell.name in written]
    records = arcs.estimates(found.path, {plan.cell.name: plan.cell for plan in plans},
                             found.fits, {plan.cell.name: plan.logic for plan in plans})
    command = _command_text(arguments)
    caption = (f"{command}, {spice.ngspice_version()}, {found.path.name}; "
               f"drawn by ebbcurrent/reports.py")
    reports.first_order_arc_histograms(records, folder / f"first_order_arcs_{arguments.corner}.png",
                                       caption)
    with open(folder / f"first_order_arcs_{arguments.corner}.txt", "w") as stream:
        print(f"# written by {command} with {spice.ngspice_version()}", file=stream)
        arcs.print_estimates(records, stream)
    print()
    arcs.print_estimates(records)


def command_lib(arguments):
    build = spice.build_folder()
    header = stages.own_header(arguments.corner)
    _, kinds = stages.tables_stage(arguments.corner, header, build)
    _library(arguments, header, build, kinds)
    return 0


def command_run(arguments):
    build = spice.build_folder()
    header = stages.own_header(arguments.corner)
    started = time.perf_counter()

    # each stage's decks and wall time, for make bench
    marks = []

    def begin(stage):
        marks.append([stage, len(spice.history), time.perf_counter(), None])

    def end():
        marks[-1][3] = time.perf_counter() - marks[-1][2]
        return marks[-1][3]

    begin("device sweeps")
    cells, kinds = stages.tables_stage(arguments.corner, header, build)
    end()

    # tables and fits, loaded once for every stage below
    loaded = stages.load_tables(kinds, arguments.corner, build)
    fitted = stages.device_fits(kinds, loaded)

    begin("playback and fits")
    checks = stages.run_checks(kinds, arguments.corner, header, build, cells[studies.RING_CELL],
                               loaded=loaded, fitted=fitted)
    print(f"playback and fits: {end():.1f} s wall")

    begin("ring and taper")
    ring_cell = cells[studies.RING_CELL]
    found = stages.run_studies(ring_cell, netlist.subckt_text(ring_cell), kinds, arguments.corner,
                               header, build, fitted=fitted)
    print(f"ring and taper: {end():.1f} s wall")

    begin("library")
    _library(arguments, header, build, kinds, fitted)
    end()
    wall = time.perf_counter() - started

    print()
    stages.print_checks(checks)
    print()
    stages.print_studies(found)
    print()
    figures = {**checks.figures, **found.figures}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # reports of this run
    folder = build / stages.REPORTS
    folder.mkdir(parents=True, exist_ok=True)
    command = f"python -m ebbcurrent run --corner {arguments.corner}"
    caption = (f"{command}, {spice.ngspice_version()}, corner {arguments.corner}; "
               f"drawn by ebbcurrent/reports.py")
    stages.draw_histograms(checks, found, folder / "first_order_errors.png", caption)
    with open(folder / f"figures_{arguments.corner}.txt", "w") as stream:
        print(f"# written by {command} with {spice.ngspice_version()}", file=stream)
        stages.print_checks(checks, stream)
        print(file=stream)
        stages.print_studies(found, stream)
        print(file=stream)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", file=stream)
    runs = []
    for number, (stage, first, _, _) in enumerate(marks):
        last = marks[number + 1][1] if number + 1 < len(marks) else len(spice.history)
        runs += [{"stage": stage, "name": result.name, "hit": result.hit, "seconds": result.seconds,
                  "analysis_seconds": result.analysis_seconds, "points": result.points}
                 for result in spice.history[first:last]]
    (folder / "run_stats.json").write_text(json.dumps({
        "wall_seconds": wall, "stage_seconds": {stage: seconds for stage, _, _, seconds in marks},
        "runs": runs}, indent=1))
    if arguments.reports:
        target = Path(arguments.reports)
        target.mkdir(parents=True, exist_ok=True)
        for name in ("first_order_errors.png", f"figures_{arguments.corner}.txt",
                     f"library_{arguments.corner}.txt", f"first_order_arcs_{arguments.corner}.png",
                     f"first_order_arcs_{arguments.corner}.txt"):
            shutil.copy2(folder / name, target / name)
    return 0


def command_median(arguments):
    """Kit median histograms by arc class from sign-off's reference table."""
    rows = reports.read_reference(arguments.reference)
    classes = reports.arc_classes(liberty.read_arc_senses(arguments.lib))
    grouped, left_out = reports.median_by_class(rows, classes)
    target = Path(arguments.out)
    target.mkdir(parents=True, exist_ok=True)
    # build/signoff/NAME/models/reference.CORNER.csv names its configuration
    configuration = Path(arguments.reference).parents[1].name
    source = (f"signoff run signoff/{configuration}.toml, its {Path(arguments.reference).name}, "
              f"against {Path(arguments.lib).name}")
    caption = (f"{source}; {sum(left_out.values())} points where the kit's delay is not positive "
               f"are left out; drawn by ebbcurrent/reports.py (python -m ebbcurrent median)")
    reports.kit_median_histograms(grouped, target / f"kit_median_{arguments.corner}.png", caption)
    everything = np.concatenate(list(grouped.values()))
    with open(target / f"kit_median_{arguments.corner}.txt", "w") as stream:
        print(f"# written by python -m ebbcurrent median from {source}", file=stream)
        print(f"{'class':10s} {'table':16s} {'points':>6s} {'median %':>9s} {'median |%|':>10s} "
              f"{'left out':>8s}", file=stream)
        for kind, table in sorted(set(grouped) | set(left_out)):
            errors = grouped.get((kind, table), np.array([]))
            medians = (f"{np.median(errors):9.2f} {np.median(np.abs(errors)):10.2f}" if len(errors)
                       else f"{'-':>9s} {'-':>10s}")
            print(f"{kind:10s} {table:16s} {len(errors):6d} {medians} "
                  f"{left_out.get((kind, table), 0):8d}", file=stream)
        print(f"{'all':10s} {'':16s} {len(everything):6d} {np.median(everything):9.2f} "
              f"{np.median(np.abs(everything)):10.2f} {sum(left_out.values()):8d}", file=stream)
        print("left out: points where the kit's delay is zero or negative, so that no error in % "
              "exists", file=stream)
    print((target / f"kit_median_{arguments.corner}.txt").read_text(), end="")
    return 0


def command_bench(arguments):
    if arguments.name in ("pins", "ccs", "receiver", "paths", "synth"):
        return bench.BENCHES[arguments.name](arguments.lib)
    return bench.BENCHES[arguments.name]()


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
        process = subprocess.Popen([sys.executable, "-m", "ebbcurrent", "run", "--corner", corner_name,
                                    "--skip-excluded"],
                                   env=environ, stdout=output, stderr=subprocess.STDOUT)
        while process.poll() is None:
            peak = max(peak, _tree_rss(process.pid))
            time.sleep(0.1)
        wall = time.perf_counter() - start
        if process.returncode != 0:
            output.seek(0)
            raise spice.SimulationError(f"main job failed:\n{output.read()[-3000:]}")
    stats = json.loads((build / stages.REPORTS / "run_stats.json").read_text())
    return wall, peak, stats


MEASURED = {"device stage": ("device sweeps",), "library build": ("library",),
            "main job": ("device sweeps", "playback and fits", "ring and taper", "library")}


def measured_rows(label, total, peak, stats):
    """Decks, loads, points, wall, analysis and wall over ideal of each part of one run."""
    rows = []
    try:
        for part, names in MEASURED.items():
            runs = [run for run in stats["runs"] if run["stage"] in names]
            fresh = [run for run in runs if not run["hit"]]
            analysis = sum(run["analysis_seconds"] or 0.0 for run in fresh)
            points = sum(run["points"] for run in fresh)
            wall = total if part == "main job" else sum(stats["stage_seconds"][name]
                                                        for name in names)
            ratio = f"{wall / (analysis / spice.WORKERS):6.2f}" if analysis > 0 else f"{'n/a':>6s}"
            rows.append((label, part, len(runs), len(fresh), points, wall, analysis, ratio, peak))
    except (KeyError, TypeError) as error:
        raise ValueError(f"run statistics lack {error}") from None
    return rows


def command_measure(arguments):
    rows = []
    if arguments.stats:
        path = Path(arguments.stats)
        try:
            stats = json.loads(path.read_text())
            total = stats["wall_seconds"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ValueError(f"{path}: unreadable run statistics ({error})") from None
        rows = measured_rows("run", total, None, stats)
        size = None
    else:
        with tempfile.TemporaryDirectory(prefix="ebbcurrent-measure-") as folder:
            build = Path(folder) / "build"
            for label in ("cold", "warm"):
                total, peak, stats = _timed_run(arguments.corner, build)
                rows += measured_rows(label, total, peak / 2**20, stats)
            written = sorted((build / "lib").glob("ebbcurrent__*.lib"))
            if not written:
                raise spice.SimulationError(f"{build / 'lib'}: the main job wrote no Liberty")
            size = written[0].stat().st_size

    print(f"{'cache':6s} {'part':14s} {'decks':>6s} {'loads':>6s} {'points':>10s} {'wall s':>8s} "
          f"{'analysis s':>10s} {'ratio':>6s} {'peak MB':>8s}")
    for label, part, decks, fresh, points, wall, analysis, ratio, peak in rows:
        peak = f"{peak:8.0f}" if peak is not None else f"{'n/a':>8s}"
        print(f"{label:6s} {part:14s} {decks:6d} {fresh:6d} {points:10d} {wall:8.1f} "
              f"{analysis:10.1f} {ratio} {peak}")
    if size is not None:
        print(f"written Liberty: {size / 1e3:.1f} kB")
    print("loads: decks simulated, each loading the models once; ratio: wall time over the sum of "
          "ngspice analysis times of the decks run, over two workers; peak: resident memory of "
          "the whole process tree, sampled every 0.1 s")
    return 0


def command_pending(arguments):
    rows = pending.read(arguments.path)
    rule = pending.Rule.load(arguments.config or pending.CONFIGURATIONS, arguments.excluded,
                             corner=arguments.corner)
    pending.show(rows, sys.stdout)
    failures = rule.failures(rows)
    if arguments.report:
        failures += rule.report_failures(arguments.report, rows)
    for failure in failures:
        print(f"pending: {failure.text(arguments.path)}", file=sys.stderr)
    return 1 if failures else 0


def command_record(arguments):
    digest = stages.measurement_digest(arguments.corner, stages.own_header(arguments.corner))
    out = arguments.out or f"reports/signoff_full_{arguments.corner}.txt"
    configurations = arguments.config or pending.CONFIGURATIONS

    # the configuration that sign-off ran, by the name in its report
    name = record.read_report(arguments.report)["name"]
    rule = pending.Rule.load(configurations, arguments.excluded, corner=arguments.corner,
                             digests={arguments.corner: digest})
    chosen = rule.configuration(name)
    if chosen is None:
        raise record.RecordError(f"{arguments.report}: a report of {name}, which no --config "
                                 f"names ({', '.join(rule.names())})")
    text = record.write(arguments.report, chosen.path, digest, spice.ngspice_version(), out)
    print(text, end="")

    # The record stays written when it is refused, so that the refusal can be read.
    record.check(out, digest, arguments.pending, config=chosen.path,
                 configurations=configurations, excluded=arguments.excluded,
                 corner=arguments.corner)
    print(f"record: {out} accepted for measuring digest {digest}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebbcurrent")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="device tables, playback, fits, studies and the library")
    run.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    run.add_argument("--reports", help="folder that also gets the histograms and figures")
    run.add_argument("--skip-excluded", action="store_true",
                     help="leave unsimulated the cells that signoff/excluded.toml leaves out")
    run.add_argument("--cells", choices=("library", "ci"), default="library",
                     help="every library cell, or the fixed sample that CI judges")
    run.set_defaults(handler=command_run)

    lib = commands.add_parser("lib", help="device tables and the Liberty of the library cells")
    lib.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    lib.add_argument("--skip-excluded", action="store_true",
                     help="leave unsimulated the cells that signoff/excluded.toml leaves out")
    lib.add_argument("--cells", choices=("library", "ci"), default="library",
                     help="every library cell, or the fixed sample that CI judges")
    lib.set_defaults(handler=command_lib)

    sweep = commands.add_parser("tables", help="device sweeps and table files only")
    sweep.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    sweep.set_defaults(handler=command_tables)

    measure = commands.add_parser("measure", help="the main job from a cold and a warm cache")
    measure.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    measure.add_argument("--stats", help="a finished run's reports/run_stats.json, read instead "
                                         "of running the main job")
    measure.set_defaults(handler=command_measure)

    benches = commands.add_parser("bench", help="a sign-off bench")
    benches.add_argument("name", choices=sorted(bench.BENCHES))
    benches.add_argument("--lib", help="the Liberty that the pins bench reads")
    benches.set_defaults(handler=command_bench)

    median = commands.add_parser("median", help="kit median histograms by arc class")
    median.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    median.add_argument("--reference", default="build/signoff/ebbcurrent/models/reference.tt.csv")
    median.add_argument("--lib", default="build/lib/ebbcurrent__tt_025C_1v80.lib")
    median.add_argument("--out", default="reports")
    median.set_defaults(handler=command_median)

    listing = commands.add_parser("pending", help="print the pending list, fail on a row that "
                                                  "the gate rule refuses")
    listing.add_argument("path", nargs="?", default="signoff/pending")
    listing.add_argument("--report", help="sign-off's report.json, whose open items are read too")
    listing.add_argument("--config", action="append",
                         help="a sign-off configuration, given once for each; default both "
                              "of signoff/")
    listing.add_argument("--excluded", default="signoff/excluded.toml")
    listing.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS),
                         help="the corner at which signoff/excluded.toml was measured")
    listing.set_defaults(handler=command_pending)

    written = commands.add_parser("record", help="the whole-library sign-off record of make full")
    written.add_argument("--report", default="build/signoff/ebbcurrent-full/report.json")
    written.add_argument("--config", action="append",
                         help="a sign-off configuration, given once for each; the record is of "
                              "the one named in the report; default both of signoff/")
    written.add_argument("--excluded", default="signoff/excluded.toml")
    written.add_argument("--out", help="default reports/signoff_full_CORNER.txt")
    written.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    written.add_argument("--pending", default="signoff/pending")
    written.set_defaults(handler=command_record)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (spice.SimulationError, tables.TableError, netlist.NetlistError,
            pending.PendingError, fits.FitError, ValueError) as error:
        print(f"ebbcurrent: {error}", file=sys.stderr)
        return 1
