"""Tests of scripts/v2spice.py on small gate netlists with known answers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import v2spice  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def lines_of(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line and not line.startswith(("*", "."))}


def test_pins_in_kit_order_and_flop_d_named_after_its_port():
    out = v2spice.convert(read("v2spice_reg.v"), read("v2spice_kit.spice"), ["CLK", "A", "B", "Q"],
                          subckt="reg1")
    assert ".subckt reg1 CLK A B Q VDD VSS" in out
    inst = lines_of(out)
    # the flip-flop's D net is Q_D, on the flip-flop and on the gate that drives it
    assert inst["x2"] == ["CLK", "Q_D", "VSS", "VSS", "VDD", "VDD", "Q", "sky130_fd_sc_hd__dfxtp_1"]
    assert inst["x1"] == ["A", "n1", "VSS", "VSS", "VDD", "VDD", "Q_D", "sky130_fd_sc_hd__nor2_1"]
    # a generate block's instance loses its brackets and dots; a bus bit n_1_ becomes n1
    assert inst["xg_b_0_u_i"] == ["B", "VSS", "VSS", "VDD", "VDD", "n1", "sky130_fd_sc_hd__inv_1"]
    assert not any("_0_" in words[:-1] for words in inst.values())


def test_port_order_must_match():
    with pytest.raises(ValueError):
        v2spice.convert(read("v2spice_reg.v"), read("v2spice_kit.spice"), ["CLK", "A", "Q"])


def test_cell_missing_from_the_kit_fails():
    with pytest.raises(ValueError):
        v2spice.convert(read("v2spice_unknown_cell.v"), read("v2spice_kit.spice"), ["A", "Q"])


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        v2spice.convert(read("garbled.data"), read("v2spice_kit.spice"), ["A", "Q"])


def test_flop_d_that_is_a_port_keeps_its_name():
    out = v2spice.convert(read("v2spice_port_d.v"), read("v2spice_kit.spice"), ["CLK", "A", "Q"],
                          subckt="reg2")
    assert lines_of(out)["x1"] == ["CLK", "A", "VSS", "VSS", "VDD", "VDD", "Q",
                                   "sky130_fd_sc_hd__dfxtp_1"]
    assert "Q_D" not in out


def extracted():
    """{cell: text} of the extracted test cells, one .subckt each."""
    text = read("v2spice_ext_cells.spice")
    cells = {}
    for block in text.split(".subckt ")[1:]:
        name = block.split()[0]
        cells[name] = ".subckt " + block.split(".ends")[0] + ".ends\n"
    return cells


def test_wire_load_known_answer():
    wire = v2spice.wire_load(read("v2spice_wireload.lib"))
    # the default model (Small), not the first: 1e-5 pF/um x 10 um, x 20 um, and past the
    # table 20 um + 5 um per added fanout
    assert wire(1) == pytest.approx(0.1e-15)
    assert wire(2) == pytest.approx(0.2e-15)
    assert wire(4) == pytest.approx(0.3e-15)


def test_extracted_cells_take_their_own_pin_order_and_nets_get_wire_loads():
    out = v2spice.convert(read("v2spice_reg.v"), read("v2spice_kit.spice"), ["CLK", "A", "B", "Q"],
                          subckt="reg1", extracted=extracted(),
                          wire=v2spice.wire_load(read("v2spice_wireload.lib")))
    inst = lines_of(out)
    assert inst["x2"] == ["VDD", "VSS", "Q", "CLK", "Q_D", "VDD", "VSS", "hdx__dfxtp_1"]
    assert inst["x1"] == ["Q_D", "A", "n1", "VDD", "VSS", "VDD", "VSS", "hdx__nor2_1"]
    assert inst["xg_b_0_u_i"] == ["n1", "B", "VSS", "VDD", "VSS", "VDD", "hdx__inv_1"]
    # one input pin on each net, and the output port Q one fanout: 0.1 fF each
    caps = {k: v for k, v in inst.items() if k.startswith("cw_")}
    assert sorted(caps) == ["cw_A", "cw_B", "cw_CLK", "cw_Q", "cw_Q_D", "cw_n1"]
    assert all(v[1:] == ["VSS", "0.1f"] for v in caps.values())
    # the extracted cells follow under their own names, with their capacitors
    assert ".subckt hdx__nor2_1 Y A B VPWR VGND VPB VNB" in out
    assert "C0 Y A 0.1f" in out
    assert "sky130_fd_sc_hd__nor2_1" not in out


def test_extracted_cell_without_junction_areas_fails():
    cells = extracted()
    cells["sky130_fd_sc_hd__inv_1"] = read("v2spice_noarea_cell.spice")
    with pytest.raises(ValueError):
        v2spice.convert(read("v2spice_reg.v"), read("v2spice_kit.spice"), ["CLK", "A", "B", "Q"],
                        extracted=cells, wire=None)


def test_missing_extracted_cell_fails():
    cells = extracted()
    del cells["sky130_fd_sc_hd__inv_1"]
    with pytest.raises(ValueError):
        v2spice.convert(read("v2spice_reg.v"), read("v2spice_kit.spice"), ["CLK", "A", "B", "Q"],
                        extracted=cells)


def test_library_without_wire_load_fails():
    with pytest.raises(ValueError):
        v2spice.wire_load(read("garbled.data"))
    with pytest.raises(ValueError):
        v2spice.wire_load(read("v2spice_wireload.lib").replace("default_wire_load", "x"))
