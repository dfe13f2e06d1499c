# ============================================================================
# test_window.py   window and whole-edge charge worked by hand
# ============================================================================

import numpy
import pytest

from utcap.waveform import MeasurementError
from utcap.window import measure_edges

VDD = 0.7
START = 100e-12
RAMP = 50e-12
GATE = 0.4e-15
MILLER = 0.05e-15
COLUMNS = ["v(clk)", "i(vam_clk)"]


def write_edge(path, edge):
    """A pin ramp that draws GATE over the ramp and MILLER * VDD of charge
    in the 50 ps after it, on a 0.5 ps grid."""
    time = numpy.arange(0, 801) * 0.5e-12
    share = numpy.clip((time - START) / RAMP, 0, 1)
    on_ramp = (time > START) & (time < START + RAMP)
    after = (time >= START + RAMP) & (time < START + RAMP + 50e-12)
    current = numpy.where(on_ramp, GATE * VDD / RAMP, 0.0) + numpy.where(after, MILLER * VDD / 50e-12, 0.0)
    voltage = share * VDD
    if edge == "fall":
        voltage, current = VDD - voltage, -current
    rows = ["time v(clk) i(vam_clk)"] + [f"{t:.9e} {v:.9e} {i:.9e}" for t, v, i in zip(time, voltage, current)]
    path.write_text("\n".join(rows) + "\n")
    return path


def point(edge):
    return {
        "columns": COLUMNS,
        "vdd": VDD,
        "stop": 400e-12,
        "cell": "DLLx1_ASAP7_75t_R",
        "pin": "CLK",
        "thresholds": {"rise": (0.1, 0.9), "fall": (0.1, 0.9)},
        "measures": [{"edge": edge, "start": START, "ramp": RAMP, "label": "D=0 IQ=0", "history": "entered"}],
    }


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_window_and_whole_edge_by_hand(tmp_path, edge):
    found = measure_edges(write_edge(tmp_path / "run0.dat", edge), point(edge))[0]

    # the window holds the ramp's charge only; the whole edge adds the Miller part
    assert found["window_f"] == pytest.approx(GATE, rel=2e-3)
    assert found["whole_f"] == pytest.approx(GATE + MILLER, rel=2e-3)
    assert found["edge"] == edge


def test_swapped_edge_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure_edges(write_edge(tmp_path / "run0.dat", "rise"), point("fall"))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError, match="was not written"):
        measure_edges(tmp_path / "run0.dat", point("rise"))
