import copy
import json

import pytest

from whisar.kit_netlist import NetlistError, check_spice, main, parse_kit, parse_netlist, write_spice

KIT = """
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a b c d sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
.ends
"""


def cell(kind, **connections):
    return {"hide_name": 0, "type": kind, "parameters": {}, "attributes": {}, "connections": connections}


def wire(bits, **extra):
    return {"hide_name": 0, "bits": bits, "attributes": {}, **extra}


def netlist():
    """A small write_json netlist, with a kit cell's blackbox module as Yosys leaves it."""
    ports = {
        "clk": {"direction": "input", "bits": [2]},
        "rst_n": {"direction": "input", "bits": [3]},
        "d": {"direction": "input", "bits": [4, 5]},
        "e": {"direction": "input", "upto": 1, "offset": 1, "bits": [6, 7]},
        "q": {"direction": "output", "offset": 2, "bits": [8, 9]},
        "qb": {"direction": "output", "bits": [10]},
    }
    netnames = {
        "$abc$9$new_n4": wire([11], hide_name=1),
        "clk": wire([2]),
        "d": wire([4, 5]),
        "e": wire([6, 7], upto=1, offset=1),
        "gen[0].inner.net": wire([12]),
        "q": wire([8, 9], offset=2),
        "qb": wire([10]),
        "rst_n": wire([3]),
        "state": wire([13, 14]),
    }
    cells = {
        "$abc$9$dff": cell("sky130_fd_sc_hd__dfrtp_1", Q=[9], RESET_B=[3], D=[5], CLK=[2]),
        "gen[0].inv": cell("sky130_fd_sc_hd__inv_1", Y=[12], A=[4]),
        "$abc$9$buf": cell("sky130_fd_sc_hd__buf_2", A=[12], X=[8]),
        "$abc$9$nand": cell("sky130_fd_sc_hd__nand2_1", A=[7], B=[6], Y=[11]),
        "$abc$9$inv": cell("sky130_fd_sc_hd__inv_1", A=[11], Y=[14]),
        "qb_driver": cell("sky130_fd_sc_hd__inv_1", A=[14], Y=[10]),
        "$auto$hilomap.cc:40$1": cell("sky130_fd_sc_hd__conb_1", HI=[13]),
    }
    blackbox = {"attributes": {"blackbox": "1"}, "ports": {"A": {"direction": "input", "bits": [2]}},
                "cells": {}, "netnames": {}}
    top = {"attributes": {"top": "1"}, "ports": ports, "cells": cells, "netnames": netnames}
    return {"creator": "Yosys", "modules": {"sky130_fd_sc_hd__inv_1": blackbox, "top": top}}


EXPECTED = """\
* top as sky130_fd_sc_hd cells, from netlist
.subckt top clk rst_n d1 d0 e1 e2 q3 q2 qb vdd vss
Xn1 clk d1 rst_n vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
Xgen_0_inv d0 vss vss vdd vdd gen_0_inner_net sky130_fd_sc_hd__inv_1
Xn2 gen_0_inner_net vss vss vdd vdd q2 sky130_fd_sc_hd__buf_2
Xn3 e1 e2 vss vss vdd vdd n0 sky130_fd_sc_hd__nand2_1
Xn4 n0 vss vss vdd vdd state_1 sky130_fd_sc_hd__inv_1
Xqb_driver state_1 vss vss vdd vdd qb sky130_fd_sc_hd__inv_1
Xn5 vss vss vdd vdd state_0 Xn5_LO_nc sky130_fd_sc_hd__conb_1
.ends top
"""


def top(design):
    return design["modules"]["top"]


def convert(design=None):
    return write_spice(parse_netlist(json.dumps(design or netlist())), parse_kit(KIT))


def instance(spice, name):
    return next(line.split() for line in spice.splitlines() if line.startswith(name + " "))


def test_known_netlist():
    print("kit_netlist: the small netlist gives the SPICE written out in EXPECTED")
    assert convert() == EXPECTED


def test_instance_follows_kit_order():
    print("kit_netlist: dfrtp pins written as CLK D RESET_B VGND VNB VPB VPWR Q")
    assert instance(convert(), "Xn1") == ["Xn1", "clk", "d1", "rst_n", "vss", "vss", "vdd", "vdd", "q3",
                                          "sky130_fd_sc_hd__dfrtp_1"]


def test_hidden_names_numbered_as_write_verilog():
    print("kit_netlist: hidden names are numbered wires first, zero-padded, past any public _N_")
    design = netlist()
    names = top(design)["netnames"]
    top(design)["netnames"] = {f"$abc$9$unused{number}": wire([20 + number], hide_name=1) for number in range(8)}
    top(design)["netnames"].update(names)
    spice = convert(design)
    assert instance(spice, "Xn09")[-1] == "sky130_fd_sc_hd__dfrtp_1"
    assert instance(spice, "Xn11")[-2] == "n08"

    design = netlist()
    top(design)["netnames"]["_20_"] = wire([40])
    spice = convert(design)
    assert instance(spice, "Xn22")[-1] == "sky130_fd_sc_hd__dfrtp_1"
    assert instance(spice, "Xn24")[-2] == "n21"


