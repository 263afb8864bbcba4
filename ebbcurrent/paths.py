# ==============================================================================
#  paths.py  timed paths of mapped designs against ngspice
# ==============================================================================

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells, liberty, netlist, opensta, spice, verify

STA_SCRIPT   = Path(__file__).parents[1] / "sta" / "paths.tcl"
SEARCH_SEED  = 7                      # seed of the drawn side vectors of wide designs
SEARCH_DRAWS = 1 << 16                # side vectors tried, all of them up to 16 side inputs
SEARCH_SIDES = 62                     # side inputs that a drawn 64-bit code can set
RUN_SPAN     = 3                      # times the longer of OpenSTA's arrival and the ramp, run past the ramp
POWER        = {port: "vdd" if port in cells.HIGH_RAIL else "0" for port in cells.POWER_PORTS}
SIDE_LIMIT   = 0.5                    # share of VDD that a held side input may move toward the other rail


class PathError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Mapped netlist
# ------------------------------------------------------------------------------

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict                        # port -> net


@dataclass
class Design:
    top: str
    inputs: list                      # bit names, as OpenSTA names them (a[0])
    outputs: list
    instances: list
    aliases: dict = field(default_factory=dict)   # net -> the net it is assigned from


_MODULE   = re.compile(r"^\s*module\s+(\w+)\s*\(", re.MULTILINE)
_PORT     = re.compile(r"^\s*(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s+)?([\w\\$.\[\]]+)\s*;",
                       re.MULTILINE)
_INSTANCE = re.compile(r"^\s*(\w+)\s+([\w\\$.\[\]]+)\s*\((.*?)\)\s*;", re.MULTILINE | re.DOTALL)
_CONNECT  = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
_ASSIGN   = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", re.MULTILINE | re.DOTALL)


def _bits(name, high, low):
    if high is None:
        return [name]
    high, low = int(high), int(low)
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def _net(text):
    text = text.strip()
    return text[1:] if text.startswith("\\") else text


def _concatenation(text):
    """The single-bit nets of one side of an assignment, in order."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    return [part.strip() if re.fullmatch(r"\\?[^\s{},]+", part.strip()) else ""
            for part in text.split(",")]


def read_mapped(path):
    """The structural netlist that Yosys writes with write_verilog -noattr."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PathError(f"{path}: mapped netlist is missing ({error})") from None
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    modules = _MODULE.findall(text)
    if len(modules) != 1 or "endmodule" not in text:
        raise PathError(f"{path}: {len(modules)} modules, one flat module expected")
    body = text[text.index("module"):text.index("endmodule")]
    _, _, body = body.partition(";")

    # A statement that none of the patterns reads fails, because a dropped
    # instance or assignment would leave its nets undriven or unloaded.
    inputs, outputs, aliases, instances = [], [], {}, []
    for statement in body.split(";"):
        if not statement.strip():
            continue
        statement += ";"
        port = _PORT.fullmatch(statement)
        assign = _ASSIGN.fullmatch(statement)
        instance = _INSTANCE.fullmatch(statement)
        if port:
            kind, high, low, name = port.groups()
            bits = _bits(_net(name), high or None, low or None)
            if kind == "input":
                inputs += bits
            elif kind == "output":
                outputs += bits
        elif assign:
            targets, sources = (_concatenation(side) for side in assign.groups())
            if len(targets) != len(sources) or not all(targets + sources):
                raise PathError(f"{path}: cannot read the statement "
                                f"{' '.join(statement.split())[:60]!r}")
            for target, source in zip(targets, sources):
                if re.fullmatch(r"\d+'[bh][0-9a-fA-F]+", source):
                    raise PathError(f"{path}: {target} is tied to the constant {source}")
                aliases[_net(target)] = _net(source)
        elif instance and instance.group(1) not in ("module", "input", "output", "wire", "assign"):
            cell, name, connections = instance.groups()
            pins = {port: _net(net) for port, net in _CONNECT.findall(connections)}
            if not pins:
                raise PathError(f"{path}: instance {name} of {cell} connects no pin")
            instances.append(Instance(_net(name), cell, pins))
        else:
            raise PathError(f"{path}: cannot read the statement {' '.join(statement.split())[:60]!r}")
    if not inputs or not outputs or not instances:
        raise PathError(f"{path}: {len(inputs)} inputs, {len(outputs)} outputs and "
                        f"{len(instances)} instances")
    return Design(modules[0], inputs, outputs, instances, aliases)


# ------------------------------------------------------------------------------
#  Logic, many vectors at once
# ------------------------------------------------------------------------------

def evaluate(design, views, levels):
    """Every net's level from the inputs' levels (uint8 arrays), in topological order."""
    values = {name: np.asarray(value, dtype=np.uint8) for name, value in levels.items()}
    missing = [name for name in design.inputs if name not in values]
    if missing:
        raise PathError(f"{design.top}: no level for {', '.join(missing)}")
    pending = list(design.instances)
    while pending:
        progress = []
        for instance in pending:
            inputs, functions = views[instance.cell]
            nets = [_resolve(design, instance.pins[pin]) for pin in inputs]
            if all(net in values for net in nets):
                pins = dict(zip(inputs, (values[net] for net in nets)))
                for output, function in functions.items():
                    values[instance.pins[output]] = np.asarray(
                        cells.evaluate(function, pins), dtype=np.uint8)
                progress.append(instance)
        if not progress:
            raise PathError(f"{design.top}: a loop or an undriven net at "
                            f"{', '.join(instance.name for instance in pending)}")
        pending = [instance for instance in pending if instance not in progress]
    for target in design.aliases:
        values[target] = values[_resolve(design, target)]
    return values


def _resolve(design, net):
    seen = set()
    while net in design.aliases:
        if net in seen:
            raise PathError(f"{design.top}: assignments loop at {net}")
        seen.add(net)
        net = design.aliases[net]
    return net


@dataclass
class TimedPath:
    start: str                        # input bit
    end: str                          # output bit
    pins: list                        # instance pins along the path, as OpenSTA names them
    arrival: float                    # s, the worst arrival that OpenSTA reported
    slews: list = field(default_factory=list)     # s, along the path


def path_nets(design, path):
    """Nets that the path passes, from its start to its end."""
    nets = [path.start]
    by_name = {instance.name: instance for instance in design.instances}
    for pin in path.pins:
        name, _, port = pin.rpartition("/")
        instance = by_name.get(name)
        if instance is None or port not in instance.pins:
            raise PathError(f"{design.top}: path pin {pin} is not in the netlist")
        net = _resolve(design, instance.pins[port])
        if net != nets[-1]:
            nets.append(net)
    if _resolve(design, path.end) != nets[-1]:
        nets.append(_resolve(design, path.end))
    return nets


