# ==============================================================================
#  test_record.py  whole-library sign-off record, writer and checker
# ==============================================================================

import json
from pathlib import Path

import pytest

from ebbcurrent import cli, pending, record, stages
from ebbcurrent.record import RecordError

ROOT = Path(__file__).parent.parent

DIGEST = "0123456789abcdef"
HEAD = "7cea0f3" + "0" * 33

PENDING = """\
# rows of the record tests
ebbcurrent-full:liberty:sky130_fd_sc_hd__fa_1/tt/present  left out by the exclusion list after three passes
ebbcurrent*:spec:paths_compared                            fa_1 keeps one design unmapped, so fewer arrivals
ebbcurrent-full:spec:paths_worst_pct                       a gate row that make test refuses
"""

CONFIG = """\
[[spec]]
name   = "paths_worst_pct"
figure = "paths.worst_pct"
max    = 10

[[spec]]
name   = "paths_compared"
figure = "paths.compared"
min    = 24
"""

CI_CONFIG = """\
name = "ebbcurrent"

[[spec]]
name   = "scaling"
figure = "fits.scaling_spread_pct"
max    = 10
"""

EXCLUDED = """\
[[cell]]
name     = "sky130_fd_sc_hd__fa_1"
error    = "worst centre 0.516 of max(5%, 2 ps) after 3 passes"
measured = "{digest}"
"""

# ------------------------------------------------------------------------------
#  Records written in the tests
# ------------------------------------------------------------------------------

def _text(verdict="PASS", checks=(("liberty", "pass 12/12"), ("spec", "pass 29/29")), items=(),
          drop=None, digest=DIGEST):
    lines = [
        "# written by python -m ebbcurrent record from make full",
        f"verdict        {verdict}",
        "name           ebbcurrent-full",
        "configuration  signoff/ebbcurrent-full.toml",
        f"commit         {HEAD}",
        f"digest         {digest}",
        "ngspice        ngspice-45",
        "signoff        1.6c",
    ]
    lines += [f"check {name} {state}" for name, state in checks]
    lines += ["playback.ids_worst_pct = 1.25", "paths.compared = 24"]
    lines += [f"item {state} {key} {json.dumps(detail)}" for state, key, detail in items]
    return "\n".join(line for line in lines if drop is None or not line.startswith(drop)) + "\n"


def _open_item(key, figure=None):
    detail = {"text": "over its limit", "pending": "held open by its row"}
    if figure:
        detail["figure"] = figure
    return ("open", key, detail)


@pytest.fixture
def project(tmp_path):
    (tmp_path / "pending").write_text(PENDING)
    (tmp_path / "ebbcurrent-full.toml").write_text(CONFIG)
    (tmp_path / "ebbcurrent.toml").write_text(CI_CONFIG)
    (tmp_path / "excluded.toml").write_text(EXCLUDED.format(digest=DIGEST))
    return tmp_path


def _rule_inputs(project):
    return {"configurations": [project / "ebbcurrent.toml", project / "ebbcurrent-full.toml"],
            "excluded": project / "excluded.toml", "corner": "tt"}


def _check(project, text, digest=DIGEST):
    path = project / "signoff_full_tt.txt"
    path.write_text(text)
    return record.check(path, digest, project / "pending", config="signoff/ebbcurrent-full.toml",
                        **_rule_inputs(project))


# ------------------------------------------------------------------------------
#  Checker
# ------------------------------------------------------------------------------

def test_pass_is_accepted(project):
    found = _check(project, _text())
    assert found.fields["verdict"] == "PASS"
    assert found.figures == {"playback.ids_worst_pct": 1.25, "paths.compared": 24}
    assert found.checks == {"liberty": "pass", "spec": "pass"}


def test_missing_record_fails(project):
    with pytest.raises(RecordError, match="missing"):
        record.check(project / "none.txt", DIGEST, project / "pending")


