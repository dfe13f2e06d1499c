# ============================================================================
# report.py   per-cell state tables and the step study
# ============================================================================

from pathlib import Path

from . import UtcapError


def cell_report(cell, corner, header, plan, records, worst, path):
    """Every state's value, the worst per pin and edge, and the dropped
    combinations with their reasons."""
    lines = [
        f"{cell.name} at {corner}, charge method, nominal slew {header.nominal_slew:g} "
        f"(time unit {header.time_unit}), written by utcap characterise",
        "",
        f"{'pin':<8}{'edge':<6}{'state':<34}{'fF':>10}  {'level':<6}worst",
    ]
    for record in sorted(records, key=lambda r: (r["pin"], r["edge"], r["label"])):
        mark = "*" if worst[(record["pin"], record["edge"])] is record else ""
        lines.append(
            f"{record['pin']:<8}{record['edge']:<6}{record['label']:<34}"
            f"{record['capacitance_f'] * 1e15:>10.5f}  {record['level']:<6}{mark}"
        )
    lines += ["", "dropped combinations"]
    if not plan.dropped:
        lines.append("  none")
    for item in plan.dropped:
        lines.append(f"  {item.pin} {item.edge} {item.label}: {item.reason}")
    Path(path).write_text("\n".join(lines) + "\n")


def resolution_report(cell, pin, records, refined, path):
    """Values of one pin against a run with every step control halved; the
    largest difference in femtofarad is the method's numerical resolution."""
    coarse = {(r["edge"], r["label"]): r["capacitance_f"] for r in records if r["pin"] == pin and r["ok"]}
    fine = {}
    for record in refined:
        if not record["ok"]:
            raise UtcapError(f"step study of {cell} {pin} failed: {'; '.join(record['faults'])}")
        fine[(record["edge"], record["label"])] = record["capacitance_f"]
    if not coarse or set(coarse) != set(fine):
        raise UtcapError(f"step study of {cell} {pin} did not measure the same states as the characterisation")
    lines = [
        f"step study of {cell} {pin}: every step control halved (time step, ramp pieces, settle corners)",
        f"{'edge':<6}{'state':<30}{'fF':>10}{'halved fF':>12}{'difference':>12}",
    ]
    worst = 0.0
    for key in sorted(coarse):
        difference = abs(fine[key] - coarse[key]) * 1e15
        worst = max(worst, difference)
        lines.append(f"{key[0]:<6}{key[1]:<30}{coarse[key] * 1e15:>10.5f}{fine[key] * 1e15:>12.5f}{difference:>12.5f}")
    lines.append(f"numerical resolution = {worst:.5f} fF")
    Path(path).write_text("\n".join(lines) + "\n")
    return worst