def side_nets(design, views, path):
    """Nets of the inputs of the path's cells that the path does not pass through."""
    by_name = {instance.name: instance for instance in design.instances}
    sides = []
    for pin in path.pins:
        name, _, port = pin.rpartition("/")
        instance = by_name[name]
        inputs, _ = views[instance.cell]
        if port in inputs:
            sides += [_resolve(design, instance.pins[other]) for other in inputs if other != port]
    return sides


def watched_sides(design, views, path, vector):
    """Side nets of the path's cells that a cell drives, with the level that the vector
    holds each at; side nets on primary inputs sit on ideal sources."""
    levels = {name: np.array([level], np.uint8) for name, level in vector.items()}
    levels[path.start] = np.array([0], np.uint8)
    values = evaluate(design, views, levels)
    inputs = {_resolve(design, name) for name in design.inputs}
    return sorted({(net, int(values[net][0])) for net in side_nets(design, views, path)
                   if net not in inputs})


def sensitise(design, views, path, draws=SEARCH_DRAWS, seed=SEARCH_SEED, require=None):
    """A side vector under which every net of the path follows its start while every
    other input of its cells ends at the level it started from, with the sense of
    the end against the start, or None. require maps nets to the level at which
    the vector must hold them.

    All side vectors are tried when there are few side inputs, otherwise a
    fixed count drawn with a fixed seed; the first one that works is kept. The
    check is static, so a side net in the start's fan-out may still glitch,
    which the transient measures.
    """
    sides = [name for name in design.inputs if name != path.start]
    if len(sides) > SEARCH_SIDES:
        raise PathError(f"{design.top}: {len(sides)} side inputs, more than the {SEARCH_SIDES} "
                        f"that a drawn vector sets")
    if len(sides) <= 16:
        codes = np.arange(1 << len(sides), dtype=np.int64)
    else:
        codes = np.random.default_rng(seed).integers(0, 1 << 62, draws, dtype=np.int64)
    levels = {name: ((codes >> index) & 1).astype(np.uint8) for index, name in enumerate(sides)}
    nets = path_nets(design, path)
    low = evaluate(design, views, dict(levels, **{path.start: np.zeros(len(codes), np.uint8)}))
    high = evaluate(design, views, dict(levels, **{path.start: np.ones(len(codes), np.uint8)}))
    follows = np.ones(len(codes), dtype=bool)
    for net in nets:
        follows &= low[net] != high[net]

    # Every other input of a cell on the path must end where it started, so that
    # the edge passes through the path's own pins and not round a reconvergence.
    for net in side_nets(design, views, path):
        follows &= low[net] == high[net]
    for net, level in (require or {}).items():
        follows &= (low[net] == level) & (high[net] == level)
    hits = np.nonzero(follows)[0]
    if len(hits) == 0:
        return None
    chosen = hits[0]
    vector = {name: int(levels[name][chosen]) for name in sides}
    follows = bool(high[path.end][chosen])
    return vector, follows


# ------------------------------------------------------------------------------
#  OpenSTA
# ------------------------------------------------------------------------------

def _sta(lib, mapped, top, slew, load, units, mode, folder, requests=""):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    requests_path = folder / f"{top}.{mode}.requests"
    requests_path.write_text(requests)
    output = folder / f"{top}.{mode}.out"

    # reports of an earlier run must never be read as this one's
    for old in [folder / f"{top}.{mode}.log", *folder.glob(f"{top}.{mode}.out*")]:
        old.unlink(missing_ok=True)
    time_unit, capacitance_unit = units
    settings = dict(EBBCURRENT_LIB=str(Path(lib).resolve()),
                    EBBCURRENT_NETLIST=str(Path(mapped).resolve()), EBBCURRENT_TOP=top,
                    EBBCURRENT_SLEW=f"{slew / time_unit:.9g}",
                    EBBCURRENT_LOAD=f"{load / capacitance_unit:.9g}", EBBCURRENT_MODE=mode,
                    EBBCURRENT_REQUESTS=str(requests_path), EBBCURRENT_OUTPUT=str(output))
    try:
        opensta.run(STA_SCRIPT, settings, folder / f"{top}.{mode}.log")
    except opensta.OpenStaError as error:
        raise PathError(f"{top} ({mode}): {error}") from None
    if mode == "list":
        if not output.is_file():
            raise PathError(f"OpenSTA on {top} ({mode}) wrote no {output.name}")
        return output.read_text()
    return ""


def worst_paths(lib, mapped, top, slew, load, units, folder, count):
    """The worst paths that OpenSTA reports, worst first, with their pins."""
    text = _sta(lib, mapped, top, slew, load, units, "list", folder, f"{count}\n")
    try:
        report = json.loads(text)
        checks = report["checks"]
    except (ValueError, KeyError, TypeError) as error:
        raise PathError(f"OpenSTA on {top}: unreadable path report ({error})") from None
    found = []
    for check in checks:
        try:
            points = check["source_path"]
            start, end = check["startpoint"], check["endpoint"]
            pins = [point["pin"] for point in points if point.get("instance")]
            arrival = float(points[-1]["arrival"])
            slews = [float(point["slew"]) for point in points]
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise PathError(f"OpenSTA on {top}: a path lacks {error}") from None
        found.append(TimedPath(start, end, pins, arrival, slews))
    if not found:
        raise PathError(f"OpenSTA on {top}: no path reported")
    return found


@dataclass
class Timed:
    arrival: float                    # s, at the path's end
    stages: list                      # report_dcalc of each stage, a list of DcalcArc each


def stage_pins(path):
    """The (input, output) pins of each cell along a path."""
    pairs = list(zip(path.pins[0::2], path.pins[1::2]))
    if len(path.pins) % 2 or any(first.rpartition("/")[0] != second.rpartition("/")[0]
                                 for first, second in pairs):
        raise PathError(f"path from {path.start} to {path.end}: pins {' '.join(path.pins)} do "
                        "not pair into the input and output of each cell")
    return pairs


def timed_arrivals(lib, mapped, top, slew, load, units, folder, cases):
    """OpenSTA's arrival at each case's end through its path's pins, with the side
    inputs set by set_case_analysis, and the delay calculation of each stage under
    the same constants. cases holds (path, vector, start_rises, end_rises)."""
    lines = []
    for path, vector, start_rises, end_rises in cases:
        _check_sides(path, vector)
        stage_pins(path)
        constants = ",".join(f"{name}={level}" for name, level in vector.items()) or "-"
        lines.append(f"{path.start} {_edge(start_rises)} {path.end} {_edge(end_rises)} "
                     f"{constants} {' '.join(path.pins)}")
    _sta(lib, mapped, top, slew, load, units, "time", folder, "\n".join(lines) + "\n")
    found = []
    for number, (path, *_) in enumerate(cases):
        report = Path(folder) / f"{top}.time.out.{number}"
        try:
            checks = json.loads(report.read_text())["checks"]
            arrival = float(checks[0]["source_path"][-1]["arrival"])
        except (OSError, ValueError, KeyError, IndexError, TypeError) as error:
            raise PathError(f"OpenSTA on {top}: request {number} gave no arrival ({error})") from None
        stages = []
        for index, (first, second) in enumerate(stage_pins(path)):
            where = f"OpenSTA on {top}: request {number}, report_dcalc of {first} to {second}"
            try:
                text = report.with_name(f"{report.name}.dcalc.{index}").read_text()
            except OSError as error:
                raise PathError(f"{where} is missing ({error})") from None
            stages.append(read_dcalc(text, units, where))
        found.append(Timed(arrival, stages))
    return found


