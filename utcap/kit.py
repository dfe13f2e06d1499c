# ============================================================================
# kit.py   kit paths, netlist preparation, header record and area
# ============================================================================

import functools
import gzip
import hashlib
import math
import os
import pickle
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import UtcapError, write_whole

FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
KITS = ("asap7",)

# the kit's own corners, which make lib characterises
CORNERS = ("tt", "ff", "ss")

# kit Liberty families: release tag and file ending
FAMILIES = {"SEQ": ("220123", ".lib"), "INVBUF": ("220122", ".lib.gz")}


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name: str
    pdk_root: Path
    flow_home: Path

    def netlist(self, flavour):
        return self.pdk_root / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"

    def models(self, process):
        return self.pdk_root / "asap7" / "models" / "ngspice" / f"7nm_{process.upper()}.pm"

    def osdi(self):
        return self.pdk_root / "asap7" / "models" / "osdi" / "bsimcmg.osdi"

    def liberty(self, flavour, process, family="SEQ"):
        if family not in FAMILIES:
            raise UtcapError(f"kit Liberty family '{family}' is not one of {', '.join(FAMILIES)}")
        release, ending = FAMILIES[family]
        return (
            self.flow_home / "platforms" / "asap7" / "lib" / "NLDM"
            / f"asap7sc7p5t_{family}_{FLAVOURS[flavour]}_{process.upper()}_nldm_{release}{ending}"
        )

    def lef(self, flavour):
        return self.flow_home / "platforms" / "asap7" / "lef" / f"asap7sc7p5t_28_{flavour}_1x_220121a.lef"


def open_kit(name="asap7", pdk_root=None, flow_home=None):
    if name not in KITS:
        raise UtcapError(f"unknown kit '{name}': this tool reads {', '.join(KITS)}")
    roots = {}
    for key, given in (("PDK_ROOT", pdk_root), ("FLOW_HOME", flow_home)):
        value = given or os.environ.get(key)
        if not value:
            raise UtcapError(f"${key} is not set; it must name the folder that holds the {name} kit")
        if not Path(value).is_dir():
            raise UtcapError(f"${key} names {value}, which is not a folder")
        roots[key] = Path(value)
    return Kit(name, roots["PDK_ROOT"], roots["FLOW_HOME"])


def need_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise UtcapError(f"{what} {path} does not exist")
    return path


def flavour_of(cell):
    match = re.fullmatch(r".+_ASAP7_75t_(R|L|SL)", cell)
    if not match:
        raise UtcapError(f"cell name {cell} carries no ASAP7 flavour suffix (_R, _L or _SL)")
    return match.group(1)



# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def _subcircuits(path):
    """Subcircuits of a kit netlist as name -> list of joined lines. Every
    cell of a flavour reads the same netlist, so it is read once for each
    version of the file (a cache by path alone would keep a changed file's
    old text). Callers must not change them."""
    stat = Path(path).stat()
    return _read_subcircuits(str(path), stat.st_mtime_ns, stat.st_size)


@functools.lru_cache(maxsize=4)
def _read_subcircuits(path, mtime_ns, size):
    found, current = {}, None
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and current is not None:
            current[-1] += " " + raw[1:].strip()
            continue
        head = raw.split(None, 2)
        if head and head[0].lower() == ".subckt":
            current = [raw]
            found[head[1]] = current
        elif current is not None:
            current.append(raw)
            if head and head[0].lower() == ".ends":
                current = None
    return found


def _element_counts(lines):
    counts = {"devices": 0, "resistors": 0, "capacitors": 0}
    for line in lines:
        first = line[:1].upper()
        if not first:
            continue
        if first in "MN" and line[:2].upper() != "N_":
            counts["devices"] += 1
        elif first == "R":
            counts["resistors"] += 1
        elif first == "C":
            counts["capacitors"] += 1
    return counts


def _kit_circuits(kit, cell):
    netlist = need_file(kit.netlist(flavour_of(cell)), "kit netlist")
    circuits = _subcircuits(str(netlist))
    if cell not in circuits:
        raise UtcapError(f"cell {cell} is not in the kit netlist {netlist}")
    return netlist, circuits


def subcircuit_ports(kit, cell):
    _, circuits = _kit_circuits(kit, cell)
    return circuits[cell][0].split()[2:]


