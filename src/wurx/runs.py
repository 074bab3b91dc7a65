import collections
import concurrent.futures
import dataclasses
import json
import os
import re
import subprocess
import threading
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import measure, spice

TAGS = ("no_convergence", "singular_matrix", "timeout", "sim_error", "no_output_port")

SINGULAR = re.compile(r"singular matrix|matrix is singular|decomposition failed - singular|singular node", re.I)
RECOVERED = re.compile(r"stepping completed|transient op finished successfully", re.I)
ABORTED = re.compile(r"simulation\(s\) aborted|timestep too small|could not be simulated successfully|"
                     r"iteration limit|solution failed|too many iterations without convergence|no convergence|"
                     r"non-convergence during load", re.I)
MEASURE_FAILED = re.compile(r"^\s*error: measure\b|^\s*\.?meas(ure)?\b.*\bfailed!|no \.measure possible", re.I)
ERROR = re.compile(r"pperror|syntax error|simulation interrupted due to error|no such variable|unknown subckt|"
                   r"could not find include file", re.I)


class UntaggedFailure(RuntimeError):
    def __init__(self, message, folder=None, line=""):
        super().__init__(message)
        self.folder = folder
        self.line = line


@dataclasses.dataclass(frozen=True)
class Job:
    name: str
    deck: Path
    corner: spice.Corner
    folder: Path
    cells: tuple = ()
    params: dict = dataclasses.field(default_factory=dict)
    wanted: tuple = ()
    seed: int | None = None
    timeout: float = 600


@dataclasses.dataclass
class Outcome:
    job: Job
    figures: dict | None
    tag: str | None
    line: str
    code: int | None

    @property
    def passed(self):
        return self.tag is None and self.figures is not None


def first(lines, pattern):
    return next((line.strip() for line in lines if pattern.search(line)), None)


def last_line(lines):
    return next((line.strip() for line in reversed(lines) if line.strip()), "")


def classify(text, code, timed_out, wanted=()):
    """(tag, line) of one run from its log text and exit status, or (None, "") when it passed."""
    lines = text.splitlines()

    # the first that applies wins, in this order: the time-out guard, a singular matrix that no later stepping
    # recovered in a run whose analysis failed, any other failed analysis, a failed measure, any other error line,
    # and last a missing or garbled figure in a run that ended cleanly
    if timed_out:
        return "timeout", "the time-out guard stopped ngspice"

    singular = None
    for line in lines:
        if RECOVERED.search(line):
            singular = None
        elif SINGULAR.search(line) and singular is None:
            singular = line.strip()
    aborted = first(lines, ABORTED)
    if aborted and singular:
        return "singular_matrix", singular
    if aborted:
        return "no_convergence", aborted

    if failed := first(lines, MEASURE_FAILED):
        return "no_output_port", failed
    if error := first(lines, measure.ERROR) or first(lines, ERROR):
        return "sim_error", error

    # a nonzero status with a clean log is left to the caller, because no tag describes it
    if code != 0:
        raise UntaggedFailure(f"ngspice exited with {code} and the log matches no tag; its last line: {last_line(lines)}",
                              line=last_line(lines))

    try:
        measure.figures(text, wanted)
    except measure.MeasureError as reason:
        return "no_output_port", str(reason)
    return None, ""


def write(job):
    return spice.write_deck(job.deck, job.corner, job.folder, job.cells, job.params, job.seed)


def run(job):
    if not job.timeout > 0:
        raise ValueError(f"{job.name}: the time-out must be a positive number of seconds, not {job.timeout}")
    netlist = write(job)
    log = netlist.with_suffix(".log")
    log.unlink(missing_ok=True)

    code, timed_out = None, False
    try:
        code = NGspiceSimulator.run(netlist, timeout=job.timeout, cwd=netlist.parent, exe_log=True)
    except subprocess.TimeoutExpired:
        timed_out = True
    if not log.is_file() and not timed_out:
        raise UntaggedFailure(f"{netlist.parent}: ngspice exited with {code} and wrote no log", netlist.parent)
    text = log.read_text(errors="replace") if log.is_file() else ""

    try:
        tag, line = classify(text, code, timed_out, job.wanted)
    except UntaggedFailure as error:
        raise UntaggedFailure(f"{netlist.parent}: {error}", netlist.parent, error.line) from None
    if tag == "timeout":
        line = f"{line} after {job.timeout:g} s"
    figures = measure.figures(text, job.wanted, str(log)) if tag is None else None
    return Outcome(job, figures, tag, line, code)


def run_all(jobs, workers=None, progress=print):
    """Every job in a pool of workers, one run folder each; the outcomes come back in job order."""
    jobs = list(jobs)
    folders = [Path(job.folder).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        shared = sorted({str(folder) for folder in folders if folders.count(folder) > 1})
        raise ValueError(f"jobs share a run folder: {', '.join(shared)}")
    if not jobs:
        return []

    stop = threading.Event()

    def attempt(job):
        if stop.is_set():
            return None
        try:
            return run(job)
        except BaseException:
            stop.set()
            raise

    outcomes = [None] * len(jobs)
    done = failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        futures = {pool.submit(attempt, job): index for index, job in enumerate(jobs)}
        try:
            for future in concurrent.futures.as_completed(futures):
                outcome = future.result()
                outcomes[futures[future]] = outcome
                done += 1
                failed += not outcome.passed
                progress(f"runs: {done} done, {failed} failed, of {len(jobs)}")
        except BaseException:
            # runs already started are left to finish, and the waiting ones never start
            stop.set()
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return outcomes


def record_failed(path, outcome, point):
    """Append one line for a failed run to a failed list."""
    if outcome.passed:
        raise ValueError(f"{outcome.job.name} passed and does not belong in {path}")
    if outcome.tag not in TAGS:
        raise ValueError(f"{outcome.job.name} has no tag of {', '.join(TAGS)}")
    if not isinstance(point, dict):
        raise TypeError(f"the point of {outcome.job.name} is not a table")
    entry = {"point": point, "job": outcome.job.name, "folder": spice.shown(outcome.job.folder), "tag": outcome.tag,
             "line": outcome.line, "code": outcome.code}
    text = json.dumps(entry, allow_nan=False) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("a") as file:
        file.write(text)
    return path


def failed_tags(path):
    """{tag: count} of a failed list; an absent list holds none."""
    path = Path(path)
    if not path.is_file():
        return collections.Counter()
    return collections.Counter(json.loads(line)["tag"] for line in path.read_text().splitlines() if line.strip())
