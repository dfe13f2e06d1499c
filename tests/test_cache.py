# ============================================================================
# test_cache.py   keys, entries and hits of the session result cache
# ============================================================================

import copy
import hashlib
import json
import os
import shutil
import stat
import string
from pathlib import Path

import numpy
import pytest

from utcap import UtcapError
from utcap.cache import PACKAGE, Cache, code_digest, ngspice_version
from utcap.spice import LADDER, run_jobs, session_job
from utcap.waveform import check_end, crossing, read_wrdata

CASES = Path(__file__).parent / "cases"
CODE = "0" * 64
NGSPICE = "ngspice-45 : Circuit level simulation program"
STOP = 1e-10


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def measure_step(data, point):
    """50 % delay of the RC step, with values of every type a record may hold."""
    wave = read_wrdata(data, ["v(in)", "v(out)"])
    time = wave["time"]
    check_end(time, point["stop"], "cache rc")
    launch = crossing(time, wave["v(in)"], 0.35, True)
    arrive = crossing(time, wave["v(out)"], 0.35, True)
    return [{
        "method": "step",
        "delay_s": arrive - launch,
        "window_s": (launch, arrive),
        "samples": numpy.int64(len(time)),
        "state": {"B": 1, "A": 0},
        "$tag": "kept",
        "note": None,
        "settled": bool(wave["v(out)"][-1] > 0.6),
    }]


def measure_nothing(data, point):
    raise UtcapError(f"{data}: stand-in failure")


@pytest.fixture
def parts(kit, tmp_path):
    """Own copies of the model card, the load netlist and the compiled model."""
    folder = tmp_path / "parts"
    folder.mkdir()
    copies = {
        "models": folder / "7nm_TT.pm",
        "netlist": folder / "cache_load.sp",
        "osdi": folder / "bsimcmg.osdi",
    }
    shutil.copy(kit.models("tt"), copies["models"])
    shutil.copy(CASES / "cache_load.sp", copies["netlist"])
    shutil.copy(kit.osdi(), copies["osdi"])
    return copies


def make_job(parts, name="cache_rc", measure=measure_step, level=0, stop=STOP):
    deck = string.Template((CASES / "cache_rc.sp").read_text()).substitute(
        models=parts["models"], netlist=parts["netlist"], options=LADDER[level], stop=f"{stop:.9e}", data="rc.dat")
    points = [{"index": 0, "measure": measure, "data": "rc.dat", "stop": stop, "levels": (0.35, 0.35)}]
    return session_job(name, "UTCAP_CACHE_LOAD", deck, parts["osdi"], points, level)


def passing(name="cache_rc"):
    return {"name": name, "status": 0, "cpu_s": 0.01,
            "records": [{"method": "step", "delay_s": 6.9e-12, "ok": True, "level": 0}]}


def flip(path, offset=-2):
    data = bytearray(path.read_bytes())
    data[offset] ^= 0x01
    path.write_bytes(bytes(data))


# ----------------------------------------------------------------------------
# Keys
# ----------------------------------------------------------------------------

def test_same_job_gives_a_hit(parts, tmp_path):
    cache = Cache(tmp_path / "cache", code=CODE, ngspice=NGSPICE)
    key, found = cache.lookup(make_job(parts))
    assert found is None
    assert cache.store(make_job(parts), passing(), key)
    relabelled = dict(make_job(parts, name="other"), task="t", runs_folder="elsewhere")
    key_again, found = cache.lookup(relabelled)
    assert key_again == key
    assert found == dict(passing(), name="other")
    assert cache.path(key) == tmp_path / "cache" / key[:2] / f"{key}.json"
    assert (cache.counts.hits, cache.counts.misses, cache.counts.bad, cache.counts.stored) == (1, 1, 0, 1)


def change_deck(job, parts):
    job["deck"] = job["deck"].replace("1e-13", "2e-13", 1)


def change_extra_file(job, parts):
    job["files"] = {"sweep.sp": "* sweep\n"}


