# ============================================================================
# surrogate.py   gate and Miller model of a pin, its fit and its file
# ============================================================================

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy.optimize import least_squares

from . import UtcapError, write_whole
from .heldout import BOUND_FLOOR_FF, BOUND_SHARE, KINDS, refuse_heldout
from .points import QUANTITIES, Point, point_from

MODEL = "gate-miller-2"

# Quantities of the fit: each range is its lower end and a span above it, so
# a predicted lower end never lies above the upper end.
SPANS = {
    "range_rise_span_ff": ("range_rise_lower_ff", "range_rise_upper_ff"),
    "range_fall_span_ff": ("range_fall_lower_ff", "range_fall_upper_ff"),
}
FITTED = ("charge_rise_ff", "charge_fall_ff", "range_rise_lower_ff", "range_rise_span_ff",
          "range_fall_lower_ff", "range_fall_span_ff")

# terms of the shared law, in the reduced variables of law_terms
GATE_TERMS = ("vdd", "temperature", "vdd2", "vdd_temperature", "ff", "ss", "vdd_ff", "vdd_ss", "temperature_ff",
              "temperature_ss")
ONSET_TERMS = ("vdd", "temperature", "vdd_temperature", "ff", "ss", "vdd_ff", "vdd_ss", "temperature_ff",
               "temperature_ss")

# Pin coefficients of one quantity, so a pin needs this many anchors and one
# more to be fitted with one left out.
PIN_TERMS = ("gate", "miller", "onset_ps")

# The law's coefficients are pulled towards zero by this weight in units of
# the error bound. The law is fitted at the anchors and carried out to the
# vertices, where a weaker pull (0.1) let square and product terms grow
# until the prediction missed by up to 30 times the bound.
LAW_RIDGE = 3.0

# fixed starts of the fits, tried in turn, the lowest cost kept
ONSET_STARTS_PS = (20.0, 200.0)
SHAPE_STARTS = (1.5, 3.0)
SHAPE_LIMITS = (0.5, 6.0)
ONSET_LIMITS_PS = (1.0, 1e4)


def law_terms(point):
    """Reduced variables of a point: supply in 0.1 V from 0.7 V and
    temperature in 100 C from 25 C, with their products, the process and its
    products with both."""
    volts = (point.vdd - 0.7) / 0.1
    hundreds = (point.temperature - 25.0) / 100.0
    fast = 1.0 if point.process == "ff" else 0.0
    slow = 1.0 if point.process == "ss" else 0.0
    values = {
        "vdd": volts, "temperature": hundreds, "vdd2": volts * volts, "vdd_temperature": volts * hundreds,
        "temperature2": hundreds * hundreds, "ff": fast, "ss": slow, "vdd_ff": volts * fast, "vdd_ss": volts * slow,
        "temperature_ff": hundreds * fast, "temperature_ss": hundreds * slow,
    }
    return values


@dataclass
class Law:
    """Shared by every pin of a flavour for one quantity: the gate part's
    supply, temperature and process factor, and the Miller onset's scale
    with stage speed and the onset's shape."""

    gate: dict
    onset: dict
    shape: float

    def vector(self):
        return [self.gate[name] for name in GATE_TERMS] + [self.onset[name] for name in ONSET_TERMS] + [self.shape]

    @classmethod
    def from_vector(cls, values):
        gate = dict(zip(GATE_TERMS, (float(v) for v in values[:len(GATE_TERMS)])))
        onset = dict(zip(ONSET_TERMS, (float(v) for v in values[len(GATE_TERMS):-1])))
        return cls(gate, onset, float(values[-1]))


@dataclass
class PinFit:
    """One quantity of one pin."""

    gate: float
    miller: float
    onset_ps: float

    def vector(self):
        return [self.gate, self.miller, self.onset_ps]


def gate_factor(law, terms):
    return 1.0 + sum(law.gate[name] * terms[name] for name in GATE_TERMS)


def onset_scale(law, terms):
    return math.exp(sum(law.onset[name] * terms[name] for name in ONSET_TERMS))


