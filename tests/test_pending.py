# ==============================================================================
#  test_pending.py  pending list reader and its gate rule
# ==============================================================================

import io
import json
import shutil
from pathlib import Path

import pytest

from ebbcurrent import cli, pending, stages
from ebbcurrent.pending import PendingError, Row, Rule

CASES = Path(__file__).parent / "cases"

CI          = CASES / "pending_ci.toml"
CI_PATHS    = CASES / "pending_ci_paths.toml"
FULL        = CASES / "pending_full.toml"
FULL_PATHS  = CASES / "pending_full_paths.toml"
FULL_RC     = CASES / "pending_full_extracted.toml"
EXCLUDED    = CASES / "pending_excluded.toml"

# measuring digests of the fa_1 cell entry and of the nand2_1 arc entry
CELL_DIGEST = "0123456789abcdef"
ARC_DIGEST  = "fedcba9876543210"

FA_PRESENT  = "ebbcurrent-full:liberty:sky130_fd_sc_hd__fa_1/tt/present"
NAND2_ARC   = "excluded:sky130_fd_sc_hd__nand2_1:B_to_Y_A1"


def _rule(configurations=(CI, FULL), excluded=EXCLUDED, digest=CELL_DIGEST, tests=CASES):
    return Rule.load(configurations, excluded, tests=tests, digests={"tt": digest})


def _judge(key, reason="waits for the work that it names", **options):
    return _rule(**options).judge(Row(key, reason, 7))


# ------------------------------------------------------------------------------
#  Reader
# ------------------------------------------------------------------------------

def test_read_good():
    rows = pending.read(CASES / "pending_good")
    assert rows == [
        Row("plan:transient-playback-part", "waits for charge tables", 3),
        Row("ebbcurrent:liberty:sky130_fd_sc_hd__nand2_1/tt/present",
            "Liberty is not written in release 1", 4),
    ]


def test_read_short_reason():
    path = CASES / "pending_short_reason"
    with pytest.raises(PendingError, match="three words") as caught:
        pending.read(path)
    assert str(caught.value).startswith(f"{path}:2: ")


def test_read_garbled_key():
    path = CASES / "pending_garbled_key"
    with pytest.raises(PendingError, match="ebbcurrent;reference") as caught:
        pending.read(path)
    assert str(caught.value).startswith(f"{path}:3: ")


@pytest.mark.parametrize("line", [
    "ebbcurrent  the key has no check field",
    "ebbcurrent::reference  the check field is empty",
    ":reference  the name field is empty",
    "ebbcurrent:spec:ids:extra  the key has a fourth field",
    "ebbcurrent:spec$  the key holds a dollar sign",
    "ebbcurrent:reference",
])
def test_read_bad_rows(tmp_path, line):
    path = tmp_path / "pending"
    path.write_text(f"# one bad row\n\n{line}\n")
    with pytest.raises(PendingError) as caught:
        pending.read(path)
    assert str(caught.value).startswith(f"{path}:3: ")


