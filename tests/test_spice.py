# ==============================================================================
#  test_spice.py  runner, cache and model header
# ==============================================================================

import json
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ebbcurrent import spice
from ebbcurrent.spice import Job, SimulationError

CASES   = Path(__file__).parent / "cases"
VERSION = "ngspice-45"

BANNER = ("******\n"
          "** ngspice-45 : Circuit level simulation program\n"
          "** Compiled with KLU Direct Linear Solver\n"
          "** The U. C. Berkeley CAD Group\n"
          "** Copyright 1985-1994, Regents of the University of California.\n"
          "** Copyright 2001-2025, The ngspice team.\n"
          "******\n")

CLEAN_LOG = ("Note: Compatibility modes selected: hs a\n"
             "Circuit: * stub deck\n"
             "Warning: vd: no DC value, transient time 0 value used\n"
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
             "Using SPARSE 1.3 as Direct Linear Solver\n"
             "No. of Data Rows : 4\n"
             "Note: Simulation executed from .control section\n")

ERROR_LINES = [
    "Error: unknown subckt: x1 a b c nothere",
    "  m.x1.m0 d g s b nlow could not find a valid modelname",
    "ngspice.c: simulation(s) aborted",
    " .meas tran tcross when v(a)=2 rise=1 failed!",
]

SPICEINIT_LINES = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]

STUB_DECK = "* stub deck\nV1 a 0 1\nR1 a 0 1k\n.end\n"
STUB_ROWS = 4

DIVIDER_DECK = """* resistor divider for the runner
V1  in   0    1.8
R1  in   mid  1k
R2  mid  0    2k

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
wrdata divider.dat v(mid)
.endc

.end
"""


# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

def write_rows(path, count):
    rows = "".join(f" {index:.6e}  {0.1 * index:.6e}\n" for index in range(count))
    Path(path).write_text(" v-sweep  out\n" + rows)


def stub_job(deck=STUB_DECK):
    return Job(name="stub", deck=deck, outputs={"out.dat": STUB_ROWS})


class FakeNgspice:
    """Takes the place of subprocess.run and writes what ngspice would."""

    def __init__(self):
        self.banner = BANNER
        self.log = CLEAN_LOG
        self.returncode = 0
        self.rows = STUB_ROWS
        self.runs = []

    def __call__(self, command, cwd=None, **options):
        if command == ["ngspice", "--version"]:
            return subprocess.CompletedProcess(command, 0, self.banner, "")
        folder = Path(cwd)
        self.runs.append({"folder": folder,
                          "deck": (folder / command[-1]).read_text(),
                          "spiceinit": (folder / ".spiceinit").read_text()})
        if self.rows is not None:
            write_rows(folder / "out.dat", self.rows)
        return subprocess.CompletedProcess(command, self.returncode, self.log, "")


@pytest.fixture
def fake(monkeypatch, fresh_version):
    stand_in = FakeNgspice()
    monkeypatch.setattr(spice.subprocess, "run", stand_in)
    return stand_in


def run_stub(build, job=None):
    results = spice.run_jobs([job or stub_job()], "", build=build)
    assert len(results) == 1
    return results[0]


# ------------------------------------------------------------------------------
#  Simulator version
# ------------------------------------------------------------------------------

def test_version_from_real_banner():
    assert BANNER.splitlines()[0] == "******"
    assert spice.version_from_banner(BANNER) == "ngspice-45"


def test_version_from_stubbed_banner(fake):
    fake.banner = BANNER.replace("ngspice-45", "ngspice-44")
    assert spice.ngspice_version() == "ngspice-44"


@pytest.mark.parametrize("banner", [
    "******\n** ngspice : Circuit level simulation program\n******\n",
    "******\n** ngspice-NN : Circuit level simulation program\n******\n",
    "",
])
def test_version_missing_raises(banner):
    with pytest.raises(SimulationError, match="ngspice-NN"):
        spice.version_from_banner(banner)


