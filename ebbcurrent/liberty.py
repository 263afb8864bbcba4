# ==============================================================================
#  liberty.py  Liberty writer for the characterised cells
# ==============================================================================

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ccs, characterise, spice

DELAY_TEMPLATE    = "delay_template"
WAVEFORM_TEMPLATE = "driver_waveform_template"
CURRENT_TEMPLATE  = "ccs_template"
RECEIVER_TEMPLATE = "receiver_template"
DIGITS            = 7                 # significant digits of every written number
RECEIVER_GROUPS = ("receiver_capacitance1_rise", "receiver_capacitance1_fall",
                   "receiver_capacitance2_rise", "receiver_capacitance2_fall")
PG_PINS = (                           # name, pg_type, rail
    ("VPWR", "primary_power",  "vdd"),
    ("VGND", "primary_ground", "gnd"),
    ("VPB",  "nwell",          "vdd"),
    ("VNB",  "pwell",          "gnd"),
)


class LibertyError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Views of a characterised cell
# ------------------------------------------------------------------------------

@dataclass
class InputPin:
    name: str
    rise_capacitance: float           # F
    fall_capacitance: float           # F
    slews: tuple = ()                 # s, index of the receiver tables
    receiver: dict = field(default_factory=dict)   # receiver_capacitance1_rise ... -> F

    @property
    def capacitance(self):
        return 0.5 * (self.rise_capacitance + self.fall_capacitance)


@dataclass
class Timing:
    state: object                     # cells.ArcState
    slews: tuple                      # s
    loads: tuple                      # F
    tables: dict                      # cell_rise, cell_fall, rise_transition, fall_transition -> s
    vectors: dict = field(default_factory=dict)    # output edge -> {(i, j): ccs.Vector}


@dataclass
class CellView:
    name: str
    area: float                       # um2
    inputs: list                      # InputPin, port order
    outputs: list                     # output pin names, port order
    functions: dict                   # output -> Liberty function
    max_capacitance: dict             # output -> F
    timings: list = field(default_factory=list)


def _output_edge_tables(plan, state):
    """Liberty's four tables and the current vectors of one arc state, by output edge."""
    inverting = state.sense == "negative_unate"
    grid = plan.grid_of(state)
    tables, vectors = {}, {}
    for input_edge in ("rise", "fall"):
        output_edge = input_edge if not inverting else ("fall" if input_edge == "rise" else "rise")
        tables[f"cell_{output_edge}"] = characterise.tables(plan, state, input_edge, "delay")
        tables[f"{output_edge}_transition"] = characterise.tables(plan, state, input_edge,
                                                                  "transition")
        vectors[output_edge] = {
            (i, j): characterise.vector_of(plan.results[(state.label, input_edge, slew, load)], load)
            for i, slew in enumerate(grid.slews) for j, load in enumerate(grid.loads)}
    return tables, vectors


def receiver_tables(plan, pin, vdd):
    """C1 and C2 of each input edge over the grid's slews: the charge of each half of
    the input swing over half of VDD, in the pin's first arc state at the pin point's
    load, which a refined index never moves."""
    state = plan.logic.first_state(pin)
    load = plan.pin_point.load
    found = {}
    for edge in ("rise", "fall"):
        results = [plan.results[(state.label, edge, slew, load)]
                   for slew in plan.grid_of(state).slews]
        found[f"receiver_capacitance1_{edge}"] = tuple(abs(item.charge_first) / (vdd / 2)
                                                       for item in results)
        found[f"receiver_capacitance2_{edge}"] = tuple(abs(item.charge_second) / (vdd / 2)
                                                       for item in results)
    return found


