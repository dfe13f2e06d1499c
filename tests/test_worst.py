# ============================================================================
# test_worst.py   worst state per pin and edge
# ============================================================================

import pytest

from utcap.ranges import worst_values


def record(pin, edge, value, label):
    return {"cell": "DLLx1_ASAP7_75t_R", "pin": pin, "edge": edge, "capacitance_f": value, "label": label}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_larger_first(edge):
    records = [record("D", edge, 0.6e-15, "CLK=1 IQ=0"), record("D", edge, 0.5e-15, "CLK=0 IQ=1")]
    worst = worst_values(records)
    assert worst[("D", edge)] is records[0]
    assert worst[("D", edge)]["label"] == "CLK=1 IQ=0"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_larger_last(edge):
    records = [record("D", edge, 0.5e-15, "CLK=0 IQ=1"), record("D", edge, 0.6e-15, "CLK=1 IQ=0")]
    worst = worst_values(records)
    assert worst[("D", edge)] is records[1]
    assert worst[("D", edge)]["label"] == "CLK=1 IQ=0"


def test_pins_and_edges_kept_apart():
    records = [
        record("CLK", "rise", 0.40e-15, "D=0 IQ=0"),
        record("CLK", "fall", 0.45e-15, "D=1 IQ=1"),
        record("D", "rise", 0.55e-15, "CLK=1 IQ=1"),
        record("CLK", "rise", 0.42e-15, "D=1 IQ=1"),
        record("D", "rise", 0.50e-15, "CLK=0 IQ=0"),
        record("CLK", "fall", 0.44e-15, "D=0 IQ=0"),
    ]
    worst = worst_values(records)
    assert set(worst) == {("CLK", "rise"), ("CLK", "fall"), ("D", "rise")}
    assert worst[("CLK", "rise")]["label"] == "D=1 IQ=1"
    assert worst[("CLK", "fall")]["label"] == "D=1 IQ=1"
    assert worst[("D", "rise")]["label"] == "CLK=1 IQ=1"
    assert worst[("CLK", "rise")]["capacitance_f"] == 0.42e-15


def test_no_records():
    assert worst_values([]) == {}