@pytest.mark.parametrize("line", [
    "verdict",
    "ring.tau_p_ps = 1.2.5",
    "paths.worst_pct 12.5",
    "check spec",
    "check spec passed 29/29",
    "check spec pass 29",
    "item open spec:paths_compared over its limit",
    'item closed spec:paths_compared {"text": "over its limit"}',
    'item open paths_compared {"text": "over its limit"}',
    'item open spec:paths_compared {"pending": "no text"}',
    'note spec unquoted text',
])
def test_garbled_line_fails(project, line):
    with pytest.raises(RecordError) as caught:
        _check(project, _text() + line + "\n")
    assert f"signoff_full_tt.txt:{len(_text().splitlines()) + 1}: " in str(caught.value)


@pytest.mark.parametrize("text, match", [
    (_text() + "verdict        PASS\n", "verdict is given twice"),
    (_text() + "paths.compared = 25\n", "paths.compared is given twice"),
    (_text(verdict="SIGNED"), "unknown verdict"),
    (_text().replace(HEAD, "HEAD"), "holds no commit"),
    (_text(digest="0123456789abcde"), "holds no measuring digest"),
])
def test_garbled_record_fails(project, text, match):
    with pytest.raises(RecordError, match=match):
        _check(project, text)


@pytest.mark.parametrize("key", ["digest", "verdict", "commit", "configuration", "name", "ngspice"])
def test_missing_required_line_fails(project, key):
    with pytest.raises(RecordError, match=f"no {key} line"):
        _check(project, _text(drop=key))


def test_stale_digest_fails(project):
    with pytest.raises(RecordError, match="run make full"):
        _check(project, _text(), digest="0123456789abcdee")


def test_other_configuration_fails(project):
    text = _text().replace("ebbcurrent-full.toml", "ebbcurrent.toml")
    with pytest.raises(RecordError, match="not signoff/ebbcurrent-full.toml"):
        _check(project, text)


@pytest.mark.parametrize("verdict", ["FAIL", "ERROR", "PARTIAL"])
def test_verdict_not_signed_off_fails(project, verdict):
    with pytest.raises(RecordError, match=f"sign-off verdict {verdict}"):
        _check(project, _text(verdict=verdict))


def test_open_item_under_a_row_is_accepted(project):
    text = _text("OPEN", (("liberty", "open 11/12"), ("spec", "open 28/29")),
                 [_open_item("liberty:sky130_fd_sc_hd__fa_1/tt/present"),
                  _open_item("spec:paths_compared", "paths.compared")])
    found = _check(project, text)
    assert [item.key for item in found.items] == ["liberty:sky130_fd_sc_hd__fa_1/tt/present",
                                                  "spec:paths_compared"]


@pytest.mark.parametrize("item", [
    _open_item("spec:paths_worst_pct", "paths.worst_pct"),
    _open_item("spec:paths_worst_pct"),
    _open_item("spec:paths_compared", "paths.worst_pct"),
])
def test_open_accuracy_gate_fails(project, item):
    text = _text("OPEN", (("spec", "open 28/29"),), [item])
    with pytest.raises(RecordError, match="accuracy gate"):
        _check(project, text)


def test_open_gate_flagged_by_signoff_fails(project):
    key, detail = "liberty:sky130_fd_sc_hd__fa_1/tt/present", {"text": "missed", "gate": True,
                                                                 "pending": "tool: held open"}
    text = _text("OPEN", (("liberty", "open 11/12"),), [("open", key, detail)])
    with pytest.raises(RecordError, match="accuracy gate"):
        _check(project, text)


@pytest.mark.parametrize("key", [
    "spec:synth_mapped_designs",
    "liberty:sky130_fd_sc_hd__nand2_1/tt/present",
    "logic:sky130_fd_sc_hd__fa_1/tt/present",
])
def test_open_item_with_no_row_fails(project, key):
    check = key.split(":")[0]
    text = _text("OPEN", ((check, "open 11/12"),), [_open_item(key)])
    with pytest.raises(RecordError, match=f"{key} has no row"):
        _check(project, text)