# ------------------------------------------------------------------------------
#  Own arcs, free of OpenSTA's slew merge
# ------------------------------------------------------------------------------

# OpenSTA 3.1.0 gives an output pin the largest slew of every arc into it, the
# when states that set_case_analysis disables among them, and times the next
# stage at that slew. The arrival along each path's own arcs is computed here
# so that a miss can be told apart as the Liberty's or the timer's.

TABLES     = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
AXES       = ("input_net_transition", "total_output_net_capacitance")
STA_MATCH  = 0.05e-12                 # s, OpenSTA's six printed decimals carried through a table
STA_DIGITS = 1e-3                     # share, rounding of the four digits of a JSON arrival


@dataclass(frozen=True)
class ArcTable:
    cell:   str
    pin:    str                       # related pin
    output: str
    when:   str
    sense:  str
    tables: dict                      # cell_rise ... -> (slews s, loads F, values s)


def read_arc_tables(lib):
    """The delay and transition tables of every timing group of a Liberty."""
    try:
        library = liberty._parsed(lib)
        scales = liberty._unit_scales(library, lib)
    except liberty.LibertyError as error:
        raise PathError(str(error)) from None
    axes = {liberty._name(template): tuple(str(template[name]).strip('"')
                                           for name in ("variable_1", "variable_2"))
            for template in library.get_groups("lu_table_template")}
    found = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related, sense, when = timing["related_pin"], timing["timing_sense"], timing["when"]
                where = f"{lib}: cell {liberty._name(cell)} pin {liberty._name(pin)}"
                if related is None or sense is None:
                    raise PathError(f"{where}: a timing group has no related_pin or timing_sense")
                related = str(related).strip('"')
                where += f" timing from {related}"
                tables = {}
                for name in TABLES:
                    groups = timing.get_groups(name)
                    if len(groups) != 1:
                        raise PathError(f"{where}: {len(groups)} {name} tables, one expected")
                    template = liberty._name(groups[0])
                    if axes.get(template) != AXES:
                        raise PathError(f"{where}: {name} template {template} is not indexed by "
                                        f"{' and '.join(AXES)}")
                    try:
                        slews = liberty._array(groups[0], "index_1", scales["time"], where)
                        loads = liberty._array(groups[0], "index_2", scales["capacitance"], where)
                        values = np.asarray(groups[0].get_array("values"), dtype=float)
                    except (liberty.LibertyError, TypeError, ValueError, AttributeError):
                        raise PathError(f"{where}: {name} is garbled") from None
                    if values.shape != (len(slews), len(loads)) or \
                            list(slews) != sorted(set(slews)) or list(loads) != sorted(set(loads)):
                        raise PathError(f"{where}: {name} holds {values.shape} values on "
                                        f"{len(slews)} x {len(loads)} indices, or an index "
                                        "does not rise")
                    tables[name] = (slews, loads, values * scales["time"])
                found.append(ArcTable(liberty._name(cell), related,
                                      liberty._name(pin), str(when).strip('"') if when else "",
                                      str(sense).strip('"'), tables))
    if not found:
        raise PathError(f"{lib}: no timing group")
    return found


def _axis(index, value):
    if len(index) == 1:
        return 0, 0.0
    position = int(np.searchsorted(index, value, side="right")) - 1
    position = min(max(position, 0), len(index) - 2)
    return position, (value - index[position]) / (index[position + 1] - index[position])


def table_value(table, slew, load):
    """A table at a slew and load: bilinear inside the grid and carried on from the
    edge cell outside it, as OpenSTA reads Liberty tables."""
    slews, loads, values = table
    i, u = _axis(slews, slew)
    j, v = _axis(loads, load)
    last_i, last_j = len(slews) - 1, len(loads) - 1
    return float((1 - u) * (1 - v) * values[i][j] + (1 - u) * v * values[i][min(j + 1, last_j)]
                 + u * (1 - v) * values[min(i + 1, last_i)][j]
                 + u * v * values[min(i + 1, last_i)][min(j + 1, last_j)])


@dataclass(frozen=True)
class DcalcArc:
    cell:         str
    sense:        str
    rises:        bool                # input edge
    output_rises: bool
    slew:         float               # s, OpenSTA's input transition
    load:         float               # F
    delay:        float               # s
    transition:   float               # s, output


_NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
_DCALC_ARC = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])")
_DCALC_VALUE = re.compile(r"(?:-+|\|)\s+(input_net_transition|total_output_net_capacitance) = "
                          + _NUMBER + r"|(Delay|Slew) = " + _NUMBER)
_DCALC_OTHER = re.compile(r"Library: \S+|Arc type: \S+|P = \S+ V = \S+ T = \S+|\.+|v\s+-+"
                          r"|\|(\s+" + _NUMBER + r")+|" + _NUMBER + r" \|(\s+" + _NUMBER + r")+"
                          r"|(Table value|PVT scale factor|Driver waveform slew) = " + _NUMBER)


def read_dcalc(text, units, where):
    """The arcs of OpenSTA's report_dcalc between two pins of a cell, with the first
    input transition, load, delay and slew that each arc prints."""
    time_unit, capacitance_unit = units
    arcs, cell, sense, current = [], None, None, None
    for line in text.splitlines():
        line = line.strip()
        if not line or _DCALC_OTHER.fullmatch(line):
            continue
        if line.startswith("Cell: "):
            cell, sense = line.split()[1], None
        elif line.startswith("Arc sense: "):
            sense = line.split()[2]
        elif found := _DCALC_ARC.fullmatch(line):
            if cell is None or sense is None:
                raise PathError(f"{where}: arc {line} before its cell and sense")
            current = {"cell": cell, "sense": sense, "rises": found[2] == "^",
                       "output_rises": found[4] == "^"}
            arcs.append(current)
        elif found := _DCALC_VALUE.fullmatch(line):
            if current is None:
                raise PathError(f"{where}: {line} before any arc")
            name, value = (found[1], found[2]) if found[1] else (found[3], found[4])
            current.setdefault(name, float(value))
        else:
            raise PathError(f"{where}: unparsed line {line!r}")
    if not arcs:
        raise PathError(f"{where}: no arc")
    names = {"input_net_transition": ("slew", time_unit),
             "total_output_net_capacitance": ("load", capacitance_unit),
             "Delay": ("delay", time_unit), "Slew": ("transition", time_unit)}
    read = []
    for arc in arcs:
        missing = [name for name in names if name not in arc]
        if missing:
            raise PathError(f"{where}: an arc prints no {', '.join(missing)}")
        read.append(DcalcArc(arc["cell"], arc["sense"], arc["rises"], arc["output_rises"],
                             **{field: arc[name] * scale for name, (field, scale) in names.items()}))
    return read