def test_swapped_pin_order_caught():
    print("kit_netlist: an instance in Yosys order (CLK D Q RESET_B) must fail the check")
    spice = ".subckt top clk d q rn vdd vss\nX1 clk d q rn vss vss vdd vdd sky130_fd_sc_hd__dfrtp_1\n.ends\n"
    with pytest.raises(NetlistError, match="VGND VNB VPB VPWR"):
        check_spice(spice, parse_kit(KIT))


def test_unknown_cell_fails():
    print("kit_netlist: a cell missing from the kit SPICE must fail")
    design = netlist()
    top(design)["cells"]["$abc$9$buf"]["type"] = "sky130_fd_sc_hd__buf_7"
    with pytest.raises(NetlistError, match="not in the kit"):
        convert(design)


def test_garbled_input_fails():
    print("kit_netlist: truncated JSON, a file without modules and a cell without connections must fail")
    with pytest.raises(NetlistError, match="not JSON.*line"):
        parse_netlist(json.dumps(netlist(), indent=2)[:-40])
    with pytest.raises(NetlistError, match="not a Yosys JSON netlist"):
        parse_netlist(json.dumps({"creator": "Yosys"}))
    design = netlist()
    del top(design)["cells"]["qb_driver"]["connections"]
    with pytest.raises(NetlistError, match="not a Yosys JSON netlist"):
        parse_netlist(json.dumps(design))


def test_module_count_fails():
    print("kit_netlist: two modules that are not blackboxes must fail")
    design = netlist()
    design["modules"]["other"] = copy.deepcopy(top(design))
    with pytest.raises(NetlistError, match="one flat module, found 2"):
        convert(design)


def test_unknown_pin_fails():
    print("kit_netlist: a pin that the kit cell lacks must fail")
    design = netlist()
    top(design)["cells"]["qb_driver"]["connections"] = {"A": [14], "X": [10]}
    with pytest.raises(NetlistError, match="no pin X"):
        convert(design)


def test_decap_refused():
    print("kit_netlist: decap cells are refused")
    design = netlist()
    top(design)["cells"]["$abc$9$decap"] = cell("sky130_fd_sc_hd__decap_3")
    with pytest.raises(NetlistError, match="decap"):
        convert(design)


def test_open_input_fails():
    print("kit_netlist: an input pin left open or absent must fail")
    for connections in ({"A": [], "Y": [10]}, {"Y": [10]}):
        design = netlist()
        top(design)["cells"]["qb_driver"]["connections"] = connections
        with pytest.raises(NetlistError, match="input A of qb_driver is not connected"):
            convert(design)


def test_bus_on_pin_fails():
    print("kit_netlist: two bits on one pin must fail")
    design = netlist()
    top(design)["cells"]["qb_driver"]["connections"]["A"] = [13, 14]
    with pytest.raises(NetlistError, match="takes 2 bits"):
        convert(design)


def test_assignment_to_port_fails():
    print("kit_netlist: a net joined to a port by an assignment must fail, insbuf places buffers")
    design = netlist()
    top(design)["netnames"]["copy"] = wire([8])
    with pytest.raises(NetlistError, match="q\\[2\\] and copy are joined by an assignment"):
        convert(design)

    design = netlist()
    top(design)["ports"]["qb"]["bits"] = top(design)["netnames"]["qb"]["bits"] = [8]
    with pytest.raises(NetlistError, match="assignment"):
        convert(design)


def test_constant_fails():
    print("kit_netlist: a constant 0, 1 or x on a pin or a net must fail, tie cells are expected")
    for constant in "01x":
        design = netlist()
        top(design)["cells"]["$abc$9$dff"]["connections"]["D"] = [constant]
        with pytest.raises(NetlistError, match=f"constant {constant} on pin D.*tie cells"):
            convert(design)

        design = netlist()
        top(design)["netnames"]["state"]["bits"] = [13, constant]
        with pytest.raises(NetlistError, match=f"state\\[1\\] is the constant {constant}.*tie cells"):
            convert(design)


def test_command_line(tmp_path, capsys):
    print("kit_netlist: the command writes the SPICE, and fails on a missing netlist or kit")
    kit = tmp_path / "sky130_fd_sc_hd.spice"
    kit.write_text(KIT)
    source = tmp_path / "top.json"
    source.write_text(json.dumps(netlist()))
    output = tmp_path / "top.spice"
    assert main([str(source), "--kit", str(kit), "--output", str(output)]) == 0
    assert output.read_text() == EXPECTED.replace("from netlist", f"from {source}")

    output.unlink()
    assert main([str(tmp_path / "missing.json"), "--kit", str(kit), "--output", str(output)]) == 1
    assert "no such netlist" in capsys.readouterr().err
    wrong_kit = tmp_path / "nokit" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    assert main([str(source), "--kit", str(wrong_kit), "--output", str(output)]) == 1
    assert "no such kit SPICE file" in capsys.readouterr().err
    assert not output.exists()
