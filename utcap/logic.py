# ============================================================================
# logic.py   Liberty boolean expressions and storage behaviour
# ============================================================================

import itertools
import re
from dataclasses import dataclass, field

from . import UtcapError

# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    out = []
    for name, const, sym in _TOKEN.findall(text):
        if name:
            out.append(("name", name))
        elif const:
            out.append(("const", int(const)))
        elif sym.strip():
            out.append(("sym", sym))
    return out


class Expression:
    """A parsed Liberty function: ! and ' negate, & * and space are AND,
    ^ is XOR, + and | are OR."""

    def __init__(self, text):
        self.text = text.strip().strip('"')
        self._tokens = _tokens(self.text)
        self._position = 0
        if not self._tokens:
            raise UtcapError(f"empty boolean expression '{text}'")
        self._tree = self._or()
        if self._position != len(self._tokens):
            raise UtcapError(f"cannot parse boolean expression '{text}'")

    # grammar
    def _peek(self):
        if self._position < len(self._tokens):
            return self._tokens[self._position]
        return (None, None)

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in (("sym", "+"), ("sym", "|")):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("sym", "^"):
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("sym", "*"), ("sym", "&")):
                self._take()
                node = ("and", node, self._unary())
            elif kind in ("name", "const") or (kind, value) in (("sym", "!"), ("sym", "(")):
                node = ("and", node, self._unary())
            else:
                return node

    def _unary(self):
        kind, value = self._take()
        if (kind, value) == ("sym", "!"):
            node = ("not", self._unary())
        elif (kind, value) == ("sym", "("):
            node = self._or()
            if self._take() != ("sym", ")"):
                raise UtcapError(f"unbalanced parenthesis in '{self.text}'")
        elif kind == "name":
            node = ("var", value)
        elif kind == "const":
            node = ("const", value)
        else:
            raise UtcapError(f"unexpected '{value}' in boolean expression '{self.text}'")
        while self._peek() == ("sym", "'"):
            self._take()
            node = ("not", node)
        return node

    # evaluation
    def names(self):
        found = set()

        def walk(node):
            if node[0] == "var":
                found.add(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)

        walk(self._tree)
        return found

    def __call__(self, values):
        """Value under a dict of 0/1 (None is unknown); returns 0, 1 or None."""

        def walk(node):
            op = node[0]
            if op == "const":
                return node[1]
            if op == "var":
                if node[1] not in values:
                    raise UtcapError(f"'{node[1]}' has no value in '{self.text}'")
                return values[node[1]]
            if op == "not":
                inner = walk(node[1])
                return None if inner is None else 1 - inner
            left, right = walk(node[1]), walk(node[2])
            if op == "and":
                if left == 0 or right == 0:
                    return 0
                return None if None in (left, right) else 1
            if op == "or":
                if left == 1 or right == 1:
                    return 1
                return None if None in (left, right) else 0
            return None if None in (left, right) else left ^ right

        return walk(self._tree)

    def __str__(self):
        return self.text


def truth_table(expression, names):
    """The expression's values over every assignment of names, in order."""
    return tuple(
        expression(dict(zip(names, bits))) for bits in itertools.product((0, 1), repeat=len(names))
    )


# ----------------------------------------------------------------------------
# Storage behaviour
# ----------------------------------------------------------------------------

_PRESET_VALUES = {"L": 0, "H": 1}


