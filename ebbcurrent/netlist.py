# ==============================================================================
#  netlist.py  kit netlists and the device inventory
# ==============================================================================

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

KIT           = "sky130A"
LIBRARY       = "sky130_fd_sc_hd"
DEVICE_PREFIX = "sky130_fd_pr__"

CELLS = (
    "sky130_fd_sc_hd__a21oi_2",
    "sky130_fd_sc_hd__nor3_1",
    "sky130_fd_sc_hd__mux2i_1",
    "sky130_fd_sc_hd__xnor2_1",
    "sky130_fd_sc_hd__fa_1",
    "sky130_fd_sc_hd__clkinv_8",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__buf_1",
    "sky130_fd_sc_hd__clkinv_1",
)


class NetlistError(ValueError):
    pass


def _fail(path, line: int | None, what: str) -> NetlistError:
    where = f"{path}:{line}" if line else f"{path}"
    return NetlistError(f"{where}: {what}")


# ------------------------------------------------------------------------------
#  Records
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    cell:   str
    name:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    model:  str
    w_um:   float
    l_um:   float
    params: str
    path:   str
    line:   int


@dataclass(frozen=True)
class Cell:
    name:    str
    ports:   tuple[str, ...]
    devices: tuple[Device, ...]
    path:    str


@dataclass(frozen=True)
class DeviceKind:
    model:     str
    w_um:      float
    l_um:      float
    params:    str
    polarity:  int
    instances: tuple[str, ...]

    @property
    def key(self) -> str:
        return kind_key(self.model, self.w_um, self.l_um)


def kind_key(model: str, w_um: float, l_um: float) -> str:
    return f"{model}_w{w_um:.4g}_l{l_um:.4g}"


# ------------------------------------------------------------------------------
#  SPICE numbers
# ------------------------------------------------------------------------------

_SCALE = {
    "t":   "1e12",
    "g":   "1e9",
    "meg": "1e6",
    "k":   "1e3",
    "mil": "25.4e-6",
    "m":   "1e-3",
    "u":   "1e-6",
    "n":   "1e-9",
    "p":   "1e-12",
    "f":   "1e-15",
    "a":   "1e-18",
}

_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)


def spice_number(text: str) -> float:
    match = _NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    mantissa, letters = match.groups()

    # M is milli and MEG is mega, as in SPICE. Letters after the scale are a
    # unit and are ignored (1uF is 1e-6).
    letters = letters.lower()
    suffix = letters[:3] if letters[:3] in ("meg", "mil") else letters[:1]
    scale = _SCALE.get(suffix, "1")

    # Scale in decimal so that 650000u lands on the double nearest 0.65 and
    # equal sizes written differently compare equal.
    return float(Decimal(mantissa) * Decimal(scale))


# ------------------------------------------------------------------------------
#  Cards
# ------------------------------------------------------------------------------

def _cards(text: str, path: str):
    card = None
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue

        if stripped.startswith("+"):
            if card is None:
                raise _fail(path, number, "continuation line with no card before it")
            card[1].extend(stripped[1:].split())
            continue

        if card is not None:
            yield card
        card = (number, stripped.split())

    if card is not None:
        yield card


def _device(cell: str, tokens: list[str], path: str, line: int) -> Device:
    name = tokens[0]
    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, params = tokens[:split], tokens[split:]
    if len(positional) < 6:
        raise _fail(path, line, f"instance {name} needs drain, gate, source, body and model")

    # model and terminals
    model = positional[-1]
    if not model.startswith(DEVICE_PREFIX):
        raise _fail(path, line, f"instance {name} uses model {model}, which is not a {DEVICE_PREFIX} device")
    if len(positional) != 6:
        raise _fail(path, line, f"instance {name} has {len(positional) - 2} terminals, a transistor has 4")
    drain, gate, source, body = positional[1:5]

    # parameters
    values = {}
    for token in params:
        key, _, value = token.partition("=")
        key = key.lower()
        if not key or not value:
            raise _fail(path, line, f"instance {name} has parameter {token}, expected name=value")
        if key in values:
            raise _fail(path, line, f"instance {name} gives {key}= twice")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise _fail(path, line, f"instance {name} has no {key}=")
    w_text, l_text = values["w"], values["l"]

    # The kit's models take W and L in microns, so the SPICE value of the
    # text is the size in um (w=650000u is 0.65 um).
    try:
        w_um = spice_number(w_text)
        l_um = spice_number(l_text)
    except ValueError as error:
        raise _fail(path, line, f"instance {name}: {error}") from None
    if w_um <= 0 or l_um <= 0:
        raise _fail(path, line, f"instance {name} has a W or L that is not positive")

    return Device(cell, name, drain, gate, source, body, model, w_um, l_um,
                  " ".join(params), path, line)


# ------------------------------------------------------------------------------
#  Subcircuits
# ------------------------------------------------------------------------------