def test_version_without_simulator(monkeypatch, fresh_version):
    def absent(command, **options):
        raise FileNotFoundError(command[0])

    monkeypatch.setattr(spice.subprocess, "run", absent)
    with pytest.raises(SimulationError, match="not on PATH"):
        spice.ngspice_version()


# ------------------------------------------------------------------------------
#  Model header
# ------------------------------------------------------------------------------

def test_model_header_kit():
    root = os.environ["PDK_ROOT"]
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = spice.model_header("tt", environ={"PDK_ROOT": root}).splitlines()
    assert f'.lib "{library}" tt' in lines
    assert ".temp 25" in lines
    assert sum(line.startswith(".lib") for line in lines) == 1


def test_model_header_signoff():
    path = CASES / "spice_signoff_header.sp"
    environ = {"PDK_ROOT": os.environ["PDK_ROOT"], "SIGNOFF_HEADER": str(path)}
    header = spice.model_header("tt", environ=environ)
    assert header == path.read_text()
    assert not any(line.lower().startswith(".lib") for line in header.splitlines())


def test_model_header_signoff_missing(tmp_path):
    path = tmp_path / "absent_header.sp"
    environ = {"PDK_ROOT": os.environ["PDK_ROOT"], "SIGNOFF_HEADER": str(path)}
    with pytest.raises(SimulationError, match="absent_header.sp"):
        spice.model_header("tt", environ=environ)


def test_model_header_without_pdk_root():
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        spice.model_header("tt", environ={})


def test_model_header_library_missing(tmp_path):
    with pytest.raises(SimulationError, match="sky130.lib.spice"):
        spice.model_header("tt", environ={"PDK_ROOT": str(tmp_path)})


def test_model_header_unknown_corner():
    with pytest.raises(ValueError, match="xx"):
        spice.model_header("xx", environ={"PDK_ROOT": os.environ["PDK_ROOT"]})


# ------------------------------------------------------------------------------
#  Model files
# ------------------------------------------------------------------------------

def test_model_files_section():
    header = (CASES / "spice_header.sp").read_text()
    assert spice.model_files(header, base=CASES) == [
        CASES / "spice_library.lib",
        CASES / "spice_tt_models.sp",
        CASES / "spice_tt_params.sp",
    ]


def test_model_files_missing_include():
    header = (CASES / "spice_header_missing_include.sp").read_text()
    with pytest.raises(SimulationError, match="spice_absent_models.sp"):
        spice.model_files(header, base=CASES)


def test_model_files_missing_section():
    header = (CASES / "spice_header_missing_section.sp").read_text()
    with pytest.raises(SimulationError, match="section ss"):
        spice.model_files(header, base=CASES)


def test_model_files_kit():
    root = Path(os.environ["PDK_ROOT"]).resolve() / "sky130A"
    files = spice.model_files(spice.model_header("tt", environ={"PDK_ROOT": os.environ["PDK_ROOT"]}))
    names = {path.name for path in files}
    assert files[0].name == "sky130.lib.spice"
    assert all(path.resolve().is_relative_to(root) for path in files)
    assert {"tt.spice", "parameters_fet_tt.spice"} <= names
    assert not names & {"ff.spice", "ss.spice", "parameters_fet_ff.spice"}


# ------------------------------------------------------------------------------
#  Cache key
# ------------------------------------------------------------------------------

def test_cache_key(tmp_path):
    model = tmp_path / "models.sp"
    model.write_text(".param tt_vto=0.45\n")

    def job(deck=STUB_DECK, table="1 2\n"):
        return Job(name="key", deck=deck, outputs={"out.dat": STUB_ROWS},
                   inputs={"ids.table": table})

    base = spice.cache_key(job(), VERSION, [model])
    assert spice.cache_key(job(), VERSION, [model]) == base

    changed = [
        spice.cache_key(job(deck=STUB_DECK + "* one more line\n"), VERSION, [model]),
        spice.cache_key(job(), "ngspice-44", [model]),
        spice.cache_key(job(table="1 3\n"), VERSION, [model]),
    ]
    model.write_text(".param tt_vto=0.46\n")
    changed.append(spice.cache_key(job(), VERSION, [model]))
    assert base not in changed
    assert len(set(changed)) == len(changed)

    model.write_text(".param tt_vto=0.45\n")
    assert spice.cache_key(job(), VERSION, [model]) == base


