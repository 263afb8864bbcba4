# ==============================================================================
#  kitlib.py  kit Liberty header, cell indices and LEF areas
# ==============================================================================

from __future__ import annotations

import bisect
import math
import os
import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

from .netlist import KIT, LIBRARY

CORNER_FILES = {
    "tt": f"{LIBRARY}__tt_025C_1v80.lib",
}

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
OUTPUT_DIRECTIONS = ("output", "inout")

SLEW_AXIS    = "input_net_transition"
LOAD_AXIS    = "total_output_net_capacitance"
VOLTAGE_AXIS = "normalized_voltage"

AGREEMENT    = 1e-6                   # relative, indices and straight ramps
END_ROUNDING = 1e-9                   # relative, slews at the index ends

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)


class KitError(ValueError):
    pass


def _fail(path, what: str, line: int | None = None) -> KitError:
    where = f"{path}:{line}" if line else f"{path}"
    return KitError(f"{where}: {what}")


# ------------------------------------------------------------------------------
#  Records
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Units:
    time:          float              # s per unit
    voltage:       float              # V per unit
    current:       float              # A per unit
    capacitance:   float              # F per unit
    leakage_power: float              # W per unit
    resistance:    float              # ohm per unit


@dataclass(frozen=True)
class Thresholds:
    input_rise:      float            # percent of the swing
    input_fall:      float
    output_rise:     float
    output_fall:     float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float


@dataclass(frozen=True)
class DriverWaveform:
    name:     str
    slews:    tuple                   # s, index_1
    voltages: tuple                   # normalised, index_2
    times:    tuple                   # s, [slew][voltage]
    path:     str = ""

    def _check_ramp(self):
        where = f"normalized_driver_waveform {self.name}"
        if not self.voltages or self.voltages[-1] <= 0:
            raise _fail(self.path, f"{where} does not end at a positive normalised voltage")
        for slew, row in zip(self.slews, self.times):
            last = row[-1]
            rate = last / self.voltages[-1]
            bent = any(abs(time - rate * voltage) > AGREEMENT * abs(last)
                       for time, voltage in zip(row, self.voltages))
            if last <= 0 or bent:
                raise _fail(self.path, f"{where} values at slew {slew:.6g} s are not a "
                                       f"straight ramp from 0 (time not proportional to voltage)")

    def ramp_time(self, slew) -> float:
        self._check_ramp()

        # Accept a slew that misses an end of the index by rounding only,
        # because the index is scaled to seconds in floating point.
        low, high = self.slews[0], self.slews[-1]
        if not low * (1 - END_ROUNDING) <= slew <= high * (1 + END_ROUNDING):
            raise _fail(self.path, f"slew {slew:.6g} s is outside index_1 of normalized_driver_waveform "
                                   f"{self.name} ({low:.6g} to {high:.6g} s)")
        slew = min(max(slew, low), high)
        ends = [row[-1] for row in self.times]
        if len(self.slews) == 1:
            return ends[0]

        # linear in slew
        index = min(bisect.bisect_right(self.slews, slew) - 1, len(self.slews) - 2)
        fraction = (slew - self.slews[index]) / (self.slews[index + 1] - self.slews[index])
        return ends[index] + fraction * (ends[index + 1] - ends[index])


@dataclass(frozen=True)
class KitHeader:
    path:                 str
    library:              str
    units:                Units
    nom_process:          float
    nom_temperature:      float       # C
    nom_voltage:          float       # V
    operating_conditions: str
    thresholds:           Thresholds
    slew_derate:          float
    driver_waveform:      DriverWaveform


@dataclass(frozen=True)
class KitCell:
    name:            str
    index_1:         tuple            # s, input_net_transition
    index_2:         dict             # output pin -> F, total_output_net_capacitance
    max_capacitance: dict             # output pin -> F


# ------------------------------------------------------------------------------
#  Kit files
# ------------------------------------------------------------------------------

def _kit_folder(kit: str, root) -> Path:
    if kit != KIT:
        raise KitError(f"kit {kit} is not supported, only {KIT}")
    if root is None:
        root = os.environ.get("PDK_ROOT", "")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit Liberty and LEF cannot be found")
    return Path(root) / kit / "libs.ref" / LIBRARY


def kit_liberty_path(corner_name="tt", kit=KIT, root=None) -> Path:
    folder = _kit_folder(kit, root)
    if corner_name not in CORNER_FILES:
        raise KitError(f"corner {corner_name!r} has no kit Liberty; known: {', '.join(CORNER_FILES)}")
    path = folder / "lib" / CORNER_FILES[corner_name]
    if not path.is_file():
        raise _fail(path, f"kit Liberty for corner {corner_name} not found")
    return path


