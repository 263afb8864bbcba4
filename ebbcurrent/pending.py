# ==============================================================================
#  pending.py  the list of unmet items and its gate rule
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

# Accuracy gates are never pending, whatever key names them.
GATE_FIELDS = {
    "playback_ids_worst_pct", "ids_worst_pct",
    "playback_delay_worst_of_bound", "delay_worst_of_bound",
    "ccs_rebuilt_worst_of_bound", "rebuilt_worst_of_bound",
    "paths_worst_pct",
    "reference", "kit_median",
    "arcs", "unseen_points",
}


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: pending list is missing")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3:
            raise PendingError(f"{path}:{number}: a row needs its key and a reason of three words or more")
        key = parts[0]
        if not re.fullmatch(r"[A-Za-z0-9_.*/+-]+(:[A-Za-z0-9_.*/+-]+){1,2}", key):
            raise PendingError(f"{path}:{number}: {key!r} is not a NAME:CHECK[:ITEM] key")
        rows.append(Row(key, parts[1], number))
    return rows


def _fields(key):
    return [field for field in re.split(r"[:/]", key.lower().replace(".", "_")) if field]


def gate_rows(rows):
    found = []
    for row in rows:
        fields = _fields(row.key)
        joined = {"_".join(fields[index:index + 2]) for index in range(len(fields) - 1)}
        if GATE_FIELDS & (set(fields) | joined):
            found.append(row)
    return found


def show(rows, stream):
    print(f"signoff/pending: {len(rows)} rows", file=stream)
    width = max((len(row.key) for row in rows), default=0)
    for row in rows:
        print(f"  {row.key:{width}s}  {row.reason}", file=stream)
