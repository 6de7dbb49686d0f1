import os

import pytest

from flow import netlist
from flow.netlist import NetlistError

CASES = os.path.join(os.path.dirname(__file__), "cases")
KIT_SPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def library():
    return netlist.read_library(case("flow_cells.spice"))


def convert(name, ports):
    return netlist.to_spice(netlist.read_verilog(case(name)), library(), ports)


# reading

def test_library_joins_continuation_lines():
    assert library()["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert library()["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]


def test_kit_gate_cell_port_order():
    with open(KIT_SPICE) as handle:
        kit = netlist.read_library(handle.read())
    assert kit["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]
    assert kit["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_verilog_two_cells():
    module = netlist.read_verilog(case("flow_two_cells.v"))
    assert module.name == "two_cells"
    assert module.ports == ["clk", "d", "q"]
    assert [(instance.cell, instance.name) for instance in module.instances] == [
        ("sg13g2_dfrbp_1", "state$_DFF_PP0_"), ("sg13g2_inv_1", "inverter")]
    assert module.instances[0].pins == {"RESET_B": "1'b1", "Q": "q", "D": "d_n", "CLK": "clk"}


# conversion

def test_two_cells_in_port_order():
    lines, skipped = convert("flow_two_cells.v", ["clk", "d", "q"])
    assert skipped == 0
    assert lines == [
        ".subckt two_cells clk d q dvdd vss",
        "xstate__DFF_PP0_ q state__DFF_PP0__Q_N_open clk d_n dvdd dvdd vss sg13g2_dfrbp_1",
        "xinverter d_n d dvdd vss sg13g2_inv_1",
        ".ends",
    ]


def test_subcircuit_ports_follow_the_order_asked():
    lines, _ = convert("flow_two_cells.v", ["q", "clk", "d"])
    assert lines[0] == ".subckt two_cells q clk d dvdd vss"


def test_supply_names():
    module = netlist.read_verilog(case("flow_two_cells.v"))
    lines, _ = netlist.to_spice(module, library(), ["clk", "d", "q"], power="vdig", ground="gnd")
    assert lines[1].split()[-4:-1] == ["vdig", "vdig", "gnd"]
    assert lines[2] == "xinverter d_n d vdig gnd sg13g2_inv_1"


def test_ports_must_match_the_module():
    with pytest.raises(NetlistError, match="ports"):
        convert("flow_two_cells.v", ["clk", "d"])
    with pytest.raises(NetlistError, match="ports"):
        convert("flow_two_cells.v", ["clk", "d", "q", "reset"])


def test_physical_only_cells_are_counted_and_left_out():
    lines, skipped = convert("flow_fill.v", ["a", "y"])
    assert skipped == 2
    assert lines[1:] == ["xinverter y a dvdd vss sg13g2_inv_1", ".ends"]


def test_cell_with_logic_and_no_spice_fails():
    with pytest.raises(NetlistError, match="sg13g2_mux2_1 of select has logic but no SPICE model"):
        convert("flow_missing_cell.v", ["a", "b", "s", "y"])


def test_garbled_line_fails():
    with pytest.raises(NetlistError, match="line 7"):
        netlist.read_verilog(case("flow_garbled.v"))


@pytest.mark.parametrize("text", ["", "module m (a);\n input a;\n", "module m (a);\n input a;\n buf b (a);\nendmodule\n",
                                  "module m (a);\n input a;\n inv u (.A(a)) #;\nendmodule\n",
                                  "module m (a);\nendmodule\nmodule n (b);\nendmodule\n"])
def test_broken_netlists_fail(text):
    with pytest.raises(NetlistError):
        netlist.read_verilog(text)


def test_pin_the_cell_lacks_fails():
    module = netlist.read_verilog("module m (a, y);\n input a;\n output y;\n"
                                  " sg13g2_inv_1 u (.A(a), .Z(y));\nendmodule\n")
    with pytest.raises(NetlistError, match="Z"):
        netlist.to_spice(module, library(), ["a", "y"])


def test_net_named_like_a_supply_fails():
    module = netlist.read_verilog("module m (a, y);\n input a;\n output y;\n wire dvdd;\n"
                                  " sg13g2_inv_1 u (.A(a), .Y(dvdd));\n sg13g2_inv_1 v (.A(dvdd), .Y(y));\nendmodule\n")
    with pytest.raises(NetlistError, match="supply"):
        netlist.to_spice(module, library(), ["a", "y"])


def test_nets_that_collide_after_renaming_fail():
    module = netlist.read_verilog("module m (a, y);\n input a;\n output y;\n wire \\n[0] ;\n wire n_0_;\n"
                                  " sg13g2_inv_1 u (.A(a), .Y(\\n[0] ));\n sg13g2_inv_1 v (.A(n_0_), .Y(y));\nendmodule\n")
    with pytest.raises(NetlistError, match="both become node n_0_"):
        netlist.to_spice(module, library(), ["a", "y"])


def test_assign_joins_a_net_to_its_port():
    module = netlist.read_verilog("module m (a, y);\n input a;\n output y;\n wire n;\n assign y = n;\n"
                                  " sg13g2_inv_1 u (.A(a), .Y(n));\nendmodule\n")
    lines, _ = netlist.to_spice(module, library(), ["a", "y"])
    assert lines[1] == "xu y a dvdd vss sg13g2_inv_1"


# clock gate check

def test_gate_check_passes_on_a_lone_gate():
    module = netlist.read_verilog(case("flow_gated.v"))
    assert netlist.check_gate(module, "clk", "sg13g2_lgcp_1", "CLK").name == "clock_gate"


def test_gate_check_fails_on_a_second_clock_load():
    module = netlist.read_verilog(case("flow_gated_buffered.v"))
    with pytest.raises(NetlistError, match="clkload0/A"):
        netlist.check_gate(module, "clk", "sg13g2_lgcp_1", "CLK")


def test_gate_check_fails_without_the_gate():
    module = netlist.read_verilog(case("flow_ungated.v"))
    with pytest.raises(NetlistError, match="no sg13g2_lgcp_1"):
        netlist.check_gate(module, "clk", "sg13g2_lgcp_1", "CLK")


def test_gate_check_fails_on_the_wrong_pin():
    module = netlist.read_verilog(case("flow_gated.v"))
    with pytest.raises(NetlistError, match="GATE"):
        netlist.check_gate(module, "enable", "sg13g2_lgcp_1", "CLK")


# command line

def test_command_writes_the_subcircuit(tmp_path):
    output = tmp_path / "routed.spice"
    status = netlist.main(["spice", os.path.join(CASES, "flow_two_cells.v"), "--library",
                           os.path.join(CASES, "flow_cells.spice"), "--ports", "clk,d,q", "--output", str(output)])
    assert status == 0
    text = output.read_text().splitlines()
    assert text[1] == ".include " + os.path.join(CASES, "flow_cells.spice")
    assert ".subckt two_cells clk d q dvdd vss" in text
    assert text[-1] == ".ends"


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    output = tmp_path / "routed.spice"
    status = netlist.main(["spice", str(tmp_path / "none.v"), "--library", os.path.join(CASES, "flow_cells.spice"),
                           "--ports", "a", "--output", str(output)])
    assert status == 1
    assert not output.exists()
    assert "cannot read" in capsys.readouterr().err


def test_command_check_fails_without_the_gate(capsys):
    status = netlist.main(["check", os.path.join(CASES, "flow_ungated.v"), "--clock", "clk",
                           "--gate", "sg13g2_lgcp_1", "--pin", "CLK"])
    assert status == 1
    assert "no sg13g2_lgcp_1" in capsys.readouterr().err
