# ==============================================================================
#  record.py  whole-library sign-off record, written and checked
# ==============================================================================

import json
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import pending

GENERATOR = "python -m ebbcurrent record"

# areas whose uncommitted changes the commit line names
WATCHED = ("ebbcurrent", "signoff", "tests")

HEADER_KEYS = ("verdict", "name", "configuration", "commit", "digest", "ngspice", "signoff")
REQUIRED = ("verdict", "name", "configuration", "commit", "digest", "ngspice")
VERDICTS = ("PASS", "OPEN", "FAIL", "ERROR", "PARTIAL")
CHECK_STATES = ("pass", "fail", "error", "open", "n/a", "not_run")
ITEM_STATES = ("open", "fail", "error")
REPORT_KEYS = ("version", "name", "verdict", "release", "not_run", "figures", "checks")


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Item:
    state: str
    check: str
    name: str
    text: str
    pending: str | None = None
    figure: str | None = None
    gate: bool = False

    @property
    def key(self):
        return f"{self.check}:{self.name}"


@dataclass
class Record:
    fields: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    items: list = field(default_factory=list)


# ------------------------------------------------------------------------------
#  Writer
# ------------------------------------------------------------------------------

def commit_state(root="."):
    """HEAD and the watched files that differ from it, untracked ones included."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(root), "status", "--porcelain",
                                 "--untracked-files=all", "--", *WATCHED],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git could not name the commit ({error})") from None
    changed = sorted({line[3:].split(" -> ")[-1] for line in status.splitlines() if line.strip()})
    return head, changed


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: sign-off report is missing")
    try:
        report = json.loads(path.read_text())
        lacking = [key for key in REPORT_KEYS if key not in report]
        for name, result in report.get("checks", {}).items():
            lacking += [f"checks.{name}.{key}" for key in ("status", "items") if key not in result]
            lacking += [f"checks.{name}.items[{number}].{key}"
                        for number, item in enumerate(result.get("items", []))
                        for key in ("name", "status") if key not in item]
    except (ValueError, TypeError, AttributeError) as error:
        raise RecordError(f"{path}: unreadable sign-off report ({error})") from None
    if lacking:
        raise RecordError(f"{path}: unreadable sign-off report, no {', '.join(lacking)}")
    return report


def _item_state(item, release):
    # Sign-off's own rule: a covered miss is open, except at a release where it may not stand.
    if "pending" in item and (not release or item.get("may_stand")):
        return "open"
    return item["status"]


def render(report, config_path, digest, ngspice, head, changed):
    """Text of the record of one sign-off report."""
    figures_of_rows = pending.spec_figures(config_path)
    commit = head + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
    lines = [f"# written by {GENERATOR} (ebbcurrent/record.py) from make full; "
             f"a generated file, never edited by hand"]

    def title(text):
        lines.extend(["", "# " + "-" * 78, f"#  {text}", "# " + "-" * 78])

    # run
    title("Run")
    values = {"verdict": report["verdict"], "name": report["name"],
              "configuration": Path(config_path).as_posix(), "commit": commit, "digest": digest,
              "ngspice": ngspice, "signoff": report["version"]}
    lines += [f"{key:14s} {values[key]}" for key in HEADER_KEYS]

    # checks
    title("Checks")
    checks = report["checks"]
    width = max([len(name) for name in list(checks) + report["not_run"]], default=0)
    for name, result in checks.items():
        passed = sum(item["status"] == "pass" for item in result["items"])
        lines.append(f"check {name:{width}s} {result['status']:8s} {passed}/{len(result['items'])}")
    for name in report["not_run"]:
        lines.append(f"check {name:{width}s} not_run")
    for name, result in checks.items():
        lines += [f"note {name} {json.dumps(note)}" for note in result.get("notes", [])]

    # figures
    title("Figures")
    figures = report["figures"]
    width = max((len(name) for name in figures), default=0)
    lines += [f"{name:{width}s} = {json.dumps(value)}" for name, value in figures.items()]

    # items left open or failed
    title("Open and failed items")
    for check, result in checks.items():
        for item in result["items"]:
            if item["status"] == "pass":
                continue
            detail = {"text": item.get("text", "")}
            if "pending" in item:
                detail["pending"] = item["pending"]
            if check == "spec" and item["name"].split("/")[0] in figures_of_rows:
                detail["figure"] = figures_of_rows[item["name"].split("/")[0]]
            if item.get("gate"):
                detail["gate"] = True
            state = _item_state(item, report["release"])
            lines.append(f"item {state:5s} {check}:{item['name']} {json.dumps(detail)}")
    return "\n".join(lines) + "\n"


def write(report_path, config_path, digest, ngspice, out_path, root="."):
    report = read_report(report_path)
    head, changed = commit_state(root)
    text = render(report, config_path, digest, ngspice, head, changed)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return text


# ------------------------------------------------------------------------------
#  Reader
# ------------------------------------------------------------------------------

def _parse_item(tail, where):
    parts = tail.split(None, 2)
    if len(parts) < 3 or parts[0] not in ITEM_STATES or ":" not in parts[1]:
        raise RecordError(f"{where}: an item line is 'item STATE CHECK:NAME {{...}}'")
    state, key, detail = parts
    try:
        detail = json.loads(detail)
    except ValueError:
        raise RecordError(f"{where}: unreadable item detail") from None
    if (not isinstance(detail, dict) or not isinstance(detail.get("text"), str)
            or not set(detail) <= {"text", "pending", "figure", "gate"}
            or not all(isinstance(detail.get(name, ""), str) for name in ("pending", "figure"))
            or not isinstance(detail.get("gate", False), bool)):
        raise RecordError(f"{where}: an item's detail holds text, and may hold pending, figure "
                          f"and gate")
    check, name = key.split(":", 1)
    if not check or not name:
        raise RecordError(f"{where}: {key!r} is not CHECK:NAME")
    return Item(state, check, name, detail["text"], detail.get("pending"), detail.get("figure"),
                detail.get("gate", False))


def read(path):
    """Every line of a record, parsed; a line that does not parse fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: sign-off record is missing; run make full")
    found = Record()
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        line = text.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 2)
        head = parts[0]

        # figure
        if len(parts) == 3 and parts[1] == "=":
            if head in found.figures:
                raise RecordError(f"{where}: figure {head} is given twice")
            try:
                found.figures[head] = json.loads(parts[2])
            except ValueError:
                raise RecordError(f"{where}: unreadable value of figure {head}") from None

        # run
        elif head in HEADER_KEYS:
            if len(parts) < 2:
                raise RecordError(f"{where}: {head} has no value")
            if head in found.fields:
                raise RecordError(f"{where}: {head} is given twice")
            found.fields[head] = line.split(None, 1)[1]

        # check
        elif head == "check":
            match = re.fullmatch(r"check\s+(\S+)\s+(\S+)(?:\s+(\d+)/(\d+))?", line)
            if not match or match[2] not in CHECK_STATES or (match[3] is None) != (match[2] == "not_run"):
                raise RecordError(f"{where}: a check line is 'check NAME STATUS PASSED/ITEMS'")
            if match[1] in found.checks:
                raise RecordError(f"{where}: check {match[1]} is given twice")
            found.checks[match[1]] = match[2]

        # note
        elif head == "note":
            try:
                found.notes.append((parts[1], json.loads(parts[2])))
            except (IndexError, ValueError):
                raise RecordError(f"{where}: a note line is 'note CHECK \"text\"'") from None

        # item
        elif head == "item":
            found.items.append(_parse_item(line.split(None, 1)[1] if len(parts) > 1 else "", where))

        else:
            raise RecordError(f"{where}: unreadable line {line[:60]!r}")

    missing = [key for key in REQUIRED if key not in found.fields]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)} line")
    if found.fields["verdict"] not in VERDICTS:
        raise RecordError(f"{path}: unknown verdict {found.fields['verdict']!r}")
    if not re.fullmatch(r"[0-9a-f]{40}( with uncommitted changes to .+)?", found.fields["commit"]):
        raise RecordError(f"{path}: the commit line holds no commit")
    if not re.fullmatch(r"[0-9a-f]{16}", found.fields["digest"]):
        raise RecordError(f"{path}: the digest line holds no measuring digest")
    return found