@dataclass(frozen=True)
class OwnStage:
    instance:       str
    group:          ArcTable          # timing group whose when state holds
    rises:          bool              # input edge
    output_rises:   bool
    load:           float             # F, OpenSTA's
    slew:           float             # s, input transition along the own arcs
    delay:          float             # s
    transition:     float             # s
    sta_slew:       float             # s, OpenSTA's input transition
    sta_delay:      float             # s
    sta_transition: float             # s, OpenSTA's output transition of the arc, unmerged


@dataclass
class OwnPath:
    arrival: float                    # s
    stages:  list


def walk(design, views, path, vector, start_rises):
    """Every net's levels before and after the start's edge under the vector, the index
    of the level after it, and each cell along the path as (where, instance, input
    pin, output pin); each cell's input and output must both switch."""
    levels = {name: np.array([level, level], np.uint8) for name, level in vector.items()}
    levels[path.start] = np.array([0, 1], np.uint8)
    values = evaluate(design, views, levels)
    by_name = {instance.name: instance for instance in design.instances}

    found = []
    for first, second in stage_pins(path):
        name, _, port = first.rpartition("/")
        output = second.rpartition("/")[2]
        instance = by_name.get(name)
        where = f"{design.top}: stage {first} to {second} of {path.start} to {path.end}"
        if instance is None or port not in instance.pins or output not in instance.pins:
            raise PathError(f"{where}: not in the netlist")
        nets = [_resolve(design, instance.pins[pin]) for pin in (port, output)]
        if any(values[net][0] == values[net][1] for net in nets):
            raise PathError(f"{where}: the vector does not carry the edge through it")
        found.append((where, instance, port, output))
    return values, int(start_rises), found


def own_arrival(design, views, arcs, path, vector, start_rises, timed, slew):
    """Arrival at a path's end from the timing group of each stage whose when state
    holds under the vector, each at the transition of the stage before on its own
    arc and at OpenSTA's load, from the design input's transition.

    Each stage's group must give OpenSTA's own delay and slew at OpenSTA's input
    transition, and the delays OpenSTA's arrival, so that the tables, the group
    and the load are known to be the ones OpenSTA timed.
    """
    if len(timed.stages) != len(path.pins) // 2:
        raise PathError(f"path from {path.start} to {path.end}: {len(timed.stages)} reported "
                        f"stages for {len(path.pins) // 2} cells")
    values, final, cells_along = walk(design, views, path, vector, start_rises)

    stages, arrival, own_slew = [], 0.0, slew
    for (where, instance, port, output), reported in zip(cells_along, timed.stages):
        name = instance.name
        inputs, _ = views[instance.cell]
        nets = {pin: _resolve(design, instance.pins[pin]) for pin in (*inputs, output)}
        rises = bool(values[nets[port]][final])
        output_rises = bool(values[nets[output]][final])

        # the group whose when state holds
        pins = {pin: values[nets[pin]][final:final + 1] for pin in inputs}
        try:
            groups = [group for group in arcs if (group.cell, group.pin, group.output) ==
                      (instance.cell, port, output) and
                      (not group.when or int(cells.evaluate(group.when, pins)[0]))]
        except cells.LogicError as error:
            raise PathError(f"{where}: {error}") from None
        if len(groups) != 1:
            raise PathError(f"{where}: {len(groups)} timing groups of {instance.cell} hold "
                            f"under the vector, one expected")
        group = groups[0]
        delay_table = group.tables[f"cell_{_edge(output_rises)}"]
        slew_table = group.tables[f"{_edge(output_rises)}_transition"]

        # OpenSTA's load, and its own delay and slew on this group
        edges = [arc for arc in reported if (arc.rises, arc.output_rises) == (rises, output_rises)
                 and arc.cell == instance.cell]
        loads = {arc.load for arc in reported if arc.output_rises == output_rises}
        if not edges or len(loads) != 1:
            raise PathError(f"{where}: report_dcalc holds {len(edges)} arcs from "
                            f"{_edge(rises)} to {_edge(output_rises)} and {len(loads)} loads")
        matched = [arc for arc in edges
                   if abs(table_value(delay_table, arc.slew, arc.load) - arc.delay) <= STA_MATCH
                   and abs(table_value(slew_table, arc.slew, arc.load) - arc.transition)
                   <= STA_MATCH]
        if not matched:
            raise PathError(f"{where}: the group when {group.when or '(none)'} does not give "
                            f"OpenSTA's delay of {edges[0].delay * 1e12:.3f} ps at its "
                            f"{edges[0].slew * 1e12:.3f} ps and {edges[0].load * 1e15:.3f} fF")
        load = loads.pop()

        delay = table_value(delay_table, own_slew, load)
        transition = table_value(slew_table, own_slew, load)
        stages.append(OwnStage(name, group, rises, output_rises, load, own_slew, delay, transition,
                               matched[0].slew, matched[0].delay, matched[0].transition))
        arrival += delay
        own_slew = transition

    if abs(stages[0].sta_slew - slew) > STA_MATCH:
        raise PathError(f"{design.top}: OpenSTA's first stage of {path.start} to {path.end} sees "
                        f"{stages[0].sta_slew * 1e12:.3f} ps, not the input's {slew * 1e12:.3f} ps")
    summed = sum(stage.sta_delay for stage in stages)
    if abs(summed - timed.arrival) > STA_DIGITS * abs(timed.arrival) + STA_MATCH * len(stages):
        raise PathError(f"{design.top}: OpenSTA's stage delays of {path.start} to {path.end} sum "
                        f"to {summed * 1e12:.3f} ps, its arrival is {timed.arrival * 1e12:.3f} ps")
    return OwnPath(arrival, stages)


# ------------------------------------------------------------------------------
#  ngspice
# ------------------------------------------------------------------------------