def test_open_item_under_a_stale_exclusion_row_fails(project):
    (project / "excluded.toml").write_text(EXCLUDED.format(digest="fedcba9876543210"))
    text = _text("OPEN", (("liberty", "open 11/12"),),
                 [_open_item("liberty:sky130_fd_sc_hd__fa_1/tt/present")])
    with pytest.raises(RecordError, match="which the gate rule refuses: .* measured "
                                          "sky130_fd_sc_hd__fa_1 at digest fedcba9876543210"):
        _check(project, text)


def test_open_item_under_an_unlisted_exclusion_row_fails(project):
    (project / "excluded.toml").write_text("# nothing left out\n")
    text = _text("OPEN", (("liberty", "open 11/12"),),
                 [_open_item("liberty:sky130_fd_sc_hd__fa_1/tt/present")])
    with pytest.raises(RecordError, match="does not list sky130_fd_sc_hd__fa_1"):
        _check(project, text)


def test_open_item_under_a_row_that_also_covers_a_gate_fails(project):
    (project / "pending").write_text(
        "ebbcurrent*:spec:paths_*  fa_1 keeps one design unmapped, so fewer arrivals\n")
    text = _text("OPEN", (("spec", "open 28/29"),),
                 [_open_item("spec:paths_compared", "paths.compared")])
    refusal = (r"paths_compared stands under ebbcurrent\*:spec:paths_\* \(line 1\), which the "
               r"gate rule refuses: covers the accuracy gates ebbcurrent-full paths_worst_pct")
    with pytest.raises(RecordError, match=refusal):
        _check(project, text)


def test_open_item_with_an_unreadable_configuration_fails(project):
    (project / "ebbcurrent.toml").write_text("[[spec]\n")
    text = _text("OPEN", (("spec", "open 28/29"),),
                 [_open_item("spec:paths_compared", "paths.compared")])
    with pytest.raises(pending.PendingError, match="unreadable configuration"):
        _check(project, text)


def test_row_of_another_configuration_covers_nothing(project):
    (project / "pending").write_text(
        "ebbcurrent:liberty:sky130_fd_sc_hd__fa_1/tt/present  left out by the exclusion list\n")
    text = _text("OPEN", (("liberty", "open 11/12"),),
                 [_open_item("liberty:sky130_fd_sc_hd__fa_1/tt/present")])
    with pytest.raises(RecordError, match="has no row"):
        _check(project, text)


@pytest.mark.parametrize("verdict, checks, items, match", [
    ("OPEN", (("spec", "open 28/29"),),
     [("fail", "spec:paths_compared", {"text": "23 (at least 24)"})], "is fail, not open"),
    ("OPEN", (("spec", "pass 29/29"),), [_open_item("spec:paths_compared")], "nothing open"),
    ("OPEN", (("spec", "fail 28/29"),), [_open_item("spec:paths_compared")], "with checks"),
    ("OPEN", (("spec", "pass 29/29"), ("liberty", "open 11/12")),
     [_open_item("spec:paths_compared")], "under check spec, which is not"),
    ("OPEN", (("spec", "pass 29/29"),), [], "nothing open"),
    ("OPEN", (("spec", "open 28/29"),), [], "nothing open"),
    ("PASS", (("spec", "open 28/29"),), [_open_item("spec:paths_compared")], "with checks"),
    ("PASS", (("spec", "pass 29/29"),), [_open_item("spec:paths_compared")], "items left open"),
    ("PASS", (("spec", "not_run"),), [], "with checks"),
    ("PASS", (), [], "no check line"),
])
def test_verdict_against_its_checks_and_items(project, verdict, checks, items, match):
    with pytest.raises(RecordError, match=match):
        _check(project, _text(verdict, checks, items))


# ------------------------------------------------------------------------------
#  Writer
# ------------------------------------------------------------------------------

