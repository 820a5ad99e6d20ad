# ----------------------------------------------------------------------
# test_benches.py    bench copies of the core against the top levels
# ----------------------------------------------------------------------
import os
import re

import pytest

from conftest import ROOT

BLOCKS = {"xstack", "xref", "xbias", "xbuffer", "xpd", "xbypass"}
ESTIMATES = {"xwoutc", "xwgn", "xwrfout", "xwpbias", "xwnbias", "xwenb", "xwstop", "xwbyp", "xwdn", "xwdp",
             "xwrfin"}
TANKS = {"ltn", "rtn", "ltp", "rtp"}


def instance_lines(path, names, prefix=""):
    """Lines of the named instances, in lower case with single spaces and
    without trailing comments, keyed by name less the prefix."""
    found = {}
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if words and words[0].lower().startswith(prefix) \
                    and words[0].lower()[len(prefix):] in names:
                found[words[0].lower()[len(prefix):]] = " ".join(words[1:]).lower()
    return found


def renamed(line, nets):
    return " ".join(nets.get(word, word) for word in line.split())


def test_core_nets_between_blocks_carry_estimates():
    """Every net that two blocks share, and RFOUT, carries a wire estimate
    that names the wire it assumes."""
    core = instance_lines("spice/himra_core.spice", BLOCKS)
    assert set(core) == BLOCKS
    users = {}
    for name, line in core.items():
        for net in line.split()[:-1]:
            users.setdefault(net, set()).add(name)
    shared = {net for net, names in users.items() if len(names) > 1} - {"vdd", "vss"}
    assert shared == {"rfin", "outc", "gn", "pbias", "nbias", "enb", "stop", "byp"}
    with open(os.path.join(ROOT, "spice/himra_core.spice")) as handle:
        estimates = {}
        for line in handle:
            words = line.split()
            if len(words) > 3 and words[3] == "cparasitic":
                assert re.search(r"\$ \d+ um of \w+", line), line
                estimates[words[1].lower()] = words[4]
    assert shared | {"rfout"} <= set(estimates)


# each loop bench breaks one loop: the bias amplifier's output (amp) from
# the rest of GN, or the buffer's feed output from BIAS
LOOP_BENCHES = [("benches/loop.sp", "xbias", "pbias nbias gn gn ", "pbias nbias amp gn "),
                ("benches/buffer_loop.sp", "xbuffer", " feed feed ", " feed bias ")]


@pytest.mark.parametrize("deck, broken, joined, probed", LOOP_BENCHES)
def test_loop_bench_wires_the_core(deck, broken, joined, probed):
    """A loop bench rebuilds himra_core with the probe in its loop, and
    nothing else changed."""
    core = instance_lines("spice/himra_core.spice", BLOCKS | ESTIMATES)
    bench = instance_lines(deck, BLOCKS | ESTIMATES)
    assert set(core) == BLOCKS | ESTIMATES and set(bench) == set(core)
    for name in core:
        expected = renamed(core[name], {"vss": "0"})
        if name == broken:
            assert joined in expected, name
            expected = expected.replace(joined, probed)
        assert bench[name] == expected, name


@pytest.mark.parametrize("deck", [bench for bench, *_ in LOOP_BENCHES])
def test_loop_bench_tanks_match_the_top(deck):
    top = instance_lines("spice/himra.spice", TANKS | {"xctn", "xctp", "xcpad"})
    bench = instance_lines(deck, TANKS | {"xctn", "xctp", "xcpad"})
    for name in top:
        assert bench[name].split()[2:] == top[name].split()[2:], name


def test_split_copy_wires_the_core():
    """The block copy on separate supplies is himra_core and himra's tanks
    with each block's VDD on its own source and the replica's return on
    its own 0 V source."""
    core = instance_lines("spice/himra_core.spice", BLOCKS)
    copy = instance_lines("benches/split_core.inc", {name[1:] for name in BLOCKS}, prefix="xs")
    assert set(copy) == {name[1:] for name in BLOCKS}
    for name in BLOCKS:
        nets = {net: "s" + net for net in core[name].split()[:-1]}
        nets.update({"vss": "0", "vdd": "s" + name[1:]})
        expected = renamed(core[name], nets)
        if name == "xbias":
            words = expected.split()
            words[5] = "srret"
            expected = " ".join(words)
        assert copy[name[1:]] == expected, name

    top = instance_lines("spice/himra.spice", TANKS)
    copy_tanks = instance_lines("benches/split_core.inc", {name[0] + "s" + name[1:] for name in TANKS})
    for name in TANKS:
        assert copy_tanks[name[0] + "s" + name[1:]].split()[2:] == top[name].split()[2:], name


def test_model_block_decks_carry_the_core_estimates():
    """The model's block decks hold himra_core's wire estimates on their
    nets, OUTC's on the follower side only, so the fitted blocks see what
    the whole LNA sees."""
    core = instance_lines("spice/himra_core.spice", ESTIMATES)
    stack = {"xwgn", "xwpbias", "xwnbias", "xwenb", "xwstop", "xwbyp", "xwdn", "xwdp", "xwrfin"}
    follower = {"xwoutc", "xwrfout", "xwpbias", "xwnbias", "xwenb", "xwstop", "xwbyp"}
    decks = {"stack.sp": stack, "stack_sweep.sp": stack, "buffer.sp": follower,
             "buffer_sweep.sp": follower, "bypass.sp": ESTIMATES}
    for deck, names in decks.items():
        found = instance_lines(f"benches/model/{deck}", ESTIMATES)
        assert set(found) == names, deck
        for name in names:
            assert found[name] == renamed(core[name], {"vss": "0"}), (deck, name)


def test_model_block_decks_carry_the_bypass_cell():
    """The bypass cell, off, sits on RFIN in the stack decks and on OUTC in
    the follower's small-signal deck, with the other side grounded, so
    each side is counted once; the bypass deck holds the whole core."""
    core = instance_lines("spice/himra_core.spice", BLOCKS)
    whole = {name: renamed(line, {"vss": "0"}) for name, line in core.items()}
    sides = {"stack.sp": {"outc": "0"}, "stack_sweep.sp": {"outc": "0"}, "buffer.sp": {"rfin": "0"}}
    for deck, grounded in sides.items():
        found = instance_lines(f"benches/model/{deck}", {"xbypass"})
        assert found["xbypass"] == renamed(whole["xbypass"], grounded), deck
    assert instance_lines("benches/model/bypass.sp", BLOCKS) == whole