# ------------------------------------------------------------------------------
#  Run checks
# ------------------------------------------------------------------------------

def test_check_run_passes(tmp_path):
    write_rows(tmp_path / "out.dat", STUB_ROWS)
    spice.check_run(tmp_path / "deck.sp", 0, CLEAN_LOG, tmp_path, {"out.dat": STUB_ROWS})


def test_check_run_nonzero_exit(tmp_path):
    deck = tmp_path / "deck.sp"
    write_rows(tmp_path / "out.dat", STUB_ROWS)
    with pytest.raises(SimulationError, match="exited with 1") as caught:
        spice.check_run(deck, 1, CLEAN_LOG, tmp_path, {"out.dat": STUB_ROWS})
    assert str(deck) in str(caught.value)


@pytest.mark.parametrize("line", ERROR_LINES)
def test_check_run_error_line(tmp_path, line):
    deck = tmp_path / "deck.sp"
    write_rows(tmp_path / "out.dat", STUB_ROWS)
    with pytest.raises(SimulationError) as caught:
        spice.check_run(deck, 0, CLEAN_LOG + line + "\n", tmp_path, {"out.dat": STUB_ROWS})
    message = str(caught.value)
    assert str(deck) in message
    assert line.strip() in message


def test_check_run_missing_data(tmp_path):
    deck = tmp_path / "deck.sp"
    with pytest.raises(SimulationError, match="out.dat is missing") as caught:
        spice.check_run(deck, 0, CLEAN_LOG, tmp_path, {"out.dat": STUB_ROWS})
    assert str(deck) in str(caught.value)


def test_check_run_short_data(tmp_path):
    deck = tmp_path / "deck.sp"
    write_rows(tmp_path / "out.dat", STUB_ROWS - 1)
    with pytest.raises(SimulationError, match=r"\(3 of 4 rows\)") as caught:
        spice.check_run(deck, 0, CLEAN_LOG, tmp_path, {"out.dat": STUB_ROWS})
    assert str(deck) in str(caught.value)


def test_first_error():
    log = CLEAN_LOG + "\n".join(ERROR_LINES) + "\n"
    assert spice.first_error(log) == ERROR_LINES[0]
    assert spice.first_error(CLEAN_LOG + ERROR_LINES[3]) == ERROR_LINES[3].strip()
    assert spice.first_error(CLEAN_LOG) is None


# ------------------------------------------------------------------------------
#  Cache with a stubbed simulator
# ------------------------------------------------------------------------------

def test_stub_run_then_hit(fake, tmp_path):
    first = run_stub(tmp_path)
    second = run_stub(tmp_path)
    assert (first.hit, second.hit) == (False, True)
    assert len(fake.runs) == 1
    assert first.key == spice.cache_key(stub_job(), VERSION, [])
    assert second.folder == first.folder == tmp_path / "cache" / first.key
    assert fake.runs[0]["deck"] == STUB_DECK
    assert first.path("out.dat").read_text().count("\n") == STUB_ROWS + 1


def test_run_folder_spiceinit(fake, tmp_path):
    result = run_stub(tmp_path)
    folder = fake.runs[0]["folder"]
    assert folder.parent == tmp_path / "runs" and folder.name.startswith(result.key + "-")
    assert fake.runs[0]["spiceinit"].splitlines() == SPICEINIT_LINES
    assert (folder / ".spiceinit").read_text().splitlines() == SPICEINIT_LINES

    # the data file lives in the cache only
    assert (folder / "deck.sp").is_file() and (folder / "ngspice.log").is_file()
    assert not (folder / "out.dat").exists() and result.path("out.dat").is_file()


