# ==============================================================================
#  bench.py  sign-off benches
# ==============================================================================

import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from . import (ccs, cells, characterise, kitlib, liberty, netlist, paths, pending, spice,
               stages, studies, synth, verify)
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


def _signoff_cells():
    """Cells of the netlist that sign-off names in SIGNOFF_NETLIST."""
    if not os.environ.get("SIGNOFF_NETLIST"):
        raise SystemExit("bench: SIGNOFF_NETLIST not set; benches run under signoff")
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist_path.is_file():
        raise SystemExit(f"bench: {netlist_path}: SIGNOFF_NETLIST names no file")
    cells = netlist.parse_subckts(netlist_path.read_text(), str(netlist_path))
    if not cells:
        raise SystemExit(f"bench: {netlist_path}: no cell in the netlist")
    return cells


def _bench_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"bench: {', '.join(missing)} not set; benches run under signoff")
    cells = _signoff_cells()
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


def _pin_plans(lib):
    """Plans of the written cells at their pin points under sign-off's header, with the
    written capacitance of each input edge and the device fits."""
    if not lib:
        raise SystemExit("bench: pins needs --lib, the Liberty to read")
    _, corner_name, header, netlists = _bench_environment()
    build = spice.build_folder()
    written = liberty.read_edge_capacitance(lib)
    names = sorted({name for name, _ in written})
    missing = [name for name in names if name not in netlists]
    if missing:
        raise SystemExit(f"bench: {', '.join(missing)} not in SIGNOFF_NETLIST")

    # logic, drive and pin point of each written cell
    chosen = [netlists[name] for name in names]
    kinds = netlist.inventory(chosen)
    loaded = load_tables(kinds, corner_name, build)
    fits_by_key = stages.device_fits(kinds, loaded)
    logic = cells.characterise_logic(chosen, corner_name, header, build)
    kit_cells = kitlib.read_cells(kitlib.kit_liberty_path(corner_name), names)
    lib_header = kitlib.read_header(lib)
    thresholds = characterise.Thresholds.from_header(lib_header)
    vdd = spice.corner(corner_name).vdd
    plans = []
    for name in names:
        kit, outputs = kit_cells[name], logic[name].outputs
        plans.append(characterise.CellPlan(
            netlists[name], logic[name], characterise.drive(netlists[name], fits_by_key),
            characterise.Grid.rounded(kit.index_1, characterise.kit_loads(kit, outputs)),
            thresholds=thresholds, vdd=vdd, pin_point=characterise.pin_point(kit, outputs)))
    run = (corner_name, header, lib_header.driver_waveform, thresholds, build)
    return written, plans, fits_by_key, netlists, run


def _print_current_table(plans, written, settings, matches, stream):
    spreads = verify.slew_spread(matches)
    print(f"{'pin':30s} {'edge':4s} {'written fF':>10s} {'setting state':14s} "
          f"{'slew pin ps':>11s} {'slew cap ps':>11s} {'of bound':>8s} "
          f"{'50% pin ps':>10s} {'50% cap ps':>10s} {'of bound':>8s} "
          f"{'max/min':>7s} {'max-min ps':>10s}", file=stream)
    for plan in plans:
        name = plan.cell.name
        for pin in plan.logic.inputs:
            for edge in ("rise", "fall"):
                _, charge = settings[name][pin][edge]
                [setting] = [match for match in matches
                             if (match.run.cell, match.run.pin, match.run.input_edge) ==
                             (name, pin, edge) and match.run.setting]
                factor, span = spreads[(name, pin, edge)]
                print(f"{name + ' ' + pin:30s} {edge:4s} {written[(name, pin)][edge] * 1e15:10.3f} "
                      f"{charge.when:14s} {setting.pin_slew * 1e12:11.2f} "
                      f"{setting.capacitor_slew * 1e12:11.2f} {setting.slew_ratio:8.3f} "
                      f"{setting.pin_delay * 1e12:10.2f} {setting.capacitor_delay * 1e12:10.2f} "
                      f"{setting.delay_ratio:8.3f} {factor:7.3f} {span * 1e12:10.2f}", file=stream)

    # worst of each figure over every state
    worst = {}
    for figure, label in (("slew", "slew window"), ("delay", "50% time")):
        match = verify.current_worst(matches, figure)
        run = match.run
        pin_time, capacitor_time = (getattr(match, f"pin_{figure}"),
                                    getattr(match, f"capacitor_{figure}"))
        print(f"worst {label} of {len(matches)} runs: {run.cell} {run.pin} input {run.input_edge} "
              f"with {run.when} ({'setting' if run.setting else 'other'} state, "
              f"{run.capacitance * 1e15:.3f} fF under {run.current * 1e6:.2f} uA), pin "
              f"{pin_time * 1e12:.2f} ps against the capacitor's {capacitor_time * 1e12:.2f} ps, "
              f"{getattr(match, f'{figure}_ratio'):.3f} of the bound", file=stream)
        worst[figure] = match
    return worst