def _report(verdict, spec_items, notes=()):
    """A report.json in the structure that sign-off writes."""
    return {
        "version": "1.6c", "name": "ebbcurrent-full", "top": None, "verdict": verdict,
        "release": False, "not_run": [],
        "figures": {"paths.worst_pct": 8.5, "paths.compared": 22, "ring.tau_p_ps": 10.125},
        "checks": {
            "lock": {"status": "pass", "seconds": 0.0, "figures": {}, "notes": [],
                     "items": [{"name": "files", "status": "pass",
                                "text": "0 of 1 locked files are missing or changed"}]},
            "spec": {"status": "open" if verdict == "OPEN" else "pass", "seconds": 41.5,
                     "figures": {"paths.compared": {"value": 22, "recorded": False}},
                     "notes": list(notes), "items": spec_items},
        },
        "inputs": {"signoff/ebbcurrent-full.toml": "0" * 64},
    }


def _write(tmp_path, report):
    (tmp_path / "report.json").write_text(json.dumps(report, indent=1))
    config = tmp_path / "ebbcurrent-full.toml"
    text = record.render(record.read_report(tmp_path / "report.json"),
                         config, DIGEST,
                         "ngspice-45", HEAD, ["ebbcurrent/record.py", "tests/test_record.py"])
    path = tmp_path / "signoff_full_tt.txt"
    path.write_text(text)
    return text, path


def test_written_record_reads_back(project):
    items = [{"name": "paths_worst_pct", "status": "pass", "text": "8.5 % (at most 10)"},
             {"name": "paths_compared", "status": "fail", "text": "22 (at least 24)",
              "pending": "fa_1 keeps one design unmapped, so fewer arrivals"}]
    text, path = _write(project, _report("OPEN", items, ["one design is left unmapped"]))
    lines = text.splitlines()
    assert lines[0].startswith("# written by python -m ebbcurrent record")
    assert "make full" in lines[0]

    found = record.check(path, DIGEST, project / "pending", **_rule_inputs(project))
    assert found.fields["verdict"] == "OPEN"
    assert found.fields["commit"] == (f"{HEAD} with uncommitted changes to ebbcurrent/record.py, "
                                      f"tests/test_record.py")
    assert found.fields["ngspice"] == "ngspice-45"
    assert found.fields["signoff"] == "1.6c"
    assert found.fields["configuration"].endswith("ebbcurrent-full.toml")
    assert found.checks == {"lock": "pass", "spec": "open"}
    assert found.figures == {"paths.worst_pct": 8.5, "paths.compared": 22, "ring.tau_p_ps": 10.125}
    assert found.notes == [("spec", "one design is left unmapped")]
    assert found.items == [record.Item("open", "spec", "paths_compared", "22 (at least 24)",
                                       "fa_1 keeps one design unmapped, so fewer arrivals",
                                       "paths.compared")]


def test_written_gate_item_is_refused(project):
    items = [{"name": "paths_worst_pct", "status": "fail", "text": "12.5 % (at most 10)",
              "pending": "a gate row that make test refuses"}]
    _, path = _write(project, _report("OPEN", items))
    with pytest.raises(RecordError, match="spec:paths_worst_pct is an accuracy gate"):
        record.check(path, DIGEST, project / "pending", **_rule_inputs(project))


def test_written_failed_item_keeps_its_state(project):
    items = [{"name": "paths_worst_pct", "status": "fail", "text": "12.5 % (at most 10)"}]
    report = _report("FAIL", items)
    report["checks"]["spec"]["status"] = "fail"
    text, path = _write(project, report)
    assert 'item fail  spec:paths_worst_pct {"text": "12.5 % (at most 10)", ' in text
    with pytest.raises(RecordError, match="sign-off verdict FAIL"):
        record.check(path, DIGEST, project / "pending", **_rule_inputs(project))


