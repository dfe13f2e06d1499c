# ============================================================================
# cache.py   stored results of ngspice session jobs
# ============================================================================

import functools
import hashlib
import inspect
import json
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path, PurePath

import numpy

from . import UtcapError, write_whole

PACKAGE = Path(__file__).resolve().parent

# Job fields that only label a session stay out of the key. run_session uses
# the name only for the folder of a failed run, which is never stored.
LABELS = ("name", "cell", "task", "runs_folder")

ENTRY_FIELDS = {"key", "digest", "payload"}
RESULT_FIELDS = {"name", "status", "records", "cpu_s"}

INCLUDE = re.compile(r"\s*\.inc(?:lude)?\s+(.+)", re.I)
LIBRARY = re.compile(r"\s*\.lib\s+(.+)", re.I)
SOURCE = re.compile(r"\s*source\s+(.+)", re.I)
OSDI = re.compile(r"\s*(?:pre_)?osdi\s+(.+)", re.I)
CONTROL = re.compile(r"\s*\.control\b", re.I)
END_CONTROL = re.compile(r"\s*\.endc\b", re.I)
WORD = re.compile(r"\"([^\"]*)\"|'([^']*)'|(\S+)")


class Unstorable(Exception):
    """A result value that a JSON entry cannot give back unchanged."""


@dataclass
class CacheCounts:
    hits: int = 0
    misses: int = 0
    bad: int = 0
    stored: int = 0
    refused: int = 0


# ----------------------------------------------------------------------------
# Parts of the key
# ----------------------------------------------------------------------------

