import pytest

from bukwell import spice


def setting_with(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return spice.Setting("header.spice", str(netlist), str(tmp_path), "tt")


def test_schematic_core_replaces_the_extracted_one(tmp_path):
    extracted = ".subckt rect_core rf vout gnd\nC999 rf gnd 1f\n.ends\n.subckt cstore vout gnd\nC1 vout gnd 1p\n.ends cstore\n"
    result = open(setting_with(tmp_path, extracted).with_schematic_core().netlist).read()
    assert "C999" not in result
    assert "XM12 vout vout n11 n11" in result and "CW11 n11 gnd 14f" in result
    assert result.index("CW11 n11") < result.index(".ends rect_core")
    assert ".subckt cstore vout gnd\nC1 vout gnd 1p" in result


@pytest.mark.parametrize("text", ["* no core\n.subckt cstore a b\n.ends\n",
                                  ".subckt rect_core a b c\n.ends\n.subckt rect_core a b c\n.ends\n"])
def test_schematic_core_needs_one_core(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        setting_with(tmp_path, text).with_schematic_core()