def miller_share(law, pin, point, terms=None):
    """Share of the Miller charge inside the window: none for an edge much
    faster than the stage, all of it for a much slower one."""
    terms = terms or law_terms(point)
    ratio = (point.slew / (pin.onset_ps * onset_scale(law, terms))) ** law.shape
    return ratio / (1.0 + ratio)


def value(law, pin, point, miller=True):
    """Predicted value in fF."""
    terms = law_terms(point)
    result = pin.gate * gate_factor(law, terms)
    if miller:
        result += pin.miller * miller_share(law, pin, point, terms)
    return result


def bound(measured):
    return max(BOUND_SHARE * measured, BOUND_FLOOR_FF)


def fitted_value(values, quantity):
    """The measured value of a fitted quantity from the six values of a pin."""
    if quantity in SPANS:
        lower, upper = SPANS[quantity]
        return values[upper] - values[lower]
    return values[quantity]


def fitted_bound(values, quantity):
    """Error bound of a fitted quantity: a span's error moves the upper end,
    so it carries the bound of that end."""
    return bound(values[SPANS[quantity][1]] if quantity in SPANS else values[quantity])


def ends(fitted):
    """The six values of a pin from its fitted quantities; a span below zero
    is taken as zero."""
    found = {quantity: fitted[quantity] for quantity in FITTED if quantity not in SPANS}
    for quantity, (lower, upper) in SPANS.items():
        found[upper] = fitted[lower] + max(fitted[quantity], 0.0)
    return {quantity: found[quantity] for quantity in QUANTITIES}


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

@dataclass
class Anchor:
    """Measured values of one pin at one point, in fF by quantity."""

    cell: str
    pin: str
    point: Point
    values: dict = field(default_factory=dict)


def _check_anchors(cell, pin, anchors):
    if len(anchors) < len(PIN_TERMS):
        raise UtcapError(f"{cell}/{pin}: {len(anchors)} anchors cannot fit the {len(PIN_TERMS)} coefficients "
                         f"({', '.join(PIN_TERMS)}) of each value; at least {len(PIN_TERMS)} are needed")
    refuse_heldout(cell, pin, [anchor.point for anchor in anchors])
    for anchor in anchors:
        for quantity in QUANTITIES:
            found = anchor.values.get(quantity)
            if not isinstance(found, (int, float)) or not math.isfinite(found) or found <= 0:
                raise UtcapError(f"{cell}/{pin}: anchor {anchor.point.name} has no positive {quantity}")
        for lower, upper in SPANS.values():
            if anchor.values[upper] < anchor.values[lower]:
                raise UtcapError(f"{cell}/{pin}: anchor {anchor.point.name} has {upper} "
                                 f"{anchor.values[upper]:.5f} fF below {lower} {anchor.values[lower]:.5f} fF")


def _pin_start(anchors, quantity, onset):
    first = fitted_value(anchors[0].values, quantity)
    return [0.8 * first, 0.3 * first, onset]


def fit_pin(law, cell, pin, anchors, quantity):
    """A pin's gate, Miller size and onset of one quantity from its anchors,
    with the flavour's law held."""
    _check_anchors(cell, pin, anchors)

    def residuals(vector):
        fitted = PinFit(*vector)
        return [(value(law, fitted, anchor.point) - fitted_value(anchor.values, quantity))
                / fitted_bound(anchor.values, quantity) for anchor in anchors]

    best = None
    for onset in ONSET_STARTS_PS:
        found = least_squares(residuals, _pin_start(anchors, quantity, onset),
                              bounds=([0.0, 0.0, ONSET_LIMITS_PS[0]], [10.0, 10.0, ONSET_LIMITS_PS[1]]))
        if best is None or found.cost < best.cost:
            best = found
    return PinFit(*(float(v) for v in best.x))


