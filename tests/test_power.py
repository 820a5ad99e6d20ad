# ----------------------------------------------------------------------
# test_power.py    supply power after enable, and dead circuits
# ----------------------------------------------------------------------
import numpy as np
import pytest

from conftest import write_table, write_values
from meas import power
from meas.spicedata import MeasurementError

VDD = 1.2


SPLIT = {"split_stack_a": 7e-4, "split_ref_a": 2e-5, "split_bias_a": 1.2e-4,
         "split_buffer_a": 5.6e-4, "split_pd_a": 1e-9, "split_bypass_a": 1e-9}


NOMINAL_LIB = ".lib /kit/models/cornerMOSlv.lib mos_tt\n"
MISMATCH_LIB = ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n"


def enable_trace(folder, stack_on, supply_on, supply_off=20e-9, steps=3201, split=SPLIT,
                 lib=NOMINAL_LIB):
    (folder / "run.sp").write_text("* run at tt\n" + lib)
    write_values(folder / "op_split.txt", split)
    time = np.linspace(0, 3.2e-6, steps)
    on = time > 0.25e-6
    stack = np.where(on, stack_on, 0.0)
    supply = np.where(on, supply_on, supply_off)
    write_table(folder / "tran.txt", [("time", time), ("supply_a", supply),
                                      ("supply_w", VDD * supply), ("stack_a", stack)])


def test_known_power(tmp_path):
    write_values(tmp_path / "op_live.txt", {"stack_a": 7e-4, "supply_a": 1.4e-3})
    enable_trace(tmp_path, 7e-4, 1.4e-3)
    figures = power.measure(str(tmp_path))
    assert figures["power_mw"] == pytest.approx(1.68, rel=1e-6)
    assert figures["stack_ua"] == pytest.approx(700.0)
    assert figures["standby_ua"] == pytest.approx(0.02)
    assert figures["stack_supply_ua"] == pytest.approx(700.0)
    assert figures["ref_supply_ua"] == pytest.approx(20.0)
    assert figures["bias_supply_ua"] == pytest.approx(120.0)
    assert figures["buffer_supply_ua"] == pytest.approx(560.0)
    assert figures["pd_supply_ua"] == pytest.approx(0.001)
    assert figures["buffer_ratio"] == pytest.approx(28.0)


def test_flat_zero_trace_fails(tmp_path):
    write_values(tmp_path / "op_live.txt", {"stack_a": 7e-4, "supply_a": 1.4e-3})
    enable_trace(tmp_path, 0.0, 0.0, supply_off=0.0)
    with pytest.raises(MeasurementError, match="live operating point"):
        power.measure(str(tmp_path))


def test_half_started_fails(tmp_path):
    write_values(tmp_path / "op_live.txt", {"stack_a": 7e-4, "supply_a": 1.4e-3})
    enable_trace(tmp_path, 0.55 * 7e-4, 1.0e-3)
    with pytest.raises(MeasurementError, match="live operating point"):
        power.measure(str(tmp_path))


def test_short_run_fails(tmp_path):
    write_values(tmp_path / "op_live.txt", {"stack_a": 7e-4, "supply_a": 1.4e-3})
    time = np.linspace(0, 2.5e-6, 100)
    write_table(tmp_path / "tran.txt", [("time", time), ("supply_a", time * 0 + 1e-3),
                                        ("supply_w", time * 0 + 1.2e-3), ("stack_a", time * 0 + 7e-4)])
    with pytest.raises(MeasurementError, match="does not cover"):
        power.measure(str(tmp_path))


def test_garbled_operating_point(tmp_path):
    (tmp_path / "op_live.txt").write_text("stack_a = oops\n")
    enable_trace(tmp_path, 7e-4, 1.4e-3)
    with pytest.raises(MeasurementError):
        power.measure(str(tmp_path))


def test_split_that_does_not_add_up_fails(tmp_path):
    """A block copy whose reference never started draws far less than the LNA."""
    write_values(tmp_path / "op_live.txt", {"stack_a": 7e-4, "supply_a": 1.4e-3})
    enable_trace(tmp_path, 7e-4, 1.4e-3, split=dict(SPLIT, split_buffer_a=1e-9, split_bias_a=1e-9))
    with pytest.raises(MeasurementError, match="block copy"):
        power.measure(str(tmp_path))


def test_split_above_the_total_fails(tmp_path):
    write_values(tmp_path / "op_live.txt", {"stack_a": 7e-4, "supply_a": 1.0e-3})
    enable_trace(tmp_path, 7e-4, 1.0e-3)
    with pytest.raises(MeasurementError, match="block copy"):
        power.measure(str(tmp_path))


def test_missing_split(tmp_path):
    write_values(tmp_path / "op_live.txt", {"stack_a": 7e-4, "supply_a": 1.4e-3})
    enable_trace(tmp_path, 7e-4, 1.4e-3)
    (tmp_path / "op_split.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        power.measure(str(tmp_path))


def test_mismatch_sample_skips_the_split(tmp_path):
    write_values(tmp_path / "op_live.txt", {"stack_a": 7e-4, "supply_a": 1.4e-3})
    enable_trace(tmp_path, 7e-4, 1.4e-3, split=dict(SPLIT, split_stack_a=9e-4),
                 lib=MISMATCH_LIB)
    figures = power.measure(str(tmp_path))
    assert figures["power_mw"] == pytest.approx(1.68, rel=1e-6)
    assert "stack_supply_ua" not in figures
    assert "buffer_ratio" not in figures


def test_dead_reference_fails_the_ratio(tmp_path):
    """A copy whose reference draws nothing gives no ratio."""
    write_values(tmp_path / "op_live.txt", {"stack_a": 7e-4, "supply_a": 1.4e-3})
    enable_trace(tmp_path, 7e-4, 1.4e-3,
                 split=dict(SPLIT, split_ref_a=0.0, split_stack_a=7.2e-4))
    with pytest.raises(MeasurementError, match="reference draws"):
        power.measure(str(tmp_path))


def test_garbled_split_fails(tmp_path):
    write_values(tmp_path / "op_live.txt", {"stack_a": 7e-4, "supply_a": 1.4e-3})
    enable_trace(tmp_path, 7e-4, 1.4e-3)
    (tmp_path / "op_split.txt").write_text("split_buffer_a = 5.6e-4\nsplit_ref_a = ??\n")
    with pytest.raises(MeasurementError):
        power.measure(str(tmp_path))


def test_missing_run_deck_fails(tmp_path):
    write_values(tmp_path / "op_live.txt", {"stack_a": 7e-4, "supply_a": 1.4e-3})
    enable_trace(tmp_path, 7e-4, 1.4e-3)
    (tmp_path / "run.sp").unlink()
    with pytest.raises(MeasurementError):
        power.measure(str(tmp_path))