def kit_lef_path(kit=KIT, root=None) -> Path:
    path = _kit_folder(kit, root) / "lef" / f"{LIBRARY}.lef"
    if not path.is_file():
        raise _fail(path, "kit LEF not found")
    return path


# ------------------------------------------------------------------------------
#  Parse
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class _Parse:
    library:   object
    cells:     dict
    templates: dict


def _library(path) -> tuple[Path, _Parse]:
    path = Path(path).resolve()
    try:
        stat = path.stat()
    except OSError as error:
        raise _fail(path, f"cannot read Liberty ({error.strerror})") from None
    return path, _parse(str(path), stat.st_mtime_ns, stat.st_size)


# Keep parses by path, mtime and size, because the kit Liberty takes several
# seconds to parse and the header and cell readers share one parse.
@lru_cache(maxsize=4)
def _parse(path: str, mtime: int, size: int) -> _Parse:
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeError) as error:
        raise _fail(path, f"cannot read Liberty ({error})") from None

    # liberty-parser reports a syntax error as any of several exception
    # types (assertions among them), so every one is turned into KitError.
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise _fail(path, f"Liberty does not parse ({type(error).__name__}: {error})") from None
    if library.group_name != "library":
        raise _fail(path, f"top group is {library.group_name}, not library")

    cells = {}
    for group in library.get_groups("cell"):
        if group.args:
            cells.setdefault(_text(group.args[0]), group)
    templates = {_text(group.args[0]): group
                 for group in library.get_groups("lu_table_template") if group.args}
    return _Parse(library, cells, templates)


# ------------------------------------------------------------------------------
#  Attribute values
# ------------------------------------------------------------------------------

def _text(value) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def _attribute(group, name: str, path, scope: str):
    values = group.get_attributes(name)
    if not values:
        raise _fail(path, f"{scope}{name} is missing")
    if len(values) > 1:
        raise _fail(path, f"{scope}{name} is given {len(values)} times")
    return values[0]


def _float(text: str, name: str, path, scope: str) -> float:
    try:
        number = float(text)
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise _fail(path, f"{scope}{name} {text!r} is not a number")
    return number


def _number(group, name: str, path, scope: str = "") -> float:
    value = _attribute(group, name, path, scope)
    if isinstance(value, bool) or not isinstance(value, (int, float, str, EscapedString)):
        raise _fail(path, f"{scope}{name} {_text(value)!r} is not a number")
    return _float(_text(value).strip(), name, path, scope)


def _string(group, name: str, path, scope: str = "") -> str:
    text = _text(_attribute(group, name, path, scope)).strip()
    if not text:
        raise _fail(path, f"{scope}{name} is empty")
    return text


def _row(text: str, name: str, path, scope: str) -> tuple:
    items = text.replace("\\\n", " ").split(",")
    return tuple(_float(item.strip(), name, path, scope) for item in items)


def _rows(group, name: str, path, scope: str) -> tuple:
    value = _attribute(group, name, path, scope)
    strings = value if isinstance(value, list) else [value]
    if not strings or not all(isinstance(item, (EscapedString, str)) for item in strings):
        raise _fail(path, f"{scope}{name} is not a list of quoted numbers")
    return tuple(_row(_text(item), name, path, scope) for item in strings)


def _index(group, name: str, path, scope: str) -> tuple:
    rows = _rows(group, name, path, scope)
    if len(rows) != 1:
        raise _fail(path, f"{scope}{name} holds {len(rows)} strings, an index holds one")
    return rows[0]


# ------------------------------------------------------------------------------
#  Units
# ------------------------------------------------------------------------------

_PREFIX = {
    "":  "1",
    "k": "1e3",
    "m": "1e-3",
    "u": "1e-6",
    "n": "1e-9",
    "p": "1e-12",
    "f": "1e-15",
}

_UNIT_TEXT = re.compile(r"(\d+(?:\.\d*)?)\s*([a-zA-Z]+)")

_CAPACITANCE = {
    "pf": "1e-12",
    "ff": "1e-15",
}


def _scaled(mantissa: str, scale: str) -> float:
    return float(Decimal(mantissa) * Decimal(scale))


def _unit(library, name: str, base: str, path) -> float:
    text = _string(library, name, path)
    match = _UNIT_TEXT.fullmatch(text)
    if match:
        mantissa, letters = match.groups()
        prefix = letters[:-len(base)]
        if letters[-len(base):].lower() == base.lower() and prefix in _PREFIX and float(mantissa) > 0:
            return _scaled(mantissa, _PREFIX[prefix])
    raise _fail(path, f"{name} {text!r} is not a unit of {base}")


