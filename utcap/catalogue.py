# ============================================================================
# catalogue.py   cell catalogue and its comparison with the kit
# ============================================================================

import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import UtcapError
from .logic import Expression, Storage, parse_statetable, truth_table

CATALOGUE = Path(__file__).resolve().parent.parent / "cells" / "asap7_seq.toml"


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

    def load_steps(self, value):
        """The load sequence for stored value 0 or 1 as a list of input dicts."""
        steps = []
        for text in self.load:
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

    def cell(self, name):
        if name in self.cells:
            return self.cells[name]
        if name in self.absent:
            raise UtcapError(f"{name} is not in the kit: {self.absent[name]}")
        raise UtcapError(f"{name} is not in the cell catalogue {self.path}")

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

    cells = {}
    for entry in data.get("kind", []):
        where = f"{path}: kind '{entry.get('name', '?')}'"
        try:
            pins = [Pin(**pin) for pin in entry["pins"]]
            names = entry["cells"]
        except (KeyError, TypeError) as error:
            raise UtcapError(f"{where}: {error}") from None
        storage = _storage(entry, pins, where)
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
        for value in (0, 1):
            _check_load(cell, value)
    return Catalogue(path, data.get("kit", ""), data.get("library", "utcap"), data.get("characterised", []), cells, absent)


def _check_load(cell, value):
    """A load sequence must set the stored value from an unknown start."""
    steps = cell.load_steps(value)
    if not steps or set(steps[0]) != set(cell.inputs):
        raise UtcapError(f"{cell.name}: the first load step must set every input")
    inputs = dict(steps[0])
    state = cell.storage.forced(inputs)
    for step in steps[1:]:
        after = {**inputs, **step}
        state = cell.storage.step(state, inputs, after)
        inputs = after
    if state != value:
        raise UtcapError(f"{cell.name}: the catalogue's load sequence does not store {value}")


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
