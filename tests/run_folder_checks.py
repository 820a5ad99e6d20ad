# ----------------------------------------------------------------------
# run_folder_checks.py    netlists that the last sign-off run simulated
# ----------------------------------------------------------------------
# Run after `signoff run signoff/himra.toml` (make test does), because they
# read its run folder.
import os

import pytest

from conftest import ROOT
from meas.netlist import cell_devices

RUN_NETLISTS = os.path.join(ROOT, "build", "signoff", "himra", "netlists")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def netlist(cell):
    path = os.path.join(RUN_NETLISTS, f"{cell}.spice")
    if not os.path.isfile(path):
        pytest.fail(f"{path} is missing: run signoff run signoff/himra.toml first")
    with open(path) as handle:
        return handle.read()


def test_stack_devices_in_rf_mode():
    """MN and MP, every extracted finger, in the kit's RF mode."""
    devices = [d for d in cell_devices(netlist("himra_stack"), "himra_stack") if d.model in MOS]
    assert len(devices) >= 2
    for device in devices:
        assert device.params.get("rfmode") == "1", device.name


def test_followers_in_rf_mode():
    """Every transistor on RFOUT, the follower's fingers, in RF mode."""
    devices = [d for d in cell_devices(netlist("himra_buffer"), "himra_buffer")
               if d.model in MOS and "rfout" in (d.nodes[0].lower(), d.nodes[2].lower())]
    assert devices
    for device in devices:
        assert device.params.get("rfmode") == "1", device.name


def test_drawn_blocks_are_extracted():
    """The run simulated the extracted stack, buffer and bypass cell, not
    their schematics."""
    for cell in ("himra_stack", "himra_buffer", "himra_bypass"):
        assert not os.path.isfile(os.path.join(RUN_NETLISTS, f"{cell}.schematic.spice")), cell
        assert "pre_layout=0" in netlist(cell), cell
