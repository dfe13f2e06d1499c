# ============================================================================
# report.py   state tables, method comparison and step study
# ============================================================================

from pathlib import Path

from . import UtcapError
from .states import HISTORIES, measure_key, record_key, sequence_text


def _by_state(records):
    return {record_key(r): r for r in records}


def _order(record):
    return record["pin"], record["edge"], record["label"], HISTORIES.index(record["history"])


def _end_text(end):
    return f"{end.label or 'its only state'} ({end.history})"


def sequences(plan):
    """The input sequence of every measured edge of a plan, up to that edge."""
    return {measure_key(m): sequence_text(run.steps, m.step) for run in plan.runs for m in run.measures}


def cell_report(cell, corner, header, plan, summary, path):
    """Every state's values by both methods in both histories, the written
    values and ranges with their states, the input sequence of every
    measured edge, and the dropped combinations with their reasons."""
    femto = 1e15
    fast = _by_state(summary["fast"])
    pin_slew = _by_state(summary["pin_slew"])
    matched = _by_state(summary["matched"])
    lines = [
        f"{cell.name} at {corner}, written by utcap characterise (time unit {header.time_unit}, values in fF)",
        f"charge: charge method at the nominal slew {header.nominal_slew:g}",
        f"fast: charge method at the fastest slew {header.slew_index[0]:g}",
        "pin slew: the pin's transition when the reference driver drives it, and the charge method at that slew",
        "matched: delay method, the capacitor with the same driver delay",
        "history: entered, the pin's first edge after the state is entered; toggled, an edge just after the pin's "
        "own opposite edge",
        "marks: * written charge value, U upper range end, L lower range end",
        "",
        f"{'pin':<8}{'edge':<6}{'history':<9}{'state':<30}{'charge':>9}{'fast':>9}{'pin slew':>10}{'at slew':>9}"
        f"{'matched':>9}  marks",
    ]
    for record in sorted(summary["charge"], key=_order):
        key = record_key(record)
        found = summary["ranges"][(record["pin"], record["edge"])]
        marks = ""
        if summary["worst"][record["pin"]][record["edge"]] is record:
            marks += "*"
        if (found.upper.label, found.upper.history) == (record["label"], record["history"]):
            marks += "U"
        if (found.lower.label, found.lower.history) == (record["label"], record["history"]):
            marks += "L"
        lines.append(
            f"{record['pin']:<8}{record['edge']:<6}{record['history']:<9}{record['label']:<30}"
            f"{record['capacitance_f'] * femto:>9.5f}{fast[key]['capacitance_f'] * femto:>9.5f}"
            f"{pin_slew[key]['slew']:>10.3f}{pin_slew[key]['capacitance_f'] * femto:>9.5f}"
            f"{matched[key]['capacitance_f'] * femto:>9.5f}  {marks}"
        )
    lines += ["", "written values",
              f"{'pin':<8}{'edge':<6}{'charge':>9}{'lower':>9}{'upper':>9}  lower end from; upper end in"]
    for (pin, edge), found in sorted(summary["ranges"].items()):
        lines.append(
            f"{pin:<8}{edge:<6}{summary['worst'][pin][edge]['capacitance_f'] * femto:>9.5f}"
            f"{found.lower.value_f * femto:>9.5f}{found.upper.value_f * femto:>9.5f}  "
            f"{found.lower.source} in {_end_text(found.lower)}; {_end_text(found.upper)}"
        )
    lines += ["", "input sequences", "  times in ps from the start of the run; * marks the measured edge"]
    texts = sequences(plan)
    for key in sorted(texts, key=lambda key: (key[0], key[1], key[2], HISTORIES.index(key[3]))):
        pin, edge, label, history = key
        lines.append(f"  {pin} {edge} {history} {label}: {texts[key]}")
    lines += ["", "dropped combinations"]
    if not plan.dropped:
        lines.append("  none")
    for item in plan.dropped:
        lines.append(f"  {item.pin} {item.edge} {item.history or 'both'} {item.label}: {item.reason}")
    Path(path).write_text("\n".join(lines) + "\n")


def methods_report(summaries, headers, path):
    """Both methods per cell, pin, edge, state and history, with their ratios."""
    lines = [
        "# charge and delay methods per state and history, written by utcap characterise; values in fF, slews and "
        "delays in the library's time unit",
        "cell,pin,edge,state,history,charge_nominal_ff,pin_slew,charge_pin_slew_ff,matched_ff,charge_fastest_ff,"
        "driver_delay,matched_over_charge,matched_over_charge_pin_slew",
    ]
    for name, summary in summaries.items():
        unit = headers[name].time_second
        charge = _by_state(summary["charge"])
        pin_slew = _by_state(summary["pin_slew"])
        fast = _by_state(summary["fast"])
        for record in sorted(summary["matched"], key=_order):
            key = record_key(record)
            nominal, at_slew = charge[key]["capacitance_f"], pin_slew[key]["capacitance_f"]
            value = record["capacitance_f"]
            lines.append(
                f"{name},{record['pin']},{record['edge']},{record['label'] or '-'},{record['history']},"
                f"{nominal * 1e15:.5f},{pin_slew[key]['slew']:.3f},{at_slew * 1e15:.5f},{value * 1e15:.5f},"
                f"{fast[key]['capacitance_f'] * 1e15:.5f},{record['delay_s'] / unit:.4f},"
                f"{value / nominal:.4f},{value / at_slew:.4f}"
            )
    Path(path).write_text("\n".join(lines) + "\n")