def cell_view(plan, area, vdd, dropped=()):
    """The written view of a refined plan, less the arc states named in dropped.

    Each pin's rise and fall capacitance is the charge of that edge between its
    slew thresholds over (upper - lower) VDD, the largest over every state of the
    other inputs. A delay calculator loads a driver with this value alone and
    hands the driver's transition on to the next stage, so the charge over the
    slew window is written.
    """
    logic = plan.logic
    capacitances = characterise.pin_capacitance(plan.pins, vdd)
    inputs = []
    for pin in logic.inputs:
        if pin not in capacitances:
            raise LibertyError(f"{logic.name} pin {pin}: no input charge measured")
        rise, fall = capacitances[pin]["rise"][0], capacitances[pin]["fall"][0]
        slews = plan.grid_of(logic.first_state(pin)).slews
        inputs.append(InputPin(pin, rise, fall, slews, receiver_tables(plan, pin, vdd)))
    view = CellView(logic.name, area, inputs, list(logic.outputs), dict(logic.functions),
                    {output: plan.grid.loads[-1] for output in logic.outputs})
    for state in logic.states:
        if state.label in dropped:
            continue
        tables, vectors = _output_edge_tables(plan, state)
        grid = plan.grid_of(state)
        view.timings.append(Timing(state, grid.slews, grid.loads, tables, vectors))
    return view


# ------------------------------------------------------------------------------
#  Exclusion list
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Exclusions:
    cells: dict                       # cell -> measured error
    arcs: dict                        # (cell, arc state label) -> measured error
    measured: dict = field(default_factory=dict)   # entry name -> digest of what measured it


def read_exclusions(path):
    """signoff/excluded.toml: [[cell]] and [[arc]] entries, each with its measured error."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: exclusion list is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LibertyError(f"{path}: unreadable exclusion list ({error})") from None
    unknown = set(data) - {"cell", "arc"}
    if unknown:
        raise LibertyError(f"{path}: unknown tables {', '.join(sorted(unknown))}")
    cells, arcs, measured = {}, {}, {}
    for kind, wanted in (("cell", ("name", "error", "measured")),
                         ("arc", ("cell", "state", "error", "measured"))):
        for entry in data.get(kind, []):
            if set(entry) != set(wanted) or not all(isinstance(entry[key], str) and entry[key].strip()
                                                    for key in wanted):
                raise LibertyError(f"{path}: a [[{kind}]] entry needs exactly "
                                   f"{', '.join(wanted)}, each a text")
            if len(entry["error"].split()) < 3:
                raise LibertyError(f"{path}: the error of {entry.get('name') or entry['state']} "
                                   "must state what was measured")
            if kind == "cell":
                cells[entry["name"]] = entry["error"]
                measured[entry["name"]] = entry["measured"]
            else:
                arcs[(entry["cell"], entry["state"])] = entry["error"]
                measured[f"{entry['cell']} {entry['state']}"] = entry["measured"]
    return Exclusions(cells, arcs, measured)


def _quoted(value):
    return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'


def write_exclusions(path, exclusions):
    """Rewrites the exclusion list with these entries, keeping its leading comments."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            break
        lines.append(line)
    while lines and not lines[-1].strip():
        lines.pop()
    for name, error in exclusions.cells.items():
        lines += ["", "[[cell]]", f"name     = {_quoted(name)}", f"error    = {_quoted(error)}",
                  f"measured = {_quoted(exclusions.measured[name])}"]
    for (cell, state), error in exclusions.arcs.items():
        lines += ["", "[[arc]]", f"cell     = {_quoted(cell)}", f"state    = {_quoted(state)}",
                  f"error    = {_quoted(error)}",
                  f"measured = {_quoted(exclusions.measured[f'{cell} {state}'])}"]
    path.write_text("\n".join(lines) + "\n")
    if read_exclusions(path) != exclusions:
        raise LibertyError(f"{path}: the rewritten exclusion list does not read back")


# ------------------------------------------------------------------------------
#  Numbers and units
# ------------------------------------------------------------------------------

PREFIXES = {1e-15: "f", 1e-12: "p", 1e-9: "n", 1e-6: "u", 1e-3: "m", 1.0: "", 1e3: "k"}


def number(value):
    if not np.isfinite(value):
        raise LibertyError(f"cannot write {value}")
    text = f"{value:.{DIGITS}g}"
    return "0" if text in ("-0", "0") else text


def prefix(scale, base):
    for size, letter in PREFIXES.items():
        if math.isclose(scale, size, rel_tol=1e-9):
            return letter
    raise LibertyError(f"no Liberty prefix for a unit of {scale:g} {base}")


