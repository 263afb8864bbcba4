# ==============================================================================
#  spice.py  ngspice runner, deck templates and result cache
# ==============================================================================

import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from string import Template

import numpy as np
from joblib import Parallel, delayed

DECKS = Path(__file__).parent / "decks"
WORKERS = 2
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

ERROR_LINE = re.compile(
    r"\berror\b"
    r"|could not find a valid modelname"
    r"|simulation\(s\) aborted"
    r"|\bfailed\b"
    r"|^\s*fatal",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
#  Corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 25.0),
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


# ------------------------------------------------------------------------------
#  Model header
# ------------------------------------------------------------------------------

def model_library(environ=os.environ):
    root = environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the model library cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"{path}: model library not found")
    return path


def model_header(corner_name, environ=os.environ):
    chosen = corner(corner_name)

    # A sign-off bench runs exactly the models that sign-off chose.
    bench_header = environ.get("SIGNOFF_HEADER")
    if bench_header:
        path = Path(bench_header)
        if not path.is_file():
            raise SimulationError(f"{path}: SIGNOFF_HEADER names no file")
        return path.read_text()

    return (f'.lib "{model_library(environ)}" {chosen.section}\n'
            f".temp {chosen.temp:g}\n")


def _section_lines(path, section):
    lines = path.read_text().splitlines()
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        card = words[0].lower()
        if card == ".lib" and len(words) == 2 and words[1] == section:
            inside = True
        elif card == ".endl" and inside:
            return
        elif inside:
            yield line
    if not inside:
        raise SimulationError(f"{path}: section {section} not found")


def _include_target(line, base):
    words = line.split()
    if not words:
        return None, None
    card = words[0].lower()
    if card not in (".include", ".inc", ".lib"):
        return None, None
    if len(words) < 2:
        return None, None
    target = Path(words[1].strip("'\""))
    if not target.is_absolute():
        target = base / target
    section = words[2] if card == ".lib" and len(words) > 2 else None
    if card == ".lib" and section is None:
        return None, None
    return target, section


def model_files(header_text, base=Path(".")):
    """Every model file that a header reaches, in the order first reached."""
    found = []
    pending = [(line, base) for line in header_text.splitlines()]
    while pending:
        line, folder = pending.pop(0)
        target, section = _include_target(line, folder)
        if target is None:
            continue
        if not target.is_file():
            raise SimulationError(f"{target}: model file reached by the header is missing")
        if section is not None:
            if target not in found:
                found.append(target)
            pending[0:0] = [(inner, target.parent) for inner in _section_lines(target, section)]
        elif target not in found:
            found.append(target)
            pending[0:0] = [(inner, target.parent) for inner in target.read_text().splitlines()]
    return found


# ------------------------------------------------------------------------------
#  Simulator version
# ------------------------------------------------------------------------------

def version_from_banner(banner):
    match = re.search(r"ngspice-\d+", banner)
    if not match:
        raise SimulationError("ngspice --version printed no ngspice-NN version")
    return match.group(0)


@lru_cache(maxsize=1)
def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    return version_from_banner(done.stdout + done.stderr)


# ------------------------------------------------------------------------------
#  Decks and jobs
# ------------------------------------------------------------------------------

def render(template_name, **values):
    text = (DECKS / template_name).read_text()
    return Template(text).substitute(values)


def max_step(ramp, transition):
    """Transient step limit, one twentieth of the faster edge of the run."""
    if ramp <= 0 or transition <= 0:
        raise ValueError("ramp and expected transition must be positive")
    return min(ramp, transition) / 20.0


@dataclass
class Job:
    name: str
    deck: str
    outputs: dict                     # data file name -> least number of rows
    inputs: dict = field(default_factory=dict)   # file name -> text placed beside the deck
    points: int = 0                   # transient points, which order the pool


def _digest(text):
    return hashlib.sha256(text.encode() if isinstance(text, str) else text).hexdigest()


def cache_key(job, version, header_models):
    parts = [job.deck, version, " ".join(sorted(job.outputs))]
    parts += [_digest(Path(path).read_bytes()) for path in header_models]
    parts += [f"{name}\n{_digest(text)}" for name, text in sorted(job.inputs.items())]
    return _digest("\n".join(parts))


# ------------------------------------------------------------------------------
#  Binary raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Every plot of an ngspice binary raw file, as name -> array, in file order.

    A deck that writes with appendwrite leaves one plot per write, so a file
    holds the transients of a whole loop.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SimulationError(f"{path}: raw file is missing ({error})") from None
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise SimulationError(f"{path}: plot {len(plots) + 1} has no binary section")
        header = data[position:marker].decode("ascii", errors="replace").splitlines()
        names, count, points, flags = [], None, None, ""
        reading = False
        for line in header:
            if reading and line.startswith("\t"):
                words = line.split()
                if len(words) < 3:
                    raise SimulationError(f"{path}: unparsed variable line {line!r}")
                names.append(words[1].lower())
                continue
            reading = False
            key, _, value = line.partition(":")
            if key == "No. Variables":
                count = int(value)
            elif key == "No. Points":
                points = int(value)
            elif key == "Flags":
                flags = value.strip()
            elif key == "Variables":
                reading = True
        if count is None or points is None or len(names) != count:
            raise SimulationError(f"{path}: plot {len(plots) + 1} has a garbled header")
        if flags != "real":
            raise SimulationError(f"{path}: plot {len(plots) + 1} is {flags or 'unflagged'}, not real")
        start = marker + len(b"Binary:\n")
        size = 8 * count * points
        if start + size > len(data):
            raise SimulationError(f"{path}: plot {len(plots) + 1} is short")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=start)
        values = values.reshape(points, count)
        plots.append({name: values[:, column].copy() for column, name in enumerate(names)})
        position = start + size
    if not plots:
        raise SimulationError(f"{path}: raw file holds no plot")
    return plots


