# ==============================================================================
#  pending.py  the list of unmet items and its gate rule
# ==============================================================================

import ast
import json
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty, spice, stages

# paths from the project's root, as sign-off names them
ROOT           = Path(__file__).parents[1]
CONFIGURATIONS = ("signoff/ebbcurrent.toml", "signoff/ebbcurrent-full.toml")
EXCLUDED       = "signoff/excluded.toml"
TESTS          = "tests"

# The rule reads a row by its key, never by the words of its reason:
#
#   plan:TOPIC[:ITEM]                 work not built yet, whose reason names each figure
#                                     that it waits for as "defers BENCH.FIGURE, ..."
#   plan:mapping:DESIGN               a design kept unmapped by a cell of excluded.toml
#   NAME:liberty:CELL/CORNER/present  a cell that excluded.toml leaves out
#   NAME:liberty:CORNER/present       a corner left out, which excluded.toml cannot list
#   excluded:CELL:STATE               an arc state that excluded.toml leaves out
#   test:FILE:CASE                    a case of tests/FILE kept as a strict xfail
#   NAME:CHECK[:ITEM]                 any other item of sign-off, never an accuracy gate
#
# NAME is the name of a configuration, or a pattern with * that matches one.

# figures of the specification rows that are accuracy gates
GATE_FIGURES = {
    "playback.ids_worst_pct",
    "playback.delay_worst_of_bound",
    "playback.gate_charge_worst_of_bound",
    "ccs.rebuilt_worst_of_bound",
    "receiver.small_pins_worst_ff",
    "receiver.large_pins_worst_ff",
    "paths.worst_pct",
    "pins.slew_match_worst_of_bound",
    "kit.median_ss_pct",
    "kit.median_ff_pct",
    "ecsm.playback_worst_of_bound",
    "paths_wires.worst_pct",
}

# sign-off checks that judge accuracy on their own
GATE_CHECKS = {"arcs", "reference"}

# a deferred figure: a bench's BENCH.FIGURE, or sign-off's median of extracted netlists
EXTRACTED       = re.compile(r"kit_median_error_[a-z0-9]+_extracted_pct")
FIGURE          = rf"(?:{EXTRACTED.pattern}|[a-z][a-z0-9_]*\.[a-z][a-z0-9_]*)"
DEFERS          = re.compile(r"\bdefers\b", re.IGNORECASE)
DEFERRED        = re.compile(rf"\s+({FIGURE}(?:(?:\s*,\s*|\s+and\s+){FIGURE})*)\b")
CELL_PRESENT    = re.compile(r"([^/*]+)/([^/*]+)/present")
CORNER_PRESENT  = re.compile(r"([^/*]+)/present")
TEST_FILE       = re.compile(r"(?:[A-Za-z0-9_]+/)*(?:test_[A-Za-z0-9_]*|[A-Za-z0-9_]*_test)\.py")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


@dataclass(frozen=True)
class Failure:
    key: str
    line: int | None
    why: str

    def text(self, path):
        where = f"{path}:{self.line}" if self.line else str(path)
        return f"{where}: {self.key}: {self.why}"


# ------------------------------------------------------------------------------
#  Reader
# ------------------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: pending list is missing")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: unreadable pending list ({error})") from None
    rows = []
    for number, text in enumerate(lines, start=1):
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


def show(rows, stream):
    print(f"signoff/pending: {len(rows)} rows", file=stream)
    width = max((len(row.key) for row in rows), default=0)
    for row in rows:
        print(f"  {row.key:{width}s}  {row.reason}", file=stream)


def _fields(key):
    return (key.split(":", 2) + [""])[:3]


def _matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def deferred(reason):
    """Figures that a plan row defers, in the order named; a 'defers' without one fails."""
    figures = []
    for found in DEFERS.finditer(reason):
        listed = DEFERRED.match(reason, found.end())
        if listed is None:
            raise PendingError(f"'defers' is followed by no figure (BENCH.FIGURE or "
                               f"kit_median_error_CORNER_extracted_pct)")
        figures += re.findall(FIGURE, listed[1])
    return figures


