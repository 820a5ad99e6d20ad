# ----------------------------------------------------------------------
# test_benches.py    the loop bench's own wiring against the top levels
# ----------------------------------------------------------------------
import os
import re

from conftest import ROOT


def instance_lines(path, names):
    """Lines of the named instances, in lower case with single spaces."""
    found = {}
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() in names:
                found[words[0].lower()] = " ".join(words).lower()
    return found


def test_loop_bench_wires_the_core():
    """The loop bench rebuilds himra_core with the probe between the
    amplifier output (amp) and the rest of GN, and nothing else changed."""
    blocks = {"xstack", "xref", "xbias", "xbuffer", "xpd"}
    core = instance_lines("spice/himra_core.spice", blocks)
    bench = instance_lines("benches/loop.sp", blocks)
    assert set(core) == blocks and set(bench) == blocks
    for name in blocks:
        expected = re.sub(r"\bvss\b", "0", core[name])
        if name == "xbias":
            expected = expected.replace(" gn gn ", " amp gn ")
        assert bench[name] == expected, name


def test_loop_bench_tanks_match_the_top():
    parts = {"ltn", "rtn", "ltp", "rtp", "xcpad"}
    top = instance_lines("spice/himra.spice", parts)
    bench = instance_lines("benches/loop.sp", parts)
    for name in parts:
        values = top[name].split()[3:]
        assert bench[name].split()[3:] == values, name