def unit_text(scale, base):
    return f"1{prefix(scale, base)}{base}"


def _row(values, scale):
    return ", ".join(number(value / scale) for value in values)


# ------------------------------------------------------------------------------
#  Writer
# ------------------------------------------------------------------------------

class _Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append("    " * self.depth + text if text else "")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attribute(self, name, value, quoted=False):
        self.line(f'{name} : "{value}";' if quoted else f"{name} : {value};")


def _check_corner(header, corner):
    for name, kit, own in (("nom_voltage", header.nom_voltage, corner.vdd),
                           ("nom_temperature", header.nom_temperature, corner.temp)):
        if not math.isclose(kit, own, rel_tol=1e-9, abs_tol=1e-9):
            raise LibertyError(f"kit header {name} is {kit:g}, corner {corner.name} has {own:g}")


def delay_template(slews, loads):
    """Template of a table of this size; readers such as ABC's hold a table to its
    template's index lengths."""
    return f"{DELAY_TEMPLATE}_{len(slews)}x{len(loads)}"


def receiver_template(slews):
    return f"{RECEIVER_TEMPLATE}_{len(slews)}"


def _placeholders(count):
    return ", ".join(str(number) for number in range(1, count + 1))


def _table(text, group, values, slews, loads, units):
    text.open(f'{group} ("{delay_template(slews, loads)}")')
    text.line(f'index_1 ("{_row(slews, units.time)}");')
    text.line(f'index_2 ("{_row(loads, units.capacitance)}");')
    rows = [f'"{_row(row, units.time)}"' for row in values]
    text.line("values (" + ", \\".join(rows[:1]) + (", \\" if len(rows) > 1 else ");"))
    for position, row in enumerate(rows[1:], start=1):
        text.line("        " + row + (", \\" if position < len(rows) - 1 else ");"))
    text.close()


def _vectors(text, group, vectors, slews, loads, units):
    """One vector a slew and load, in the frame whose reference_time is the input's threshold."""
    text.open(f"{group} ()")
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            vector = vectors[(i, j)]
            text.open(f'vector ("{CURRENT_TEMPLATE}")')
            text.attribute("reference_time", number(vector.reference / units.time))
            text.line(f'index_1 ("{number(slew / units.time)}");')
            text.line(f'index_2 ("{number(load / units.capacitance)}");')
            text.line(f'index_3 ("{_row(vector.times, units.time)}");')
            text.line(f'values ("{_row(vector.currents, units.current)}");')
            text.close()
    text.close()