@pytest.mark.parametrize("name", ["out.dat", "ngspice.log", "deck.sp"])
def test_tampered_entry_runs_again(fake, tmp_path, name):
    first = run_stub(tmp_path)
    good = first.path(name).read_text()
    first.path(name).write_text(good.replace("1", "7", 1))

    second = run_stub(tmp_path)
    assert second.hit is False
    assert len(fake.runs) == 2
    assert second.path(name).read_text() == good
    assert run_stub(tmp_path).hit is True


@pytest.mark.parametrize("manifest", [None, "", "{\"files\": "])
def test_damaged_manifest_is_a_miss(fake, tmp_path, manifest):
    first = run_stub(tmp_path)
    path = first.path("manifest.json")
    if manifest is None:
        path.unlink()
    else:
        path.write_text(manifest)

    assert run_stub(tmp_path).hit is False
    assert len(fake.runs) == 2
    assert json.loads(path.read_text())["name"] == "stub"


def test_manifest_of_wrong_form_is_a_miss(fake, tmp_path):
    first = run_stub(tmp_path)
    first.path("manifest.json").write_text("[]\n")
    assert run_stub(tmp_path).hit is False


@pytest.mark.parametrize("failure", ["exit", "error line", "missing data", "short data"])
def test_failed_run_leaves_no_entry(fake, tmp_path, failure):
    if failure == "exit":
        fake.returncode = 1
    elif failure == "error line":
        fake.log = CLEAN_LOG + ERROR_LINES[0] + "\n"
    elif failure == "missing data":
        fake.rows = None
    else:
        fake.rows = STUB_ROWS - 1

    key = spice.cache_key(stub_job(), VERSION, [])
    with pytest.raises(SimulationError) as caught:
        run_stub(tmp_path)
    deck = fake.runs[0]["folder"] / "deck.sp"
    assert deck.parent.name.startswith(key + "-") and str(deck) in str(caught.value)
    assert not (tmp_path / "cache" / key).exists()
    assert not (tmp_path / "cache").exists() or not any((tmp_path / "cache").iterdir())

    fake.returncode, fake.log, fake.rows = 0, CLEAN_LOG, STUB_ROWS
    assert run_stub(tmp_path).hit is False
    assert len(fake.runs) == 2


def test_same_deck_twice_in_a_batch(fake, tmp_path):
    with pytest.raises(SimulationError, match="same deck"):
        spice.run_jobs([stub_job(), stub_job()], "", build=tmp_path)
    assert fake.runs == []


def test_build_folder(tmp_path):
    folder = tmp_path / "build"
    assert spice.build_folder({"EBBCURRENT_BUILD": str(folder)}) == folder.resolve()


# ------------------------------------------------------------------------------
#  Step limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ramp, transition", [(1e-12, 4e-12), (4e-12, 1e-12)])
def test_max_step(ramp, transition):
    assert spice.max_step(ramp, transition) == pytest.approx(5e-14, rel=1e-12)


@pytest.mark.parametrize("ramp, transition", [
    (0.0, 1e-12), (1e-12, 0.0), (-1e-12, 1e-12), (1e-12, -1e-12),
])
def test_max_step_rejects(ramp, transition):
    with pytest.raises(ValueError):
        spice.max_step(ramp, transition)


# ------------------------------------------------------------------------------
#  Real simulator
# ------------------------------------------------------------------------------

def test_real_run_then_hit(tmp_path, fresh_version):
    job = Job(name="divider", deck=DIVIDER_DECK, outputs={"divider.dat": 1})
    first, = spice.run_jobs([job], "", build=tmp_path)
    second, = spice.run_jobs([job], "", build=tmp_path)

    data = np.loadtxt(first.path("divider.dat"), skiprows=1, ndmin=2)
    assert data[0, -1] == pytest.approx(1.2, rel=1e-9)
    assert (first.hit, second.hit) == (False, True)
    assert second.folder == first.folder
    assert spice.first_error(first.path("ngspice.log").read_text()) is None
