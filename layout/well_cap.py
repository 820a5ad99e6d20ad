#!/usr/bin/env python3
# ----------------------------------------------------------------------
# well_cap.py    adds MP's n-well junction to the extracted stack
# ----------------------------------------------------------------------
"""Usage: well_cap.py LAYOUT.gds EXTRACTED.spice NET BIAS_V OUT.spice

Magic's extraction for this kit computes no well capacitance, so the
n-well of MP, which sits on NET, is missing from its netlist.  This adds
it as one capacitor from NET to the substrate, sized from the drawn
well's area and perimeter at a reverse bias of BIAS_V.
"""
import re
import sys

import klayout.db as db

NWELL = (31, 0)

# The n-well to substrate junction of the SG13G2 ngspice model library
# (diode models, isolbox, outer n-well to substrate at zero spacing):
# area, sidewall and corner terms.
AREA_F_PER_UM2 = 70.13e-18
AREA_VJ = 0.3357
AREA_MJ = 0.3874
SIDE_F_PER_UM = 471.3008e-18
SIDE_VJ = 0.6372219
SIDE_MJ = 0.2842892
CORNER_F = 389.8354e-18 * 14.4
CORNER_VJ = 0.51
CORNER_MJ = 0.3029153


class WellError(Exception):
    """A layout or netlist that the well capacitance can't be added to."""


def junction(zero_bias, vj, mj, reverse_v):
    return zero_bias / (1 + reverse_v / vj) ** mj


def well_capacitance(area_um2, perimeter_um, reverse_v):
    if area_um2 <= 0 or perimeter_um <= 0:
        raise WellError("the well has no area")
    if reverse_v < 0:
        raise WellError(f"the well is forward biased ({reverse_v} V)")
    return (junction(AREA_F_PER_UM2 * area_um2, AREA_VJ, AREA_MJ, reverse_v)
            + junction(SIDE_F_PER_UM * perimeter_um, SIDE_VJ, SIDE_MJ, reverse_v)
            + junction(CORNER_F, CORNER_VJ, CORNER_MJ, reverse_v))


def well_geometry(gds_path):
    """Area and perimeter (um2, um) of the one n-well of the top cell."""
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise WellError(f"{gds_path}: {error}") from error
    top = layout.top_cell()
    index = layout.find_layer(*NWELL)
    if top is None or index is None:
        raise WellError(f"{gds_path}: no n-well layer")
    region = db.Region(top.begin_shapes_rec(index)).merged()
    if region.count() != 1:
        raise WellError(f"{gds_path}: {region.count()} n-wells, expected exactly one")
    scale = layout.dbu
    return region.area() * scale * scale, region.perimeter() * scale


def add_capacitor(netlist, net, farads):
    """The netlist with a capacitor from net to VSS before its .ends."""
    found = re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", netlist, re.I)
    if not found:
        raise WellError(f"net {net} is not in the netlist")
    net = found.group(0)
    ends = list(re.finditer(r"^\.ends\b.*$", netlist, re.M | re.I))
    if len(ends) != 1:
        raise WellError(f"expected one .ends in the netlist, found {len(ends)}")
    line = f"* n-well of MP from its drawn area and perimeter\nCnwell {net} VSS {farads:.4e}\n"
    at = ends[0].start()
    return netlist[:at] + line + netlist[at:]


def main(argv):
    if len(argv) != 6:
        raise WellError(__doc__.strip().splitlines()[0])
    gds_path, extracted, net, bias, output = argv[1:]
    area, perimeter = well_geometry(gds_path)
    farads = well_capacitance(area, perimeter, float(bias))
    with open(extracted) as handle:
        netlist = handle.read()
    with open(output, "w") as handle:
        handle.write(add_capacitor(netlist, net, farads))
    print(f"n-well {area:.1f} um2, {perimeter:.1f} um, {farads * 1e15:.1f} fF on {net}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (WellError, OSError, ValueError) as error:
        print(f"well_cap: {error}", file=sys.stderr)
        sys.exit(2)
