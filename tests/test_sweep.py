# ----------------------------------------------------------------------
# test_sweep.py    levels of the transistor power sweep
# ----------------------------------------------------------------------
import numpy as np
import pytest

from meas import sweep
from test_p1db import LEVELS_DBM, level_runs


def test_first_levels():
    assert sweep.levels(sweep.LEVELS) == pytest.approx(list(np.arange(-30.0, -9.0, 2.0)))


@pytest.mark.parametrize("count, done, more", [(11, True, 0), (11, False, 4), (15, False, 3),
                                               (18, False, 0), (17, False, 1)])
def test_more_levels_up_to_the_top(count, done, more):
    assert sweep.more_levels(count, done) == more
    assert sweep.levels(count + more)[-1] <= sweep.TOP_DBM


def test_compressed_once_the_gain_falls_1_db(tmp_path):
    gains = np.full(len(LEVELS_DBM), 14.0)
    gains[-3:] = [13.5, 13.2, 12.9]
    folders = level_runs(tmp_path, gains)
    assert sweep.compressed(folders)
    assert not sweep.compressed(folders[:-1])