def fit_flavour(pins, quantity):
    """The law of one quantity over every pin of a flavour and each pin's own
    coefficients, in one least-squares fit. pins maps (cell, pin) to its
    anchors. Returns the law and the pin fits."""
    keys = list(pins)
    if not keys:
        raise UtcapError(f"no pin to fit the {quantity} law on")
    for cell, pin in keys:
        _check_anchors(cell, pin, pins[(cell, pin)])
    size = len(GATE_TERMS) + len(ONSET_TERMS) + 1
    gates = len(GATE_TERMS)

    # the anchors as arrays, so that one evaluation is a few array operations
    rows = [(number, anchor) for number, key in enumerate(keys) for anchor in pins[key]]
    owner = numpy.array([number for number, _ in rows])
    terms = [law_terms(anchor.point) for _, anchor in rows]
    gate_terms = numpy.array([[found[name] for name in GATE_TERMS] for found in terms])
    onset_terms = numpy.array([[found[name] for name in ONSET_TERMS] for found in terms])
    slews = numpy.array([anchor.point.slew for _, anchor in rows])
    measured = numpy.array([fitted_value(anchor.values, quantity) for _, anchor in rows])
    bounds = numpy.array([fitted_bound(anchor.values, quantity) for _, anchor in rows])

    def parts(vector):
        pin = vector[size:].reshape(len(keys), 3)
        gate = 1.0 + gate_terms @ vector[:gates]
        exponent = numpy.log(slews / pin[owner, 2]) - onset_terms @ vector[gates:size - 1]
        share = 1.0 / (1.0 + numpy.exp(-vector[size - 1] * exponent))
        return pin, gate, exponent, share

    def residuals(vector):
        pin, gate, _, share = parts(vector)
        predicted = pin[owner, 0] * gate + pin[owner, 1] * share
        return numpy.concatenate([(predicted - measured) / bounds, LAW_RIDGE * vector[:size - 1]])

    def jacobian(vector):
        pin, gate, exponent, share = parts(vector)
        shape = vector[size - 1]
        slope = pin[owner, 1] * share * (1.0 - share)
        matrix = numpy.zeros((len(rows) + size - 1, len(vector)))
        matrix[:len(rows), :gates] = pin[owner, 0][:, None] * gate_terms
        matrix[:len(rows), gates:size - 1] = -(slope * shape)[:, None] * onset_terms
        matrix[:len(rows), size - 1] = slope * exponent
        places = numpy.arange(len(rows))
        matrix[places, size + 3 * owner] = gate
        matrix[places, size + 3 * owner + 1] = share
        matrix[places, size + 3 * owner + 2] = -slope * shape / pin[owner, 2]
        matrix[:len(rows)] /= bounds[:, None]
        matrix[len(rows) + numpy.arange(size - 1), numpy.arange(size - 1)] = LAW_RIDGE
        return matrix

    lower = [-numpy.inf] * (size - 1) + [SHAPE_LIMITS[0]] + [0.0, 0.0, ONSET_LIMITS_PS[0]] * len(keys)
    upper = [numpy.inf] * (size - 1) + [SHAPE_LIMITS[1]] + [10.0, 10.0, ONSET_LIMITS_PS[1]] * len(keys)
    best = None
    for onset in ONSET_STARTS_PS:
        for shape in SHAPE_STARTS:
            start = [0.0] * (size - 1) + [shape]
            for key in keys:
                start += _pin_start(pins[key], quantity, onset)
            found = least_squares(residuals, start, jac=jacobian, bounds=(lower, upper), x_scale="jac")
            if best is None or found.cost < best.cost:
                best = found
    law = Law.from_vector(best.x[:size])
    fitted = {key: PinFit(*(float(v) for v in best.x[size + 3 * n:size + 3 * n + 3])) for n, key in enumerate(keys)}
    return law, fitted


def leave_one_out(law, cell, pin, anchors, quantity, points):
    """Spread, in units of the error bound, of the fits that each leave one
    anchor out, at each of points; needs one anchor more than the fit."""
    if len(anchors) <= len(PIN_TERMS):
        raise UtcapError(f"{cell}/{pin}: leaving one of {len(anchors)} anchors out leaves too few to fit")
    fits = [fit_pin(law, cell, pin, anchors[:k] + anchors[k + 1:], quantity) for k in range(len(anchors))]
    spreads = []
    for point in points:
        values = [value(law, fitted, point) for fitted in fits]
        spreads.append(float(numpy.std(values)) / bound(max(min(values), 1e-6)))
    return spreads


# ----------------------------------------------------------------------------
# Coefficient files
# ----------------------------------------------------------------------------