# ------------------------------------------------------------------------------
#  Configurations
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Configuration:
    path: Path
    name: str
    specs: dict                                   # spec row name to its figure
    goals: frozenset = frozenset()                # figures that a [[goal]] bounds
    parasitics: bool = False                      # [library] sets parasitics

    def holds(self, figure):
        """How this configuration judges a figure, or None."""
        rows = [name for name, held in self.specs.items() if held == figure]
        if rows:
            return f"[[spec]] {rows[0]}"
        if figure in self.goals:
            return "[[goal]]"
        if self.parasitics and EXTRACTED.fullmatch(figure):
            return "[library] parasitics"
        return None


def _table_list(data, key, where):
    entries = data.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise PendingError(f"{where}: unreadable configuration, {key} is not a list of tables")
    return entries


def read_configuration(path, root=ROOT):
    """A configuration with the files it includes, each named from the project's root."""
    path = Path(path)
    specs, goals, parasitics, name = {}, set(), False, None
    queue, seen = [Path(root) / path], set()
    while queue:
        current = queue.pop(0)
        if current.resolve() in seen:
            raise PendingError(f"{current}: configuration is included twice")
        seen.add(current.resolve())
        if not current.is_file():
            raise PendingError(f"{current}: configuration is missing")
        try:
            data = tomllib.loads(current.read_text())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise PendingError(f"{current}: unreadable configuration ({error})") from None

        # name, from the top file alone
        if name is None:
            name = data.get("name", path.stem)
            if not isinstance(name, str) or not name:
                raise PendingError(f"{current}: unreadable configuration, name is not a text")

        # rows and extraction
        for entry in _table_list(data, "spec", current):
            if not all(isinstance(entry.get(key), str) for key in ("name", "figure")):
                raise PendingError(f"{current}: unreadable configuration, a [[spec]] row "
                                   f"needs its name and figure")
            specs[entry["name"]] = entry["figure"]
        for entry in _table_list(data, "goal", current):
            if not isinstance(entry.get("figure"), str):
                raise PendingError(f"{current}: unreadable configuration, a [[goal]] needs "
                                   f"its figure")
            goals.add(entry["figure"])
        library = data.get("library", {})
        if not isinstance(library, dict):
            raise PendingError(f"{current}: unreadable configuration, library is not a table")
        parasitics = parasitics or "parasitics" in library

        # included files
        include = data.get("include", [])
        include = [include] if isinstance(include, str) else include
        if not isinstance(include, list) or not all(isinstance(item, str) for item in include):
            raise PendingError(f"{current}: unreadable configuration, include is not a path "
                               f"or a list of paths")
        queue += [Path(root) / item for item in include]
    return Configuration(path, name, specs, frozenset(goals), parasitics)


def spec_figures(config_path, root=ROOT):
    """Row name to figure, over the configuration and what it includes."""
    return read_configuration(config_path, root).specs


# ------------------------------------------------------------------------------
#  Gate rule
# ------------------------------------------------------------------------------