def resolution_report(cell, pin, records, refined, matched, matched_refined, path):
    """Charge and matched values of one pin against runs with every step
    control halved; the largest differences in femtofarad are the methods'
    numerical resolutions."""
    lines = [f"step study of {cell} {pin}: every step control halved (time step, ramp pieces, settle corners)"]
    worst = []
    for title, coarse_records, fine_records in (
        ("charge method", records, refined),
        ("delay method, matched value", matched, matched_refined),
    ):
        coarse = {(r["edge"], r["label"], r["history"]): r["capacitance_f"] for r in coarse_records
                  if r["pin"] == pin}
        fine = {}
        for record in fine_records:
            if not record["ok"]:
                raise UtcapError(f"step study of {cell} {pin} failed: {'; '.join(record['faults'])}")
            if record["pin"] == pin:
                fine[(record["edge"], record["label"], record["history"])] = record["capacitance_f"]
        if not coarse or set(coarse) != set(fine):
            raise UtcapError(f"step study of {cell} {pin} did not measure the same states as the characterisation "
                             f"by the {title}")
        lines += ["", title, f"{'edge':<6}{'history':<9}{'state':<30}{'fF':>10}{'halved fF':>12}{'difference':>12}"]
        largest = 0.0
        for key in sorted(coarse, key=lambda key: (key[0], key[1], HISTORIES.index(key[2]))):
            difference = abs(fine[key] - coarse[key]) * 1e15
            largest = max(largest, difference)
            lines.append(f"{key[0]:<6}{key[2]:<9}{key[1]:<30}{coarse[key] * 1e15:>10.5f}{fine[key] * 1e15:>12.5f}"
                         f"{difference:>12.5f}")
        worst.append(largest)

    # the pin transition of the driven runs, which the step can lengthen
    coarse = {(r["edge"], r["label"], r["history"]): r["transition_s"] for r in matched if r["pin"] == pin}
    fine = {(r["edge"], r["label"], r["history"]): r["transition_s"] for r in matched_refined if r["pin"] == pin}
    if set(coarse) != set(fine):
        raise UtcapError(f"step study of {cell} {pin} did not measure the same driven states twice")
    lines += ["", "delay method, pin transition",
              f"{'edge':<6}{'history':<9}{'state':<30}{'ps':>10}{'halved ps':>12}{'difference':>12}"]
    transition = 0.0
    for key in sorted(coarse, key=lambda key: (key[0], key[1], HISTORIES.index(key[2]))):
        difference = abs(fine[key] - coarse[key]) * 1e12
        transition = max(transition, difference)
        lines.append(f"{key[0]:<6}{key[2]:<9}{key[1]:<30}{coarse[key] * 1e12:>10.4f}{fine[key] * 1e12:>12.4f}"
                     f"{difference:>12.4f}")
    lines += ["", f"numerical resolution = {worst[0]:.5f} fF (charge), {worst[1]:.5f} fF (matched), "
              f"{transition:.4f} ps (pin transition)"]
    Path(path).write_text("\n".join(lines) + "\n")
    return worst[0], worst[1], transition


def driver_report(rows, path, origin):
    """The driver table against ngspice at every proof point."""
    loads = sorted({row["point"].load for row in rows})
    lines = [
        f"driver table against ngspice at the proof points, written by {origin}",
        f"proof loads {', '.join(f'{load:g}' for load in loads)}",
        "",
        f"{'group':<17}{'slew':>9}{'load':>9}{'table':>10}{'ngspice':>10}{'ratio':>8}  point",
    ]
    for row in sorted(rows, key=lambda r: (r["point"].why, r["group"])):
        point = row["point"]
        lines.append(f"{row['group']:<17}{point.slew:>9.3f}{point.load:>9.4f}{row['table']:>10.4f}"
                     f"{row['spice']:>10.4f}{row['ratio']:>8.3f}  {point.why}")
    worst = max(rows, key=lambda r: r["ratio"])
    lines += ["", f"driver_table_worst_ratio = {worst['ratio']:.4f} ({worst['group']} at {worst['point'].why})"]
    Path(path).write_text("\n".join(lines) + "\n")