def _header(text, header, corner, name, views):
    units = header.units
    text.attribute("delay_model", "table_lookup")
    text.attribute("time_unit", unit_text(units.time, "s"), quoted=True)
    text.attribute("voltage_unit", unit_text(units.voltage, "V"), quoted=True)
    text.attribute("current_unit", unit_text(units.current, "A"), quoted=True)
    text.attribute("leakage_power_unit", unit_text(units.leakage_power, "W"), quoted=True)
    text.attribute("pulling_resistance_unit", unit_text(units.resistance, "ohm"), quoted=True)
    text.line(f"capacitive_load_unit (1, {prefix(units.capacitance, 'F')}f);")
    text.line()

    # corner
    text.attribute("nom_process", number(header.nom_process))
    text.attribute("nom_temperature", number(corner.temp))
    text.attribute("nom_voltage", number(corner.vdd / units.voltage))
    text.open(f'operating_conditions ("{header.operating_conditions}")')
    text.attribute("process", number(header.nom_process))
    text.attribute("temperature", number(corner.temp))
    text.attribute("voltage", number(corner.vdd / units.voltage))
    text.close()
    text.attribute("default_operating_conditions", header.operating_conditions, quoted=True)
    for pin, _, rail in PG_PINS:
        level = corner.vdd / units.voltage if rail == "vdd" else 0.0
        text.line(f"voltage_map ({pin}, {number(level)});")
    text.line()

    # thresholds
    limits = header.thresholds
    for attribute, value in (("input_threshold_pct_rise",      limits.input_rise),
                             ("input_threshold_pct_fall",      limits.input_fall),
                             ("output_threshold_pct_rise",     limits.output_rise),
                             ("output_threshold_pct_fall",     limits.output_fall),
                             ("slew_lower_threshold_pct_rise", limits.slew_lower_rise),
                             ("slew_lower_threshold_pct_fall", limits.slew_lower_fall),
                             ("slew_upper_threshold_pct_rise", limits.slew_upper_rise),
                             ("slew_upper_threshold_pct_fall", limits.slew_upper_fall)):
        text.attribute(attribute, number(value))
    text.attribute("slew_derate_from_library", number(header.slew_derate))
    text.line()

    # templates and the driver waveform
    grids = {(len(timing.slews), len(timing.loads)): delay_template(timing.slews, timing.loads)
             for view in views for timing in view.timings}
    for (slews, loads), name in sorted(grids.items()):
        text.open(f'lu_table_template ("{name}")')
        text.attribute("variable_1", "input_net_transition")
        text.attribute("variable_2", "total_output_net_capacitance")
        text.line(f'index_1 ("{_placeholders(slews)}");')
        text.line(f'index_2 ("{_placeholders(loads)}");')
        text.close()
    receivers = {len(pin.slews): receiver_template(pin.slews) for view in views
                 for pin in view.inputs if pin.receiver}
    for slews, name in sorted(receivers.items()):
        text.open(f'lu_table_template ("{name}")')
        text.attribute("variable_1", "input_net_transition")
        text.line(f'index_1 ("{_placeholders(slews)}");')
        text.close()
    waveform = header.driver_waveform
    text.open(f'lu_table_template ("{WAVEFORM_TEMPLATE}")')
    text.attribute("variable_1", "input_net_transition")
    text.attribute("variable_2", "normalized_voltage")
    text.line(f'index_1 ("{_placeholders(len(waveform.slews))}");')
    text.line(f'index_2 ("{_placeholders(len(waveform.voltages))}");')
    text.close()
    text.open(f'output_current_template ("{CURRENT_TEMPLATE}")')
    text.attribute("variable_1", "input_net_transition")
    text.attribute("variable_2", "total_output_net_capacitance")
    text.attribute("variable_3", "time")
    text.close()
    text.open(f'normalized_driver_waveform ("{WAVEFORM_TEMPLATE}")')
    text.attribute("driver_waveform_name", waveform.name, quoted=True)
    text.line(f'index_1 ("{_row(waveform.slews, units.time)}");')
    text.line(f'index_2 ("{_row(waveform.voltages, 1.0)}");')
    rows = [f'"{_row(row, units.time)}"' for row in waveform.times]
    text.line("values (" + ", \\".join(rows[:1]) + ", \\")
    for position, row in enumerate(rows[1:], start=1):
        text.line("        " + row + (", \\" if position < len(rows) - 1 else ");"))
    text.close()


def _cell(text, view, header):
    units = header.units
    waveform = header.driver_waveform.name
    text.open(f'cell ("{view.name}")')
    text.attribute("area", number(view.area))
    text.attribute("driver_waveform_rise", waveform, quoted=True)
    text.attribute("driver_waveform_fall", waveform, quoted=True)
    for pin, kind, _ in PG_PINS:
        text.open(f'pg_pin ("{pin}")')
        text.attribute("pg_type", kind)
        text.attribute("voltage_name", pin, quoted=True)
        text.close()

    for pin in view.inputs:
        text.open(f'pin ("{pin.name}")')
        text.attribute("direction", "input")
        text.attribute("related_power_pin", "VPWR", quoted=True)
        text.attribute("related_ground_pin", "VGND", quoted=True)
        text.attribute("capacitance", number(pin.capacitance / units.capacitance))
        text.attribute("rise_capacitance", number(pin.rise_capacitance / units.capacitance))
        text.attribute("fall_capacitance", number(pin.fall_capacitance / units.capacitance))
        if pin.receiver:
            text.open("receiver_capacitance ()")
            for group in RECEIVER_GROUPS:
                text.open(f'{group} ("{receiver_template(pin.slews)}")')
                text.line(f'index_1 ("{_row(pin.slews, units.time)}");')
                text.line(f'values ("{_row(pin.receiver[group], units.capacitance)}");')
                text.close()
            text.close()
        text.close()

    for output in view.outputs:
        text.open(f'pin ("{output}")')
        text.attribute("direction", "output")
        text.attribute("function", view.functions[output], quoted=True)
        text.attribute("related_power_pin", "VPWR", quoted=True)
        text.attribute("related_ground_pin", "VGND", quoted=True)
        text.attribute("max_capacitance", number(view.max_capacitance[output] / units.capacitance))
        for timing in view.timings:
            state = timing.state
            if state.output != output:
                continue
            text.open("timing ()")
            text.attribute("related_pin", state.pin, quoted=True)
            text.attribute("timing_sense", state.sense)
            text.attribute("timing_type", "combinational")
            if state.side:
                text.attribute("when", state.when, quoted=True)
                text.attribute("sdf_cond", state.sdf_cond, quoted=True)
            for group in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                _table(text, group, timing.tables[group], timing.slews, timing.loads, units)
            for edge in ("rise", "fall"):
                if edge in timing.vectors:
                    _vectors(text, f"output_current_{edge}", timing.vectors[edge], timing.slews,
                             timing.loads, units)
            text.close()
        text.close()
    text.close()