# ------------------------------------------------------------------------------
#  Run and check
# ------------------------------------------------------------------------------

def first_error(log_text):
    for line in log_text.splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def log_figures(log_text):
    """ngspice's own analysis time (the last cumulative figure) and data rows."""
    times = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log_text)
    rows = re.findall(r"No\. of Data Rows : (\d+)", log_text)
    return (float(times[-1]) if times else None), sum(int(count) for count in rows)


def _data_rows(path):
    if Path(path).suffix == ".raw":
        return len(read_raw(path))
    rows = 0
    with open(path) as stream:
        for line in stream:
            if line.strip() and not line.lstrip()[0].isalpha():
                rows += 1
    return rows


def check_run(deck_path, returncode, log_text, folder, outputs):
    error = first_error(log_text)
    if returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited with {returncode}: {error or 'no error line'}")
    if error:
        raise SimulationError(f"{deck_path}: {error}")
    for name, least in outputs.items():
        path = Path(folder) / name
        if not path.is_file():
            raise SimulationError(f"{deck_path}: data file {name} is missing")
        rows = _data_rows(path)
        if rows < least:
            raise SimulationError(f"{deck_path}: data file {name} is short ({rows} of {least} rows)")


def _run_one(job, key, build):
    # Sign-off's benches run side by side on one build folder and can miss the
    # cache on the same deck at once, so each run takes a folder of its own.
    runs = build / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{key}-", dir=runs))
    deck_path = folder / "deck.sp"
    deck_path.write_text(job.deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name, text in job.inputs.items():
        (folder / name).write_text(text)

    start = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    elapsed = time.perf_counter() - start
    log_text = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log_text)
    check_run(deck_path, done.returncode, log_text, folder, job.outputs)
    return folder, elapsed


def _entry_valid(entry, outputs=()):
    manifest = entry / "manifest.json"
    if not manifest.is_file():
        return False
    try:
        record = json.loads(manifest.read_text())
        files = record["files"]
        if any(name not in files for name in outputs):
            return False
        for name, digest in files.items():
            path = entry / name
            if not path.is_file() or _digest(path.read_bytes()) != digest:
                return False
    except (ValueError, KeyError, OSError, TypeError, AttributeError):
        return False
    return True


def _store(key, job, folder, elapsed, build):
    cache = build / "cache"
    cache.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{key[:12]}-", dir=cache))
    files = {}
    for name in list(job.outputs) + ["ngspice.log", "deck.sp"]:
        shutil.copy2(folder / name, staging / name)
        files[name] = _digest((staging / name).read_bytes())
    analysis, points = log_figures((folder / "ngspice.log").read_text())
    record = {"name": job.name, "files": files, "seconds": round(elapsed, 3),
              "analysis_seconds": analysis, "points": points}
    (staging / "manifest.json").write_text(json.dumps(record, indent=1))
    entry = cache / key
    if entry.exists():
        shutil.rmtree(entry)
    try:
        os.rename(staging, entry)
    except OSError:
        shutil.rmtree(staging, ignore_errors=True)
        if not _entry_valid(entry, job.outputs):
            raise
    return entry


@dataclass
class Result:
    name: str
    key: str
    folder: Path
    hit: bool
    seconds: float
    analysis_seconds: float = None
    points: int = 0

    def path(self, name):
        return self.folder / name


def _execute(job, key, build):
    entry = build / "cache" / key
    hit = _entry_valid(entry, job.outputs)
    if not hit:
        folder, elapsed = _run_one(job, key, build)
        entry = _store(key, job, folder, elapsed, build)

        # The cache now holds the data files, so the run folder keeps only its
        # deck and log, to avoid a second copy of every waveform.
        for name in job.outputs:
            (folder / name).unlink()
    record = json.loads((entry / "manifest.json").read_text())
    return Result(job.name, key, entry, hit, record.get("seconds", 0.0),
                  record.get("analysis_seconds"), record.get("points", 0))


def build_folder(environ=os.environ):
    return Path(environ.get("EBBCURRENT_BUILD", "build")).resolve()


# every result of this process, for the run statistics
history = []


def run_jobs(jobs, header, build=None):
    """Run jobs on the pool and return their results in order."""
    build = Path(build) if build else build_folder()
    version = ngspice_version()
    models = model_files(header)
    keys = [cache_key(job, version, models) for job in jobs]
    if len(set(keys)) != len(keys):
        raise SimulationError("two jobs of one batch render the same deck")
    if len(jobs) == 1:
        results = [_execute(jobs[0], keys[0], build)]
    else:
        # longest first, so that a long deck never starts while the other worker idles
        order = dispatch_order(jobs)
        done = Parallel(n_jobs=WORKERS, backend="loky")(
            delayed(_execute)(jobs[index], keys[index], build) for index in order)
        results = [None] * len(jobs)
        for index, result in zip(order, done):
            results[index] = result
    history.extend(results)
    return results


def dispatch_order(jobs):
    """Indices of the jobs, most transient points first, ties in their given order."""
    return sorted(range(len(jobs)), key=lambda index: -jobs[index].points)