@dataclass
class Storage:
    """One storage element as Liberty describes it: ff, latch or statetable,
    or none for a combinational cell.

    The state is the value of the first variable (IQ), or None when unknown.
    """

    kind: str
    variables: tuple
    inputs: tuple
    outputs: dict
    clocked_on: Expression = None
    next_state: Expression = None
    enable: Expression = None
    data_in: Expression = None
    clear: Expression = None
    preset: Expression = None
    clear_preset_var1: str = None
    clear_preset_var2: str = None
    table_inputs: tuple = ()
    table: list = field(default_factory=list)

    # asynchronous and transparent cases
    def forced(self, inputs):
        """The state that the inputs force whatever was stored, or None."""
        if self.kind == "statetable":
            return self._table_next(inputs, None, forced_only=True)
        if self.kind == "none":
            return None
        clear = self.clear(inputs) if self.clear else 0
        preset = self.preset(inputs) if self.preset else 0
        if clear == 1 and preset == 1:
            return _PRESET_VALUES.get(self.clear_preset_var1)
        if clear == 1:
            return 0
        if preset == 1:
            return 1
        if self.kind == "latch" and self.enable(inputs) == 1:
            return self.data_in(inputs)
        return None

    def force_reason(self, inputs):
        """Words for why the inputs fix the stored value."""
        assigned = " ".join(f"{pin}={inputs[pin]}" for pin in self.inputs)
        if self.kind == "statetable":
            return f"the latch is transparent at {assigned}, so its value follows its data inputs"
        clear = self.clear(inputs) if self.clear else 0
        preset = self.preset(inputs) if self.preset else 0
        if clear == 1 and preset == 1:
            return f"clear ({self.clear}) and preset ({self.preset}) are both asserted at {assigned}"
        if clear == 1:
            return f"clear ({self.clear}) is asserted at {assigned}"
        if preset == 1:
            return f"preset ({self.preset}) is asserted at {assigned}"
        return f"the latch is transparent ({self.enable}) at {assigned}, so it follows {self.data_in}"

    def step(self, state, before, after):
        """The state after the inputs move from before to after."""
        forced = self.forced(after)
        if forced is not None or self.is_async(after) or self.kind == "none":
            return forced
        if self.kind == "ff":
            was, now = self.clocked_on(before), self.clocked_on(after)
            if was == 0 and now == 1:
                return self.next_state(after)
            if None in (was, now):
                return None
            return state
        if self.kind == "latch":
            return state if self.enable(after) == 0 else None
        return self._table_next(after, state)

    def is_async(self, inputs):
        if self.kind == "statetable":
            return False
        return any(expr(inputs) == 1 for expr in (self.clear, self.preset) if expr)

    # statetable
    def _table_next(self, inputs, state, forced_only=False):
        for row_inputs, row_state, row_next in self.table:
            if all(_level_matches(level, inputs[name]) for name, level in zip(self.table_inputs, row_inputs)):
                if row_state != "-" and not _level_matches(row_state, state):
                    continue
                if row_next in ("N", "-"):
                    return None if forced_only else state
                return _PRESET_VALUES[row_next]
        raise UtcapError(f"statetable has no row for {inputs}")

    # outputs
    def variable_values(self, state, inputs=None):
        if self.kind == "none":
            return {}
        first, second = self.variables
        if inputs is not None and state is not None and self.kind != "statetable":
            clear = self.clear(inputs) if self.clear else 0
            preset = self.preset(inputs) if self.preset else 0
            if clear == 1 and preset == 1 and self.clear_preset_var2 in _PRESET_VALUES:
                return {first: state, second: _PRESET_VALUES[self.clear_preset_var2]}
        return {first: state, second: None if state is None else 1 - state}

    def output_values(self, state, inputs):
        values = dict(inputs)
        values.update(self.variable_values(state, inputs))
        return {pin: function(values) for pin, function in self.outputs.items()}

    def state_visible(self, inputs):
        """True when some output differs between the two stored values."""
        return self.output_values(0, inputs) != self.output_values(1, inputs)


def _level_matches(level, value):
    if level == "-":
        return True
    return value is not None and _PRESET_VALUES.get(level) == value


def parse_statetable(text):
    """Rows of a Liberty statetable as (input levels, state level, next level)."""
    rows = []
    for row in text.replace("\\", " ").replace('"', " ").split(","):
        if not row.strip():
            continue
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise UtcapError(f"cannot read statetable row '{row.strip()}'")
        rows.append((tuple(parts[0]), parts[1][0], parts[2][0]))
    return rows