def write(path, name, views, header, corner_name, source):
    """One Liberty file of the given cell views; source names the run in its first line."""
    corner = spice.corner(corner_name)
    _check_corner(header, corner)
    text = _Text()
    text.line(f"/* {Path(path).name}: written by ebbcurrent/liberty.py ({source}) from the */")
    text.line("/* project's own ngspice runs; the kit's Liberty gave header values and grids only */")
    text.open(f'library ("{name}")')
    _header(text, header, corner, name, views)
    for view in views:
        text.line()
        _cell(text, view, header)
    text.close()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    staging = path.with_suffix(".tmp")
    staging.write_text("\n".join(text.lines) + "\n")
    staging.replace(path)
    return path


# ------------------------------------------------------------------------------
#  Reading back
# ------------------------------------------------------------------------------

def _parsed(path):
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        return parse_liberty(path.read_text())
    except OSError as error:
        raise LibertyError(f"{path}: Liberty is missing ({error})") from None
    except Exception as error:                    # the parser raises its own kinds
        raise LibertyError(f"{path}: unreadable Liberty ({error})") from None


def _name(group):
    return str(group.args[0]).strip('"')


def read_arc_senses(path):
    """((cell, related pin, output), timing_sense) of every timing group of a Liberty."""
    found = []
    for cell in _parsed(path).get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related, sense = timing["related_pin"], timing["timing_sense"]
                if related is None or sense is None:
                    raise LibertyError(f"{path}: cell {_name(cell)} pin {_name(pin)} has a timing "
                                       "group with no related_pin or timing_sense")
                found.append(((_name(cell), str(related).strip('"'), _name(pin)),
                              str(sense).strip('"')))
    if not found:
        raise LibertyError(f"{path}: no timing group")
    return found


def read_functions(path):
    """Inputs, outputs and functions of every cell of a written Liberty."""
    views = {}
    for cell in _parsed(path).get_groups("cell"):
        inputs, functions = [], {}
        for pin in cell.get_groups("pin"):
            direction = str(pin["direction"]).strip('"')
            if direction == "input":
                inputs.append(_name(pin))
            elif direction == "output":
                if pin["function"] is None:
                    raise LibertyError(f"{path}: cell {_name(cell)} pin {_name(pin)} has no function")
                functions[_name(pin)] = str(pin["function"]).strip('"')
        views[_name(cell)] = (tuple(inputs), functions)
    if not views:
        raise LibertyError(f"{path}: no cell")
    return views


@dataclass(frozen=True)
class DelayRead:
    cell:   str
    pin:    str                       # related pin
    output: str
    when:   str
    sense:  str
    loads:  tuple                     # F
    delays: dict                      # output edge -> s at the fastest slew, one a load