@dataclass
class PinModel:
    """Everything that predicts one pin, and its held-out judgement."""

    cell: str
    pin: str
    laws: dict
    fits: dict
    anchors: list
    judgement: dict = None


def predict(model, point, miller=True):
    """The six values of a pin at a point, in fF."""
    return ends({quantity: value(model.laws[quantity], model.fits[quantity], point, miller) for quantity in FITTED})


def judgement_of(drawn, judged, rows):
    """Held-out points drawn and judged by kind, and the worst row."""
    found = {"drawn": {kind: drawn.get(kind, 0) for kind in KINDS},
             "judged": {kind: judged.get(kind, 0) for kind in KINDS}}
    if rows:
        pick = rows[0]
        for row in rows[1:]:
            if row["ratio"] > pick["ratio"]:
                pick = row
        found.update(worst_ratio=pick["ratio"], worst_at=pick["where"], worst_quantity=pick["quantity"])
    return found


def _number(number):
    return repr(float(number))


def coefficient_text(cell, flavour, models, left_out, generator):
    """TOML of one cell: the flavour's laws and each written pin's own
    coefficients and anchors; left_out maps a pin to the reason."""
    lines = [
        f"# {cell}.toml   surrogate coefficients of {cell}",
        f"# generated by {generator}; written again by that command, never by hand",
        "",
        f'model   = "{MODEL}"',
        f'cell    = "{cell}"',
        f'flavour = "{flavour}"',
        "left_out = [" + ", ".join(f'{{ pin = "{pin}", reason = "{reason}" }}'
                                   for pin, reason in sorted(left_out.items())) + "]",
    ]
    laws = next(iter(models.values())).laws if models else {}
    for quantity in FITTED if laws else ():
        law = laws[quantity]
        lines += ["", f"[law.{quantity}]"]
        lines += [f"gate_{name:<16} = {_number(law.gate[name])}" for name in GATE_TERMS]
        lines += [f"onset_{name:<15} = {_number(law.onset[name])}" for name in ONSET_TERMS]
        lines.append(f"{'shape':<21} = {_number(law.shape)}")
    for pin, model in models.items():
        lines += ["", f"[pin.{pin}]", "anchors = ["]
        lines += [f'  {{ process = "{a.process}", vdd = {_number(a.vdd)}, temperature = {_number(a.temperature)}, '
                  f"slew = {_number(a.slew)} }}," for a in model.anchors]
        lines.append("]")
        if model.judgement is not None:
            found = model.judgement
            lines += ["", f"[pin.{pin}.judgement]",
                      "drawn          = { " + ", ".join(f"{k} = {found['drawn'][k]}" for k in KINDS) + " }",
                      "judged         = { " + ", ".join(f"{k} = {found['judged'][k]}" for k in KINDS) + " }"]
            if "worst_ratio" in found:
                lines += [f"worst_ratio    = {_number(found['worst_ratio'])}",
                          f"worst_at       = \"{found['worst_at']}\"",
                          f"worst_quantity = \"{found['worst_quantity']}\""]
        for quantity in FITTED:
            fitted = model.fits[quantity]
            lines += ["", f"[pin.{pin}.{quantity}]", f"gate     = {_number(fitted.gate)}",
                      f"miller   = {_number(fitted.miller)}", f"onset_ps = {_number(fitted.onset_ps)}"]
    return "\n".join(lines) + "\n"


def write_coefficients(folder, cell, flavour, models, left_out, generator):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.toml"
    write_whole(path, coefficient_text(cell, flavour, models, left_out, generator))
    return path


def _need_number(table, key, where):
    found = table.get(key) if isinstance(table, dict) else None
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        raise UtcapError(f"{where}: {key} is missing or not a finite number")
    return float(found)