def bench_pins(lib):
    """Pin capacitance of the written Liberty under a constant current against a capacitor
    of the written value, and its whole charge over the swing against the devices' gate
    capacitance."""
    written, plans, fits_by_key, netlists, run = _pin_plans(lib)
    corner_name, header, _, thresholds, build = run
    vdd = spice.corner(corner_name).vdd

    # the state of the largest charge between the slew thresholds, from the characterisation's
    # own ramp runs
    characterise.run_pins(plans, *run)
    settings = {plan.cell.name: characterise.pin_capacitance(plan.pins, vdd) for plan in plans}

    # every pin, edge and state under its current, beside the written capacitor
    jobs, layout = [], []
    for plan in plans:
        found = settings[plan.cell.name]
        setting = {(pin, edge): found[pin][edge][1].side for pin in found for edge in found[pin]}
        runs = verify.current_runs(plan.cell.name, plan.logic.inputs, written, setting,
                                   plan.pin_point.slew, vdd, thresholds)
        jobs.append(verify.current_job(plan, runs, corner_name, header))
        layout.append(runs)
    matches = []
    for runs, result in zip(layout, spice.run_jobs(jobs, header, build)):
        matches += verify.current_times(spice.read_raw(result.path("current.raw")), runs, vdd,
                                        thresholds)

    # whole charge over the swing at the slowest slew against the devices
    swings = {(pin.cell, pin.pin): verify.swing_capacitance(pin)
              for pin in liberty.read_library(lib).pins}
    ratios = verify.pin_device_ratios(swings, netlists, fits_by_key)

    stream = _Commented(sys.stdout)
    worst = _print_current_table(plans, written, settings, matches, stream)
    print(file=stream)
    print(f"{'pin':34s} {'swing fF':>10s} {'Cg W fF':>8s} {'ratio':>6s}", file=stream)
    for item in ratios:
        print(f"{item.cell + ' ' + item.pin:34s} {item.swing * 1e15:10.3f} "
              f"{item.devices * 1e15:8.3f} {item.ratio:6.3f}", file=stream)
    print_figures({"pins.slew_match_worst_of_bound": worst["slew"].slew_ratio,
                   "pins.delay_match_worst_of_bound": worst["delay"].delay_ratio,
                   "pins.device_ratio_min": min(item.ratio for item in ratios),
                   "pins.device_ratio_max": max(item.ratio for item in ratios)})
    return 0


# ------------------------------------------------------------------------------
#  CCS and receiver capacitance against direct runs
# ------------------------------------------------------------------------------

