# ----------------------------------------------------------------------
# test_bias_amplifier.py    the bias loop's five-transistor amplifier
# ----------------------------------------------------------------------
import os

import pytest

from conftest import ROOT
from meas import netlist

NETLIST = os.path.join(ROOT, "build", "netlist", "himra_bias.spice")
INNER = {"MIR", "TAIL"}


@pytest.fixture(scope="module")
def amplifier():
    """Every transistor with a drain, gate or source on the amplifier's own nets."""
    if not os.path.exists(NETLIST):
        pytest.fail(f"{NETLIST} is missing; run make netlists")
    with open(NETLIST) as handle:
        devices = netlist.cell_devices(handle.read(), "himra_bias")
    return [device for device in devices
            if device.model.startswith("sg13_lv")
            and set(device.nodes[:3]) & INNER]


def test_five_transistors(amplifier):
    assert len(amplifier) == 5, [device.name for device in amplifier]


def test_pair_load_and_tail(amplifier):
    pair = [d for d in amplifier if d.model == "sg13_lv_nmos" and d.nodes[2] == "TAIL"]
    tail = [d for d in amplifier if d.model == "sg13_lv_nmos" and d.nodes[0] == "TAIL"]
    load = [d for d in amplifier if d.model == "sg13_lv_pmos" and d.nodes[1] == "MIR"]
    assert len(pair) == 2 and len(tail) == 1 and len(load) == 2
    assert sorted(d.nodes[0] for d in pair) == ["GN", "MIR"]
    assert sorted(d.nodes[0] for d in load) == ["GN", "MIR"]
    assert tail[0].nodes[2] == "VSS"