def read_delays(path):
    """cell_rise and cell_fall of every timing group at index_1's first slew."""
    library = _parsed(path)
    scales = _unit_scales(library, path)
    found = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            where = f"{path}: cell {_name(cell)} pin {_name(pin)}"
            for timing in pin.get_groups("timing"):
                related, sense, when = timing["related_pin"], timing["timing_sense"], timing["when"]
                if related is None or sense is None:
                    raise LibertyError(f"{where}: a timing group has no related_pin "
                                       "or timing_sense")
                delays, loads, first = {}, None, None
                for edge in ("rise", "fall"):
                    group = timing.get_groups(f"cell_{edge}")
                    if not group:
                        raise LibertyError(f"{where}: a timing group has no cell_{edge}")
                    slews = _array(group[0], "index_1", scales["time"], where)
                    axis = _array(group[0], "index_2", scales["capacitance"], where)
                    try:
                        values = np.asarray(group[0].get_array("values"), dtype=float)
                    except (TypeError, ValueError, AttributeError):
                        raise LibertyError(f"{where}: cell_{edge} values are garbled") from None
                    if values.shape != (len(slews), len(axis)):
                        raise LibertyError(f"{where}: cell_{edge} holds {values.shape} "
                                           f"values for {len(slews)} x {len(axis)} indices")
                    if list(slews) != sorted(set(slews)):
                        raise LibertyError(f"{where}: cell_{edge} index_1 does not rise")
                    if loads is not None and (axis, slews) != (loads, first):
                        raise LibertyError(f"{where}: cell_rise and cell_fall differ "
                                           "in index_1 or index_2")
                    loads, first = axis, slews
                    delays[edge] = tuple(float(value) * scales["time"] for value in values[0])
                found.append(DelayRead(_name(cell), str(related).strip('"'), _name(pin),
                                       str(when).strip('"') if when else "",
                                       str(sense).strip('"'), loads, delays))
    if not found:
        raise LibertyError(f"{path}: no timing group")
    return found


def read_pin_capacitance(path):
    """Input pin capacitance of every cell of a written Liberty, in F, by (cell, pin)."""
    path = Path(path)
    library = _parsed(path)
    unit = library["capacitive_load_unit"]
    try:
        scale = float(unit[0]) * {"ff": 1e-15, "pf": 1e-12}[str(unit[1]).strip('"').lower()]
    except (TypeError, KeyError, IndexError, ValueError):
        raise LibertyError(f"{path}: capacitive_load_unit {unit} is not read") from None

    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]).strip('"') != "input":
                continue
            value = pin["capacitance"]
            if value is None:
                raise LibertyError(f"{path}: cell {_name(cell)} pin {_name(pin)} has no capacitance")
            found[(_name(cell), _name(pin))] = float(value) * scale
    if not found:
        raise LibertyError(f"{path}: no input pin")
    return found


def read_edge_capacitance(path):
    """rise_capacitance and fall_capacitance of every input pin of a written Liberty,
    in F, as {(cell, pin): {"rise": F, "fall": F}}."""
    path = Path(path)
    library = _parsed(path)
    scale = _unit_scales(library, path)["capacitance"]
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]).strip('"') != "input":
                continue
            where = f"{path}: cell {_name(cell)} pin {_name(pin)}"
            edges = {}
            for edge in ("rise", "fall"):
                value = pin[f"{edge}_capacitance"]
                if value is None:
                    raise LibertyError(f"{where} has no {edge}_capacitance")
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not (math.isfinite(value) and value > 0):
                    raise LibertyError(f"{where}: {edge}_capacitance {value} is not a "
                                       "positive number")
                edges[edge] = float(value) * scale
            found[(_name(cell), _name(pin))] = edges
    if not found:
        raise LibertyError(f"{path}: no input pin")
    return found


@dataclass
class TimingRead:
    cell: str
    pin: str                          # related pin
    output: str
    when: str
    sense: str
    slews: tuple                      # s
    loads: tuple                      # F
    vectors: dict                     # output edge -> {(i, j): ccs.Vector}


@dataclass
class PinRead:
    cell: str
    pin: str
    capacitance: float                # F
    slews: tuple                      # s, index of the receiver tables
    receiver: dict                    # receiver_capacitance1_rise ... -> tuple of F


@dataclass
class LibraryRead:
    timings: list
    pins: list