def _direct_plans(lib):
    """Plans of the written cells on their written grids, under sign-off's header."""
    if not lib:
        raise SystemExit("bench: needs --lib, the Liberty to read")
    kinds, corner_name, header, cells_found = _bench_environment()
    build = spice.build_folder()
    written = liberty.read_library(lib)
    lib_header = kitlib.read_header(lib)
    thresholds = characterise.Thresholds.from_header(lib_header)
    vdd = spice.corner(corner_name).vdd
    loaded = load_tables(kinds, corner_name, build)
    fits_by_key = stages.device_fits(kinds, loaded)

    names = sorted({timing.cell for timing in written.timings})
    missing = [name for name in names if name not in cells_found]
    if missing:
        raise SystemExit(f"bench: {', '.join(missing)} not in SIGNOFF_NETLIST")
    logic = cells.characterise_logic([cells_found[name] for name in names], corner_name, header,
                                     build)
    kit_cells = kitlib.read_cells(kitlib.kit_liberty_path(corner_name), names)
    listed = liberty.read_exclusions(stages.EXCLUDED).arcs
    plans, states = {}, {}
    for name in names:
        timings = [timing for timing in written.timings if timing.cell == name]
        kept, grids = [], {}
        for state in logic[name].states:
            match = [timing for timing in timings if (timing.pin, timing.output, timing.when,
                                                      timing.sense) ==
                     (state.pin, state.output, state.when, state.sense)]
            if not match and (name, state.label) in listed:
                continue
            if len(match) != 1:
                raise SystemExit(f"bench: {name} {state.label} has {len(match)} timing groups "
                                 "in the Liberty, one expected")
            states[(name, state.label)] = match[0]
            grids[state.label] = characterise.Grid.rounded(match[0].slews, match[0].loads)
            kept.append(state)
        cell_logic = dataclasses.replace(logic[name], states=tuple(kept))
        plans[name] = characterise.CellPlan(
            cells_found[name], cell_logic, characterise.drive(cells_found[name], fits_by_key),
            grids[kept[0].label], grids, thresholds=thresholds, vdd=vdd,
            pin_point=characterise.pin_point(kit_cells[name], logic[name].outputs))
    run = (corner_name, header, lib_header.driver_waveform, thresholds, build)
    return written, plans, states, run, lib_header.units


OPENSTA_CELL = "sky130_fd_sc_hd__clkinv_8"


def bench_ccs(lib):
    """CCS rebuild at every centre of every grid against direct runs, and each vector's charge."""
    written, plans, states, run, units = _direct_plans(lib)
    vdd = spice.corner(run[0]).vdd

    # charge that each vector spans
    charges = []
    for timing in written.timings:
        for edge, vectors in timing.vectors.items():
            for (i, j), vector in vectors.items():
                charges.append((ccs.vector_charge_pct(vector, edge == "rise", vdd), timing, edge,
                                i, j))
    if not charges:
        raise SystemExit("bench: the Liberty holds no output current vector")

    # direct runs at the centres
    todo = []
    for plan in plans.values():
        for state in plan.logic.states:
            centres = [point for _, point in plan.grid_of(state).centres()]
            todo.append((plan, state, [characterise.Request(*point) for point in centres]))
    characterise.run_requests(todo, list(plans.values()), *run)

    # rebuild from the written vectors
    compared = []
    for plan in plans.values():
        for state in plan.logic.states:
            timing = states[(plan.cell.name, state.label)]
            grid = plan.grid_of(state)
            for input_edge in ("rise", "fall"):
                for _, (slew, load) in grid.centres():
                    direct = plan.results[(state.label, input_edge, slew, load)]
                    rising = direct.output_edge == "rise"
                    if direct.output_edge not in timing.vectors:
                        raise SystemExit(f"bench: {plan.cell.name} {state.label} has no "
                                         f"output_current_{direct.output_edge}")
                    corners, weights = ccs.bilinear_weights(grid.slews, grid.loads, slew, load)
                    rebuilt = ccs.rebuild([timing.vectors[direct.output_edge][corner]
                                           for corner in corners], weights, rising, vdd,
                                          characterise.output_shares(plan.thresholds, rising),
                                          plan.thresholds.derate)
                    for what, value, simulated in (("delay", rebuilt.delay, direct.delay),
                                                   ("transition", rebuilt.transition,
                                                    direct.transition)):
                        compared.append((verify.rebuild_ratio(value, simulated), plan.cell.name,
                                         state.label, input_edge, what, slew, load, value,
                                         simulated))

    # OpenSTA's ccs_ceff delays at the centres of clkinv_8
    opensta = []
    if OPENSTA_CELL in plans:
        plan = plans[OPENSTA_CELL]
        state = plan.logic.states[0]
        centres = [point for _, point in plan.grid_of(state).centres()]
        arrivals = verify.opensta_ceff(lib, OPENSTA_CELL, state.pin, state.output, centres,
                                       Path(os.environ.get("SIGNOFF_DIR", spice.build_folder()))
                                       / "opensta", (units.time, units.capacitance))
        for (slew, load), (rise, fall) in zip(centres, arrivals):
            for input_edge in ("rise", "fall"):
                direct = plan.results[(state.label, input_edge, slew, load)]
                timed = rise if direct.output_edge == "rise" else fall
                opensta.append((100.0 * abs(timed - direct.delay) / max(abs(direct.delay), 2e-12),
                                input_edge, slew, load, timed, direct.delay))

    stream = _Commented(sys.stdout)
    compared.sort(key=lambda entry: -entry[0])
    print(f"{len(compared)} rebuilt figures at {len(compared) // 4} centres; worst:", file=stream)
    for ratio, cell, label, edge, what, slew, load, value, simulated in compared[:10]:
        shown = "never crosses" if value is None else f"{value * 1e12:.3f} ps"
        print(f"{cell} {label} input {edge} {what} at {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF: "
              f"rebuilt {shown}, direct {simulated * 1e12:.3f} ps, ratio {ratio:.3f}", file=stream)
    worst = max(charges, key=lambda entry: entry[0])
    print(f"worst vector charge {worst[0]:.3f}%: {worst[1].cell} {worst[1].pin} to "
          f"{worst[1].output} {worst[1].when or '(no when)'} output {worst[2]}", file=stream)
    figures = {"ccs.rebuilt_worst_of_bound": compared[0][0], "ccs.charge_worst_pct": worst[0]}
    if opensta:
        error, edge, slew, load, timed, direct = max(opensta)
        print(f"OpenSTA ccs_ceff on {OPENSTA_CELL}, worst of {len(opensta)}: input {edge} at "
              f"{slew * 1e12:.4g} ps, {load * 1e15:.4g} fF, {timed * 1e12:.3f} ps against "
              f"{direct * 1e12:.3f} ps direct", file=stream)
        figures["ccs.opensta_ceff_worst_pct"] = error
    print_figures(figures)
    return 0