def prepare_netlist(kit, cell, out_folder):
    """Write CELL.sp with the cell and its PM_ parasitic subcircuits, M devices
    renamed to N (ngspice takes OSDI models only on N lines) and W dropped."""
    netlist, circuits = _kit_circuits(kit, cell)
    names = [name for name in circuits if name.startswith(f"PM_{cell}%")] + [cell]

    source_lines, lines = [], []
    for name in names:
        for line in circuits[name]:
            source_lines.append(line)
            if re.match(r"[Mm]\S*\s", line):
                line = "N" + line[1:]
                line = re.sub(r"\s[Ww]=\S+", "", line)
            lines.append(line)

    before, after = _element_counts(source_lines), _element_counts(lines)
    if before != after or before["devices"] == 0:
        raise UtcapError(f"prepared netlist of {cell} counts {after}, the kit netlist {netlist} counts {before}")

    header = [
        f"* {cell} prepared by utcap from {netlist.name}",
        f"* {len(names) - 1} PM_ subcircuits, {before['devices']} devices, "
        f"{before['resistors']} resistors, {before['capacitors']} capacitors",
        "* edits: M devices renamed to N for OSDI, W= dropped (nfin sets the width)",
    ]
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    target = out_folder / f"{cell}.sp"
    write_whole(target, "\n".join(header + lines) + "\n")
    return target


def check_node(netlist, cell, node):
    """Stop unless the prepared netlist of CELL has the top-level node NODE."""
    for line in Path(netlist).read_text().splitlines():
        if line[:1] in "*." or not line.strip():
            continue
        if node.lower() in (field.lower() for field in line.split()[1:]):
            return
    raise UtcapError(f"{cell}: the storage node {node} of the catalogue is not a node of {netlist}")


# ----------------------------------------------------------------------------
# Kit Liberty
# ----------------------------------------------------------------------------

# pin groups that no kit fact needs, left out of the cached copy
_UNUSED = ("timing", "internal_power", "leakage_power")


def _strip(group):
    from liberty.types import Group

    kept = [_strip(child) for child in group.groups if child.group_name not in _UNUSED]
    return Group(group.group_name, list(group.args), list(group.attributes), kept)


@functools.lru_cache(maxsize=8)
def _parsed(path):
    from liberty.parser import parse_liberty

    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as handle:
        text = handle.read()
    try:
        return _strip(parse_liberty(text))
    except Exception as error:  # the parser raises several types
        raise UtcapError(f"kit Liberty {path} cannot be parsed: {error}") from None


def kit_library(path, folder=None):
    """The kit Liberty without its timing and power tables. With a folder,
    the parsed copy is kept there under the hash of the file, the parser's
    version and this module, because the parse costs about a second a file
    on every command while the facts read from it are few."""
    path = need_file(path, "kit Liberty")
    if folder is None:
        return _parsed(path)
    key = hashlib.sha256(path.read_bytes() + _FACTS_CODE).hexdigest()
    entry = Path(folder) / f"{path.name}.{key[:24]}.pickle"
    if entry.is_file():
        try:
            found = pickle.loads(entry.read_bytes())
        except Exception:  # a truncated or garbled entry is parsed again
            found = None
        if getattr(found, "group_name", None) == "library":
            return found
    library = _parsed(path)
    entry.parent.mkdir(parents=True, exist_ok=True)
    write_whole(entry, pickle.dumps(library))
    return library


def _facts_code():
    import liberty

    version = getattr(liberty, "__version__", "")
    return Path(__file__).read_bytes() + version.encode()


_FACTS_CODE = _facts_code()


def kit_cell(corner, cell, family="SEQ"):
    path = corner.liberty(flavour_of(cell), family)
    library = corner.library(path)
    groups = library.get_groups("cell", cell)
    if not groups:
        raise UtcapError(f"cell {cell} is not in the kit Liberty {path}")
    return groups[0], path


def kit_capacitance(corner, cell, family="SEQ"):
    """The kit's rise and fall capacitance of every input pin, in the kit's unit."""
    group, path = kit_cell(corner, cell, family)
    values = {}
    for pin in group.get_groups("pin"):
        if str(pin["direction"]) != "input":
            continue
        name = str(pin.args[0])
        values[name] = {}
        for edge in ("rise", "fall"):
            value = pin[f"{edge}_capacitance"]
            if value is None:
                raise UtcapError(f"kit Liberty {path}: {cell} pin {name} has no {edge}_capacitance")
            values[name][edge] = float(value)
    return values