def _parse(text: str, path: str, wanted: str | None = None) -> dict[str, Cell]:
    cells = {}
    header = None
    devices = []
    names = set()

    for line, tokens in _cards(text, path):
        keyword = tokens[0].lower()

        # between subcircuits
        if header is None:
            if keyword == ".subckt":
                if len(tokens) < 2:
                    raise _fail(path, line, ".subckt has no name")
                if tokens[1] in cells:
                    raise _fail(path, line, f".subckt {tokens[1]} is defined twice")
                header = (line, tokens[1], tuple(tokens[2:]))
                devices = []
                names = set()
            elif keyword == ".ends":
                raise _fail(path, line, ".ends with no open .subckt")
            continue

        # inside a subcircuit
        start, name, ports = header
        if keyword == ".ends":
            if len(tokens) > 1 and tokens[1].lower() != name.lower():
                raise _fail(path, line, f".ends {tokens[1]} does not match .subckt {name}")
            if wanted is None or name == wanted:
                cells[name] = Cell(name, ports, tuple(devices), path)
            header = None
        elif wanted is not None and name != wanted:
            continue
        elif keyword.startswith("."):
            raise _fail(path, line, f"unexpected {tokens[0]} card in .subckt {name}")
        elif keyword.startswith("x"):
            device = _device(name, tokens, path, line)
            if keyword in names:
                raise _fail(path, line, f"instance {device.name} appears twice in .subckt {name}")
            names.add(keyword)
            devices.append(device)
        else:
            raise _fail(path, line, f"unexpected element {tokens[0]} in .subckt {name}, only X instances are read")

    if header is not None:
        raise _fail(path, header[0], f".subckt {header[1]} has no .ends")
    return cells


def parse_subckts(text: str, path: str) -> dict[str, Cell]:
    return _parse(text, str(path))


# ------------------------------------------------------------------------------
#  Kit files
# ------------------------------------------------------------------------------

def pdk_root(environ=os.environ) -> Path:
    value = environ.get("PDK_ROOT", "")
    if not value:
        raise NetlistError("PDK_ROOT is not set")
    root = Path(value)
    if not root.is_dir():
        raise NetlistError(f"{root}: PDK_ROOT folder does not exist")
    return root


def _read(path: Path) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeError) as error:
        raise NetlistError(f"{path}: cannot read netlist ({error})") from None


def _defines(path: Path, cell: str) -> bool:
    if not path.is_file():
        return False
    pattern = rf"^\s*\.subckt\s+{re.escape(cell)}(\s|$)"
    return re.search(pattern, _read(path), re.MULTILINE | re.IGNORECASE) is not None


def cell_path(cell: str, kit: str = KIT, root=None) -> Path:
    if kit != KIT:
        raise NetlistError(f"kit {kit} is not supported, only {KIT}")
    if not re.fullmatch(r"\w+", cell):
        raise NetlistError(f"{cell!r} is not a cell name")

    folder = (pdk_root() if root is None else Path(root)) / kit / "libs.ref" / LIBRARY / "spice"
    # file of its own
    single = folder / f"{cell}.spice"
    if single.is_file():
        return single

    # Some installs of the kit ship only the library netlist, which holds
    # every cell, so fall back to it when the cell has no file of its own.
    library = folder / f"{LIBRARY}.spice"
    if _defines(library, cell):
        return library
    raise NetlistError(f"{single}: no netlist for cell {cell}, nor a .subckt in {library}")


def read_cell(cell: str, kit: str = KIT, root=None) -> Cell:
    path = cell_path(cell, kit, root)

    # Parse only the wanted cell of the library netlist, because other cells
    # there hold resistors, diodes and cell instances.
    wanted = None if path.stem == cell else cell
    cells = _parse(_read(path), str(path), wanted)
    if cell not in cells:
        raise NetlistError(f"{path}: no .subckt {cell}")
    return cells[cell]


# ------------------------------------------------------------------------------
#  Inventory
# ------------------------------------------------------------------------------

_FET = re.compile(r"(?<![a-z])([np])fet(?![a-z])")


def polarity(device: Device) -> int:
    match = _FET.search(device.model[len(DEVICE_PREFIX):])
    if match is None:
        raise _fail(device.path, device.line, f"model {device.model} is neither an nfet nor a pfet")
    return +1 if match.group(1) == "n" else -1


def inventory(cells) -> list[DeviceKind]:
    # group by model and size
    groups: dict[tuple[str, float, float], list[Device]] = {}
    for cell in cells:
        for device in cell.devices:
            groups.setdefault((device.model, device.w_um, device.l_um), []).append(device)

    # one kind per group
    kinds = []
    owners = {}
    for (model, w_um, l_um), devices in sorted(groups.items(), key=lambda item: item[0]):
        first = devices[0]
        kind = DeviceKind(model, w_um, l_um, first.params, polarity(first),
                          tuple(f"{device.cell}/{device.name}" for device in devices))

        # Refuse sizes that print to the same key, because their files would
        # overwrite each other.
        if kind.key in owners:
            raise _fail(first.path, first.line, f"{kind.key} also names the kind of {owners[kind.key]}")
        owners[kind.key] = kind.instances[0]
        kinds.append(kind)
    return kinds


# ------------------------------------------------------------------------------
#  Netlist text
# ------------------------------------------------------------------------------

def subckt_text(cell: Cell) -> str:
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [f"{device.name} {device.drain} {device.gate} {device.source} {device.body} "
              f"{device.model} {device.params}" for device in cell.devices]
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"
