# ============================================================================
# report.py   state tables, method comparison and step study
# ============================================================================

from pathlib import Path

from . import UtcapError


def _by_state(records):
    return {(r["pin"], r["edge"], r["label"]): r for r in records}


def cell_report(cell, corner, header, plan, summary, path):
    """Every state's values by both methods, the written values and ranges
    with their states, and the dropped combinations with their reasons."""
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
        "marks: * written charge value, U upper range end, L lower range end",
        "",
        f"{'pin':<8}{'edge':<6}{'state':<30}{'charge':>9}{'fast':>9}{'pin slew':>10}{'at slew':>9}"
        f"{'matched':>9}  marks",
    ]
    for record in sorted(summary["charge"], key=lambda r: (r["pin"], r["edge"], r["label"])):
        key = (record["pin"], record["edge"], record["label"])
        found = summary["ranges"][(record["pin"], record["edge"])]
        marks = ""
        if summary["worst"][record["pin"]][record["edge"]] is record:
            marks += "*"
        if found.upper.label == record["label"]:
            marks += "U"
        if found.lower.label == record["label"]:
            marks += "L"
        lines.append(
            f"{record['pin']:<8}{record['edge']:<6}{record['label']:<30}"
            f"{record['capacitance_f'] * femto:>9.5f}{fast[key]['capacitance_f'] * femto:>9.5f}"
            f"{pin_slew[key]['slew']:>10.3f}{pin_slew[key]['capacitance_f'] * femto:>9.5f}"
            f"{matched[key]['capacitance_f'] * femto:>9.5f}  {marks}"
        )
    lines += ["", "written values", f"{'pin':<8}{'edge':<6}{'charge':>9}{'lower':>9}{'upper':>9}  lower end from"]
    for (pin, edge), found in sorted(summary["ranges"].items()):
        lines.append(
            f"{pin:<8}{edge:<6}{summary['worst'][pin][edge]['capacitance_f'] * femto:>9.5f}"
            f"{found.lower.value_f * femto:>9.5f}{found.upper.value_f * femto:>9.5f}  "
            f"{found.lower.source} in {found.lower.label or 'its only state'}"
        )
    lines += ["", "dropped combinations"]
    if not plan.dropped:
        lines.append("  none")
    for item in plan.dropped:
        lines.append(f"  {item.pin} {item.edge} {item.label}: {item.reason}")
    Path(path).write_text("\n".join(lines) + "\n")


def methods_report(summaries, headers, path):
    """Both methods per cell, pin, edge and state, with their ratios."""
    lines = [
        "# charge and delay methods per state, written by utcap characterise; values in fF, slews and delays "
        "in the library's time unit",
        "cell,pin,edge,state,charge_nominal_ff,pin_slew,charge_pin_slew_ff,matched_ff,charge_fastest_ff,"
        "driver_delay,matched_over_charge,matched_over_charge_pin_slew",
    ]
    for name, summary in summaries.items():
        unit = headers[name].time_second
        charge = _by_state(summary["charge"])
        pin_slew = _by_state(summary["pin_slew"])
        fast = _by_state(summary["fast"])
        for record in sorted(summary["matched"], key=lambda r: (r["pin"], r["edge"], r["label"])):
            key = (record["pin"], record["edge"], record["label"])
            nominal, at_slew = charge[key]["capacitance_f"], pin_slew[key]["capacitance_f"]
            value = record["capacitance_f"]
            lines.append(
                f"{name},{record['pin']},{record['edge']},{record['label'] or '-'},{nominal * 1e15:.5f},"
                f"{pin_slew[key]['slew']:.3f},{at_slew * 1e15:.5f},{value * 1e15:.5f},"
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
        coarse = {(r["edge"], r["label"]): r["capacitance_f"] for r in coarse_records if r["pin"] == pin}
        fine = {}
        for record in fine_records:
            if not record["ok"]:
                raise UtcapError(f"step study of {cell} {pin} failed: {'; '.join(record['faults'])}")
            if record["pin"] == pin:
                fine[(record["edge"], record["label"])] = record["capacitance_f"]
        if not coarse or set(coarse) != set(fine):
            raise UtcapError(f"step study of {cell} {pin} did not measure the same states as the characterisation "
                             f"by the {title}")
        lines += ["", title, f"{'edge':<6}{'state':<30}{'fF':>10}{'halved fF':>12}{'difference':>12}"]
        largest = 0.0
        for key in sorted(coarse):
            difference = abs(fine[key] - coarse[key]) * 1e15
            largest = max(largest, difference)
            lines.append(f"{key[0]:<6}{key[1]:<30}{coarse[key] * 1e15:>10.5f}{fine[key] * 1e15:>12.5f}"
                         f"{difference:>12.5f}")
        worst.append(largest)
    lines += ["", f"numerical resolution = {worst[0]:.5f} fF (charge), {worst[1]:.5f} fF (matched)"]
    Path(path).write_text("\n".join(lines) + "\n")
    return worst[0], worst[1]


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
