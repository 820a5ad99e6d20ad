# ----------------------------------------------------------------------
# test_netlist.py    devices of one cell from a netlist
# ----------------------------------------------------------------------
import pytest

from meas import netlist
from meas.spicedata import MeasurementError

TEXT = """* two cells
.subckt other A B
XR1 A B VSS rppd w=1u l=10u m=1 b=0
.ends
.subckt cell IN OUT VSS
XM1 OUT IN VSS VSS sg13_lv_nmos w=10u l=0.13u
+ ng=2 m=1 rfmode=1
Cw0 IN OUT 1.5e-15
XM2 OUT IN VSS VSS sg13_lv_nmos w=2.5u l=0.13u $ one finger
.ends cell
"""


def test_devices_of_one_cell():
    devices = netlist.cell_devices(TEXT, "cell")
    assert [device.name for device in devices] == ["XM1", "XM2"]
    assert devices[0].nodes == ["OUT", "IN", "VSS", "VSS"]
    assert devices[0].params["rfmode"] == "1"
    assert devices[0].number("ng") == 2
    assert netlist.total_width(devices) == pytest.approx(12.5e-6)


def test_values_with_prefixes():
    assert netlist.parse_value("2.47p", "x") == pytest.approx(2.47e-12)
    assert netlist.parse_value("1meg", "x") == pytest.approx(1e6)
    assert netlist.parse_value("156u", "x") == pytest.approx(1.56e-4)
    with pytest.raises(MeasurementError):
        netlist.parse_value("10um", "x")


def test_missing_cell():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        netlist.cell_devices(TEXT, "himra_bias")


def test_unknown_device():
    with pytest.raises(MeasurementError, match="unknown device"):
        netlist.cell_devices(TEXT.replace("sg13_lv_nmos w=2.5u", "nokit_nmos w=2.5u"), "cell")


def test_wrong_node_count():
    with pytest.raises(MeasurementError, match="takes 4"):
        netlist.cell_devices(TEXT.replace("XM2 OUT IN VSS VSS", "XM2 OUT IN VSS"), "cell")


def test_cut_off_cell():
    with pytest.raises(MeasurementError, match="no .ends"):
        netlist.cell_devices(TEXT.replace(".ends cell", ""), "cell")


def test_missing_width():
    devices = netlist.cell_devices(TEXT.replace("w=2.5u ", ""), "cell")
    with pytest.raises(MeasurementError, match="no w="):
        netlist.total_width(devices)
