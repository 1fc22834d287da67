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