def code_digest(folder):
    """sha256 over the relative path and bytes of every .py file under folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise UtcapError(f"code folder {folder} does not exist")
    paths = sorted((path.relative_to(folder).as_posix(), path) for path in folder.rglob("*.py")
                   if "__pycache__" not in path.parts)
    if not paths:
        raise UtcapError(f"code folder {folder} holds no .py file")
    digest = hashlib.sha256()
    for name, path in paths:
        data = path.read_bytes()
        digest.update(f"{name}\0{len(data)}\0".encode())
        digest.update(data)
    return digest.hexdigest()


@functools.cache
def own_code_digest():
    return code_digest(PACKAGE)


@functools.cache
def ngspice_version():
    """The version line of the ngspice on PATH, read once a process."""
    program = shutil.which("ngspice")
    if program is None:
        raise UtcapError("ngspice is not on PATH, so no cache key can name its version")
    done = subprocess.run([program, "--version"], capture_output=True, text=True, errors="replace")
    lines = [line.strip(" *\t") for line in done.stdout.splitlines() if re.search(r"\bngspice-\S+", line)]
    if done.returncode != 0 or not lines:
        raise UtcapError(f"{program} --version exited with status {done.returncode} and gave no version line")
    return lines[0]


def _words(text):
    return [next(group for group in match.groups() if group is not None) for match in WORD.finditer(text)]


def _named_files(text, control_only):
    """(name, netlist) of every file that the lines of a deck read; netlist
    tells whether its own include lines are followed."""
    names, inside = [], control_only
    for line in text.splitlines():
        if CONTROL.match(line):
            inside = True
            continue
        if END_CONTROL.match(line):
            inside = control_only
            continue
        patterns = ((INCLUDE, True), (SOURCE, True), (OSDI, False)) if inside else ((INCLUDE, True), (LIBRARY, True))
        found = [(pattern, netlist, match) for pattern, netlist in patterns if (match := pattern.match(line))]
        if not found:
            continue
        pattern, netlist, match = found[0]
        words = _words(match.group(1))

        # ".lib FILE SECTION" reads a file; ".lib SECTION" opens a section
        if not words or pattern is LIBRARY and len(words) < 2:
            continue
        names.append((words[0], netlist))
    return names


def read_files(job):
    """[path, sha256] of every file that the deck, its extra files and its
    spiceinit read, followed through nested includes, sorted by path."""
    label = job.get("name", "unnamed job")
    extra = job.get("files") or {}
    found = {}

    def visit(path, where, netlist):
        if str(path) in found:
            return
        try:
            data = Path(path).read_bytes()
        except FileNotFoundError:
            raise UtcapError(f"job {label}: {where} reads {path}, which does not exist") from None
        except OSError as error:
            raise UtcapError(f"job {label}: {where} reads {path}, which cannot be read ({error})") from None
        found[str(path)] = hashlib.sha256(data).hexdigest()
        if netlist:
            for name, nested in _named_files(data.decode(errors="replace"), False):
                visit(Path(path).parent / name if not Path(name).is_absolute() else Path(name), path, nested)

    # ngspice runs in a worker folder that holds only the job's own files, so
    # a relative name of any other file is refused.
    tops = [("deck", job["deck"], False), ("spiceinit", job["spiceinit"], True)]
    tops += [(f"extra file {name}", text, False) for name, text in sorted(extra.items())]
    for where, text, control_only in tops:
        for name, netlist in _named_files(text, control_only):
            if name in extra:
                continue
            if not Path(name).is_absolute():
                raise UtcapError(f"job {label}: {where} reads '{name}', which is neither an absolute path nor a "
                                 "file of the job")
            visit(Path(name), where, netlist)
    return sorted([path, digest] for path, digest in found.items())


def _key_value(value, where):
    """A JSON form of a job value that holds exactly what it says."""
    if value is None or isinstance(value, (bool, str)):
        return value
    if isinstance(value, numpy.generic):
        return _key_value(value.item(), where)
    if isinstance(value, (int, float)):
        return value
    if isinstance(value, numpy.ndarray):
        return {"$array": value.tolist(), "$dtype": str(value.dtype)}
    if isinstance(value, tuple):
        return {"$tuple": [_key_value(item, where) for item in value]}
    if isinstance(value, list):
        return [_key_value(item, where) for item in value]
    if isinstance(value, dict):
        plain = {}
        for name, item in value.items():
            if not isinstance(name, str):
                raise UtcapError(f"job {where}: key {name!r} of a job value is not a string")
            plain[_escaped(name)] = _key_value(item, where)
        return plain
    if isinstance(value, PurePath):
        return {"$path": str(value)}
    if callable(value):
        return {"$function": _function_name(value, where)}
    raise UtcapError(f"job {where}: a value of type {type(value).__name__} cannot go into a cache key")


def _function_name(function, where):
    module, name = getattr(function, "__module__", None), getattr(function, "__qualname__", None)
    if inspect.ismethod(function) or not module or not name or "<" in name:
        raise UtcapError(f"job {where}: measure {function!r} has no module and qualified name that name it alone")
    return f"{module}:{name}"


def _escaped(name):
    # a "$" key of a record is doubled so that it never reads as a tag
    return "$" + name if name.startswith("$") else name


# ----------------------------------------------------------------------------
# Payload
# ----------------------------------------------------------------------------

def _stored(value, where):
    if value is None or isinstance(value, (bool, str)):
        return value
    if isinstance(value, numpy.generic):
        return _stored(value.item(), where)
    if type(value) in (int, float):
        return value
    if isinstance(value, tuple):
        return {"$tuple": [_stored(item, where) for item in value]}
    if isinstance(value, list):
        return [_stored(item, where) for item in value]
    if isinstance(value, dict):
        plain = {}
        for name, item in value.items():
            if not isinstance(name, str):
                raise Unstorable(f"{where} has the key {name!r}, which is not a string")
            plain[_escaped(name)] = _stored(item, f"{where}.{name}")
        return plain
    raise Unstorable(f"{where} holds a value of type {type(value).__name__}")


def _loaded(value):
    if isinstance(value, list):
        return [_loaded(item) for item in value]
    if not isinstance(value, dict):
        return value
    if set(value) == {"$tuple"} and isinstance(value["$tuple"], list):
        return tuple(_loaded(item) for item in value["$tuple"])
    loaded = {}
    for name, item in value.items():
        if name.startswith("$$"):
            loaded[name[1:]] = _loaded(item)
        elif name.startswith("$"):
            raise ValueError(f"unknown tag {name}")
        else:
            loaded[name] = _loaded(item)
    return loaded


def _same(fresh, back):
    """Whether a value read back is the fresh one: same types of container,
    equal numbers, and NaN equal to NaN."""
    if isinstance(fresh, numpy.generic):
        fresh = fresh.item()
    if type(fresh) is not type(back):
        return False
    if isinstance(fresh, float):
        return fresh == back or (fresh != fresh and back != back)
    if isinstance(fresh, dict):
        return list(fresh) == list(back) and all(_same(fresh[name], back[name]) for name in fresh)
    if isinstance(fresh, (list, tuple)):
        return len(fresh) == len(back) and all(_same(a, b) for a, b in zip(fresh, back))
    return fresh == back


def _text(value):
    # key order is kept, so a record reads back with its fields in order
    return json.dumps(value, separators=(",", ":"), allow_nan=False)


def _digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def _passed(result):
    status, records = result.get("status"), result.get("records")
    return (type(status) is int and status == 0 and isinstance(records, list) and bool(records)
            and all(isinstance(record, dict) and record.get("ok") is True for record in records))


# ----------------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------------

class Cache:
    """Results of passing session jobs under the sha256 of everything that
    the session reads: entries are folder/XX/KEY.json."""

    def __init__(self, folder, code=None, ngspice=None):
        self.folder = Path(folder)
        self.code = code if code is not None else own_code_digest()
        self.ngspice = ngspice if ngspice is not None else ngspice_version()
        self.counts = CacheCounts()
        self.reports = []

    def key_text(self, job):
        """The canonical JSON text whose sha256 is the key of a job."""
        label = job.get("name", "unnamed job")
        missing = [field for field in ("deck", "spiceinit", "points", "level") if field not in job]
        if missing:
            raise UtcapError(f"job {label} has no {', '.join(missing)}")
        fields = {name: value for name, value in job.items() if name not in LABELS}
        fields["files"] = fields.get("files") or {}
        material = {
            "job": _key_value(fields, label),
            "reads": read_files(job),
            "code": self.code,
            "ngspice": self.ngspice,
        }
        return json.dumps(material, sort_keys=True, separators=(",", ":"))

    def key(self, job):
        return _digest(self.key_text(job))

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def lookup(self, job):
        """(key, result) of a job; result is None on a miss, and a bad entry
        is counted and reported as a miss."""
        key = self.key(job)
        path = self.path(key)
        try:
            text = path.read_text()
        except FileNotFoundError:
            self.counts.misses += 1
            return key, None
        except (OSError, UnicodeDecodeError) as error:
            return key, self._bad(path, job, f"cannot be read ({error})")

        # checks of the entry
        try:
            entry = json.loads(text)
        except ValueError as error:
            return key, self._bad(path, job, f"is not JSON ({error})")
        if not isinstance(entry, dict) or set(entry) != ENTRY_FIELDS:
            fields = sorted(entry) if isinstance(entry, dict) else type(entry).__name__
            return key, self._bad(path, job, f"holds {fields}, not {sorted(ENTRY_FIELDS)}")
        if entry["key"] != key:
            return key, self._bad(path, job, f"holds the key {str(entry['key'])[:16]}..., not its own")
        try:
            payload_text = _text(entry["payload"])
        except ValueError as error:
            return key, self._bad(path, job, f"holds a payload that is no plain JSON ({error})")
        if entry["digest"] != _digest(payload_text):
            return key, self._bad(path, job, "holds a payload whose sha256 does not match its digest")
        try:
            result = _loaded(entry["payload"])
        except ValueError as error:
            return key, self._bad(path, job, f"holds a payload with an {error}")
        if not isinstance(result, dict) or set(result) != RESULT_FIELDS:
            return key, self._bad(path, job, f"holds a result without the fields {sorted(RESULT_FIELDS)}")
        if not _passed(result):
            return key, self._bad(path, job, "holds a result that did not pass")

        # The name only labels the session, so a hit carries the name of the
        # job that asked for it.
        result["name"] = job.get("name", result["name"])
        self.counts.hits += 1
        return key, result

    def store(self, job, result, key=None):
        """Write the entry of a passing result; returns whether it was written."""
        if not _passed(result):
            self.counts.refused += 1
            return False
        key = key or self.key(job)
        try:
            payload = _stored(result, "result")
            text = _text(payload)
            if not _same(result, _loaded(json.loads(text))):
                raise Unstorable("a value does not read back equal")
        except (Unstorable, ValueError) as error:
            self.counts.refused += 1
            self.reports.append(f"cache: result of {result.get('name')} not stored, because {error}")
            return False
        path = self.path(key)
        entry = {"key": key, "digest": _digest(text), "payload": payload}
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            write_whole(path, json.dumps(entry, indent=1, allow_nan=False) + "\n")
        except OSError as error:
            raise UtcapError(f"cache entry {path} cannot be written ({error})") from None
        self.counts.stored += 1
        return True

    def summary(self):
        counts = self.counts
        return (f"cache {self.folder}: {counts.hits} hits, {counts.misses} misses ({counts.bad} bad entries), "
                f"{counts.stored} stored, {counts.refused} not stored")

    def _bad(self, path, job, why):
        self.counts.misses += 1
        self.counts.bad += 1
        self.reports.append(f"cache entry {path} {why}; session {job.get('name')} runs again")
        return None
