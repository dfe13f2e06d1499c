# ============================================================================
# calibration.py   ideal RC and supply energy decks against exact values
# ============================================================================

import math
from dataclasses import dataclass

from .waveform import check_end, crossing, integrate, read_wrdata
from .spice import LADDER, STEP_LIMIT, number, render

# ideal parts of the decks
RC_OHM = 4e3
RC_FARAD = 20e-15
RC_VDD = 1.0
ENERGY_FARAD = 10e-15
ENERGY_VOLT = 1.2

# exact values and the limit, in percent
EXACT = {
    "rc_delay_ps": math.log(2) * RC_OHM * RC_FARAD * 1e12,
    "rc_slew_ps": math.log(9) * RC_OHM * RC_FARAD * 1e12,
    "supply_energy_fj": ENERGY_FARAD * ENERGY_VOLT**2 * 1e15,
}
LIMIT_PCT = 0.5

# step timing, in seconds
START = 10e-12
EDGE = 1e-15


@dataclass
class Figure:
    name: str
    value: float
    exact: float

    @property
    def error_pct(self):
        return abs(self.value - self.exact) / self.exact * 100

    @property
    def passed(self):
        return self.error_pct <= LIMIT_PCT


def within_limit(value, exact, limit_pct=LIMIT_PCT):
    return abs(value - exact) / exact * 100 <= limit_pct


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def jobs():
    common = {
        "options": LADDER[0],
        "start": number(START),
        "edge": number(START + EDGE),
        "step_limit": STEP_LIMIT,
        "print_step": number(1e-13),
        "max_step": number(2e-13),
    }
    rc_stop = START + 12 * RC_OHM * RC_FARAD
    energy_stop = START + 30 * 1e3 * ENERGY_FARAD
    return [
        {
            "name": "calibration.rc",
            "deck": render("rc_delay.sp", vdd=f"{RC_VDD:g}", stop=number(rc_stop), data="rc.dat", **common),
            "spiceinit": "set num_threads=1\n",
            "level": 0,
            "points": [{"index": 0, "measure": measure_rc, "data": "rc.dat", "stop": rc_stop}],
        },
        {
            "name": "calibration.energy",
            "deck": render("supply_energy.sp", stop=number(energy_stop), data="energy.dat", **common),
            "spiceinit": "set num_threads=1\n",
            "level": 0,
            "points": [{"index": 0, "measure": measure_energy, "data": "energy.dat", "stop": energy_stop}],
        },
    ]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def measure_rc(data, point):
    wave = read_wrdata(data, ["v(in)", "v(out)"])
    time = wave["time"]
    check_end(time, point["stop"], "calibration rc")
    half = RC_VDD / 2
    launch = crossing(time, wave["v(in)"], half, True)
    arrive = crossing(time, wave["v(out)"], half, True)
    low = crossing(time, wave["v(out)"], 0.1 * RC_VDD, True)
    high = crossing(time, wave["v(out)"], 0.9 * RC_VDD, True)
    return [
        {"figure": "rc_delay_ps", "value": (arrive - launch) * 1e12},
        {"figure": "rc_slew_ps", "value": (high - low) * 1e12},
    ]


def measure_energy(data, point):
    wave = read_wrdata(data, ["v(supply)", "i(vammeter)", "v(out)"])
    time = wave["time"]
    check_end(time, point["stop"], "calibration energy")
    power = wave["v(supply)"] * wave["i(vammeter)"]
    energy = integrate(time, power, time[0], time[-1])
    return [{"figure": "supply_energy_fj", "value": energy * 1e15}]


def figures(results):
    """Figures from the session results; a failed run stops with its faults."""
    from . import UtcapError

    found = {}
    for result in results:
        for record in result["records"]:
            if not record["ok"]:
                raise UtcapError(
                    f"calibration run {result['name']} failed: {'; '.join(record['faults'])} "
                    f"(deck {record['deck']}, log {record['log']})"
                )
            found[record["figure"]] = record["value"]
    missing = set(EXACT) - set(found)
    if missing:
        raise UtcapError(f"calibration printed no {', '.join(sorted(missing))}")
    return [Figure(name, found[name], EXACT[name]) for name in EXACT]
