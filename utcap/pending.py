# ============================================================================
# pending.py   the open-items list and its accuracy-gate rule
# ============================================================================

import re
import tomllib
from pathlib import Path

from . import UtcapError

# Accuracy gates can never stand on the pending list. A signoff row of one
# fails at once; a project row may name a gate only while no [[spec]] row
# holds it, which is while the gate is not built.
GATES = ("kit_median", "direct_run", "driver_delay", "timed_path", "held_out")

_ROW = re.compile(r"(?P<key>[A-Za-z0-9_.*\-]+(?::[A-Za-z0-9_.*/\-]+){1,2})\s+(?P<reason>\S.*)")


def read_pending(path):
    """Rows of a pending file as (key, reason); blank and # lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise UtcapError(f"pending list {path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = _ROW.fullmatch(text)
        if not match:
            raise UtcapError(f"{path}:{number}: cannot read '{text}' as a key and a reason")
        rows.append((match.group("key"), match.group("reason")))
    return rows


def spec_names(config):
    """Names of every [[spec]] row of a signoff configuration and its includes."""
    config = Path(config)
    if not config.is_file():
        raise UtcapError(f"signoff configuration {config} does not exist")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise UtcapError(f"signoff configuration {config} cannot be read: {error}") from None
    names = {row.get("name", "") for row in data.get("spec", [])}
    include = data.get("include")
    for item in [include] if isinstance(include, str) else include or []:
        names |= spec_names(Path(item) if Path(item).is_absolute() else config.parent.parent / item)
    return names


def _gate(text):
    flat = text.lower().replace("-", "_")
    return next((gate for gate in GATES if gate in flat), None)


def gate_rows(rows, name, specs):
    """Rows that put an accuracy gate on the pending list, with the reason."""
    found = []
    built = {gate for gate in GATES for spec in specs if gate in spec.lower()}
    for key, _ in rows:
        parts = key.split(":")
        gate = _gate(key)
        if parts[0] in (name, "*") or parts[0].startswith(f"{name}-"):
            if gate or "*" in parts[1:] or parts[1] in ("spec", "reference", "arcs") and len(parts) == 2:
                found.append((key, "a signoff row of an accuracy gate"))
        elif gate in built:
            found.append((key, f"the gate {gate} is built, so it cannot wait on the list"))
    return found