def test_read_missing(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        pending.read(tmp_path / "pending")


def test_read_undecodable(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"plan:spef:trees  \xff\xfe not text at all\n")
    with pytest.raises(PendingError, match="unreadable pending list"):
        pending.read(path)


def test_show():
    rows = pending.read(CASES / "pending_good")
    stream = io.StringIO()
    pending.show(rows, stream)
    lines = stream.getvalue().splitlines()
    assert lines[0] == "signoff/pending: 2 rows"
    assert lines[1].split(None, 1) == ["plan:transient-playback-part", "waits for charge tables"]


# ------------------------------------------------------------------------------
#  Configurations
# ------------------------------------------------------------------------------

def test_configuration_with_its_included_goal():
    found = pending.read_configuration(CI)
    assert found.name == "ebbcurrent"
    assert found.specs["playback_ids"] == "playback.ids_worst_pct"
    assert found.holds("ci.corners_minutes") == "[[goal]]"
    assert found.holds("paths.worst_pct") is None
    assert not found.parasitics and pending.read_configuration(FULL_RC).parasitics


def test_configuration_name_defaults_to_its_file(tmp_path):
    path = tmp_path / "ebbcurrent-wide.toml"
    path.write_text('[[spec]]\nname = "scaling"\nfigure = "fits.scaling_spread_pct"\n')
    assert pending.read_configuration(path).name == "ebbcurrent-wide"


@pytest.mark.parametrize("path, match", [
    (CASES / "pending_absent.toml", "configuration is missing"),
    (CASES / "pending_garbled.toml", "unreadable configuration"),
    (CASES / "pending_spec_no_figure.toml", "needs its name and figure"),
    (CASES / "pending_include_missing.toml",
     "pending_absent_limits.toml: configuration is missing"),
])
def test_missing_or_garbled_configuration_fails(path, match):
    with pytest.raises(PendingError, match=match):
        _rule((CI, path))
    with pytest.raises(PendingError, match=match):
        _rule((path, FULL))


@pytest.mark.parametrize("name, match", [
    ("pending_absent_excluded.toml", "exclusion list is missing"),
    ("pending_excluded_garbled.toml", "needs exactly"),
])
def test_missing_or_garbled_exclusion_list_fails(name, match):
    with pytest.raises(PendingError, match=match):
        _rule(excluded=CASES / name)


def test_no_configuration_fails():
    with pytest.raises(PendingError, match="no configuration"):
        _rule(())


# ------------------------------------------------------------------------------
#  Plan rows
# ------------------------------------------------------------------------------

def test_deferred_figures_in_the_order_named():
    reason = ("Extracted netlists are not built yet, so this row defers paths.worst_pct, "
              "spef.read_back and kit_median_error_tt_extracted_pct. It also defers wires.x_pct.")
    assert pending.deferred(reason) == ["paths.worst_pct", "spef.read_back",
                                        "kit_median_error_tt_extracted_pct", "wires.x_pct"]
    assert pending.deferred("not built yet, and nothing named") == []
    with pytest.raises(PendingError, match="followed by no figure"):
        pending.deferred("not built yet, so this row defers the wires")


def test_plan_row_passes_while_no_configuration_holds_its_figure():
    reason = "timed paths of the sample are not built yet, so this row defers paths.worst_pct"
    assert _judge("plan:paths:ci-sample", reason) is None


@pytest.mark.parametrize("configurations, holder", [
    ((CI_PATHS, FULL), "ebbcurrent [[spec]] paths_worst_pct"),
    ((FULL, CI_PATHS), "ebbcurrent [[spec]] paths_worst_pct"),
    ((CI, FULL_PATHS), "ebbcurrent-full [[spec]] paths_worst_pct"),
    ((FULL_PATHS, CI), "ebbcurrent-full [[spec]] paths_worst_pct"),
])
def test_plan_row_fails_once_a_configuration_holds_its_figure(configurations, holder):
    reason = ("timed paths of the sample are not built yet, so this row defers spef.read_back, "
              "paths.worst_pct")
    why = _judge("plan:paths:ci-sample", reason, configurations=configurations)
    assert f"paths.worst_pct ({holder})" in why and "spef.read_back" not in why


def test_plan_row_deferring_a_goal_of_an_included_file_fails():
    why = _judge("plan:release3:budget",
                 "the corners must fit CI, so this row defers ci.corners_minutes")
    assert "ci.corners_minutes (ebbcurrent [[goal]])" in why


@pytest.mark.parametrize("reason", [
    "extracted netlists are not built yet",
    "extracted netlists are not built yet, and the row defers",
    "extracted netlists, which defers paths worst pct",
])
def test_plan_row_deferring_nothing_fails(reason):
    assert "defers" in _judge("plan:release3:extracted", reason)


@pytest.mark.parametrize("configurations", [(CI, FULL_RC), (FULL_RC, CI)])
def test_extracted_median_row_fails_once_parasitics_are_set(configurations):
    reason = ("extracted netlists are not built yet, so this row defers "
              "kit_median_error_tt_extracted_pct")
    assert _judge("plan:release3:extracted", reason) is None
    why = _judge("plan:release3:extracted", reason, configurations=configurations)
    assert "kit_median_error_tt_extracted_pct (ebbcurrent-full [library] parasitics)" in why


def test_plain_median_is_no_deferred_figure():
    assert "defers" in _judge("plan:release3:extracted",
                              "plain netlists, so this row defers kit_median_error_tt_plain_pct")


# ------------------------------------------------------------------------------
#  Designs kept unmapped
# ------------------------------------------------------------------------------

def test_mapping_row_stands_while_a_listed_cell_is_current():
    assert _judge("plan:mapping:adder8_fa") is None
    assert "no cell" in _judge("plan:mapping:adder8_fa", digest=ARC_DIGEST)


def test_mapping_row_fails_without_a_listed_cell_or_a_design():
    why = _judge("plan:mapping:adder8_fa", excluded=CASES / "pending_excluded_empty.toml")
    assert "lists no cell" in why
    assert "names the design" in _judge("plan:mapping")


# ------------------------------------------------------------------------------
#  Sign-off rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", [
    "ebbcurrent:arcs",
    "ebbcurrent-full:arcs:sky130_fd_sc_hd__nand2_1/tt",
    "ebbcurrent*:arcs:*",
    "*:reference",
    "ebbcurrent-full:reference:tt",
    "ebbcurrent:reference",
])
def test_signoff_row_on_an_accuracy_check_fails(key):
    assert "is an accuracy gate" in _judge(key)


