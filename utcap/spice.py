# ============================================================================
# spice.py   ngspice sessions, run rules and the worker pool
# ============================================================================

import multiprocessing
import os
import re
import resource
import shutil
import string
import subprocess
import sys
import time
from dataclasses import dataclass
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from . import UtcapError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"

# Options of the retry ladder, tried in order on the runs that failed.
# Gear integration is the base because the trapezoidal rule rings on the
# ammeter current while a pin is held, which adds noise to the window charge
# and slows the run tenfold. abstol is 10 pA: the kit's gate leakage (about
# 13 nA into a held clock pin) kept Newton from meeting 1 pA on some SDFLx2
# states, and the step then stalled near 1e-16 s. rshunt holds the latches'
# operating point, which failed at 25 C with ngspice's defaults. It is 1e12
# on every level: at 1e9 it sinks about 350 pA at half supply, more than the
# off current that holds an undriven node, and it raised the toggled charge
# of SDFLx2_ASAP7_75t_R D fall by 12 % over a 20 ns hold. At 1e12 the
# BSIM-CMG thermal node (shmod=0, tied to nothing else) gave a singular
# matrix in the driver table deck at TT with pivrel=1e-3. At SS (100 C) the
# sweep's drivers gave one at their operating point with pivrel=1e-5, and
# the drivers of the proof points with 1e-4 and 1e-5, so the levels take
# 1e-4, 1e-5 and 1e-3 in turn. At FF (0 C) SDFLx2 runs stopped
# with "timestep too small" on an internal gate node while SE or SI fell
# after the clock edge; chgtol=1e-16 on the second level lets them finish.
# At FF, 0.728 V and -25.9 C a 294 ps anchor of SDFLx2_ASAP7_75t_SL D
# stopped the same way at 840 ps on every one of those levels, and the
# second level's set with chgtol=1e-18 finishes it, so that set comes last.
LADDER = (
    "rshunt=1e12 method=gear abstol=1e-11 pivrel=1e-4",
    "rshunt=1e12 method=gear abstol=1e-10 chgtol=1e-16 pivrel=1e-5",
    "rshunt=1e12 abstol=1e-10 itl4=100 pivrel=1e-3",
    "rshunt=1e12 method=gear abstol=1e-10 chgtol=1e-18 pivrel=1e-5",
)

# accepted time points of one transient before it is stopped as stuck
STEP_LIMIT = 20000

# the kit's BSIM-CMG cards carry four parameters that the compiled model lacks
KIT_IGNORED = ("version", "coremod", "capmod", "nseg")

FAILURES = (
    re.compile(r"\berror\b", re.I),
    re.compile(r"singular", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"too many iterations", re.I),
    # an alter line of more than about 480 PWL points is refused, and the
    # source keeps its old value without any error word
    re.compile(r"too many args", re.I),
    re.compile(r"interrupted", re.I),
    re.compile(r"condition met", re.I),
    re.compile(r"\bfatal\b", re.I),
    re.compile(r"\babort", re.I),
    re.compile(r"can't|cannot|could not|not found|no such", re.I),
    re.compile(r"unrecognized parameter \((?!(?:%s)\))" % "|".join(KIT_IGNORED), re.I),
)


class RunError(UtcapError):
    """A run that does not count, with the cell, pin, state, deck and log."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def render(template, **values):
    path = DECKS / template
    if not path.is_file():
        raise UtcapError(f"deck template {path} does not exist")
    text = path.read_text()
    try:
        return string.Template(text).substitute(values)
    except (KeyError, ValueError) as error:
        raise UtcapError(f"deck template {path} needs {error}") from None


def deck_values(header, level, models, options=None):
    """Template values that every cell deck of a corner shares; options
    replaces the ladder's option set of the level where a study needs it."""
    return {
        "corner": header.corner,
        "level": level,
        "models": models,
        "temperature": f"{header.temperature:g}",
        "options": options or LADDER[level],
        "vdd": f"{header.voltage:g}",
    }


@dataclass(frozen=True)
class Setting:
    """One point of a session that loops over points: its tag, the header
    of its corner (supply and temperature) and its input slew."""

    tag: str
    header: object
    slew: float


@dataclass
class Placed:
    """A run or a capacitor sweep at the point of its setting."""

    item: object
    setting: Setting


