# ============================================================================
# window.py   charge in the slew window against the whole edge
# ============================================================================

from pathlib import Path

from . import UtcapError
from .charge import charge_job, window_capacitance
from .flow import kit_stage, session_parts
from .kit import kit_capacitance
from .states import plan_cell
from .waveform import STEP_TIME, TAIL_TIME, MeasurementError, check_end, integrate, read_wrdata

# the pin of the study, a clock pin of the R flavour
STUDY_CELL = "DLLx1_ASAP7_75t_R"
STUDY_PIN = "CLK"


def measure_edges(data, point):
    """Window and whole-edge capacitance of every measured edge of one run.
    The window is the characteriser's own. The whole edge runs from the start
    of the ramp to the next input change, one step later (or the end of the
    run), and is divided by the full swing."""
    columns = point["columns"]
    wave = read_wrdata(data, columns)
    time, voltage, current = wave["time"], wave[columns[0]], wave[columns[1]]
    vdd = point["vdd"]
    check_end(time, point["stop"], f"{point['cell']} pin {point['pin']}")
    records = []
    for measure in point["measures"]:
        edge, start, ramp = measure["edge"], measure["start"], measure["ramp"]
        lower, upper = point["thresholds"][edge]
        window, opens, closes, _ = window_capacitance(time, voltage, current, edge, vdd, lower, upper, start,
                                                      start + ramp + TAIL_TIME / 2)
        whole = integrate(time, current, start, min(start + STEP_TIME, time[-1])) / vdd
        whole = whole if edge == "rise" else -whole
        if not whole > 0:
            raise MeasurementError(f"{point['cell']} pin {point['pin']} {edge} in state {measure['label']}: the "
                                   f"whole edge moved {whole:.4g} F, which is not a positive capacitance")
        records.append({"edge": edge, "label": measure["label"], "history": measure["history"],
                        "window_f": window, "whole_f": whole, "opens_s": opens, "closes_s": closes})
    return records


def study(kit, catalogue, corner, build, runner, cell_name=STUDY_CELL, pin=STUDY_PIN):
    """Lines of window.txt: every state and history of one pin at the
    nominal slew, its window and whole-edge values and the kit's value."""
    prepared = kit_stage(kit, catalogue, [cell_name], corner, build)[cell_name]
    cell, header = prepared["cell"], prepared["header"]
    if pin not in cell.inputs:
        raise UtcapError(f"{cell_name} has no input pin {pin}")
    runs = plan_cell(cell, [pin]).runs
    jobs = []
    for number, part in enumerate(session_parts(runs)):
        job = charge_job(cell, prepared["ports"], part, header, corner.models, prepared["netlist"], corner.osdi(),
                         name=f"{cell_name}.window.s{number}")
        for point in job["points"]:
            point["measure"] = measure_edges
        jobs.append(job)
    records = []
    for job, result in zip(jobs, runner(jobs)):
        bad = [record for record in result["records"] if not record["ok"]]
        if bad:
            raise UtcapError(f"window study of {cell_name} {pin} failed: " + "; ".join(
                "; ".join(record["faults"]) + f" (log {record['log']})" for record in bad))
        records += result["records"]

    kit_values = kit_capacitance(corner, cell_name, cell.family)[pin]
    unit = header.capacitance_farad
    lines = [
        f"window study at {corner.name} ({corner.vdd:g} V, {corner.temperature:g} C) of {cell_name} {pin}, written "
        f"by utcap window-study; charge method at the nominal slew of {header.nominal_slew:g} "
        f"({Path(header.source).name}), values in fF",
        "window: charge between the pin's slew thresholds over their voltage, as written",
        "whole: charge from the start of the ramp to the next input change, one step later, over the supply",
        "",
        f"{'edge':<5} {'history':<8} {'state':<28} {'window':>8} {'whole':>8} {'share':>6}",
    ]
    for record in sorted(records, key=lambda found: (found["edge"] != "rise", found["history"], found["label"])):
        lines.append(f"{record['edge']:<5} {record['history']:<8} {record['label']:<28} "
                     f"{record['window_f'] / unit:8.5f} {record['whole_f'] / unit:8.5f} "
                     f"{record['window_f'] / record['whole_f']:6.3f}")
    lines.append("")
    for edge in ("rise", "fall"):
        mine = [record for record in records if record["edge"] == edge]
        window = max(record["window_f"] for record in mine) / unit
        whole = max(record["whole_f"] for record in mine) / unit
        kit_value = kit_values[edge]
        lines.append(f"window_{edge}_ff = {window:.5f}")
        lines.append(f"whole_{edge}_ff = {whole:.5f}")
        lines.append(f"kit_{edge}_ff = {kit_value:.5f}")
        lines.append(f"kit_over_window_{edge} = {kit_value / window:.4f}")
        lines.append(f"kit_over_whole_{edge} = {kit_value / whole:.4f}")
    return lines
