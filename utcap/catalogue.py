# ============================================================================
# catalogue.py   cell catalogue and its comparison with the kit
# ============================================================================

import itertools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import UtcapError
from .logic import Expression, Storage, parse_statetable, truth_table
from .waveform import STEP_TIME

CATALOGUE = Path(__file__).resolve().parent.parent / "cells" / "asap7_seq.toml"

# the times of the catalogue's [sequence] table
SEQUENCE_TIMES = ("window", "edge_after_clock", "toggle_after_edge")


@dataclass
class Sequence:
    """Times of the entered and toggled sequences, in steps of the run grid."""

    window: int
    edge_after_clock: int
    toggle_after_edge: int


@dataclass
class Pin:
    name: str
    direction: str
    role: str = ""
    function: str = ""
    clock_gate: str = ""


@dataclass
class Cell:
    name: str
    kind: str
    pins: list
    storage: Storage
    load: list
    clock_gating: str = ""
    storage_node: str = ""
    source: str = ""
    family: str = "SEQ"
    load_through: dict = field(default_factory=dict)
    sequence: Sequence = None

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins if pin.direction == "output"]

    @property
    def flavour(self):
        return self.name.rsplit("_", 1)[1]

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise UtcapError(f"{self.name} has no pin {name}")

    @property
    def clock(self):
        """The clock input, or None for a cell without one."""
        found = [pin.name for pin in self.pins if pin.direction == "input" and pin.role == "clock"]
        return found[0] if found else None

    def load_steps(self, value, pin=None):
        """The load sequence for stored value 0 or 1 as a list of input dicts,
        through pin's own data path where the catalogue gives one."""
        steps = []
        for text in self.load_through.get(pin, self.load):
            step = {}
            for item in text.split():
                pin, _, level = item.partition("=")
                if pin not in self.inputs or level not in ("0", "1", "v", "!v"):
                    raise UtcapError(f"{self.name}: cannot read load step '{item}' in the catalogue")
                step[pin] = {"0": 0, "1": 1, "v": value, "!v": 1 - value}[level]
            steps.append(step)
        return steps


@dataclass
class Catalogue:
    path: Path
    kit: str
    library: str
    characterised: list
    cells: dict
    absent: dict
    ci: dict = field(default_factory=dict)

    def cell(self, name):
        if name in self.cells:
            return self.cells[name]
        if name in self.absent:
            raise UtcapError(f"{name} is not in the kit: {self.absent[name]}")
        raise UtcapError(f"{name} is not in the cell catalogue {self.path}")

    def ci_cells(self, corner):
        """The cells that CI characterises at a corner: its list, or every
        characterised cell where the catalogue gives none."""
        return list(self.ci.get(corner, self.characterised))

    @property
    def specified(self):
        """Every cell name of the specification, in catalogue order."""
        return list(self.cells) + list(self.absent)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _storage(entry, pins, where):
    def expression(key):
        return Expression(entry[key]) if entry.get(key) else None

    inputs = tuple(pin.name for pin in pins if pin.direction == "input")
    outputs = {pin.name: Expression(pin.function) for pin in pins if pin.direction == "output"}
    kind = entry.get("storage")
    storage = Storage(
        kind=kind,
        variables=tuple(entry.get("variables", ("IQ", "IQN"))),
        inputs=inputs,
        outputs=outputs,
        clocked_on=expression("clocked_on"),
        next_state=expression("next_state"),
        enable=expression("enable"),
        data_in=expression("data_in"),
        clear=expression("clear"),
        preset=expression("preset"),
        clear_preset_var1=entry.get("clear_preset_var1"),
        clear_preset_var2=entry.get("clear_preset_var2"),
    )
    if kind == "ff":
        needed = ("clocked_on", "next_state")
    elif kind == "latch":
        needed = ("enable", "data_in")
    elif kind == "statetable":
        needed = ("table_inputs", "table")
        storage.table_inputs = tuple(entry.get("table_inputs", ()))
        storage.table = parse_statetable(entry.get("table", ""))
    elif kind == "none":
        needed = ()
        storage.variables = ()
    else:
        raise UtcapError(f"{where}: storage '{kind}' is not ff, latch, statetable or none")
    missing = [key for key in needed if not entry.get(key)]
    if missing:
        raise UtcapError(f"{where}: storage {kind} lacks {', '.join(missing)}")
    return storage