@pytest.mark.parametrize("key, gate", [
    ("ebbcurrent:spec:playback_ids", "ebbcurrent playback_ids (playback.ids_worst_pct)"),
    ("ebbcurrent-full:spec:playback_ids", "ebbcurrent playback_ids (playback.ids_worst_pct)"),
    ("ebbcurrent-full:spec:receiver_large", "ebbcurrent-full receiver_large"),
    ("ebbcurrent:spec:receiver_large", "ebbcurrent-full receiver_large"),
    ("ebbcurrent:spec:receiver_large/tt", "ebbcurrent-full receiver_large"),
    ("ebbcurrent*:spec:receiver_*", "ebbcurrent-full receiver_large"),
    ("*:spec", "ebbcurrent playback_ids"),
    ("ebbcurrent:spec:*/tt", "ebbcurrent-full receiver_large"),
])
def test_signoff_row_on_a_gate_spec_row_fails(key, gate):
    why = _judge(key)
    assert "accuracy gate" in why and gate in why


@pytest.mark.parametrize("key", [
    "ebbcurrent:spec:scaling",
    "ebbcurrent-full:spec:paths_compared",
    "ebbcurrent*:spec:paths_*",
    "ebbcurrent:spec:pins_delay_match",
    "ebbcurrent:spec:paths_worst_pct",
    "ebbcurrent-full:synth:adder8_fa",
    "ebbcurrent:goals",
])
def test_signoff_row_on_no_gate_passes(key):
    assert _judge(key) is None


@pytest.mark.parametrize("configurations", [(CI, FULL_PATHS), (CI_PATHS, FULL)])
def test_wildcard_spec_row_fails_once_it_covers_a_gate(configurations):
    assert "paths_worst_pct (paths.worst_pct)" in _judge("ebbcurrent*:spec:paths_*",
                                                         configurations=configurations)


@pytest.mark.parametrize("figure", sorted(pending.GATE_FIGURES))
def test_every_gate_figure_fails_its_spec_row(tmp_path, figure):
    path = tmp_path / "ebbcurrent.toml"
    path.write_text(f'[[spec]]\nname = "judged"\nfigure = "{figure}"\nmax = 1\n')
    assert figure in _judge("ebbcurrent:spec:judged", configurations=(path, FULL))


def test_pin_delay_match_is_a_stretch_row_and_slew_match_a_gate(tmp_path):
    path = tmp_path / "ebbcurrent.toml"
    path.write_text('[[spec]]\nname = "pins_delay"\nfigure = "pins.delay_match_worst_of_bound"\n'
                    '[[spec]]\nname = "pins_slew"\nfigure = "pins.slew_match_worst_of_bound"\n')
    assert _judge("ebbcurrent:spec:pins_delay", configurations=(path, FULL)) is None
    assert "accuracy gate" in _judge("ebbcurrent:spec:pins_slew", configurations=(path, FULL))


@pytest.mark.parametrize("key", ["tool:liberty:opensta", "ebbcurrent-wide:spec:scaling",
                                 "plans:release3:ecsm", "signoff:arcs", "e*x:arcs"])
def test_unknown_key_kind_fails(key):
    assert "no known key kind" in _judge(key)


def test_gate_rows_of_the_configurations():
    rows = [Row("ebbcurrent:spec:scaling", "waits for the fits", 1),
            Row("ebbcurrent:spec:receiver_large", "waits for the receiver", 2),
            Row("plan:release3:ecsm", "defers ecsm.playback_worst_of_bound", 3),
            Row("*:arcs", "waits for the arcs", 4)]
    assert [row.line for row in pending.gate_rows(rows, (CI, FULL))] == [2, 4]
    assert [row.line for row in pending.gate_rows(rows, (FULL, CI_PATHS))] == [2, 4]