def test_clean_tree_names_the_commit_alone(tmp_path):
    (tmp_path / "config.toml").write_text(CONFIG)
    text = record.render(_report("PASS", []), tmp_path / "config.toml", DIGEST, "ngspice-45",
                         HEAD, [])
    assert f"commit         {HEAD}\n" in text


@pytest.mark.parametrize("content, match", [
    (None, "report is missing"),
    ("{ not json", "unreadable sign-off report"),
    (json.dumps({"verdict": "PASS", "name": "ebbcurrent-full",
                 "checks": {"spec": {"status": "pass", "items": [{"name": "paths_compared"}]}}}),
     r"checks.spec.items\[0\].status"),
])
def test_missing_or_garbled_report_fails(tmp_path, content, match):
    path = tmp_path / "report.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(RecordError, match=match):
        record.read_report(path)


@pytest.mark.parametrize("key", record.REPORT_KEYS)
def test_report_lacking_a_key_fails(tmp_path, key):
    report = _report("PASS", [])
    del report[key]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(RecordError, match=f"unreadable sign-off report, no {key}$"):
        record.read_report(path)


# ------------------------------------------------------------------------------
#  Command
# ------------------------------------------------------------------------------

def _command(project, *configurations):
    arguments = ["record", "--report", str(project / "report.json"),
                 "--out", str(project / "reports" / "signoff_full_tt.txt"),
                 "--excluded", str(project / "excluded.toml"),
                 "--pending", str(project / "pending"), "--corner", "tt"]
    for name in configurations:
        arguments += ["--config", str(project / name)]
    return cli.main(arguments)


@pytest.mark.parametrize("verdict, status", [("PASS", 0), ("PARTIAL", 1)])
@pytest.mark.parametrize("order", [("ebbcurrent-full.toml", "ebbcurrent.toml"),
                                   ("ebbcurrent.toml", "ebbcurrent-full.toml")])
def test_command_writes_the_record_and_judges_it(project, monkeypatch, capsys, verdict, status,
                                                 order):
    monkeypatch.chdir(ROOT)
    (project / "report.json").write_text(json.dumps(_report(verdict, [])))
    assert _command(project, *order) == status
    found = record.read(project / "reports" / "signoff_full_tt.txt")
    assert found.fields["verdict"] == verdict
    assert found.fields["configuration"] == (project / "ebbcurrent-full.toml").as_posix()
    assert found.fields["digest"] == stages.measurement_digest("tt", stages.own_header("tt"))
    assert capsys.readouterr().out.startswith("# written by python -m ebbcurrent record")


def test_command_open_item_under_a_stale_exclusion_row_fails(project, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    item = {"name": "sky130_fd_sc_hd__fa_1/tt/present", "status": "fail", "text": "left out",
            "pending": "left out by the exclusion list after three passes"}
    report = _report("OPEN", [])
    report["checks"]["liberty"] = {"status": "open", "notes": [], "items": [item]}
    report["checks"]["spec"]["status"] = "pass"
    (project / "report.json").write_text(json.dumps(report))
    assert _command(project, "ebbcurrent-full.toml", "ebbcurrent.toml") == 1
    assert "which the gate rule refuses" in capsys.readouterr().err


def test_command_without_the_configuration_of_the_report_fails(project, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    (project / "report.json").write_text(json.dumps(_report("PASS", [])))
    assert _command(project, "ebbcurrent.toml") == 1
    assert "a report of ebbcurrent-full, which no --config names" in capsys.readouterr().err


# ------------------------------------------------------------------------------
#  Committed record
# ------------------------------------------------------------------------------

# This fails until make full has written and committed a record of the sources in hand.
def test_committed_record_judges_the_measuring_sources():
    digest = stages.measurement_digest("tt", stages.own_header("tt"))
    record.check(ROOT / "reports/signoff_full_tt.txt", digest, ROOT / "signoff/pending",
                 config="signoff/ebbcurrent-full.toml")