# ------------------------------------------------------------------------------
#  Checker
# ------------------------------------------------------------------------------

def check(path, digest, pending_path, config=None, configurations=pending.CONFIGURATIONS,
          excluded=pending.EXCLUDED, corner="tt"):
    """The record, when it judges the measuring sources in hand and the gate rule accepts it."""
    found = read(path)
    fields = found.fields
    if fields["digest"] != digest:
        raise RecordError(f"{path}: recorded for measuring digest {fields['digest']}, and the "
                          f"sources now give {digest}; run make full and commit its record")
    if config is not None and fields["configuration"] != Path(config).as_posix():
        raise RecordError(f"{path}: recorded from {fields['configuration']}, not {config}")

    verdict = fields["verdict"]
    if verdict not in ("PASS", "OPEN"):
        raise RecordError(f"{path}: sign-off verdict {verdict}")
    if not found.checks:
        raise RecordError(f"{path}: no check line")

    # what the verdict allows
    allowed = {"PASS": {"pass", "n/a"}, "OPEN": {"pass", "n/a", "open"}}[verdict]
    wrong = [f"{name} {state}" for name, state in found.checks.items() if state not in allowed]
    if wrong:
        raise RecordError(f"{path}: verdict {verdict} with checks {', '.join(wrong)}")
    if verdict == "PASS":
        if found.items:
            raise RecordError(f"{path}: verdict PASS with items left open or failed "
                              f"({', '.join(item.key for item in found.items)})")
        return found
    if "open" not in found.checks.values() or not found.items:
        raise RecordError(f"{path}: verdict OPEN with nothing open")

    # every open item under a row that the gate rule accepts, and none of them a gate
    rows = pending.read(pending_path)
    rule = pending.Rule.load(configurations, excluded, corner=corner, digests={corner: digest})
    stem = Path(fields["configuration"]).stem
    refused = []
    for item in found.items:
        if item.state != "open":
            refused.append(f"{item.key} is {item.state}, not open")
            continue
        if found.checks.get(item.check) != "open":
            refused.append(f"{item.key} is open under check {item.check}, which is not")
            continue
        row = pending.covering_row(rows, fields["name"], stem, item.check, item.name)
        if row is None:
            refused.append(f"{item.key} has no row in {pending_path}")
        elif rule.gate_item(item.check, item.name, item.figure, item.gate):
            refused.append(f"{item.key} is an accuracy gate, which may never be pending")
        elif why := rule.judge(row):
            refused.append(f"{item.key} stands under {row.key} (line {row.line}), which the gate "
                           f"rule refuses: {why}")
    if refused:
        raise RecordError(f"{path}: verdict OPEN refused: {'; '.join(refused)}")
    return found