# ------------------------------------------------------------------------------
#  Left-out parts
# ------------------------------------------------------------------------------

def test_left_out_cell_and_arc_stand_with_the_current_digest_alone():
    assert _judge(FA_PRESENT, digest=CELL_DIGEST) is None
    assert "0123456789abcdef" in _judge(FA_PRESENT, digest=ARC_DIGEST)
    assert _judge(NAND2_ARC, digest=ARC_DIGEST) is None
    assert "fedcba9876543210" in _judge(NAND2_ARC, digest=CELL_DIGEST)


@pytest.mark.parametrize("key, match", [
    ("ebbcurrent-full:liberty:sky130_fd_sc_hd__nor3_1/tt/present", "does not list"),
    ("ebbcurrent*:liberty:sky130_fd_sc_hd__nand2_1/tt/present", "does not list"),
    ("excluded:sky130_fd_sc_hd__nand2_1:A_to_Y_B1", "lists no arc state"),
    ("excluded:sky130_fd_sc_hd__fa_1:B_to_Y_A1", "lists no arc state"),
    ("excluded:sky130_fd_sc_hd__nand2_1", "excluded:CELL:STATE"),
    ("ebbcurrent:liberty:tt/present", "never a whole corner"),
    ("ebbcurrent-full:liberty:*/tt/present", "each left-out part"),
    ("ebbcurrent-full:liberty", "each left-out part"),
    ("ebbcurrent-full:liberty:sky130_fd_sc_hd__fa_1/nokit/present", "cannot be made"),
])
def test_left_out_part_that_is_not_listed_fails(key, match):
    assert match in _judge(key)


def test_left_out_rows_with_the_real_digest():
    digest = stages.measurement_digest("tt", stages.own_header("tt"))
    rule = Rule.load((CI, FULL), EXCLUDED)
    assert digest in rule.judge(Row(FA_PRESENT, "left out after three passes", 1))
    assert rule.digests == {"tt": digest}


# ------------------------------------------------------------------------------
#  Listed test misses
# ------------------------------------------------------------------------------

@pytest.fixture
def listed(tmp_path):
    shutil.copy(CASES / "pending_cases.py", tmp_path / "test_listed.py")
    (tmp_path / "test_broken.py").write_text("def test_broken(:\n")
    return tmp_path


@pytest.mark.parametrize("case", ["test_listed_miss", "test_listed_by_mark"])
def test_strict_xfail_case_passes(listed, case):
    assert _judge(f"test:test_listed.py:{case}", tests=listed) is None


@pytest.mark.parametrize("key, match", [
    ("test:test_listed.py:test_plain", "not marked xfail"),
    ("test:test_listed.py:test_loose_miss", "without strict=True"),
    ("test:test_listed.py:test_strict_false", "without strict=True"),
    ("test:test_listed.py:test_bare_mark", "without strict=True"),
    ("test:test_listed.py:test_absent", "no test case test_absent"),
    ("test:test_listed.py:helper_listed_miss", "no test case"),
    ("test:test_absent.py:test_listed_miss", "does not exist"),
    ("test:pending_cases.py:test_listed_miss", "no test file of pytest"),
    ("test:test_broken.py:test_broken", "does not parse"),
    ("test:test_listed.py", "test:FILE:CASE"),
])
def test_case_that_is_no_strict_xfail_fails(listed, key, match):
    assert match in _judge(key, tests=listed)


# ------------------------------------------------------------------------------
#  Sign-off report
# ------------------------------------------------------------------------------

REPORT_ROWS = [
    Row("ebbcurrent:spec:playback_*", "held open by a wildcard row", 4),
    Row("*:arcs", "held open by a wildcard row", 5),
]


def _report(tmp_path, checks, name="ebbcurrent"):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "name": name, "checks": checks}))
    return path


def _item(name, open_row=True, gate=False):
    item = {"name": name, "status": "fail", "text": "over its limit"}
    if open_row:
        item["pending"] = "held open by a wildcard row"
    if gate:
        item["gate"] = True
    return item