def bench_receiver(lib):
    """Receiver capacitance between the written slews against direct runs there."""
    written, plans, states, run, _ = _direct_plans(lib)
    vdd = spice.corner(run[0]).vdd

    # direct runs at the middle of each slew interval, first state, the pin point's load
    todo, wanted = [], []
    for pin in written.pins:
        if not pin.receiver:
            raise SystemExit(f"bench: {pin.cell} pin {pin.pin} has no receiver_capacitance")
        plan = plans[pin.cell]
        state = plan.logic.first_state(pin.pin)
        load = plan.pin_point.load
        middles = [characterise.six_digits(0.5 * (low + high))
                   for low, high in zip(pin.slews, pin.slews[1:])]
        todo.append((plan, state, [characterise.Request(slew, load) for slew in middles]))
        wanted.append((pin, plan, state, load, middles))
    characterise.run_requests(todo, list(plans.values()), *run)

    errors = []
    for pin, plan, state, load, middles in wanted:
        for edge in ("rise", "fall"):
            for slew in middles:
                direct = plan.results[(state.label, edge, slew, load)]
                for half, charge in (("1", direct.charge_first), ("2", direct.charge_second)):
                    group = f"receiver_capacitance{half}_{edge}"
                    written_value = float(np.interp(slew, pin.slews, pin.receiver[group]))
                    simulated = abs(charge) / (vdd / 2)
                    errors.append(verify.ReceiverError(pin.cell, pin.pin, pin.capacitance, group,
                                                       slew, written_value, simulated))

    stream = _Commented(sys.stdout)
    worst = verify.receiver_worst(errors)
    classes = {kind: sorted({(entry.cell, entry.pin) for entry in errors if entry.kind == kind})
               for kind in worst}
    print(f"{len(written.pins)} input pins: {len(classes['small'])} under 10 fF, "
          f"{len(classes['large'])} of 10 fF and more "
          f"({', '.join(f'{cell} {pin}' for cell, pin in classes['large'])})", file=stream)
    for kind, entry in worst.items():
        print(f"{kind} pins: worst {entry.cell} {entry.pin} {entry.group} at "
              f"{entry.slew * 1e12:.4g} ps, written {entry.written * 1e15:.4f} fF, direct "
              f"{entry.direct * 1e15:.4f} fF", file=stream)
    print_figures({f"receiver.{kind}_pins_worst_ff": entry.error * 1e15
                   for kind, entry in worst.items()})
    return 0