def read_coefficients(path):
    """The cell, its left-out pins and a PinModel of every written pin; a
    missing or garbled file stops with its name."""
    path = Path(path)
    if not path.is_file():
        raise UtcapError(f"coefficient file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise UtcapError(f"coefficient file {path} cannot be read: {error}") from None
    if data.get("model") != MODEL:
        raise UtcapError(f"coefficient file {path}: model is {data.get('model')!r}, not {MODEL!r}")
    cell = data.get("cell")
    if not isinstance(cell, str) or not cell:
        raise UtcapError(f"coefficient file {path}: no cell name")
    left_out = {}
    for entry in data.get("left_out", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("pin"), str):
            raise UtcapError(f"coefficient file {path}: a left_out entry has no pin")
        left_out[entry["pin"]] = str(entry.get("reason", ""))
    pins = data.get("pin", {})
    if not isinstance(pins, dict):
        raise UtcapError(f"coefficient file {path}: [pin] is not a table")
    laws = {}
    if pins:
        for quantity in FITTED:
            table = data.get("law", {}).get(quantity)
            where = f"coefficient file {path} [law.{quantity}]"
            if not isinstance(table, dict):
                raise UtcapError(f"{where} is missing")
            laws[quantity] = Law({name: _need_number(table, f"gate_{name}", where) for name in GATE_TERMS},
                                 {name: _need_number(table, f"onset_{name}", where) for name in ONSET_TERMS},
                                 _need_number(table, "shape", where))
    models = {}
    for pin, table in pins.items():
        where = f"coefficient file {path} [pin.{pin}]"
        if not isinstance(table, dict):
            raise UtcapError(f"{where} is not a table")
        fits = {}
        for quantity in FITTED:
            entry = table.get(quantity)
            if not isinstance(entry, dict):
                raise UtcapError(f"{where} has no {quantity}")
            fits[quantity] = PinFit(*(_need_number(entry, key, f"{where}.{quantity}") for key in PIN_TERMS))
            if fits[quantity].onset_ps <= 0:
                raise UtcapError(f"{where}.{quantity}: onset_ps must be positive")
        anchors = table.get("anchors")
        if not isinstance(anchors, list) or not anchors:
            raise UtcapError(f"{where} has no anchors")
        judgement = _read_judgement(table.get("judgement"), f"{where}.judgement")
        models[pin] = PinModel(cell, pin, laws, fits, [point_from(a, f"{where} anchor") for a in anchors], judgement)
    return cell, left_out, models


def _read_judgement(table, where):
    """The judgement of a pin, or None where the file has none."""
    if table is None:
        return None
    if not isinstance(table, dict):
        raise UtcapError(f"{where} is not a table")
    found = {}
    for key in ("drawn", "judged"):
        counts = table.get(key)
        if not isinstance(counts, dict) or set(counts) != set(KINDS):
            raise UtcapError(f"{where}: {key} must give a count of each kind ({', '.join(KINDS)})")
        for kind, count in counts.items():
            if isinstance(count, bool) or not isinstance(count, int) or count < 0:
                raise UtcapError(f"{where}: {key}.{kind} = {count!r} is not a count")
        found[key] = dict(counts)
    for kind in KINDS:
        if found["judged"][kind] > found["drawn"][kind]:
            raise UtcapError(f"{where}: judged.{kind} = {found['judged'][kind]} exceeds drawn.{kind} = "
                             f"{found['drawn'][kind]}")
    if sum(found["judged"].values()):
        found["worst_ratio"] = _need_number(table, "worst_ratio", where)
        if found["worst_ratio"] < 0:
            raise UtcapError(f"{where}: worst_ratio {found['worst_ratio']} is negative")
        for key in ("worst_at", "worst_quantity"):
            if not isinstance(table.get(key), str):
                raise UtcapError(f"{where}: {key} is missing")
            found[key] = table[key]
    return found


def flavour_laws(paths, flavour):
    """The laws of a flavour from the coefficient files of its cells; every
    file of the flavour must hold the same laws."""
    found = None
    for path in paths:
        data = tomllib.loads(Path(path).read_text())
        if data.get("flavour") != flavour:
            continue
        cell, _, models = read_coefficients(path)
        if not models:
            continue
        laws = next(iter(models.values())).laws
        if found is None:
            found = (path, laws)
        elif any(laws[q].vector() != found[1][q].vector() for q in FITTED):
            raise UtcapError(f"{path} and {found[0]} hold different laws of flavour {flavour}")
    if found is None:
        raise UtcapError(f"no coefficient file of flavour {flavour} holds a law")
    return found[1]

