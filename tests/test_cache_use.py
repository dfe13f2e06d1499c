# ============================================================================
# test_cache_use.py   the direct runs bypass the result cache
# ============================================================================

import copy

from utcap import verify
from utcap.cache import Cache
from utcap.flow import Build
from utcap.kit import prepare_netlist
from utcap.match import DRIVER
from utcap.spice import run_jobs


def doubled(value):
    """Every float of a record doubled, the rest as it is."""
    if isinstance(value, dict):
        return {key: doubled(item) for key, item in value.items()}
    if isinstance(value, list):
        return [doubled(item) for item in value]
    if isinstance(value, float):
        return value * 2
    return value


def charge_values(found):
    return {key: quantities["capacitance"].value_ff for key, quantities in found[DRIVER].items()}


def test_direct_runs_never_read_the_cache(kit, catalogue, tt, tmp_path):
    build = Build(tmp_path / "build")
    prepare_netlist(kit, DRIVER, build.netlists())
    cell = catalogue.cell(DRIVER)
    entries = {DRIVER: verify.entry(kit, catalogue, DRIVER, tt, build)}
    runs = {DRIVER: verify.direct_runs(cell, verify.derive(cell))}
    clean = charge_values(verify.measure(tt, build, entries, runs, workers=2))

    # a poisoned entry under the key of verify's own nominal charge session
    job = verify.charge_maker(tt)(entries[DRIVER], list(runs[DRIVER]), 0, "poisoned", 1)
    fresh = run_jobs([copy.deepcopy(job)], workers=1, runs_folder=tmp_path / "runs")[0]
    cache = Cache(build.cache())
    assert cache.store(job, dict(fresh, records=doubled(fresh["records"])))
    served = run_jobs([copy.deepcopy(job)], workers=1, runs_folder=tmp_path / "runs", cache=cache)[0]
    assert served["records"] == doubled(fresh["records"]) != fresh["records"]

    again = charge_values(verify.measure(tt, build, entries, runs, workers=2))
    assert again == clean
    assert Cache(build.cache()).lookup(job)[1]["records"] == served["records"]