# ------------------------------------------------------------------------------
#  Designs that a listed cell keeps unmapped
# ------------------------------------------------------------------------------

PENDING = synth.ROOT / "signoff" / "pending"


def _left_out(left_out, stream, pending_path=PENDING, outside=None):
    """Prints each unmapped design; each that a listed cell keeps unmapped must stand on
    the pending list as plan:mapping:<design>, or the bench fails. A design of cells
    that the configuration does not judge is printed with its reason, since the
    configuration of every cell maps it."""
    for top, reason in sorted((outside or {}).items()):
        print(f"{top}: not mapped here, {reason}", file=stream)
    keys = {row.key for row in pending.read(pending_path)} if left_out else set()
    for top, reason in sorted(left_out.items()):
        print(f"{top}: not mapped, {reason}", file=stream)
        if f"plan:mapping:{top}" not in keys:
            raise SystemExit(f"bench: {top} is not mapped ({reason}) and {pending_path} has no "
                             f"row plan:mapping:{top}")


# ------------------------------------------------------------------------------
#  Timed paths against ngspice
# ------------------------------------------------------------------------------

PATH_SLEW   = 100e-12                 # s, input transition of every design input
PATH_LOAD   = 5e-15                   # F, load on every design output
TRUE_PATHS  = 3                       # compared paths a design, each on both edges
PATHS_SHOWN = 30                      # worst paths asked of OpenSTA a design


def bench_paths(lib):
    """Each design's worst true paths, OpenSTA with set_case_analysis against ngspice."""
    if not lib:
        raise SystemExit("bench: paths needs --lib, the Liberty to read")
    _, corner_name, header, netlists = _bench_environment()
    lib_header = kitlib.read_header(lib)
    units = lib_header.units
    conditions = paths.Conditions(PATH_SLEW, PATH_LOAD, (units.time, units.capacitance))
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.build_folder())) / "paths"
    mapped, left_out, outside = synth.map_all(lib, folder, judged=netlists)

    stream = _Commented(sys.stdout)
    _left_out(left_out, stream, outside=outside)

    # worst true paths of every design
    chosen = {}
    for top, design in mapped.items():
        chosen[top] = paths.choose_paths(lib, design.netlist_path, conditions, folder, TRUE_PATHS,
                                         PATHS_SHOWN)
        for path in chosen[top].skipped:
            print(f"{top}: no vector sensitises {path.start} to {path.end} through "
                  f"{len(path.pins) // 2} cells, the next path is taken", file=stream)

    # both states of xnor2_1 A under a path through B
    holders = paths.cover_states(chosen)
    cell = paths.STATE_CELL.split("__")[-1]
    for level, found in holders.items():
        for holder in found:
            print(f"{cell} {paths.STATE_PIN} with {paths.STATE_SIDE} at {level}: {holder.top} "
                  f"{holder.path.start} to {holder.path.end} through {holder.instance}, "
                  f"{'added for the state' if holder.added else 'a worst true path'}", file=stream)

    comparisons = []
    for top, item in chosen.items():
        comparisons += paths.compare_chosen(item, conditions, folder, corner_name, header,
                                            lib_header.driver_waveform, spice.build_folder(),
                                            netlists)

    # OpenSTA's arrival, the one along each path's own arcs, free of the slews that
    # OpenSTA merges in from arcs that the case disables, and ngspice's
    print(f"{'design':10s} {'start':>8s} {'end':>8s} {'edge':>4s} {'cells':>5s} {'OpenSTA ps':>10s} "
          f"{'own arcs ps':>11s} {'ngspice ps':>10s} {'OpenSTA %':>9s} {'own arcs %':>10s}",
          file=stream)
    for entry in comparisons:
        print(f"{entry['design']:10s} {entry['start']:>8s} {entry['end']:>8s} {entry['edge']:>4s} "
              f"{entry['pins']:5d} {entry['timed'] * 1e12:10.2f} {entry['own'] * 1e12:11.2f} "
              f"{entry['simulated'] * 1e12:10.2f} "
              f"{100 * (entry['timed'] / entry['simulated'] - 1):+9.2f} "
              f"{100 * (entry['own'] / entry['simulated'] - 1):+10.2f}", file=stream)
    worst = paths.worst(comparisons)
    share = paths.merge_share(worst["timed"], worst["own"], worst["simulated"])
    print(f"worst path {worst['design']} {worst['start']} {worst['edge']} to {worst['end']}: "
          f"OpenSTA {worst['error_pct']:.2f}% and own arcs {worst['own_error_pct']:.2f}% from "
          f"ngspice, " + ("OpenSTA meets ngspice" if share is None else
                          f"{100 * share:.1f}% of OpenSTA's error made by the slew merge"),
          file=stream)

    # the worst path stage by stage, from one more deck of its case alone
    rows = paths.compare_stages(chosen[worst["design"]], worst, conditions, corner_name, header,
                                lib_header, spice.build_folder(), netlists)
    for line in paths.stage_table(rows):
        print(line, file=stream)
    print(paths.stage_cause(paths.worst_stage(rows)), file=stream)

    moved = max(comparisons, key=lambda entry: entry["side_move_pct"])
    if moved["side_net"] is not None:
        print(f"largest move of a held side input toward the other rail: "
              f"{moved['side_move_pct']:.2f}% of VDD, {moved['design']} net {moved['side_net']} on "
              f"{moved['start']} {moved['edge']} to {moved['end']}", file=stream)
    print_figures({"paths.worst_pct": worst["error_pct"],
                   "paths.own_arcs_worst_pct": paths.worst(comparisons, "own_error_pct")
                   ["own_error_pct"],
                   "paths.compared": float(len(comparisons))})
    return 0