def setting_lines(setting):
    """Control lines that move a loaded circuit to the point's supply and
    temperature before its next transient."""
    return [f"alter vdd dc={setting.header.voltage:g}", f"option temp={setting.header.temperature:g}"]


def unplaced(entries, header):
    """(item, setting, header) of each entry; a session holds placed entries
    only or plain ones only, and plain ones take the session's header."""
    placed = [isinstance(entry, Placed) for entry in entries]
    if any(placed) and not all(placed):
        raise UtcapError("a session mixes runs placed at points with runs of the session's own corner")
    return [(entry.item, entry.setting, entry.setting.header) if isinstance(entry, Placed) else (entry, None, header)
            for entry in entries]


def session_job(name, cell, deck, osdi, points, level, files=None):
    """A job for run_session: deck text and its points in, records out."""
    return {"name": name, "cell": cell, "deck": deck, "files": files or {}, "spiceinit": spiceinit(osdi),
            "points": points, "level": level}


def spiceinit(osdi):
    # ngspice's last operating-point method, a transient from the start
    # values, defaults to 100 ns steps over 10 us, far too coarse for these
    # cells; with rshunt at 1e12 the path deck of four latches needed it
    return f"set num_threads=1\nosdi {osdi}\noptran 1 1 1 10p 10n 0\n"


def number(value):
    return f"{value:.9e}"


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def split_log(text):
    """The log lines outside every run, and the lines of each run by index."""
    outside, runs, current = [], {}, None
    for line in text.splitlines():
        match = re.match(r"UTCAP point (\d+) (begin|end)", line.strip())
        if match:
            index = int(match.group(1))
            if match.group(2) == "begin":
                current = index
                runs[index] = []
            else:
                current = None
                runs.setdefault(index, []).append("UTCAP end")
            continue
        (runs[current] if current is not None else outside).append(line)
    return outside, runs


def failure_lines(lines):
    return [line.strip() for line in lines if any(pattern.search(line) for pattern in FAILURES)]


# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------

_WORKER = {"folder": None}


def _take_folder(counter, base):
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    _WORKER["folder"] = Path(base) / f"w{index}"