def _capacitive_unit(library, path) -> float:
    name = "capacitive_load_unit"
    value = _attribute(library, name, path, "")
    if isinstance(value, list) and len(value) == 2:
        mantissa, unit = (_text(item).strip() for item in value)
        try:
            good = math.isfinite(float(mantissa)) and float(mantissa) > 0
        except ValueError:
            good = False
        if good and unit.lower() in _CAPACITANCE:
            return _scaled(mantissa, _CAPACITANCE[unit.lower()])
    raise _fail(path, f"{name} {value!r} is not (number, pf) or (number, ff)")


def _units(library, path) -> Units:
    return Units(
        time          = _unit(library, "time_unit", "s", path),
        voltage       = _unit(library, "voltage_unit", "V", path),
        current       = _unit(library, "current_unit", "A", path),
        capacitance   = _capacitive_unit(library, path),
        leakage_power = _unit(library, "leakage_power_unit", "W", path),
        resistance    = _unit(library, "pulling_resistance_unit", "ohm", path),
    )


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

def _axes(table, templates: dict, path, scope: str) -> dict:
    """Variable -> (index attribute, values) in the order of the template."""
    name = _text(table.args[0]) if table.args else ""
    template = templates.get(name)
    if template is None:
        raise _fail(path, f"{scope}template {name!r} is not a lu_table_template of the library")

    # The kit's templates hold placeholder indices (1, 2, 3 ...), so a table
    # without an index of its own is refused rather than read from them.
    axes = {}
    for number in (1, 2, 3):
        variables = template.get_attributes(f"variable_{number}")
        if not variables:
            break
        index = f"index_{number}"
        axes[_text(variables[0])] = (index, _index(table, index, path, scope))
    return axes


def _rising(values: tuple, name: str, path, scope: str):
    if not values or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise _fail(path, f"{scope}{name} is not strictly rising")


def _agree(first: tuple, second: tuple) -> bool:
    return len(first) == len(second) and all(
        abs(a - b) <= AGREEMENT * max(abs(a), abs(b)) for a, b in zip(first, second))


# ------------------------------------------------------------------------------
#  Header
# ------------------------------------------------------------------------------

def _driver_waveform(parse: _Parse, units: Units, path) -> DriverWaveform:
    groups = parse.library.get_groups("normalized_driver_waveform")
    if len(groups) != 1:
        raise _fail(path, f"library holds {len(groups)} normalized_driver_waveform groups, expected one")
    group = groups[0]
    scope = "normalized_driver_waveform: "
    name = _string(group, "driver_waveform_name", path, scope)

    # axes
    axes = _axes(group, parse.templates, path, scope)
    if set(axes) != {SLEW_AXIS, VOLTAGE_AXIS}:
        raise _fail(path, f"{scope}template variables are {', '.join(axes)}, "
                          f"expected {SLEW_AXIS} and {VOLTAGE_AXIS}")
    slew_index, slews = axes[SLEW_AXIS]
    voltage_index, voltages = axes[VOLTAGE_AXIS]
    _rising(slews, slew_index, path, scope)
    _rising(voltages, voltage_index, path, scope)

    # values, slew first
    rows = _rows(group, "values", path, scope)
    if list(axes)[0] == VOLTAGE_AXIS:
        rows = tuple(zip(*rows))
    if len(rows) != len(slews) or any(len(row) != len(voltages) for row in rows):
        raise _fail(path, f"{scope}values do not match {len(slews)} slews by {len(voltages)} voltages")

    return DriverWaveform(
        name     = name,
        slews    = tuple(slew * units.time for slew in slews),
        voltages = voltages,
        times    = tuple(tuple(time * units.time for time in row) for row in rows),
        path     = str(path),
    )


def read_header(path) -> KitHeader:
    path, parse = _library(path)
    library = parse.library
    if not library.args:
        raise _fail(path, "library group has no name")
    units = _units(library, path)

    # thresholds
    percents = [_number(library, name, path) for name in THRESHOLDS]
    for name, percent in zip(THRESHOLDS, percents):
        if not 0 <= percent <= 100:
            raise _fail(path, f"{name} {percent:g} is not a percentage")

    return KitHeader(
        path                 = str(path),
        library              = _text(library.args[0]),
        units                = units,
        nom_process          = _number(library, "nom_process", path),
        nom_temperature      = _number(library, "nom_temperature", path),
        nom_voltage          = _number(library, "nom_voltage", path) * units.voltage,
        operating_conditions = _string(library, "default_operating_conditions", path),
        thresholds           = Thresholds(*percents),
        slew_derate          = _number(library, "slew_derate_from_library", path),
        driver_waveform      = _driver_waveform(parse, units, path),
    )


# ------------------------------------------------------------------------------
#  Cells
# ------------------------------------------------------------------------------