def change_spiceinit(job, parts):
    job["spiceinit"] = job["spiceinit"].replace("10n", "20n")


def change_models(job, parts):
    flip(parts["models"])


def change_netlist(job, parts):
    flip(parts["netlist"])


def change_osdi(job, parts):
    flip(parts["osdi"], len(parts["osdi"].read_bytes()) // 2)


def change_point(job, parts):
    job["points"][0]["stop"] = numpy.nextafter(STOP, 1.0)


def change_point_tuple(job, parts):
    job["points"][0]["levels"] = [0.35, 0.35]


def change_measure(job, parts):
    job["points"][0]["measure"] = measure_nothing


def change_level(job, parts):
    job["level"] = 1


@pytest.mark.parametrize("change", [
    change_deck, change_extra_file, change_spiceinit, change_models, change_netlist, change_osdi, change_point,
    change_point_tuple, change_measure, change_level,
])
def test_each_part_of_the_key(change, parts, tmp_path):
    cache = Cache(tmp_path / "cache", code=CODE, ngspice=NGSPICE)
    job = make_job(parts)
    before = cache.key(job)
    assert cache.key(make_job(parts)) == before
    change(job, parts)
    assert cache.key(job) != before


def test_extra_file_text_and_name(parts, tmp_path):
    cache = Cache(tmp_path / "cache", code=CODE, ngspice=NGSPICE)
    keys = set()
    for files in ({"sweep.sp": "* sweep\n"}, {"sweep.sp": "* sweeq\n"}, {"other.sp": "* sweep\n"}):
        keys.add(cache.key(dict(make_job(parts), files=files)))
    assert len(keys) == 3


@pytest.mark.parametrize("code, ngspice", [
    ("1" * 64, NGSPICE),
    (CODE, "ngspice-44 : Circuit level simulation program"),
])
def test_code_and_ngspice_are_part_of_the_key(code, ngspice, parts, tmp_path):
    job = make_job(parts)
    base = Cache(tmp_path / "cache", code=CODE, ngspice=NGSPICE).key(job)
    assert Cache(tmp_path / "cache", code=code, ngspice=ngspice).key(job) != base


def test_key_names_the_measure_by_module_and_name(parts, tmp_path):
    cache = Cache(tmp_path / "cache", code=CODE, ngspice=NGSPICE)
    text = cache.key_text(make_job(parts))
    assert f'"{__name__}:measure_step"' in text and "0x" not in text
    with pytest.raises(UtcapError, match="cache_rc: measure"):
        cache.key(make_job(parts, measure=lambda data, point: []))


# ----------------------------------------------------------------------------
# Files that the deck reads
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("part", ["models", "netlist", "osdi"])
def test_missing_file_fails_naming_it(part, parts, tmp_path):
    job = make_job(parts)
    parts[part].unlink()
    with pytest.raises(UtcapError, match=f"cache_rc: .* reads {parts[part]}, which does not exist"):
        Cache(tmp_path / "cache", code=CODE, ngspice=NGSPICE).key(job)


def test_nested_include_is_followed(parts, tmp_path):
    cache = Cache(tmp_path / "cache", code=CODE, ngspice=NGSPICE)
    inner = parts["netlist"].parent / "inner.sp"
    inner.write_text("* inner\n")
    with open(parts["netlist"], "a") as handle:
        handle.write('.include "inner.sp"\n')
    before = cache.key(make_job(parts))
    flip(inner)
    assert cache.key(make_job(parts)) != before
    inner.unlink()
    with pytest.raises(UtcapError, match=f"reads {inner}, which does not exist"):
        cache.key(make_job(parts))


def test_library_lines(parts, tmp_path):
    cache = Cache(tmp_path / "cache", code=CODE, ngspice=NGSPICE)
    job = make_job(parts)
    job["deck"] = job["deck"].replace(".end\n", ".lib tt\n.endl\n.end\n")
    cache.key(job)
    job["deck"] = job["deck"].replace(".lib tt", f'.lib "{tmp_path / "nokit.lib"}" tt')
    with pytest.raises(UtcapError, match="nokit.lib, which does not exist"):
        cache.key(job)


def test_short_include_line(parts, tmp_path):
    cache = Cache(tmp_path / "cache", code=CODE, ngspice=NGSPICE)
    job = make_job(parts)
    job["deck"] = job["deck"].replace(".end\n", f".INC {tmp_path / 'nokit.sp'}\n.end\n")
    with pytest.raises(UtcapError, match="deck reads .*nokit.sp, which does not exist"):
        cache.key(job)


def test_relative_name_must_be_an_extra_file(parts, tmp_path):
    cache = Cache(tmp_path / "cache", code=CODE, ngspice=NGSPICE)
    job = make_job(parts)
    job["deck"] = job["deck"].replace("destroy all", "source sweep.sp\ndestroy all")
    with pytest.raises(UtcapError, match="'sweep.sp', which is neither an absolute path nor a file of the job"):
        cache.key(job)
    job["files"] = {"sweep.sp": "* sweep\n"}
    cache.key(job)


# ----------------------------------------------------------------------------
# Code digest and ngspice version
# ----------------------------------------------------------------------------

def test_code_digest_follows_one_byte(tmp_path):
    package = tmp_path / "utcap"
    shutil.copytree(PACKAGE, package, ignore=shutil.ignore_patterns("__pycache__"))
    first = code_digest(package)
    assert code_digest(package) == first
    flip(package / "spice.py")
    assert code_digest(package) != first
    flip(package / "spice.py")
    assert code_digest(package) == first
    (package / "extra.py").write_text("")
    assert code_digest(package) != first


def test_code_digest_follows_a_renamed_module(tmp_path):
    package = tmp_path / "utcap"
    shutil.copytree(PACKAGE, package, ignore=shutil.ignore_patterns("__pycache__"))
    first = code_digest(package)
    (package / "spice.py").rename(package / "spice2.py")
    assert code_digest(package) != first


def test_code_digest_of_no_code_fails(tmp_path):
    with pytest.raises(UtcapError, match="does not exist"):
        code_digest(tmp_path / "nokit")
    (tmp_path / "empty").mkdir()
    with pytest.raises(UtcapError, match="holds no .py file"):
        code_digest(tmp_path / "empty")


@pytest.fixture
def fresh_version():
    ngspice_version.cache_clear()
    yield
    ngspice_version.cache_clear()


def test_ngspice_version_line(fresh_version):
    assert ngspice_version().startswith("ngspice-")


def test_missing_ngspice_fails(fresh_version, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UtcapError, match="ngspice is not on PATH"):
        Cache(tmp_path / "cache", code=CODE)


def test_ngspice_without_a_version_line_fails(fresh_version, tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho 'nokit simulator'\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(UtcapError, match="gave no version line"):
        Cache(tmp_path / "cache", code=CODE)


# ----------------------------------------------------------------------------
# Entries
# ----------------------------------------------------------------------------

def garble(path):
    path.write_text("{ not json")


def truncate(path):
    text = path.read_text()
    path.write_text(text[: len(text) // 2])


def wrong_key(path):
    entry = json.loads(path.read_text())
    entry["key"] = "f" * 64
    path.write_text(json.dumps(entry))


def wrong_digest(path):
    entry = json.loads(path.read_text())
    entry["payload"]["records"][0]["delay_s"] = 7.0e-12
    path.write_text(json.dumps(entry))


def lacks_digest(path):
    entry = json.loads(path.read_text())
    del entry["digest"]
    path.write_text(json.dumps(entry))


def rewrite(path, change):
    entry = json.loads(path.read_text())
    change(entry["payload"])
    entry["digest"] = hashlib.sha256(json.dumps(entry["payload"], separators=(",", ":")).encode()).hexdigest()
    path.write_text(json.dumps(entry))


def lacks_status(path):
    rewrite(path, lambda payload: payload.pop("status"))


def failed_record(path):
    rewrite(path, lambda payload: payload["records"][0].update(ok=False))


def unknown_tag(path):
    rewrite(path, lambda payload: payload["records"][0].update({"$set": [1]}))


@pytest.mark.parametrize("damage, why", [
    (garble, "is not JSON"),
    (truncate, "is not JSON"),
    (wrong_key, "holds the key ffffffffffffffff..., not its own"),
    (wrong_digest, "holds a payload whose sha256 does not match its digest"),
    (lacks_digest, "holds ['key', 'payload']"),
    (lacks_status, "holds a result without the fields"),
    (failed_record, "holds a result that did not pass"),
    (unknown_tag, "holds a payload with an unknown tag $set"),
])
def test_bad_entry_is_a_miss_with_a_report(damage, why, parts, tmp_path):
    cache = Cache(tmp_path / "cache", code=CODE, ngspice=NGSPICE)
    job = make_job(parts)
    key = cache.key(job)
    cache.store(job, passing(), key)
    damage(cache.path(key))
    assert cache.lookup(job) == (key, None)
    assert (cache.counts.misses, cache.counts.bad) == (1, 1)
    assert len(cache.reports) == 1 and "\n" not in cache.reports[0]
    assert cache.reports[0].startswith(f"cache entry {cache.path(key)} {why}")
    assert cache.reports[0].endswith("session cache_rc runs again")

    # a passing run replaces the entry
    cache.store(job, passing(), key)
    assert cache.lookup(job) == (key, passing())


@pytest.mark.parametrize("result", [
    dict(passing(), status=1),
    dict(passing(), records=[{"ok": True, "delay_s": 1e-12}, {"ok": False, "faults": ["stand-in"]}]),
    dict(passing(), records=[]),
])
def test_failed_result_is_never_stored(result, parts, tmp_path):
    cache = Cache(tmp_path / "cache", code=CODE, ngspice=NGSPICE)
    job = make_job(parts)
    assert not cache.store(job, result)
    assert not cache.path(cache.key(job)).exists()
    assert cache.counts.refused == 1 and cache.counts.stored == 0


def test_values_read_back_equal(parts, tmp_path):
    cache = Cache(tmp_path / "cache", code=CODE, ngspice=NGSPICE)
    job = make_job(parts)
    record = {"ok": True, "level": 0, "delay_s": numpy.float64(6.931e-12), "count": numpy.int64(3),
              "window_s": (numpy.float64(1e-11), 1.7e-11), "stages": [1e-12, 2e-12], "state": {"CLK": 1, "D": 0},
              "$tag": {"$tuple": [1]}, "slew": None, "flag": True, "zero": -0.0}
    result = dict(passing(), records=[record])
    assert cache.store(job, result)
    _, found = cache.lookup(job)
    assert found == result
    back = found["records"][0]
    assert type(back["window_s"]) is tuple and type(back["delay_s"]) is float and type(back["count"]) is int
    assert back["$tag"] == {"$tuple": [1]}
    assert list(back) == list(record)


@pytest.mark.parametrize("value", [numpy.array([1.0, 2.0]), Path("/tmp"), float("nan"), {1: 2.0}])
def test_value_that_does_not_read_back_is_not_stored(value, parts, tmp_path):
    cache = Cache(tmp_path / "cache", code=CODE, ngspice=NGSPICE)
    job = make_job(parts)
    result = dict(passing(), records=[{"ok": True, "value": value}])
    assert not cache.store(job, result)
    assert not cache.path(cache.key(job)).exists()
    assert cache.counts.refused == 1
    assert len(cache.reports) == 1 and cache.reports[0].startswith("cache: result of cache_rc not stored")


# ----------------------------------------------------------------------------
# run_jobs in real ngspice runs
# ----------------------------------------------------------------------------

def test_hit_returns_what_the_run_gave(parts, tmp_path):
    cache = Cache(tmp_path / "cache", code=CODE)
    fresh = run_jobs([make_job(parts)], workers=1, runs_folder=tmp_path / "runs", cache=cache)
    assert all(record["ok"] for record in fresh[0]["records"]), fresh
    assert cache.counts.stored == 1

    lines = []
    again = run_jobs([make_job(parts, name="new", stop=2 * STOP), make_job(parts)], workers=1,
                     runs_folder=tmp_path / "runs2", progress=lines.append, cache=cache)
    assert [result["name"] for result in again] == ["new", "cache_rc"]
    assert again[1] == fresh[0]
    assert type(again[1]["records"][0]["window_s"]) is tuple
    assert lines[0] == "session 1/2 cache_rc: 1 runs, 0 failed, from the cache"
    assert lines[1] == "session 2/2 new: 1 runs, 0 failed"
    assert (cache.counts.hits, cache.counts.misses, cache.counts.stored) == (1, 2, 2)
    assert f"{2 * STOP:.9e}" in (tmp_path / "runs2" / "w0" / "session.sp").read_text()


@pytest.mark.parametrize("damage", [garble, truncate])
def test_bad_entry_runs_again(damage, parts, tmp_path):
    cache = Cache(tmp_path / "cache", code=CODE)
    fresh = run_jobs([make_job(parts)], workers=1, runs_folder=tmp_path / "runs", cache=cache)
    path = cache.path(cache.key(make_job(parts)))
    damage(path)

    lines = []
    again = run_jobs([make_job(parts)], workers=1, runs_folder=tmp_path / "runs2", progress=lines.append, cache=cache)
    assert lines == ["session 1/1 cache_rc: 1 runs, 0 failed"]
    assert (tmp_path / "runs2" / "w0" / "session.log").is_file()
    assert again[0]["records"] == fresh[0]["records"]
    assert cache.counts.bad == 1 and len(cache.reports) == 1 and str(path) in cache.reports[0]
    assert cache.lookup(make_job(parts))[1] is not None


def test_failed_run_is_not_stored(parts, tmp_path):
    cache = Cache(tmp_path / "cache", code=CODE)
    job = make_job(parts, measure=measure_nothing)
    results = run_jobs([job], workers=1, runs_folder=tmp_path / "runs", cache=cache)
    assert not results[0]["records"][0]["ok"]
    assert "stand-in failure" in " ".join(results[0]["records"][0]["faults"])
    assert not cache.path(cache.key(job)).exists()
    assert (cache.counts.misses, cache.counts.stored, cache.counts.refused) == (1, 0, 1)


def test_no_cache_runs_as_before(parts, tmp_path):
    results = run_jobs([make_job(parts)], workers=1, runs_folder=tmp_path / "runs")
    assert results[0]["name"] == "cache_rc" and results[0]["records"][0]["ok"]
    assert not (tmp_path / "cache").exists()


def test_charge_records_read_back_equal(kit, header, tmp_path):
    from utcap.catalogue import Cell, Pin
    from utcap.charge import charge_job
    from utcap.states import Measure, Run

    pin = Cell("UTCAP_TEST_PIN", "test pin", [Pin("A", "input")], storage=None, load=[])
    run = Run(pin.name, "A", [{"A": 0}, {"A": 1}, {"A": 0}])
    run.measures = [Measure("A", "rise", {}, {}, 1), Measure("A", "fall", {}, {}, 2)]

    def job():
        return charge_job(pin, ["VSS", "VDD", "A"], [run], header, kit.models("tt"),
                          (CASES / "test_pin.sp").resolve(), kit.osdi(), name="test_pin")

    cache = Cache(tmp_path / "cache", code=CODE)
    fresh = run_jobs([job()], workers=1, runs_folder=tmp_path / "runs", cache=cache)
    assert all(record["ok"] for record in fresh[0]["records"]), fresh
    again = run_jobs([job()], workers=1, runs_folder=tmp_path / "runs", cache=cache)
    assert cache.counts.hits == 1
    assert again == copy.deepcopy(fresh)
    assert [list(record) for record in again[0]["records"]] == [list(record) for record in fresh[0]["records"]]