@dataclass
class Rule:
    configurations: list
    exclusions: liberty.Exclusions
    tests: Path = ROOT / TESTS
    corner: str = "tt"                            # corner at which excluded.toml was measured
    digests: dict = field(default_factory=dict)   # measuring digest by corner, filled on use
    excluded: Path = Path(EXCLUDED)               # as named in messages

    @classmethod
    def load(cls, configurations=CONFIGURATIONS, excluded=EXCLUDED, tests=TESTS, corner="tt",
             digests=None, root=ROOT):
        read_in = [read_configuration(path, root) for path in configurations]
        if not read_in:
            raise PendingError("no configuration to judge the pending list by")
        try:
            exclusions = liberty.read_exclusions(Path(root) / excluded)
        except (liberty.LibertyError, OSError, UnicodeDecodeError) as error:
            raise PendingError(str(error)) from None
        return cls(read_in, exclusions, Path(root) / tests, corner, dict(digests or {}),
                   Path(excluded))

    # configurations and digests
    def names(self):
        return [configuration.name for configuration in self.configurations]

    def configuration(self, name):
        return next((item for item in self.configurations if item.name == name), None)

    def digest(self, corner):
        """Measuring digest of the sources in hand at a corner, as excluded.toml records it."""
        if corner not in self.digests:
            try:
                self.digests[corner] = stages.measurement_digest(corner, stages.own_header(corner))
            except (ValueError, OSError, spice.SimulationError) as error:
                raise PendingError(f"the measuring digest at {corner} cannot be made "
                                   f"({error})") from None
        return self.digests[corner]

    def gate_specs(self, pattern):
        """Gate rows of either configuration that a spec item pattern names or covers."""
        head = pattern.split("/")[0] or "*"
        return [(configuration.name, name, figure) for configuration in self.configurations
                for name, figure in configuration.specs.items()
                if figure in GATE_FIGURES and _matches(head, name)]

    def gate_item(self, check, item, figure=None, flagged=False):
        """Whether an item of a sign-off check is an accuracy gate."""
        if flagged or check in GATE_CHECKS:
            return True
        if check != "spec":
            return False
        head = item.split("/")[0]
        return figure in GATE_FIGURES or any(configuration.specs.get(head) in GATE_FIGURES
                                             for configuration in self.configurations)

    # rows
    def judge(self, row):
        """Why the row may not stand, or None when it may."""
        kind, second, third = _fields(row.key)
        try:
            if kind == "plan":
                return self._plan(row, second, third)
            if kind == "excluded":
                return self._arc(second, third)
            if kind == "test":
                return self._test(second, third)
            if any(_matches(kind, name) for name in self.names()):
                return self._signoff(second, third)
        except PendingError as error:
            return str(error)
        return (f"{kind} is no known key kind (plan, excluded, test, or sign-off's "
                f"{' or '.join(self.names())})")

    def failures(self, rows):
        found = []
        for row in rows:
            why = self.judge(row)
            if why:
                found.append(Failure(row.key, row.line, why))
        return found

    def gate_rows(self, rows):
        """Rows under sign-off's keys that name an accuracy gate."""
        return [row for row in rows
                if any(_matches(_fields(row.key)[0], name) for name in self.names())
                and self._gate(*_fields(row.key)[1:])]

    def _plan(self, row, topic, item):
        if topic == "mapping":
            return self._mapping(item)
        figures = deferred(row.reason)
        if not figures:
            return "a plan row names the figures that it defers, as 'defers BENCH.FIGURE'"
        held = [f"{figure} ({configuration.name} {configuration.holds(figure)})"
                for figure in figures for configuration in self.configurations
                if configuration.holds(figure)]
        if held:
            return f"defers {', '.join(held)}, which sign-off judges now, so the row must go"
        return None

    def _mapping(self, design):
        if not design:
            return "plan:mapping names the design that a left-out cell keeps unmapped"
        if not self.exclusions.cells:
            return f"{self.excluded} lists no cell, so no design is kept unmapped"
        digest = self.digest(self.corner)
        if all(self.exclusions.measured[name] != digest for name in self.exclusions.cells):
            return (f"no cell of {self.excluded} was measured by the sources in hand "
                    f"({digest} at {self.corner})")
        return None

    def _arc(self, cell, state):
        if not state:
            return "an arc row is excluded:CELL:STATE"
        if (cell, state) not in self.exclusions.arcs:
            return f"{self.excluded} lists no arc state {state} of {cell}"
        return self._current(f"{cell} {state}", self.corner)

    def _current(self, entry, corner):
        measured, digest = self.exclusions.measured[entry], self.digest(corner)
        if measured != digest:
            return (f"{self.excluded} measured {entry} at digest {measured}, and the "
                    f"sources at {corner} now give {digest}")
        return None

    def _gate(self, check, item):
        if check in GATE_CHECKS:
            return f"sign-off check {check} is an accuracy gate, which may never be pending"
        if check == "spec":
            gates = self.gate_specs(item)
            if gates:
                named = ", ".join(f"{name} {row} ({figure})" for name, row, figure in gates)
                return f"covers the accuracy gates {named}, which may never be pending"
        return None

    def _signoff(self, check, item):
        if check == "liberty":
            cell = CELL_PRESENT.fullmatch(item)
            if cell:
                if cell[1] not in self.exclusions.cells:
                    return f"{self.excluded} does not list {cell[1]}"
                return self._current(cell[1], cell[2])
            if CORNER_PRESENT.fullmatch(item):
                return f"{self.excluded} lists cells and arc states, never a whole corner"

            # A wildcard would hold open any cell left out, listed or not.
            if not item or "*" in item:
                return "a liberty row names one item, and each left-out part stands by its own row"
        return self._gate(check, item)

    def _test(self, name, case):
        if not case:
            return "a test row is test:FILE:CASE"
        if not TEST_FILE.fullmatch(name):
            return f"{name} is no test file of pytest under tests/"
        path = self.tests / name
        if not path.is_file():
            return f"{path} does not exist"
        try:
            tree = ast.parse(path.read_text(), str(path))
        except (SyntaxError, ValueError, UnicodeDecodeError) as error:
            return f"{path} does not parse ({error})"
        found = [node for node in tree.body
                 if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) and node.name == case]
        if not case.startswith("test") or not found:
            return f"{path} has no test case {case}"
        marks = [mark for mark in found[-1].decorator_list if _xfail(mark)]
        if not marks:
            return f"{case} is not marked xfail, so it is no listed miss"
        if not any(_strict(mark) for mark in marks):
            return f"{case} is marked xfail without strict=True, so a pass would go unseen"
        return None

    # sign-off report
    def report_failures(self, report_path, rows):
        """Items that sign-off left open under a row although they are accuracy gates."""
        report = read_report(report_path)
        configuration = self.configuration(report["name"])
        stem = configuration.path.stem if configuration else report["name"]
        found = []
        for check, result in report["checks"].items():
            for item in result["items"]:
                if "pending" not in item:
                    continue
                if not self.gate_item(check, item["name"], flagged=item.get("gate", False)):
                    continue
                row = covering_row(rows, report["name"], stem, check, item["name"])
                why = f"sign-off left {check}:{item['name']} open, an accuracy gate"
                found.append(Failure(row.key, row.line, why) if row else
                                 Failure(f"{check}:{item['name']}", None, why + " under no row"))
        return found


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: sign-off report is missing")
    try:
        report = json.loads(path.read_text())
        name, checks = report["name"], report["checks"]
        if not isinstance(name, str) or not isinstance(checks, dict):
            raise TypeError("name or checks of the wrong type")
        for check, result in checks.items():
            if not isinstance(result["items"], list):
                raise TypeError(f"checks.{check}.items is not a list")
            for item in result["items"]:
                if not isinstance(item["name"], str):
                    raise TypeError(f"an item of checks.{check} has no name")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PendingError(f"{path}: unreadable sign-off report ({error})") from None
    return report


