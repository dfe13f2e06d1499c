# Deliberate test bug: doubles the channel length L of every device whose
# gate is on the CLK net of build/netlists/ICGx4_ASAP7_75t_R.sp, after the
# library is written. signoff runs it as the build step of a fault on a copy
# of the project and its build; utcap verify --cell ICGx4_ASAP7_75t_R must
# then fail the CLK value items. It is never run on the product's build.
#
# The CLK net's gate nodes are the N_M<k>_g nodes of the instance of the
# parasitic subcircuit PM_ICGx4_ASAP7_75t_R%CLK; device N<k> is on CLK when
# its gate (second node) is one of them.

import re
import sys
from pathlib import Path

NETLIST = Path("build/netlists/ICGx4_ASAP7_75t_R.sp")
NET = "PM_ICGx4_ASAP7_75t_R%CLK"


def clock_gates(lines):
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == NET:
            return {field for field in fields[1:-1] if re.fullmatch(r"N_M\d+_g", field)}
    raise SystemExit(f"icg_clock_length: {NETLIST} has no instance of {NET}")


def lengthen(lines, gates):
    changed, out = [], []
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[0].startswith("N") and fields[2] in gates:
            found = re.search(r"\bL=(\S+)", line)
            if found is None:
                raise SystemExit(f"icg_clock_length: device {fields[0]} has no L=")
            length = float(found.group(1))
            line = line[:found.start(1)] + f"{2 * length:g}" + line[found.end(1):]
            changed.append(fields[0])
        out.append(line)
    return out, changed


def main():
    if not NETLIST.is_file():
        raise SystemExit(f"icg_clock_length: {NETLIST} does not exist; run make lib first")
    lines = NETLIST.read_text().splitlines()
    gates = clock_gates(lines)
    out, changed = lengthen(lines, gates)
    if len(changed) != len(gates):
        raise SystemExit(f"icg_clock_length: {len(gates)} CLK gate nodes but {len(changed)} devices changed")
    NETLIST.write_text("\n".join(out) + "\n")
    print(f"icg_clock_length: L doubled on {len(changed)} devices of {NETLIST}: {' '.join(changed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