def spice_job(design, netlists, cases, corner_name, header, slew, load, waveform, stages=()):
    """One deck of the whole design, one transient a case: the side inputs at their levels
    and the start input ramping, the output's arrival measured at 50% of VDD.

    A case is (path, vector, start rises, end rises, expected arrival, fastest edge,
    watched sides), the last being (net, level) pairs whose extreme toward the other
    rail is measured between the start's and the end's 50% crossings. stages holds
    the StageMeasure of the cases whose every stage node is saved and measured.
    """
    strays = sorted({measure.case for measure in stages} - set(range(len(cases))))
    if strays:
        raise PathError(f"{design.top}: stage measurements of cases {strays}, the deck holds "
                        f"{len(cases)}")
    vdd = spice.corner(corner_name).vdd
    ramp = waveform.ramp_time(slew)
    lines = [f"Vdd vdd 0 {vdd:g}"]
    sources = {name: f"in{position}" for position, name in enumerate(design.inputs)}
    for name, source in sources.items():
        lines.append(f"V{source} {_node(name)} 0 pulse(0 0 10p 1p 1p 1n 4n)")
    for name in design.outputs:
        lines.append(f"Cload_{_node(name)} {_node(name)} 0 {load:.6g}")
    for instance in design.instances:
        cell = netlists[instance.cell]
        ports = [POWER.get(port) or _node(_resolve(design, instance.pins[port]))
                 for port in cell.ports]
        lines.append(f"X{_node(instance.name)} {' '.join(ports)} {instance.cell}")
    for target in design.aliases:
        lines.append(f"Ralias_{_node(target)} {_node(target)} {_node(_resolve(design, target))} 1m")

    # only the path ends, the watched sides and the measured stage nodes are kept,
    # which halves the run and its memory on the adder
    kept = {_node(node) for path, *_ in cases for node in (path.start, path.end)}
    kept |= {_node(net) for *_, watched in cases for net, _ in watched}
    kept |= {node for measure in stages for node in (measure.input, measure.output)}
    control, names, sides = [f"save {' '.join(f'v({node})' for node in sorted(kept))}"], [], []
    for number, (path, vector, start_rises, ends_rising, expected, fastest, watched) in \
            enumerate(cases):
        _check_sides(path, vector, design.inputs)
        for name, source in sources.items():
            if name == path.start:
                low, high = (0, vdd) if start_rises else (vdd, 0)
                control.append(f"alter @v{source}[pulse] = [ {low:g} {high:g} 10p {ramp:.6e} "
                               f"{ramp:.6e} 1 2 ]")
            else:
                level = vdd * vector[name]
                control.append(f"alter @v{source}[pulse] = [ {level:g} {level:g} 10p 1p 1p 1 2 ]")
        stop = 10e-12 + ramp + RUN_SPAN * max(expected, ramp)
        step = spice.max_step(ramp, fastest)
        control.append(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")
        edge, end_edge = _edge(start_rises), _edge(ends_rising)
        name = f"arrival{number}"
        control.append(f"meas tran {name} trig v({_node(path.start)}) val={vdd / 2:g} {edge}=1 "
                       f"targ v({_node(path.end)}) val={vdd / 2:g} {end_edge}=1")
        control.append(f'echo "{name} $&{name}" >> arrivals.dat')
        names.append(name)

        # side inputs between the two crossings that the arrival spans
        if watched:
            first, last = f"window_first{number}", f"window_last{number}"
            control.append(f"meas tran {first} when v({_node(path.start)})={vdd / 2:g} {edge}=1")
            control.append(f"meas tran {last} when v({_node(path.end)})={vdd / 2:g} {end_edge}=1")
            control.append(f'echo "{first} $&{first}" >> sides.dat')
            control.append(f'echo "{last} $&{last}" >> sides.dat')
            for index, (net, level) in enumerate(watched):
                side = f"side{number}_{index}"
                extreme = "max" if level == 0 else "min"
                control.append(f"meas tran {side} {extreme} v({_node(net)}) from=$&{first} "
                               f"to=$&{last}")
                control.append(f'echo "{side} $&{side}" >> sides.dat')
                sides.append(SideWatch(number, net, level, side, first, last))

        # every stage node of the case
        for measure in (measure for measure in stages if measure.case == number):
            control += measure.lines
            control += [f'echo "{name} $&{name}" >> stages.dat'
                        for name in measure.names()]

    subckts = "\n".join(netlist.subckt_text(netlists[cell]).rstrip()
                        for cell in sorted({instance.cell for instance in design.instances}))
    deck = spice.render("design_paths.sp", design=design.top, corner=corner_name,
                        model_header=header.rstrip(), subckts=subckts, circuit="\n".join(lines),
                        control="\n".join(control))
    outputs = {"arrivals.dat": 0, **({"sides.dat": 0} if sides else {}),
               **({"stages.dat": 0} if stages else {})}
    return spice.Job(name=f"paths {design.top} {corner_name}", deck=deck, outputs=outputs,
                     points=len(cases)), names, sides


@dataclass(frozen=True)
class SideWatch:
    case:   int                       # number of the case in its deck
    net:    str
    level:  int                       # level that the vector holds it at
    name:   str                       # its measurement
    first:  str                       # measurement of the start's crossing
    last:   str                       # measurement of the end's crossing


def side_moves(sides, values, vdd):
    """Largest move of a held side input toward the other rail of each case, as a share
    of VDD with its net; a move to SIDE_LIMIT or past it fails, because the arrival
    is then not that of the path timed under the case analysis."""
    found = {}
    for side in sides:
        try:
            first, last, extreme = values[side.first], values[side.last], values[side.name]
        except KeyError as error:
            raise PathError(f"no side measurement {error}") from None
        if not first < last:
            raise PathError(f"{side.net}: the window from {first:.4e} s to {last:.4e} s "
                            "is empty")
        move = extreme / vdd if side.level == 0 else (vdd - extreme) / vdd
        if move >= SIDE_LIMIT:
            raise PathError(f"side input {side.net}, held at {side.level}, reaches {extreme:.4f} V "
                            f"between the start's and the end's crossings, {100 * move:.1f}% of "
                            "VDD toward the other rail, so the vector does not hold the path; "
                            "no path is put in its place")
        if side.case not in found or move > found[side.case][0]:
            found[side.case] = (move, side.net)
    return found


def _edge(rises):
    return "rise" if rises else "fall"


def fastest_edge(path):
    """Half the fastest slew along a path, which sets its transient's step."""
    if not path.slews:
        raise PathError(f"path from {path.start} to {path.end} has no slew")
    return 0.5 * min(path.slews)


def _check_sides(path, vector, inputs=None):
    """A case must not hold its start and, given the design's inputs, must set every
    other one, so that only the path switches."""
    if path.start in vector:
        raise PathError(f"{path.start} is the start of its path and cannot be held")
    if inputs is not None:
        missing = [name for name in inputs if name != path.start and name not in vector]
        if missing:
            raise PathError(f"path from {path.start} to {path.end}: side inputs "
                            f"{', '.join(missing)} are not set")


def _node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# ------------------------------------------------------------------------------
#  Figure
# ------------------------------------------------------------------------------

def error_pct(timed, simulated):
    """OpenSTA's arrival against ngspice's, in percent of ngspice's."""
    if not (np.isfinite(timed) and np.isfinite(simulated)) or simulated <= 0:
        raise PathError(f"cannot compare an arrival of {timed} with {simulated}")
    return 100.0 * abs(timed - simulated) / simulated


def merge_share(timed, own, simulated):
    """Share of OpenSTA's error against ngspice that the slew merge makes, or None
    where OpenSTA has none."""
    if not all(np.isfinite(value) for value in (timed, own, simulated)):
        raise PathError(f"cannot share an error among {timed}, {own} and {simulated}")
    if timed == simulated:
        return None
    return (timed - own) / (timed - simulated)


def worst(comparisons, key="error_pct"):
    """The comparison of largest error under key, whatever their order."""
    if not comparisons:
        raise PathError("no path was compared")
    return max(comparisons, key=lambda entry: entry[key])


# ------------------------------------------------------------------------------
#  Paths kept of each design
# ------------------------------------------------------------------------------

@dataclass
class Conditions:
    slew: float                       # s, at every input
    load: float                       # F, on every output
    units: tuple                      # the library's time and capacitance units, s and F


@dataclass
class Chosen:
    lib: Path
    mapped: Path
    design: Design
    views: dict
    reported: list                    # TimedPath, worst first
    kept: list                        # (path, vector, end follows)
    skipped: list                     # reported paths that no vector sensitises


def true_paths(design, views, reported, needed):
    """The first reported paths that a side vector sensitises, and the false ones skipped."""
    kept, skipped, seen = [], [], set()
    for path in reported:
        key = (path.start, path.end, tuple(path.pins))
        if key in seen:
            continue
        seen.add(key)
        found = sensitise(design, views, path)
        if found is None:
            skipped.append(path)
            continue
        kept.append((path, *found))
        if len(kept) == needed:
            return kept, skipped
    raise PathError(f"{design.top}: {len(kept)} true paths among {len(seen)} reported, "
                    f"{needed} needed")


def choose_paths(lib, mapped, conditions, folder, needed, reported_count):
    """A design's worst true paths among those that OpenSTA reports."""
    design = read_mapped(mapped)
    views = liberty.read_functions(lib)
    unknown = sorted({instance.cell for instance in design.instances} - set(views))
    if unknown:
        raise PathError(f"{design.top}: {', '.join(unknown)} not in {lib}")
    reported = worst_paths(lib, mapped, design.top, conditions.slew, conditions.load,
                           conditions.units, folder, reported_count)
    kept, skipped = true_paths(design, views, reported, needed)
    return Chosen(Path(lib), Path(mapped), design, views, reported, kept, skipped)


# ------------------------------------------------------------------------------
#  Both states of a side pin
# ------------------------------------------------------------------------------

# The written capacitance of xnor2_1 B is the larger of its two states of A,
# so a compared path must pass B in each of them.
STATE_CELL = "sky130_fd_sc_hd__xnor2_1"
STATE_PIN  = "B"
STATE_SIDE = "A"


@dataclass(frozen=True)
class StateHolder:
    top:      str
    path:     TimedPath
    vector:   dict
    instance: str
    level:    int                     # of the instance's side pin
    added:    bool                    # a case added for the state, not a worst true path


def state_levels(design, views, path, vector, cell=STATE_CELL, pin=STATE_PIN, side=STATE_SIDE):
    """(instance, level of its side pin) for each instance of cell whose pin the path
    passes, under the vector."""
    by_name = {instance.name: instance for instance in design.instances}
    passed = [by_name[name] for name, _, port in (entry.rpartition("/") for entry in path.pins)
              if port == pin and name in by_name and by_name[name].cell == cell]
    if not passed:
        return []
    levels = {name: np.array([level], np.uint8) for name, level in vector.items()}
    levels[path.start] = np.array([0], np.uint8)
    values = evaluate(design, views, levels)
    return [(instance.name, int(values[_resolve(design, instance.pins[side])][0]))
            for instance in passed]


def _state_search(design, views, path, level, cell, pin, side):
    """A vector that sensitises the path with the side pin of one of its instances of
    cell at level, as (instance, vector, end follows), or None."""
    by_name = {instance.name: instance for instance in design.instances}
    for entry in path.pins:
        name, _, port = entry.rpartition("/")
        instance = by_name.get(name)
        if port != pin or instance is None or instance.cell != cell:
            continue
        found = sensitise(design, views, path,
                          require={_resolve(design, instance.pins[side]): level})
        if found is not None:
            return (name, *found)
    return None


def cover_states(chosen, cell=STATE_CELL, pin=STATE_PIN, side=STATE_SIDE):
    """Holders of each level of side at a passed pin of cell among the kept paths of
    the chosen designs (top -> Chosen). A level that none holds gets the first path,
    design by design, the kept ones before the other reported ones, that a vector
    sensitises with it; that case is added to its design's kept paths. A level that
    no reported path of any design can hold fails."""
    holders = {0: [], 1: []}
    for top, item in chosen.items():
        for path, vector, _ in item.kept:
            for instance, level in state_levels(item.design, item.views, path, vector, cell,
                                                pin, side):
                holders[level].append(StateHolder(top, path, vector, instance, level, False))

    for level in (0, 1):
        if holders[level]:
            continue
        for top, item in chosen.items():
            seen, found = set(), None
            for path in [path for path, *_ in item.kept] + item.reported:
                key = (path.start, path.end, tuple(path.pins))
                if key in seen:
                    continue
                seen.add(key)
                found = _state_search(item.design, item.views, path, level, cell, pin, side)
                if found is not None:
                    instance, vector, follows = found
                    item.kept.append((path, vector, follows))
                    holders[level].append(StateHolder(top, path, vector, instance, level, True))
                    break
            if found is not None:
                break
        else:
            raise PathError(f"no reported path of {', '.join(chosen) or 'any design'} passes "
                            f"{cell} {pin} with {side} at {level} under any vector, so the "
                            f"written capacitance of {pin} in that state is never timed")
    return holders


# ------------------------------------------------------------------------------
#  One design against ngspice
# ------------------------------------------------------------------------------

def compare_chosen(item, conditions, folder, corner_name, header, waveform, build,
                   netlists=None):
    """OpenSTA against ngspice on a design's kept paths, both edges of each start, with
    the arrival along each path's own arcs.

    netlists maps cell names to the netlists simulated, the kit's where it is None.
    """
    design, views, lib, mapped = item.design, item.views, item.lib, item.mapped

    # both edges of each start
    cases = []
    for path, vector, end_follows in item.kept:
        for start_rises in (True, False):
            cases.append((path, vector, start_rises, end_follows == start_rises))
    timed = timed_arrivals(lib, mapped, design.top, conditions.slew, conditions.load,
                           conditions.units, folder, cases)

    # the same arcs without the merge
    arcs = read_arc_tables(lib)
    own = [own_arrival(design, views, arcs, path, vector, rises, found, conditions.slew)
           for (path, vector, rises, _), found in zip(cases, timed)]

    # the same vectors in ngspice
    netlists = _netlists(design, netlists)
    deck_cases = []
    for (path, vector, rises, end_rises), found in zip(cases, timed):
        deck_cases.append((path, vector, rises, end_rises, found.arrival, fastest_edge(path),
                           watched_sides(design, views, path, vector)))
    job, names, sides = spice_job(design, netlists, deck_cases, corner_name, header,
                                  conditions.slew, conditions.load, waveform)
    [result] = spice.run_jobs([job], header, build)
    simulated = verify.read_named_values(result.path("arrivals.dat"), names)
    wanted = sorted({name for side in sides for name in (side.first, side.last, side.name)})
    measured = verify.read_named_values(result.path("sides.dat"), wanted) if sides else {}
    try:
        moves = side_moves(sides, measured, spice.corner(corner_name).vdd)
    except PathError as error:
        raise PathError(f"{design.top}: {error}") from None

    comparisons = []
    for number, ((path, vector, rises, end_rises), found, along, name, deck_case) in \
            enumerate(zip(cases, timed, own, names, deck_cases)):
        move, net = moves.get(number, (0.0, None))
        comparisons.append({"design": design.top, "start": path.start, "end": path.end,
                            "edge": _edge(rises), "timed": found.arrival, "own": along.arrival,
                            "simulated": simulated[name], "vector": vector,
                            "pins": len(path.pins) // 2,
                            "error_pct": error_pct(found.arrival, simulated[name]),
                            "own_error_pct": error_pct(along.arrival, simulated[name]),
                            "side_move_pct": 100 * move, "side_net": net,
                            "case": deck_case, "own_path": along})
    return comparisons


def _netlists(design, netlists):
    """The netlist of every cell of the design, the kit's where netlists is None."""
    used = sorted({instance.cell for instance in design.instances})
    if netlists is None:
        netlists = {cell: netlist.read_cell(cell) for cell in used}
    missing = [cell for cell in used if cell not in netlists]
    if missing:
        raise PathError(f"{design.top}: no netlist for {', '.join(missing)}")
    return netlists


def compare_design(lib, mapped, conditions, folder, corner_name, header, waveform, build,
                   needed, reported_count, netlists=None):
    """compare_chosen on a design's worst true paths alone."""
    item = choose_paths(lib, mapped, conditions, folder, needed, reported_count)
    return (compare_chosen(item, conditions, folder, corner_name, header, waveform, build,
                           netlists), item.skipped)


# ------------------------------------------------------------------------------
#  The worst path stage by stage
# ------------------------------------------------------------------------------

# The stage deck is the path deck's case with more nodes saved, so the two
# transients are the same and their arrivals must agree.
DECK_MATCH = 0.01e-12                 # s, the stage deck's arrival against the path deck's


@dataclass(frozen=True)
class StageNode:
    instance:     str
    input:        str                 # net
    output:       str                 # net
    rises:        bool                # input edge
    output_rises: bool


def stage_nodes(design, views, path, vector, start_rises):
    """The input and output net of each cell along a path, with the edge that each
    takes under the vector."""
    values, final, cells_along = walk(design, views, path, vector, start_rises)

    nodes, previous = [], _resolve(design, path.start)
    for where, instance, port, output in cells_along:
        source, target = (_resolve(design, instance.pins[pin]) for pin in (port, output))
        if source != previous:
            raise PathError(f"{where}: its input {source} is not the net {previous} before it")
        nodes.append(StageNode(instance.name, source, target, bool(values[source][final]),
                               bool(values[target][final])))
        previous = target
    if not nodes or previous != _resolve(design, path.end):
        raise PathError(f"{design.top}: the stages of {path.start} to {path.end} end at "
                        f"{previous}, not at the path's end")
    return nodes


@dataclass(frozen=True)
class StageMeasure:
    case:         int                 # number of the case in its deck
    index:        int                 # stage along the path
    instance:     str
    input:        str                 # node
    output:       str                 # node
    rises:        bool
    output_rises: bool
    delay:        str                 # measurement names
    slew:         str                 # of the input, the stage before's transition after the first
    transition:   str
    lines:        tuple               # meas lines of the deck

    def names(self):
        """Measurements that the stage's own lines define."""
        return [line.split()[2] for line in self.lines]


def _crossing(node, percent, vdd, rises):
    return f"v({node}) val={vdd * percent / 100:.6g} {_edge(rises)}=1"


def _transition_line(name, node, rises, vdd, thresholds):
    if rises:
        first = _crossing(node, thresholds.slew_lower_rise, vdd, True)
        last = _crossing(node, thresholds.slew_upper_rise, vdd, True)
    else:
        first = _crossing(node, thresholds.slew_upper_fall, vdd, False)
        last = _crossing(node, thresholds.slew_lower_fall, vdd, False)
    return f"meas tran {name} trig {first} targ {last}"


def stage_measures(case, nodes, vdd, thresholds):
    """Each stage's delay from its input's to its output's delay threshold and its
    output's time between the slew thresholds, with the first input's time as well,
    at the percentages of the Liberty header's thresholds."""
    measures = []
    for index, node in enumerate(nodes):
        source, target = _node(node.input), _node(node.output)
        lines = []
        if index == 0:
            slew = f"transition{case}_in"
            lines.append(_transition_line(slew, source, node.rises, vdd, thresholds))
        elif node.input != nodes[index - 1].output:
            raise PathError(f"stage {index} at {node.instance} starts at {node.input}, the stage "
                            f"before ends at {nodes[index - 1].output}")
        else:
            slew = measures[-1].transition
        delay, transition = f"delay{case}_{index}", f"transition{case}_{index}"
        input_pct = thresholds.input_rise if node.rises else thresholds.input_fall
        output_pct = thresholds.output_rise if node.output_rises else thresholds.output_fall
        lines.append(f"meas tran {delay} trig {_crossing(source, input_pct, vdd, node.rises)} "
                     f"targ {_crossing(target, output_pct, vdd, node.output_rises)}")
        lines.append(_transition_line(transition, target, node.output_rises, vdd, thresholds))
        measures.append(StageMeasure(case, index, node.instance, source, target, node.rises,
                                     node.output_rises, delay, slew, transition, tuple(lines)))
    return measures


@dataclass(frozen=True)
class SpiceStage:
    slew:       float                 # s, input, over the slew derate
    delay:      float                 # s
    transition: float                 # s, output, over the slew derate


def read_stages(path, measures, derate):
    """ngspice's stages of measures from a deck's stages.dat, with the transitions over
    the Liberty's slew_derate_from_library."""
    if not (np.isfinite(derate) and derate > 0):
        raise PathError(f"slew derate {derate} cannot scale a transition")
    names = [name for measure in measures for name in (measure.slew, measure.delay,
                                                       measure.transition)]
    try:
        values = verify.read_named_values(path, names)
    except spice.SimulationError as error:
        raise PathError(str(error)) from None

    found = []
    for measure in measures:
        slew, delay, transition = (values[name] for name in (measure.slew, measure.delay,
                                                             measure.transition))
        if not all(np.isfinite(value) for value in (slew, delay, transition)) or \
                slew <= 0 or transition <= 0:
            raise PathError(f"{path}: stage {measure.index} at {measure.instance} measures an "
                            f"input transition of {slew} s, a delay of {delay} s and an output "
                            f"transition of {transition} s")
        found.append(SpiceStage(slew / derate, delay, transition / derate))
    return found


def run_stages(job, names, measures, header, build, derate):
    """ngspice's arrivals of a stage deck by name, and its stages in the order of measures."""
    try:
        [result] = spice.run_jobs([job], header, build)
        arrivals = verify.read_named_values(result.path("arrivals.dat"), names)
    except spice.SimulationError as error:
        raise PathError(f"{job.name}: {error}") from None
    return arrivals, read_stages(result.path("stages.dat"), measures, derate)


@dataclass(frozen=True)
class StageRow:
    index:            int
    instance:         str
    cell:             str
    pin:              str
    output:           str
    rises:            bool
    output_rises:     bool
    sta_slew:         float           # s, input transitions
    own_slew:         float
    spice_slew:       float
    sta_delay:        float           # s
    own_delay:        float
    spice_delay:      float
    sta_transition:   float           # s, output transitions
    own_transition:   float
    spice_transition: float


def stage_rows(own, simulated):
    """OpenSTA's, the own arcs' and ngspice's delay and transition of each stage.

    OpenSTA's output transition of a stage is the input slew at which it times the
    next one, which holds its slew merge, and at the last stage the arc's own.
    """
    if len(simulated) != len(own.stages):
        raise PathError(f"ngspice measures {len(simulated)} stages, the path has "
                        f"{len(own.stages)}")
    rows = []
    for index, (stage, spice_stage) in enumerate(zip(own.stages, simulated)):
        following = own.stages[index + 1] if index + 1 < len(own.stages) else None
        rows.append(StageRow(index, stage.instance, stage.group.cell, stage.group.pin,
                             stage.group.output, stage.rises, stage.output_rises,
                             stage.sta_slew, stage.slew, spice_stage.slew,
                             stage.sta_delay, stage.delay, spice_stage.delay,
                             following.sta_slew if following else stage.sta_transition,
                             stage.transition, spice_stage.transition))
    return rows


def worst_stage(rows):
    """The stage whose OpenSTA delay is furthest from ngspice's, on either side."""
    if not rows:
        raise PathError("no stage was compared")
    return max(rows, key=lambda row: abs(row.sta_delay - row.spice_delay))


def compare_stages(item, entry, conditions, corner_name, header, lib_header, build,
                   netlists=None):
    """The stages of one comparison of compare_chosen, from one more deck of its case
    alone with every stage node saved and measured."""
    design, views = item.design, item.views
    case, own = entry["case"], entry["own_path"]
    path, vector, start_rises = case[:3]
    nodes = stage_nodes(design, views, path, vector, start_rises)
    if [node.instance for node in nodes] != [stage.instance for stage in own.stages]:
        raise PathError(f"{design.top}: stages {' '.join(node.instance for node in nodes)} of "
                        f"{path.start} to {path.end} against own arcs "
                        f"{' '.join(stage.instance for stage in own.stages)}")

    measures = stage_measures(0, nodes, spice.corner(corner_name).vdd, lib_header.thresholds)
    job, names, _ = spice_job(design, _netlists(design, netlists), [case], corner_name, header,
                              conditions.slew, conditions.load, lib_header.driver_waveform,
                              measures)
    job.name += " stages"
    arrivals, simulated = run_stages(job, names, measures, header, build, lib_header.slew_derate)
    if abs(arrivals[names[0]] - entry["simulated"]) > DECK_MATCH:
        raise PathError(f"{design.top}: the stage deck gives {path.start} to {path.end} an arrival "
                        f"of {arrivals[names[0]] * 1e12:.4f} ps, the path deck "
                        f"{entry['simulated'] * 1e12:.4f} ps")
    return stage_rows(own, simulated)


def stage_table(rows):
    """Lines of the stage table, times in ps and errors against ngspice."""
    columns = f"{'OpenSTA':>8s} {'own arcs':>8s} {'ngspice':>8s} {'OpenSTA':>8s} {'own arcs':>8s}"
    lines = [f"{'':42s} {'delay ps, then error':^44s}   {'transition ps, then error':^44s}",
             f"{'stage':>5s} {'instance':>12s} {'cell':>9s} {'arc':>13s} {columns}   {columns}"]
    for row in rows:
        arc = f"{row.pin} {_edge(row.rises)} {row.output} {_edge(row.output_rises)}"
        figures = []
        for timed, own, simulated in ((row.sta_delay, row.own_delay, row.spice_delay),
                                      (row.sta_transition, row.own_transition,
                                       row.spice_transition)):
            figures.append(f"{timed * 1e12:8.2f} {own * 1e12:8.2f} {simulated * 1e12:8.2f} "
                           f"{(timed - simulated) * 1e12:+8.2f} {(own - simulated) * 1e12:+8.2f}")
        lines.append(f"{row.index:5d} {row.instance:>12s} {row.cell.split('__')[-1]:>9s} "
                     f"{arc:>13s} {figures[0]}   {figures[1]}")
    return lines


def stage_cause(row):
    """The worst stage's delay error split into OpenSTA against the own arcs, which the
    merged input slew makes, and the own arcs against ngspice."""
    return (f"worst stage {row.index} {row.instance} {row.cell.split('__')[-1]} {row.pin} "
            f"{_edge(row.rises)} to {row.output} {_edge(row.output_rises)}: OpenSTA "
            f"{(row.sta_delay - row.spice_delay) * 1e12:+.2f} ps from ngspice, of which "
            f"{(row.sta_delay - row.own_delay) * 1e12:+.2f} ps against the own arcs at an input "
            f"transition of {row.sta_slew * 1e12:.2f} ps for their {row.own_slew * 1e12:.2f} ps, "
            f"and {(row.own_delay - row.spice_delay) * 1e12:+.2f} ps of the own arcs against "
            f"ngspice, whose input transition is {row.spice_slew * 1e12:.2f} ps")