# ------------------------------------------------------------------------------
#  Mapping and SDF
# ------------------------------------------------------------------------------

def _check_netlists(mapped, netlists):
    """Every cell of the mapped designs has its transistor netlist in the one that
    sign-off names, which the paths bench simulates."""
    missing = sorted({cell for design in mapped.values() for cell in design.cells} - set(netlists))
    if missing:
        raise SystemExit(f"bench: {', '.join(missing)}, used by the mapped designs, not in "
                         f"SIGNOFF_NETLIST")


def bench_synth(lib):
    """Every design mapped by Yosys and ABC with no warning, and its SDF read back."""
    if not lib:
        raise SystemExit("bench: synth needs --lib, the Liberty to read")
    netlists = _signoff_cells()
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.build_folder())) / "synth"
    mapped, left_out, outside = synth.map_all(lib, folder, judged=netlists)
    states = synth.when_states(lib)
    _check_netlists(mapped, netlists)

    stream = _Commented(sys.stdout)
    _left_out(left_out, stream, outside=outside)
    print(f"{'design':10s} {'cells':>5s} {'COND IOPATH':>11s} {'expected':>8s}  cells used", file=stream)
    read_back = 0
    for top, design in mapped.items():
        sdf = synth.sdf_roundtrip(lib, design.netlist_path, top, folder)
        instances = paths.read_mapped(design.netlist_path).instances
        expected = sum(states.get(instance.cell, 0) for instance in instances)
        if sdf.cond_iopaths != expected:
            raise SystemExit(f"bench: {top}'s SDF holds {sdf.cond_iopaths} COND IOPATH entries, "
                             f"{expected} arc states with a when state expected")
        read_back += 1
        used = ", ".join(f"{cell.split('__')[-1]} {count}" for cell, count in sorted(design.cells.items()))
        print(f"{top:10s} {sum(design.cells.values()):5d} {sdf.cond_iopaths:11d} {expected:8d}  {used}",
              file=stream)
    print_figures({"synth.mapped_designs": float(len(mapped)),
                   "synth.sdf_read_back": float(read_back)})
    return 0


BENCHES = {"playback": bench_playback, "fits": bench_fits, "ring": bench_ring, "taper": bench_taper,
           "pins": bench_pins, "ccs": bench_ccs, "receiver": bench_receiver, "paths": bench_paths,
           "synth": bench_synth}