def worker_folder(base=None):
    folder = _WORKER["folder"] or Path(base or "build/runs") / "w0"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_session(job):
    """Run one ngspice session and measure its runs: deck text in, records out.

    job holds name, deck, spiceinit, points (each with index, its measure
    function and what that needs), and the base folder of the run folders.
    """
    folder = worker_folder(job.get("runs_folder"))
    for old in folder.glob("*.dat"):
        old.unlink()
    home = folder / "home"
    home.mkdir(exist_ok=True)
    deck = folder / "session.sp"
    log = folder / "session.log"
    deck.write_text(job["deck"])
    for name, text in job.get("files", {}).items():
        (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(job["spiceinit"])
    environment = dict(os.environ, HOME=str(home), OMP_NUM_THREADS="1")

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise UtcapError("ngspice is not on PATH")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        status = subprocess.run(
            [ngspice, "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment
        ).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    text = log.read_text(errors="replace")
    outside, by_run = split_log(text)
    session_faults = failure_lines(outside)
    if status != 0:
        session_faults.insert(0, f"ngspice exited with status {status}")

    # each run's own faults and measurements
    outcomes = []
    for point in job["points"]:
        lines = by_run.get(point["index"])
        if lines is None:
            faults = ["the run never started"]
        elif "UTCAP end" not in lines:
            faults = ["the run never ended"]
        else:
            faults = failure_lines(lines)
        results = None
        if not faults:
            try:
                results = point["measure"](folder / point["data"], point)
            except UtcapError as error:
                faults.append(str(error))
        outcomes.append((point, faults, results))

    # A failed transient leaves the session without a circuit, and ngspice then
    # exits non-zero. The first failed run fails; the others of the session are
    # lost and go again at the same level, each in a session of its own.
    first = next((number for number, (_, faults, _) in enumerate(outcomes) if faults), None)
    if failure_lines(outside):
        first = None
    records = []
    for number, (point, faults, results) in enumerate(outcomes):
        if first is None and not session_faults:
            # a run placed at a point of a looping session names it in its records
            tag = {"at": point["at"]} if "at" in point else {}
            records += [dict(result, ok=True, level=job["level"], **tag) for result in results]
            continue
        kept = _keep_failed(folder, job["name"], job.get("runs_folder"), job.get("files", {}))
        record = {
            "ok": False,
            "lost": first is not None and number != first,
            "point": point,
            "level": job["level"],
            "faults": session_faults + faults if number == first or first is None else
            [f"run {outcomes[first][0]['index']} of the same session failed, so this run does not count"] + faults,
            "deck": str(kept / "session.sp"),
            "log": str(kept / "session.log"),
        }
        records.append(record)
    return {"name": job["name"], "status": status, "records": records, "cpu_s": cpu}


def _keep_failed(folder, name, base, files=()):
    kept = Path(base or "build/runs") / "failed" / name
    if not kept.exists():
        kept.mkdir(parents=True, exist_ok=True)
        for item in ("session.sp", "session.log", *files):
            if (folder / item).exists():
                shutil.copy(folder / item, kept / item)
        for data in folder.glob("*.dat"):
            shutil.copy(data, kept / data.name)
    return kept


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------

def default_workers():
    return max(1, len(os.sched_getaffinity(0)))


def run_jobs(jobs, workers=None, runs_folder="build/runs", progress=None, cache=None, meter=None):
    """Run session jobs on a process pool; results in the order of jobs.
    With a cache, hits skip the pool and passing misses are stored. A meter
    is handed every session that ngspice ran, not the cache hits."""
    Path(runs_folder).mkdir(parents=True, exist_ok=True)
    for job in jobs:
        job["runs_folder"] = str(runs_folder)
    results = [None] * len(jobs)
    keys = [None] * len(jobs)
    done = 0

    # cache lookups
    if cache is not None:
        for position, job in enumerate(jobs):
            # a deck whose included file is missing has no key; it runs
            # uncached and fails there with its own deck and log
            try:
                keys[position], results[position] = cache.lookup(job)
            except UtcapError as error:
                cache.reports.append(f"cache: session {job['name']} runs without the cache: {error}")
                continue
            if results[position] is not None:
                done += 1
                _report(progress, done, jobs, position, results[position], ", from the cache")
    waiting = [position for position, result in enumerate(results) if result is None]
    if not waiting:
        return results

    # pool
    workers = min(workers or default_workers(), len(waiting))
    context = multiprocessing.get_context("fork")
    counter = context.Value("i", 0)
    with ProcessPoolExecutor(
        max_workers=workers, mp_context=context, initializer=_take_folder, initargs=(counter, runs_folder)
    ) as pool:
        futures = {pool.submit(run_session, jobs[position]): position for position in waiting}
        for future in as_completed(futures):
            position = futures[future]
            try:
                results[position] = future.result()
            except BrokenProcessPool:
                raise UtcapError(f"a worker process died while it ran session {jobs[position]['name']}") from None
            if cache is not None and keys[position] is not None:
                cache.store(jobs[position], results[position], keys[position])
            if meter is not None:
                meter.add(jobs[position], results[position])
            done += 1
            _report(progress, done, jobs, position, results[position], "")
    return results


def _report(progress, done, jobs, position, result, source):
    if progress:
        failed = sum(1 for record in result["records"] if not record["ok"])
        progress(f"session {done}/{len(jobs)} {jobs[position]['name']}: "
                 f"{len(jobs[position]['points'])} runs, {failed} failed{source}")


class Meter:
    """ngspice core seconds, sessions and transients of the sessions that
    ran, by phase and cell, with the wall time of each phase."""

    def __init__(self):
        self.phase = None
        self.started = None
        self.counts = {}
        self.wall_s = {}

    def enter(self, phase):
        self.leave()
        self.phase, self.started = phase, time.monotonic()
        self.counts.setdefault(phase, {})
        self.wall_s.setdefault(phase, 0.0)

    def leave(self):
        if self.phase is not None:
            self.wall_s[self.phase] += time.monotonic() - self.started
        self.phase = None

    def add(self, job, result):
        entry = self.counts.setdefault(self.phase or "other", {}).setdefault(
            job["cell"], {"sessions": 0, "transients": 0, "core_s": 0.0})
        entry["sessions"] += 1
        entry["transients"] += len(job["points"])
        entry["core_s"] += result["cpu_s"]

    def as_dict(self):
        return {phase: {"wall_s": self.wall_s.get(phase, 0.0), "cells": cells}
                for phase, cells in self.counts.items()}


def stderr_progress(message):
    print(message, file=sys.stderr, flush=True)
