# ---------------------------------------------------------------------------
# test_portload.py    the routed logic's port loads as a SPICE subcircuit
# ---------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "portload"

_spec = importlib.util.spec_from_file_location("portload", ROOT / "flow" / "portload.py")
portload = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(portload)

PORTS = ["d[0]", "m[2]", "clk2g"]


# Capacitance lines in the extraction's form, written here for the tests
EXTRACTION = """\
*SPEF "IEEE 1481-1998"
*DESIGN "khafe_logic"
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*NAME_MAP
*1 d[0]
*2 m[2]
*3 clk2g
*4 net1
*D_NET *1 0.25
*CONN
*P *1 I
*END
*D_NET *2 0.5
*END
*D_NET *3 1.5
*END
*D_NET *4 0.1
*END
"""


def case(name):
    return (CASES / name).read_text()


def test_each_port_gets_the_pins_it_drives():
    loads = portload.port_loads(case("routed.v"), PORTS)
    assert [(cell, pin) for cell, _, pin, _ in loads["d[0]"]] == [("BUFx2_ASAP7_75t_R", "A")]
    assert [instance for _, instance, _, _ in loads["m[2]"]] == ["\\u_inv[3]", "second"]
    assert [cell for cell, *_ in loads["clk2g"]] == ["BUFx4_ASAP7_75t_R"]


def test_a_port_that_drives_nothing_fails():
    with pytest.raises(portload.LoadError, match=r"port bit d\[1\]"):
        portload.port_loads(case("routed.v"), ["d[0]", "d[1]"])


def test_capacitance_in_the_extraction_unit():
    caps = portload.spef_caps(EXTRACTION, PORTS)
    assert caps["d[0]"] == pytest.approx(0.25e-15)
    assert caps["m[2]"] == pytest.approx(0.5e-15)
    in_pf = EXTRACTION.replace("*C_UNIT 1 FF", "*C_UNIT 1 PF")
    assert portload.spef_caps(in_pf, PORTS)["clk2g"] == pytest.approx(1.5e-12)


def test_extraction_without_unit_or_net_fails():
    with pytest.raises(portload.LoadError, match="C_UNIT"):
        portload.spef_caps(EXTRACTION.replace("*C_UNIT 1 FF", ""), PORTS)
    with pytest.raises(portload.LoadError, match=r"no net d\[1\]"):
        portload.spef_caps(EXTRACTION, ["d[1]"])
    garbled = EXTRACTION.replace("*D_NET *1 0.25", "*D_NET *1 lots")
    with pytest.raises(portload.LoadError, match="lots"):
        portload.spef_caps(garbled, PORTS)


def test_cells_become_kit_devices():
    subckts = portload.cell_subckts(case("cells.cdl"), ["INVx1_ASAP7_75t_R"])
    ports, devices = subckts["INVx1_ASAP7_75t_R"]
    assert ports == ["A", "VDD", "VSS", "Y"]
    assert portload.device_line(devices[0]) == "NM0 Y A VSS VSS nmos_rvt l=20n nfin=3"
    with pytest.raises(portload.LoadError, match="no NAND2"):
        portload.cell_subckts(case("cells.cdl"), ["NAND2xp33_ASAP7_75t_R"])


def test_directions_from_the_lef():
    directions = portload.pin_directions(case("cells.lef"))
    assert directions["INVx1_ASAP7_75t_R"] == {"A": "INPUT", "Y": "OUTPUT"}


def load_for(ports_in_file):
    loads = portload.port_loads(case("routed.v"), ports_in_file)
    caps = {port: 1e-15 for port in ports_in_file}
    cells = sorted({cell for found in loads.values() for cell, *_ in found})
    subckts = portload.cell_subckts(case("cells.cdl"), [c for c in cells if c != "BUFx4_ASAP7_75t_R"])
    subckts["BUFx4_ASAP7_75t_R"] = (["A", "VDD", "VSS", "Y"], [])
    directions = portload.pin_directions(case("cells.lef"))
    directions["BUFx2_ASAP7_75t_R"] = directions["BUFx4_ASAP7_75t_R"] = {"A": "INPUT", "Y": "OUTPUT"}
    return loads, caps, subckts, directions


def test_written_load_puts_pins_and_wire_on_each_line(monkeypatch):
    monkeypatch.setattr(portload, "PORTS", [("d0", "d[0]"), ("m2", "m[2]"), ("clk2g", "clk2g")])
    text = portload.load_text(*load_for(PORTS), "a test")
    assert ".subckt khafe_logic_load d0 m2 clk2g vdd vss" in text
    assert "Xm2_u_inv_3 m2 vdd vss m2_u_inv_3_y INVx1_ASAP7_75t_R" in text
    assert "Xm2_second m2 vdd vss m2_second_y INVx1_ASAP7_75t_R" in text
    # routed 1 fF plus the route to the pin, 2 fF a line and 3 fF on clk2g
    assert re.search(r"^Cw_d0 d0 vss 3\.0000e-15$", text, re.M)
    assert re.search(r"^Cw_clk2g clk2g vss 4\.0000e-15$", text, re.M)
    assert "do not edit" in text


def test_a_cell_with_another_input_off_the_port_fails(monkeypatch):
    monkeypatch.setattr(portload, "PORTS", [("d3", "d[3]")])
    loads, caps, subckts, directions = load_for(["d[3]"])
    with pytest.raises(portload.LoadError, match="pin B is an input"):
        portload.load_text(loads, caps, subckts, directions, "a test")


def test_lane_connects_every_port_of_the_load():
    from khafe import lane
    assert lane.LOGIC_PORTS == [name for name, _ in portload.PORTS]
    deck = lane.build_deck("h.sp", "n.sp", lane.Codes(dly=8, taps=[(0, 0)] * 5, trim_even=32,
                           trim_odd=32, trim_mon=32, vth=32, phase_data=32, phase_mon=32),
                           np.zeros(8, dtype=np.uint8), 2e-9, "lane.dat")
    assert "Xlogic " + " ".join(lane.LOGIC_PORTS) + " vddlogic 0 khafe_logic_load" in deck


def test_project_load_has_every_line():
    text = (ROOT / "flow" / "khafe_logic_load.sp").read_text()
    header = re.search(r"^\.subckt khafe_logic_load (.*)$", text, re.M).group(1).split()
    assert header == [name for name, _ in portload.PORTS] + ["vdd", "vss"]
    for name, _ in portload.PORTS:
        assert re.search(rf"^X{name}_\S+ .*\b{name}\b", text, re.M), name
        assert re.search(rf"^Cw_{name} {name} vss \S+$", text, re.M), name


def test_lane_load_ports_fail_on_a_garbled_file(tmp_path):
    from khafe import lane
    missing = tmp_path / "none.sp"
    missing.write_text(".subckt other a vdd vss\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        lane.load_ports(missing)
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(".subckt khafe_logic_load d0 clk2g vss vdd\n.ends\n")
    with pytest.raises(ValueError, match="vdd vss"):
        lane.load_ports(garbled)
