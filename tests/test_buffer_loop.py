# ----------------------------------------------------------------------
# test_buffer_loop.py    buffer feed loop on a loop with a known gain
# ----------------------------------------------------------------------
import pytest

from meas import buffer_loop, loop
from meas.spicedata import MeasurementError
from test_loop import known_loop


def renamed(folder):
    """The loop bench's tables under the feed's node names."""
    for name in ("voltage.txt", "current.txt"):
        path = folder / name
        path.write_text(path.read_text().replace("v(amp)", "v(feed)").replace("v(gn)", "v(bias)"))


def test_known_loop_gain(tmp_path):
    known_loop(tmp_path)
    expected = loop.measure(str(tmp_path))
    renamed(tmp_path)
    figures = buffer_loop.measure(str(tmp_path))
    for name in ("pm_deg", "crossover_mhz", "dc_gain_db"):
        assert figures[name] == pytest.approx(expected[name])


def test_positive_feedback_fails(tmp_path):
    known_loop(tmp_path, sign=-1.0)
    renamed(tmp_path)
    with pytest.raises(MeasurementError, match="not negative"):
        buffer_loop.measure(str(tmp_path))


def test_loop_bench_tables_fail(tmp_path):
    """The bias loop's node names are not the feed's."""
    known_loop(tmp_path)
    with pytest.raises(MeasurementError):
        buffer_loop.measure(str(tmp_path))