# ----------------------------------------------------------------------------
# Header record
# ----------------------------------------------------------------------------

_UNIT = re.compile(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*")
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def unit_scale(text, base):
    """The value in SI units of a Liberty unit string such as '1ps' or '1kohm'."""
    match = _UNIT.fullmatch(str(text).strip('"'))
    if not match or not match.group(2).lower().endswith(base.lower()):
        raise UtcapError(f"cannot read unit '{text}' as a {base} unit")
    prefix = match.group(2)[: -len(base)]
    if prefix not in _SCALE:
        raise UtcapError(f"unknown prefix in unit '{text}'")
    return float(match.group(1)) * _SCALE[prefix]


@dataclass
class Header:
    source: str
    flavour: str
    corner: str
    capacitance_unit: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    operating_conditions: str
    process: float
    temperature: float
    voltage: float
    voltage_map: dict
    slew_index: list

    @property
    def capacitance_farad(self):
        """SI value of one Liberty capacitance unit."""
        number, unit = self.capacitance_unit.split(",")
        return float(number) * {"ff": 1e-15, "pf": 1e-12}[unit.strip().lower()]

    @property
    def time_second(self):
        return unit_scale(self.time_unit, "s")

    @property
    def nominal_slew(self):
        """The middle value of index_1 of the delay template, in time units."""
        return self.slew_index[len(self.slew_index) // 2]

    def as_dict(self):
        return asdict(self)


_NUMBERS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature",
)
_UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")


def header_from_library(library, source, flavour, corner):
    """The header record of one kit Liberty; a missing attribute stops the run."""

    def need(node, key, where="library"):
        value = node[key]
        if value is None:
            raise UtcapError(f"kit Liberty {source}: {where} has no attribute {key}")
        return value

    def number(node, key, where="library"):
        value = need(node, key, where)
        try:
            result = float(value)
        except (TypeError, ValueError):
            raise UtcapError(f"kit Liberty {source}: {key} '{value}' is not a number") from None
        if not math.isfinite(result):
            raise UtcapError(f"kit Liberty {source}: {key} is not finite")
        return result

    cap = need(library, "capacitive_load_unit")
    try:
        cap_text = f"{float(cap[0]):g},{str(cap[1]).strip()}"
    except (TypeError, ValueError, IndexError):
        raise UtcapError(f"kit Liberty {source}: capacitive_load_unit '{cap}' cannot be read") from None
    if cap_text.split(",")[1].lower() not in ("ff", "pf"):
        raise UtcapError(f"kit Liberty {source}: capacitive_load_unit '{cap}' is neither ff nor pf")

    fields = {key: number(library, key) for key in _NUMBERS}
    units = {key: str(need(library, key)).strip('"') for key in _UNITS}

    conditions_name = str(need(library, "default_operating_conditions")).strip('"')
    found = library.get_groups("operating_conditions", conditions_name)
    if not found:
        raise UtcapError(f"kit Liberty {source}: operating_conditions ({conditions_name}) is missing")
    conditions = found[0]
    where = f"operating_conditions ({conditions_name})"

    voltage_map = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            voltage_map[str(attribute.value[0])] = float(attribute.value[1])
    if "VDD" not in voltage_map or "VSS" not in voltage_map:
        raise UtcapError(f"kit Liberty {source}: voltage_map lacks VDD or VSS")

    template = None
    for candidate in library.get_groups("lu_table_template"):
        if str(candidate.args[0]).startswith("delay_template"):
            template = candidate
            break
    if template is None:
        raise UtcapError(f"kit Liberty {source}: no delay template (lu_table_template delay_template_*)")
    if str(template["variable_1"]) != "input_net_transition":
        raise UtcapError(f"kit Liberty {source}: variable_1 of the delay template is not input_net_transition")
    index = template["index_1"]
    if index is None:
        raise UtcapError(f"kit Liberty {source}: the delay template has no attribute index_1")
    slews = [float(value) for value in index.to_float_list()] if hasattr(index, "to_float_list") else None
    if slews is None:
        slews = [float(value) for value in str(index[0] if isinstance(index, list) else index).strip('"').split(",")]

    return Header(
        source=str(source),
        flavour=flavour,
        corner=corner,
        capacitance_unit=cap_text,
        **units,
        **fields,
        operating_conditions=conditions_name,
        process=number(conditions, "process", where),
        temperature=number(conditions, "temperature", where),
        voltage=number(conditions, "voltage", where),
        voltage_map=voltage_map,
        slew_index=slews,
    )


def read_header(kit, flavour, corner, folder=None):
    """The header record of one flavour at the corner named corner."""
    path = need_file(kit.liberty(flavour, corner), "kit Liberty")
    return header_from_library(kit_library(path, folder), path, flavour, corner)


# ----------------------------------------------------------------------------
# Corner record
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    """One kit corner, read once by the kit stage and passed down: every
    file, supply and temperature below it comes from here."""

    name: str
    process: str
    models: Path
    vdd: float
    temperature: float
    headers: dict
    kit: Kit = field(repr=False)
    facts: Path = field(default=None, repr=False)

    def header(self, flavour):
        if flavour not in self.headers:
            raise UtcapError(f"corner {self.name} has no header record of flavour {flavour}")
        return self.headers[flavour]

    def liberty(self, flavour, family="SEQ"):
        return self.kit.liberty(flavour, self.process, family)

    def library(self, path):
        return kit_library(path, self.facts)

    def osdi(self):
        return self.kit.osdi()


def _library_process(library, path, process):
    """Stop unless the kit Liberty's library name carries the process."""
    name = str(library.args[0]) if library.args else ""
    tags = [tag for tag in name.split("_") if tag in ("TT", "FF", "SS", "SF", "FS")]
    if tags != [process]:
        raise UtcapError(f"kit Liberty {path} holds library '{name}', which is not of process {process}")


def corner_record(kit, name, facts=None):
    """The corner record of a kit corner: its model card, and the supply,
    temperature and header record of every flavour, read from the kit
    Liberty of that corner. facts names the folder of cached kit facts."""
    if not re.fullmatch(r"[a-z]+", str(name)):
        raise UtcapError(f"corner name '{name}' must be lower-case letters, such as tt")
    process = name.upper()
    models = kit.models(process)
    if not models.is_file():
        raise UtcapError(f"corner {name}: the kit has no model card {models}")
    headers = {}
    for flavour in FLAVOURS:
        path = kit.liberty(flavour, process)
        if not path.is_file():
            raise UtcapError(f"corner {name}: the kit has no Liberty {path}")
        library = kit_library(path, facts)
        _library_process(library, path, process)
        header = header_from_library(library, path, flavour, name)
        supply = header.voltage_map["VDD"]
        if not (header.voltage == header.nom_voltage == supply) or header.temperature != header.nom_temperature:
            raise UtcapError(
                f"kit Liberty {path}: operating_conditions ({header.operating_conditions}) give "
                f"{header.voltage:g} V {header.temperature:g} C, nom_voltage {header.nom_voltage:g}, voltage_map "
                f"VDD {supply:g} and nom_temperature {header.nom_temperature:g}, which must agree"
            )
        headers[flavour] = header
    first = next(iter(headers.values()))
    for header in headers.values():
        if (header.voltage, header.temperature) != (first.voltage, first.temperature):
            raise UtcapError(
                f"corner {name}: {header.source} gives {header.voltage:g} V {header.temperature:g} C and "
                f"{first.source} {first.voltage:g} V {first.temperature:g} C"
            )
    return Corner(name, process, models, first.voltage, first.temperature, headers, kit,
                  Path(facts) if facts else None)


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

@functools.lru_cache(maxsize=4)
def _lef_sizes(path):
    sizes, macro = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and words[:1] == ["SIZE"] and len(words) >= 4 and words[2].upper() == "BY":
            sizes[macro] = (float(words[1]), float(words[3].rstrip(";")))
        elif words[:1] == ["END"] and len(words) >= 2 and words[1] == macro:
            macro = None
    return sizes


def cell_area(kit, cell):
    lef = need_file(kit.lef(flavour_of(cell)), "kit LEF")
    sizes = _lef_sizes(str(lef))
    if cell not in sizes:
        raise UtcapError(f"cell {cell} has no SIZE in the kit LEF {lef}")
    width, height = sizes[cell]
    return round(width * height, 6)