def _cell(group, name: str, parse: _Parse, units: Units, path) -> KitCell:
    pins = [pin for pin in group.get_groups("pin")
            if any(_text(direction).strip() in OUTPUT_DIRECTIONS
                   for direction in pin.get_attributes("direction"))]
    if not pins:
        raise _fail(path, f"cell {name} has no output pin")

    # Each output's loads end at its own max_capacitance, so index_2 must agree
    # only within a pin, while index_1 must agree over the cell.
    first = None
    max_capacitance, loads_of = {}, {}
    for pin in pins:
        pin_name = _text(pin.args[0]) if pin.args else ""
        scope = f"cell {name} pin {pin_name}: "
        max_capacitance[pin_name] = _number(pin, "max_capacitance", path, scope) * units.capacitance
        pin_first = None

        for timing in pin.get_groups("timing"):
            related = " ".join(_text(source) for source in timing.get_attributes("related_pin")) or "?"
            for table in timing.groups:
                if table.group_name not in TIMING_TABLES:
                    continue
                if table.args and _text(table.args[0]) == "scalar":
                    continue

                # indices of one table
                label = f"pin {pin_name} {table.group_name} from {related}"
                axes = _axes(table, parse.templates, path, f"cell {name} {label}: ")
                if set(axes) != {SLEW_AXIS, LOAD_AXIS}:
                    raise _fail(path, f"cell {name} {label}: template variables are {', '.join(axes)}, "
                                      f"expected {SLEW_AXIS} and {LOAD_AXIS}")
                if first is None:
                    first = (label, axes)
                if pin_first is None:
                    pin_first = (label, axes)

                # agreement with the cell's first table and the pin's first table
                for reference, variable in ((first, SLEW_AXIS), (pin_first, LOAD_AXIS)):
                    index, values = axes[variable]
                    if not _agree(reference[1][variable][1], values):
                        raise _fail(path, f"cell {name}: {index} of {label} differs from "
                                          f"{reference[1][variable][0]} of {reference[0]}")

        if pin_first is not None:
            load_index, loads = pin_first[1][LOAD_AXIS]
            _rising(loads, load_index, path, f"cell {name} {pin_first[0]}: ")
            loads_of[pin_name] = tuple(load * units.capacitance for load in loads)

    if first is None:
        raise _fail(path, f"cell {name} has no {', '.join(TIMING_TABLES)} table with indices")

    slew_index, slews = first[1][SLEW_AXIS]
    _rising(slews, slew_index, path, f"cell {name} {first[0]}: ")
    return KitCell(
        name            = name,
        index_1         = tuple(slew * units.time for slew in slews),
        index_2         = loads_of,
        max_capacitance = max_capacitance,
    )


def read_cells(path, names) -> dict:
    path, parse = _library(path)
    units = _units(parse.library, path)
    if isinstance(names, str):
        names = [names]

    cells = {}
    for name in names:
        group = parse.cells.get(name)
        if group is None:
            raise _fail(path, f"cell {name} is not in the library")
        cells[name] = _cell(group, name, parse, units, path)
    return cells


# ------------------------------------------------------------------------------
#  LEF areas
# ------------------------------------------------------------------------------

_SIZE = re.compile(r"SIZE\s+(\S+)\s+BY\s+(\S+?)\s*;")


def _area(line_text: str, path, line: int, macro: str) -> float:
    match = _SIZE.fullmatch(line_text)
    try:
        width, height = (Decimal(text) for text in match.groups()) if match else (None, None)
    except InvalidOperation:
        width = height = None
    if width is None or not (width.is_finite() and height.is_finite() and width > 0 and height > 0):
        raise _fail(path, f"MACRO {macro}: SIZE line {line_text!r} is not SIZE x BY y ;", line)
    return float(width * height)


def lef_areas(path, names) -> dict:
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    wanted = set(names)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeError) as error:
        raise _fail(path, f"cannot read LEF ({error})") from None

    areas = {}
    macro = None
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.split("#", 1)[0].strip()
        words = stripped.split()
        if not words:
            continue

        # between macros
        if macro is None:
            if words[0] == "MACRO" and len(words) == 2 and words[1] in wanted:
                macro = (words[1], number)
            continue

        # inside a wanted macro
        name, start = macro
        if words == ["END", name]:
            if name not in areas:
                raise _fail(path, f"MACRO {name} has no SIZE", start)
            macro = None
        elif words[0] == "SIZE":
            if name in areas:
                raise _fail(path, f"MACRO {name} gives SIZE twice", number)
            areas[name] = _area(stripped, path, number, name)

    if macro is not None:
        raise _fail(path, f"MACRO {macro[0]} has no END {macro[0]}", macro[1])
    missing = [name for name in names if name not in areas]
    if missing:
        raise _fail(path, f"no MACRO {', '.join(missing)}")
    return {name: areas[name] for name in names}
