import numpy as np

import pytest

import bank

UNIT = """.subckt delay_unit inp inn outp outn b0 b1 b2 b3 b4 b5 b6 vbn vbp vdd vss
xstarve upper vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
xseries3_p middle3_p outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xrestore3_p middle3_p b3_bar sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xswitch3_p middle3_p b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ a comment
xinvert3 b3_bar b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends delay_unit
"""


def netlist(tmp_path, text=UNIT):
    (tmp_path / "unit.spice").write_text(text)
    top = tmp_path / "cells.spice"
    top.write_text(".include unit.spice\n")
    return top


def waves(middle_by_unit, time=None):
    """Waves of the test unit with middle3_p of each unit given, outp at 0.9 V and b3 at 0."""
    time = np.linspace(0.0, 1e-9, 5) if time is None else time
    found = {"v(mc3)": (time, np.zeros_like(time))}
    for unit in range(1, bank.UNITS + 1):
        middle = middle_by_unit.get(unit, np.full_like(time, 0.5))
        found[f"v(xline.xu{unit}.middle3_p)"] = (time, np.asarray(middle, dtype=float))
        found[f"v(xline.xu{unit}.b3_bar)"] = (time, np.full_like(time, 1.8))
        found[f"v(xline.p{unit})"] = (time, np.full_like(time, 0.9))
    return found


def test_unit_devices_reads_through_includes(tmp_path):
    ports, devices = bank.unit_devices(netlist(tmp_path))
    assert ports[:4] == ["inp", "inn", "outp", "outn"]
    assert dict(devices)["xswitch3_p"] == ["middle3_p", "b3", "vss", "vss"]
    assert dict(devices)["xseries3_p"] == ["middle3_p", "outp"]


def test_bank_devices_leave_out_the_inverter():
    _, devices = bank.unit_devices_from_text(UNIT)
    names = [name for name, _ in bank.bank_devices(devices)]
    assert names == ["xseries3_p", "xrestore3_p", "xswitch3_p", "xinvert3"]


@pytest.mark.parametrize("text", [UNIT.replace("delay_unit", "other_unit"),
                                  UNIT.replace("sky130_fd_pr__cap_mim_m3_1", "ideal_cap")])
def test_unit_devices_rejects_a_bad_netlist(tmp_path, text):
    with pytest.raises(ValueError):
        bank.unit_devices(netlist(tmp_path, text))


def test_node_vector_maps_ports_and_rails():
    ports, _ = bank.unit_devices_from_text(UNIT)
    assert bank.node_vector("outp", 3, ports, "mc") == "v(xline.p3)"
    assert bank.node_vector("inn", 3, ports, "mc") == "v(xline.n2)"
    assert bank.node_vector("b3", 3, ports, "mc") == "v(mc3)"
    assert bank.node_vector("middle3_p", 3, ports, "mc") == "v(xline.xu3.middle3_p)"
    assert bank.node_vector("vss", 3, ports, "mc") is None


def stress(middle_by_unit, vdd=1.8):
    ports, devices = bank.unit_devices_from_text(UNIT)
    return bank.stress(waves(middle_by_unit), ports, bank.bank_devices(devices), "mc", vdd)


def test_stress_finds_a_known_answer():
    # middle3_p dips to -0.3 V in unit 2: 2.1 V from the inverted bit at vdd, 0.3 V below ground
    across, outside = stress({2: [0.5, 0.2, -0.3, 0.1, 0.5]})
    assert across[0] == pytest.approx(2.1)
    assert outside[0] == pytest.approx(0.3)
    assert "unit 2" in across[1] and "unit 2" in outside[1]


@pytest.mark.parametrize("first, second", [(1, 5), (5, 1)])
def test_stress_takes_the_worst_unit_in_either_order(first, second):
    across, outside = stress({first: [0.5, 2.3, 0.5, 0.5, 0.5], second: [0.5, 2.0, 0.5, 0.5, 0.5]})
    assert across[0] == pytest.approx(2.3)
    assert outside[0] == pytest.approx(0.5)
    assert f"unit {first} " in across[1]


def test_stress_is_zero_for_nodes_on_the_rails():
    across, outside = stress({})
    assert across[0] == pytest.approx(1.8)
    assert outside[0] == pytest.approx(0.0)


@pytest.mark.parametrize("change", ["missing", "nan", "empty"])
def test_stress_rejects_bad_waves(change):
    ports, devices = bank.unit_devices_from_text(UNIT)
    found = waves({})
    name = "v(xline.xu4.middle3_p)"
    if change == "missing":
        del found[name]
    elif change == "nan":
        found[name][1][2] = np.nan
    else:
        found[name] = (np.array([]), np.array([]))
    with pytest.raises((KeyError, ValueError)):
        bank.stress(found, ports, bank.bank_devices(devices), "mc", 1.8)


def test_main_times_change_codes_while_the_first_edge_is_held():
    edges, changes = bank.main_times()
    assert len(edges) == 2 * (len(bank.MAIN_CODES) - 1)
    assert [code for _, code, _ in changes] == bank.MAIN_CODES
    for index, (time, _, _) in enumerate(changes[1:]):
        rise, fall = edges[2 * index], edges[2 * index + 1]
        assert fall - rise == pytest.approx(bank.LOGIC_CYCLE)
        assert fall - time == pytest.approx(bank.RETIME)
