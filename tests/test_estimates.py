# ----------------------------------------------------------------------
# test_estimates.py    drain, input and inductor estimates in the netlists
# ----------------------------------------------------------------------
import os
import re

import pytest

from conftest import ROOT
from meas import netlist

WIRE = re.compile(r"\$ \d+ um of \w+, \d+ um wide, ")


def estimates(path):
    """The cparasitic lines of a file by name: nodes, value in F and the
    comment beside them."""
    found = {}
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            code, _, comment = line.partition("$")
            words = code.split()
            if len(words) == 5 and words[3].lower() == "cparasitic":
                key, _, value = words[4].partition("=")
                assert key.lower() == "c", line
                found[words[0].upper()] = (words[1].upper(), words[2].upper(),
                                           netlist.parse_value(value, words[0]), "$" + comment)
    return found


# The routes stand in himra_core until the core is drawn and extracted,
# and the inductors' own capacitance stays in himra.
@pytest.mark.parametrize("name, net", [("XWDN", "DN"), ("XWDP", "DP"), ("XWRFIN", "RFIN")])
def test_route_estimates_until_the_core_is_drawn(name, net):
    found = estimates("spice/himra_core.spice")
    assert name in found
    plus, minus, farads, comment = found[name]
    assert (plus, minus) == (net, "VSS")
    assert 1e-15 <= farads <= 100e-15
    assert WIRE.match(comment), comment


@pytest.mark.parametrize("name, net, rail", [("XCTN", "DN", "VDD"), ("XCTP", "DP", "VSS")])
def test_each_inductor_carries_its_capacitance(name, net, rail):
    found = estimates("spice/himra.spice")
    assert name in found
    plus, minus, farads, _ = found[name]
    assert (plus, minus) == (net, rail)
    assert 45e-15 <= farads <= 85e-15