def test_report_gate_row_named_unlike_its_figure_is_found(tmp_path):
    report = _report(tmp_path, {"spec": {"items": [_item("playback_ids")]}})
    found = _rule().report_failures(report, REPORT_ROWS)
    assert found == [pending.Failure("ebbcurrent:spec:playback_*", 4,
                                     "sign-off left spec:playback_ids open, an accuracy gate")]


@pytest.mark.parametrize("name, figure", [("receiver_small", "receiver.small_pins_worst_ff"),
                                          ("receiver_large", "receiver.large_pins_worst_ff"),
                                          ("ccs_rebuilt", "ccs.rebuilt_worst_of_bound"),
                                          ("pins_match", "pins.slew_match_worst_of_bound")])
def test_report_open_receiver_rebuild_and_pin_rows_are_found(tmp_path, name, figure):
    config = tmp_path / "config.toml"
    config.write_text(f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\nmax = 1\n')
    report = _report(tmp_path, {"spec": {"items": [_item(name)]}})
    for configurations in ((config, FULL), (FULL, config)):
        found = _rule(configurations).report_failures(report, REPORT_ROWS)
        assert [failure.key for failure in found] == [f"spec:{name}"]
        assert found[0].line is None and "under no row" in found[0].why


def test_report_gate_of_the_other_configuration_is_found(tmp_path):
    report = _report(tmp_path, {"spec": {"items": [_item("receiver_large/tt")]}})
    assert len(_rule((CI, FULL)).report_failures(report, REPORT_ROWS)) == 1
    assert _rule((CI, CI_PATHS)).report_failures(report, REPORT_ROWS) == []


def test_report_open_row_that_is_no_gate_passes(tmp_path):
    report = _report(tmp_path, {"spec": {"items": [_item("scaling"), _item("playback_ids", False),
                                                   _item("pins_delay_match")]}})
    assert _rule().report_failures(report, REPORT_ROWS) == []


@pytest.mark.parametrize("check", ["arcs", "reference"])
def test_report_open_accuracy_check_is_found(tmp_path, check):
    report = _report(tmp_path, {check: {"items": [_item("sky130_fd_sc_hd__nand2_1/tt")]}})
    assert [failure.key for failure in _rule().report_failures(report, REPORT_ROWS)] == [
        "*:arcs" if check == "arcs" else f"{check}:sky130_fd_sc_hd__nand2_1/tt"]


def test_report_item_that_signoff_flags_as_a_gate_is_found(tmp_path):
    report = _report(tmp_path, {"liberty": {"items": [_item("sky130_fd_sc_hd__fa_1/tt/present",
                                                            gate=True)]}})
    assert len(_rule().report_failures(report, REPORT_ROWS)) == 1


@pytest.mark.parametrize("content, match", [
    (None, "report is missing"),
    ("{ not json", "unreadable"),
    (json.dumps({"name": "ebbcurrent"}), "unreadable.*checks"),
    (json.dumps({"checks": {}}), "unreadable.*name"),
    (json.dumps({"name": "ebbcurrent", "checks": {"spec": {"status": "open"}}}), "unreadable"),
    (json.dumps({"name": "ebbcurrent", "checks": {"spec": {"items": {"x": 1}}}}), "not a list"),
    (json.dumps({"name": "ebbcurrent", "checks": {"spec": {"items": [{"status": "fail"}]}}}),
     "unreadable"),
])
def test_report_missing_or_garbled_fails(tmp_path, content, match):
    path = tmp_path / "report.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(PendingError, match=match):
        _rule().report_failures(path, REPORT_ROWS)


# ------------------------------------------------------------------------------
#  Command
# ------------------------------------------------------------------------------

SPEF_ROW = "plan:release4:spef  SPEF is not written yet, so this row defers spef.read_back\n"


def _command(tmp_path, text, *extra):
    listing = tmp_path / "pending"
    listing.write_text(text)
    return cli.main(["pending", str(listing), "--config", str(CI), "--config", str(FULL),
                     "--excluded", str(EXCLUDED), *extra])


def test_command_prints_each_refused_row_with_its_line(tmp_path, capsys):
    text = ("# rows\n"
            "plan:release4:spef     SPEF is not written yet, so this row defers spef.read_back\n"
            "ebbcurrent:arcs        the arcs wait for the refined grids\n"
            "plan:release3:ecsm     ECSM tables are not written yet\n"
            "test:test_none.py:test_none  a listed miss that is not there\n")
    assert _command(tmp_path, text) == 1
    captured = capsys.readouterr()
    assert captured.out.startswith("signoff/pending: 4 rows")
    errors = captured.err.splitlines()
    assert [line.split(": ")[1:3] for line in errors] == [
        [f"{tmp_path / 'pending'}:3", "ebbcurrent:arcs"],
        [f"{tmp_path / 'pending'}:4", "plan:release3:ecsm"],
        [f"{tmp_path / 'pending'}:5", "test:test_none.py:test_none"]]
    assert "accuracy gate" in errors[0] and "defers" in errors[1] and "does not exist" in errors[2]


def test_command_accepts_a_clean_list(tmp_path, capsys):
    assert _command(tmp_path, SPEF_ROW) == 0
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("extra, match", [
    (("--report", "absent.json"), "report is missing"),
    (("--config", str(CASES / "pending_garbled.toml")), "unreadable configuration"),
])
def test_command_fails_on_an_unreadable_input(tmp_path, capsys, extra, match):
    assert _command(tmp_path, SPEF_ROW, *extra) == 1
    assert match in capsys.readouterr().err


def test_command_fails_on_a_missing_list_and_exclusion_list(tmp_path, capsys):
    assert cli.main(["pending", str(tmp_path / "absent")]) == 1
    assert "pending list is missing" in capsys.readouterr().err
    listing = tmp_path / "pending"
    listing.write_text(SPEF_ROW)
    assert cli.main(["pending", str(listing), "--excluded", str(tmp_path / "absent.toml")]) == 1
    assert "exclusion list is missing" in capsys.readouterr().err


# ------------------------------------------------------------------------------
#  Items of a written record
# ------------------------------------------------------------------------------

RECORD_ROWS = [
    Row("ebbcurrent-full:liberty:sky130_fd_sc_hd__fa_1/tt/present", "left out after three passes", 1),
    Row("ebbcurrent*:spec:paths_*", "waits for the adder of fa_1", 2),
    Row("plan:mapping:adder8_fa", "fa_1 keeps it unmapped", 3),
    Row("ebbcurrent-full:synth", "every item of the check", 4),
]


@pytest.mark.parametrize("run_name, stem, check, item, line", [
    ("ebbcurrent-full", "ebbcurrent-full", "liberty", "sky130_fd_sc_hd__fa_1/tt/present", 1),
    ("ebbcurrent-full", "ebbcurrent-full", "spec", "paths_compared", 2),
    ("ebbcurrent", "ebbcurrent", "spec", "paths_compared", 2),
    ("ebbcurrent-full", "ebbcurrent-full", "synth", "adder8_fa", 4),
    ("ebbcurrent-wide", "ebbcurrent-full", "synth", "adder8_fa", 4),
])
def test_covering_row(run_name, stem, check, item, line):
    assert pending.covering_row(RECORD_ROWS, run_name, stem, check, item).line == line


@pytest.mark.parametrize("run_name, check, item", [
    ("ebbcurrent", "liberty", "sky130_fd_sc_hd__fa_1/tt/present"),
    ("ebbcurrent-full", "liberty", "sky130_fd_sc_hd__fa_1/tt"),
    ("ebbcurrent-full", "logic", "sky130_fd_sc_hd__fa_1/tt/present"),
    ("ebbcurrent-full", "spec", "synth_mapped_designs"),
    ("ebbcurrent-full", "mapping", "adder8_fa"),
])
def test_no_covering_row(run_name, check, item):
    assert pending.covering_row(RECORD_ROWS, run_name, run_name, check, item) is None


@pytest.mark.parametrize("check, item, figure, gate", [
    ("arcs", "sky130_fd_sc_hd__nand2_1/tt", None, True),
    ("reference", "tt", None, True),
    ("spec", "paths_worst_pct", None, True),
    ("spec", "paths_worst_pct/tt", None, True),
    ("spec", "paths_match", "paths.worst_pct", True),
    ("spec", "paths_compared", "paths.compared", False),
    ("spec", "paths_compared", None, False),
    ("spec", "pins_delay_match", "pins.delay_match_worst_of_bound", False),
    ("liberty", "sky130_fd_sc_hd__fa_1/tt/present", None, False),
])
def test_gate_item(check, item, figure, gate):
    assert _rule((CI, FULL_PATHS)).gate_item(check, item, figure) is gate
    assert _rule((FULL_PATHS, CI)).gate_item(check, item, figure) is gate
