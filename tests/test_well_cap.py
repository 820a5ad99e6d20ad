# ----------------------------------------------------------------------
# test_well_cap.py    n-well junction added to the extracted stack
# ----------------------------------------------------------------------
import os
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "layout"))
import well_cap  # noqa: E402

NETLIST = """* test stack
.subckt himra_stack RFIN DN DP GN OUTC VSS
X0 xs VSS DP xs sg13_lv_pmos w=10u l=0.13u
C1 RFIN xs 1e-14
.ends himra_stack
"""


def write_gds(path, boxes_um):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("himra_stack")
    well = layout.layer(31, 0)
    metal = layout.layer(8, 0)
    top.shapes(metal).insert(db.DBox(0, 0, 50, 50))
    for box in boxes_um:
        top.shapes(well).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def test_zero_bias_sums_the_kit_terms():
    """20 x 14 um at zero bias: 280 um2 at 70.13 aF/um2, 68 um at
    471.3 aF/um and the corner term, 57.3 fF in all."""
    farads = well_cap.well_capacitance(280.0, 68.0, 0.0)
    assert farads == pytest.approx(57.30e-15, abs=0.02e-15)


def test_reverse_bias_lowers_it():
    """The same well at 0.55 V, worked by hand from the three grading
    laws: 13.48 + 26.85 + 4.50 fF."""
    farads = well_cap.well_capacitance(280.0, 68.0, 0.55)
    assert farads == pytest.approx(44.83e-15, abs=0.02e-15)
    assert farads < well_cap.well_capacitance(280.0, 68.0, 0.3)


def test_forward_bias_fails():
    with pytest.raises(well_cap.WellError, match="forward"):
        well_cap.well_capacitance(280.0, 68.0, -0.1)


def test_geometry_of_one_well(tmp_path):
    gds = write_gds(tmp_path / "one.gds", [(10, 10, 30, 24)])
    area, perimeter = well_cap.well_geometry(gds)
    assert area == pytest.approx(280.0)
    assert perimeter == pytest.approx(68.0)


def test_touching_boxes_are_one_well(tmp_path):
    gds = write_gds(tmp_path / "joined.gds", [(10, 10, 20, 24), (20, 10, 30, 24)])
    area, perimeter = well_cap.well_geometry(gds)
    assert (area, perimeter) == (pytest.approx(280.0), pytest.approx(68.0))


def test_two_wells_fail(tmp_path):
    gds = write_gds(tmp_path / "two.gds", [(0, 0, 5, 5), (20, 20, 25, 25)])
    with pytest.raises(well_cap.WellError, match="2 n-wells"):
        well_cap.well_geometry(gds)


def test_no_well_fails(tmp_path):
    gds = write_gds(tmp_path / "none.gds", [])
    with pytest.raises(well_cap.WellError):
        well_cap.well_geometry(gds)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all")
    with pytest.raises(well_cap.WellError):
        well_cap.well_geometry(str(path))


def test_capacitor_goes_before_ends():
    text = well_cap.add_capacitor(NETLIST, "XS", 40e-15)
    lines = text.splitlines()
    assert lines[-1] == ".ends himra_stack"
    assert lines[-2] == "Cnwell xs VSS 4.0000e-14"


def test_unknown_net_fails():
    with pytest.raises(well_cap.WellError, match="not in the netlist"):
        well_cap.add_capacitor(NETLIST, "XQ", 40e-15)


def test_cut_netlist_fails():
    with pytest.raises(well_cap.WellError, match="one .ends"):
        well_cap.add_capacitor(NETLIST.replace(".ends himra_stack\n", ""), "XS", 40e-15)


def test_whole_run(tmp_path):
    gds = write_gds(tmp_path / "one.gds", [(10, 10, 30, 24)])
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(NETLIST)
    output = tmp_path / "out.spice"
    well_cap.main(["well_cap.py", gds, str(extracted), "XS", "0.55", str(output)])
    assert "Cnwell xs VSS 4.4835e-14" in output.read_text()
