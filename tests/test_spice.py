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


def read_core():
    with open(spice.os.path.join(spice.ROOT, "cells", "rect_core.spice")) as handle:
        return handle.read()


def test_core_devices_of_the_schematic():
    devices = spice.core_devices(read_core())
    assert [device[6] for device in devices] == list(range(1, 13))
    assert devices[0][:2] == ("xm1", "nfet_01v8") and devices[3][1] == "pfet_01v8"


def test_core_devices_of_split_fingers_in_either_order():
    text = (".subckt rect_core rf vout gnd\n"
            "X0 n8 n5 n9 n8 sky130_fd_pr__pfet_01v8 w=6 l=0.18\n"
            "X7 n9 n5 n8 n8 sky130_fd_pr__pfet_01v8 w=6 l=0.18\n"
            "X9 rf n5 sky130_fd_pr__cap_mim_m3_1 l=12 w=12\n.ends\n")
    with pytest.raises(spice.SimulationError, match="not 1 to 12"):
        spice.core_devices(text)
    full = read_core().replace("XM9 n9 n5 n8 n8", "XM9 n8 n5 n9 n8")
    assert [device[6] for device in spice.core_devices(full)] == list(range(1, 13))


@pytest.mark.parametrize("text", ["* nothing\n", ".subckt rect_core rf vout gnd\nXM1 gnd n4 n2 gnd sky130_fd_pr__nfet_01v8\n.ends\n"])
def test_core_devices_garbled_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.core_devices(text)
