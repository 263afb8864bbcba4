# ==============================================================================
#  tables.py  device table files and their interpolation
# ==============================================================================

import json
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

QUANTITIES = ("ids", "qg", "qd")


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Table record
# ------------------------------------------------------------------------------

@dataclass
class Table:
    vgs: np.ndarray                   # V, source-referred magnitude
    vds: np.ndarray                   # V, source-referred magnitude
    ids: np.ndarray                   # A, [vgs, vds]
    qg: np.ndarray                    # C, [vgs, vds], zero at the origin
    qd: np.ndarray                    # C, [vgs, vds], zero at the origin
    record: dict

    def __post_init__(self):
        shape = (len(self.vgs), len(self.vds))
        for name in QUANTITIES:
            array = getattr(self, name)
            if array.shape != shape:
                raise TableError(f"{name} has shape {array.shape}, axes give {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"{name} holds a value that is not finite")
        for axis in (self.vgs, self.vds):
            if (axis.ndim != 1 or len(axis) < 2 or not np.all(np.isfinite(axis))
                    or np.any(np.diff(axis) <= 0)):
                raise TableError("an axis is not strictly rising")

    def interpolator(self, name):
        if name not in QUANTITIES:
            raise TableError(f"unknown quantity {name!r}")
        return RegularGridInterpolator((self.vgs, self.vds), getattr(self, name),
                                       method="linear", bounds_error=True)

    def __call__(self, name, vgs, vds):
        points = np.column_stack([np.ravel(vgs), np.ravel(vds)])
        return self.interpolator(name)(points).reshape(np.shape(vgs))


# ------------------------------------------------------------------------------
#  Files
# ------------------------------------------------------------------------------

def table_path(build, corner, key):
    return Path(build) / "tables" / corner / f"{key}.npz"


def save(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    staging = path.with_suffix(".tmp.npz")
    np.savez(staging, vgs=table.vgs, vds=table.vds, ids=table.ids, qg=table.qg,
             qd=table.qd, record=np.array(json.dumps(table.record, sort_keys=True)))
    staging.replace(path)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table file is missing")
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in ("vgs", "vds") + QUANTITIES}
            record = json.loads(str(data["record"]))
    except (OSError, KeyError, ValueError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: unreadable table file ({error})") from None
    return Table(record=record, **arrays)


# ------------------------------------------------------------------------------
#  XSPICE table2D text
# ------------------------------------------------------------------------------

def table2d_text(table, name, scale=1.0):
    """table2D file: columns are addressed by Vds (x), rows by Vgs (y)."""
    values = getattr(table, name) * scale
    lines = [f"* {table.record.get('device', 'device')} {name}",
             "* columns (vds)", str(len(table.vds)),
             "* rows (vgs)", str(len(table.vgs)),
             "* vds", " ".join(f"{value:.9g}" for value in table.vds),
             "* vgs", " ".join(f"{value:.9g}" for value in table.vgs),
             "* data, one row per vgs"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in values]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Rail-to-rail part
# ------------------------------------------------------------------------------

def core(table):
    """The part of a table from 0 V to VDD on both axes, chosen by index."""
    try:
        zero, top = (int(index) for index in table.record["rails"])
    except (KeyError, TypeError, ValueError):
        raise TableError("table record holds no rail indices") from None
    if not (0 <= zero < top < min(len(table.vgs), len(table.vds))):
        raise TableError(f"rail indices {zero} and {top} lie outside the table")
    part = slice(zero, top + 1)
    record = dict(table.record, rails=[0, top - zero])
    return Table(vgs=table.vgs[part], vds=table.vds[part], ids=table.ids[part, part],
                 qg=table.qg[part, part], qd=table.qd[part, part], record=record)