def _unit_scales(library, path):
    unit = library["capacitive_load_unit"]
    try:
        capacitance = float(unit[0]) * {"ff": 1e-15, "pf": 1e-12}[str(unit[1]).strip('"').lower()]
    except (TypeError, KeyError, IndexError, ValueError):
        raise LibertyError(f"{path}: capacitive_load_unit {unit} is not read") from None
    scales = {"capacitance": capacitance}
    for name, attribute, base in (("time", "time_unit", "s"), ("current", "current_unit", "A")):
        text = str(library[attribute]).strip('"')
        found = [size for size, letter in PREFIXES.items() if text == f"1{letter}{base}"]
        if not found:
            raise LibertyError(f"{path}: {attribute} {text!r} is not read")
        scales[name] = found[0]
    return scales


def _array(group, name, scale, where):
    try:
        return tuple(float(value) * scale for value in group.get_array(name)[0])
    except (TypeError, IndexError, ValueError, AttributeError):
        raise LibertyError(f"{where}: {name} is missing or garbled") from None


def read_library(path):
    """Timing groups with their current vectors, and input pins with their receiver tables."""
    library = _parsed(path)
    scales = _unit_scales(library, path)
    timings, pins = [], []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            where = f"{path}: cell {_name(cell)} pin {_name(pin)}"
            if str(pin["direction"]).strip('"') == "input":
                receiver = {}
                slews = ()
                group = pin.get_groups("receiver_capacitance")
                if group:
                    for name in RECEIVER_GROUPS:
                        table = group[0].get_groups(name)
                        if not table:
                            raise LibertyError(f"{where}: {name} is missing")
                        slews = _array(table[0], "index_1", scales["time"], f"{where} {name}")
                        receiver[name] = _array(table[0], "values", scales["capacitance"],
                                                f"{where} {name}")
                        if len(receiver[name]) != len(slews):
                            raise LibertyError(f"{where}: {name} values do not match index_1")
                pins.append(PinRead(_name(cell), _name(pin), float(pin["capacitance"])
                                    * scales["capacitance"], slews, receiver))
                continue
            for timing in pin.get_groups("timing"):
                delay = timing.get_groups("cell_rise")
                if not delay:
                    raise LibertyError(f"{where}: a timing group has no cell_rise")
                slews = _array(delay[0], "index_1", scales["time"], f"{where} cell_rise")
                loads = _array(delay[0], "index_2", scales["capacitance"], f"{where} cell_rise")
                vectors = {}
                for edge in ("rise", "fall"):
                    groups = timing.get_groups(f"output_current_{edge}")
                    if not groups:
                        continue
                    found = {}
                    for vector in groups[0].get_groups("vector"):
                        slew = _array(vector, "index_1", scales["time"], where)[0]
                        load = _array(vector, "index_2", scales["capacitance"], where)[0]
                        try:
                            key = (int(np.argmin(np.abs(np.array(slews) - slew))),
                                   int(np.argmin(np.abs(np.array(loads) - load))))
                            if not (math.isclose(slews[key[0]], slew, rel_tol=1e-6) and
                                    math.isclose(loads[key[1]], load, rel_tol=1e-6)):
                                raise ValueError
                            reference = float(vector["reference_time"]) * scales["time"]
                        except (TypeError, ValueError):
                            raise LibertyError(f"{where}: a vector of output_current_{edge} at "
                                               f"{slew:.4e} s, {load:.4e} F is off the grid or "
                                               "has no reference_time") from None
                        found[key] = ccs.Vector(load, reference,
                                                _array(vector, "index_3", scales["time"], where),
                                                _array(vector, "values", scales["current"], where))
                    if len(found) != len(slews) * len(loads):
                        raise LibertyError(f"{where}: output_current_{edge} holds {len(found)} "
                                           f"vectors for a grid of {len(slews) * len(loads)}")
                    vectors[edge] = found
                when = timing["when"]
                timings.append(TimingRead(_name(cell), str(timing["related_pin"]).strip('"'),
                                          _name(pin), str(when).strip('"') if when else "",
                                          str(timing["timing_sense"]).strip('"'), slews, loads,
                                          vectors))
    return LibraryRead(timings, pins)