def load_catalogue(path=CATALOGUE):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise UtcapError(f"cell catalogue {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise UtcapError(f"cell catalogue {path} cannot be read: {error}") from None

    sequence = read_sequence(data.get("sequence"), path)
    cells = {}
    for entry in data.get("kind", []):
        where = f"{path}: kind '{entry.get('name', '?')}'"
        try:
            pins = [Pin(**pin) for pin in entry["pins"]]
            names = entry["cells"]
        except (KeyError, TypeError) as error:
            raise UtcapError(f"{where}: {error}") from None
        storage = _storage(entry, pins, where)
        through = entry.get("load_through", {})
        if not isinstance(through, dict) or any(not isinstance(steps, list) for steps in through.values()):
            raise UtcapError(f"{where}: load_through must give a list of load steps for each pin, as {{ SI = [...] }}")
        nodes = entry.get("storage_node", {})
        if not isinstance(nodes, dict):
            raise UtcapError(f"{where}: storage_node must name a node for each flavour, as {{ R = \"...\" }}")
        for name in names:
            flavour = name.rsplit("_", 1)[-1]
            if nodes and flavour not in nodes:
                raise UtcapError(f"{where}: storage_node names no node for the {flavour} flavour of {name}")
            cells[name] = Cell(
                name=name,
                kind=entry["name"],
                pins=pins,
                storage=storage,
                load=entry.get("load", []),
                clock_gating=entry.get("clock_gating", ""),
                storage_node=nodes.get(flavour, ""),
                source=path.name,
                family=entry.get("kit_library", "SEQ"),
                load_through=through,
                sequence=sequence,
            )
    absent = {}
    for entry in data.get("absent", []):
        for name in entry["cells"]:
            absent[name] = entry["reason"]
    for name in data.get("characterised", []):
        if name not in cells:
            raise UtcapError(f"{path}: characterised cell {name} has no kind")
    for cell in cells.values():
        if cell.storage.kind == "none":
            continue
        if cell.clock is None:
            raise UtcapError(f"{path}: {cell.name} stores a value but names no input with role clock")
        for value in (0, 1):
            _check_load(cell, value)
        for pin in cell.load_through:
            _check_load_through(cell, pin)
    ci = data.get("ci_cells", {})
    for corner, names in ci.items():
        if not isinstance(names, list):
            raise UtcapError(f"{path}: ci_cells.{corner} is not a list of cell names")
        for name in names:
            if name not in data.get("characterised", []):
                raise UtcapError(f"{path}: ci_cells.{corner} names {name}, which make lib does not characterise")
    return Catalogue(path, data.get("kit", ""), data.get("library", "utcap"), data.get("characterised", []), cells, absent,
                     ci)


def read_sequence(table, path):
    """The [sequence] table, each time a whole number of run steps."""
    if not isinstance(table, dict):
        raise UtcapError(f"{path}: the catalogue has no [sequence] table of {', '.join(SEQUENCE_TIMES)}")
    unknown = sorted(set(table) - set(SEQUENCE_TIMES))
    if unknown:
        raise UtcapError(f"{path}: [sequence] holds unknown keys {unknown}")
    steps = {}
    for key in SEQUENCE_TIMES:
        value = table.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise UtcapError(f"{path}: [sequence] {key} must be a time in seconds, not {value!r}")
        count = round(value / STEP_TIME)
        if count < 1 or abs(count * STEP_TIME - value) > 1e-3 * STEP_TIME:
            raise UtcapError(f"{path}: [sequence] {key} = {value:g} s is not a whole number of "
                             f"{STEP_TIME * 1e12:g} ps steps")
        steps[key] = count
    if steps["edge_after_clock"] <= steps["window"]:
        raise UtcapError(f"{path}: [sequence] edge_after_clock must come after the window")
    return Sequence(**steps)


def _check_load(cell, value, pin=None):
    """A load sequence must set the stored value from an unknown start, and
    change only the clock after its first step."""
    steps = cell.load_steps(value, pin)
    if not steps or set(steps[0]) != set(cell.inputs):
        raise UtcapError(f"{cell.name}: the first load step must set every input")
    if any(set(step) != {cell.clock} for step in steps[1:]):
        raise UtcapError(f"{cell.name}: a load step after the first changes an input other than {cell.clock}")
    inputs = dict(steps[0])
    state = cell.storage.forced(inputs)
    for step in steps[1:]:
        after = {**inputs, **step}
        state = cell.storage.step(state, inputs, after)
        inputs = after
    if state != value:
        raise UtcapError(f"{cell.name}: the catalogue's load sequence{f' through {pin}' if pin else ''} does not "
                         f"store {value}")


def _check_load_through(cell, pin):
    """A load through a pin must store values that depend on that pin."""
    if pin not in cell.inputs or pin == cell.clock:
        raise UtcapError(f"{cell.name}: load_through names {pin}, which is not a data input")
    for value in (0, 1):
        _check_load(cell, value, pin)
    for value in (0, 1):
        found = set()
        for level in (0, 1):
            steps = [dict(step) for step in cell.load_steps(value, pin)]
            steps[0][pin] = level
            inputs = steps[0]
            state = cell.storage.forced(inputs)
            for step in steps[1:]:
                after = {**inputs, **step}
                state = cell.storage.step(state, inputs, after)
                inputs = after
            found.add(state)
        if found != {0, 1}:
            raise UtcapError(f"{cell.name}: the load through {pin} stores the same value whatever {pin} is")


# ----------------------------------------------------------------------------
# Comparison with the kit Liberty
# ----------------------------------------------------------------------------

def kit_storage(group, cell_name, source):
    """A Storage read from a kit Liberty cell group."""
    inputs, outputs, clock_pins = [], {}, {}
    for pin in group.get_groups("pin"):
        name = str(pin.args[0])
        direction = str(pin["direction"])
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            function = pin["function"] or pin["state_function"]
            if function is None:
                raise UtcapError(f"{source}: {cell_name} pin {name} has no function")
            outputs[name] = Expression(str(function))
        for role in ("clock", "enable", "test", "out"):
            if pin[f"clock_gate_{role}_pin"] is not None:
                clock_pins[role] = name

    def text(node, key):
        value = node[key]
        return None if value is None else str(value).strip('"')

    for kind in ("ff", "latch"):
        nodes = group.get_groups(kind)
        if nodes:
            node = nodes[0]
            storage = Storage(
                kind=kind,
                variables=tuple(str(arg) for arg in node.args),
                inputs=tuple(inputs),
                outputs=outputs,
                clear_preset_var1=text(node, "clear_preset_var1"),
                clear_preset_var2=text(node, "clear_preset_var2"),
            )
            for key in ("clocked_on", "next_state", "enable", "data_in", "clear", "preset"):
                if text(node, key):
                    setattr(storage, key, Expression(text(node, key)))
            return storage, clock_pins
    tables = group.get_groups("statetable")
    if not tables:
        return Storage(kind="none", variables=(), inputs=tuple(inputs), outputs=outputs), clock_pins
    node = tables[0]
    storage = Storage(
        kind="statetable",
        variables=(str(node.args[1]).strip('"'), None),
        inputs=tuple(inputs),
        outputs=outputs,
        table_inputs=tuple(str(node.args[0]).strip('"').split()),
        table=parse_statetable(str(node["table"])),
    )
    return storage, clock_pins


def _assignments(names):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def _show(inputs):
    return " ".join(f"{pin}={value}" for pin, value in inputs.items())


def compare_with_kit(cell, group, source):
    """Stop when the catalogue and the kit Liberty disagree on clocking,
    enable, data, clear, preset or clock gating of the cell."""
    kit, clock_pins = kit_storage(group, cell.name, source)
    ours = cell.storage
    where = f"{cell.name}: catalogue {cell.source or CATALOGUE.name} and kit {source}"

    if set(kit.inputs) != set(cell.inputs) or set(kit.outputs) != set(cell.outputs):
        raise UtcapError(f"{where} list different pins")
    if kit.kind != ours.kind:
        raise UtcapError(f"{where} disagree on the storage group: {ours.kind} against {kit.kind}")
    names = sorted(cell.inputs)

    if ours.kind == "none":
        for inputs in _assignments(names):
            if ours.output_values(None, inputs) != kit.output_values(None, inputs):
                raise UtcapError(f"{where} disagree on the output function at {_show(inputs)}")
        return

    for key in ("clocked_on", "enable"):
        mine, theirs = getattr(ours, key), getattr(kit, key)
        if (mine is None) != (theirs is None) or (
            mine is not None and truth_table(mine, names) != truth_table(theirs, names)
        ):
            raise UtcapError(f"{where} disagree on {key}: '{mine}' against '{theirs}'")

    for inputs in _assignments(names):
        # asynchronous or transparent cases
        mine, theirs = ours.forced(inputs), kit.forced(inputs)
        if (mine is None) != (theirs is None):
            raise UtcapError(f"{where} disagree on clear, preset or enable at {_show(inputs)}")
        if mine is not None:
            mine_out = ours.output_values(mine, inputs)
            theirs_out = kit.output_values(theirs, inputs)
            if mine_out != theirs_out:
                raise UtcapError(
                    f"{where} disagree on clear, preset or clear_preset_var at {_show(inputs)}: "
                    f"outputs {mine_out} against {theirs_out}"
                )
        # the state that an asynchronous or transparent case leaves behind
        if mine is not None:
            for after in _assignments(names):
                mine_out = ours.output_values(ours.step(mine, inputs, after), after)
                theirs_out = kit.output_values(kit.step(theirs, inputs, after), after)
                if mine_out != theirs_out:
                    raise UtcapError(
                        f"{where} disagree on the value left by clear, preset, clear_preset_var or enable "
                        f"at {_show(inputs)} once the inputs move to {_show(after)}"
                    )
        # clocked data
        if ours.kind == "ff" and not ours.is_async(inputs) and not kit.is_async(inputs):
            mine_out = ours.output_values(ours.next_state(inputs), inputs)
            theirs_out = kit.output_values(kit.next_state(inputs), inputs)
            if mine_out != theirs_out:
                raise UtcapError(f"{where} disagree on next_state at {_show(inputs)}")
        # held states of a statetable
        if ours.kind == "statetable":
            for state in (0, 1):
                mine_next = ours.step(state, inputs, inputs)
                theirs_next = kit.step(state, inputs, inputs)
                if ours.output_values(mine_next, inputs) != kit.output_values(theirs_next, inputs):
                    raise UtcapError(f"{where} disagree on the statetable at {_show(inputs)}, stored {state}")

    if ours.kind == "statetable":
        kit_kind = str(group["clock_gating_integrated_cell"] or "").strip('"')
        if kit_kind != cell.clock_gating:
            raise UtcapError(
                f"{where} disagree on clock_gating_integrated_cell: '{cell.clock_gating}' against '{kit_kind}'"
            )
        mine_pins = {pin.clock_gate: pin.name for pin in cell.pins if pin.clock_gate}
        if mine_pins != clock_pins:
            raise UtcapError(f"{where} disagree on the clock gate pins: {mine_pins} against {clock_pins}")