def gate_rows(rows, configurations=CONFIGURATIONS):
    """Rows under sign-off's keys that name an accuracy gate of these configurations."""
    read_in = [read_configuration(path) for path in configurations]
    return Rule(read_in, liberty.Exclusions({}, {}, {})).gate_rows(rows)


# ------------------------------------------------------------------------------
#  Items of a written record
# ------------------------------------------------------------------------------

def covering_row(rows, run_name, config_stem, check, item):
    """The first row that covers a sign-off item, by sign-off's own reading of keys."""
    for row in rows:
        name, row_check, pattern = _fields(row.key)
        if row_check != check:
            continue
        if not (_matches(name, run_name) or name == config_stem):
            continue
        if _matches(pattern or "*", item):
            return row
    return None


def _xfail(mark):
    target = mark.func if isinstance(mark, ast.Call) else mark
    if not isinstance(target, ast.Attribute) or target.attr != "xfail":
        return False
    owner = target.value
    return (isinstance(owner, ast.Attribute) and owner.attr == "mark") or \
        (isinstance(owner, ast.Name) and owner.id == "mark")


def _strict(mark):
    return isinstance(mark, ast.Call) and any(
        keyword.arg == "strict" and isinstance(keyword.value, ast.Constant)
        and keyword.value.value is True for keyword in mark.keywords)
