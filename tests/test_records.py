# ----------------------------------------------------------------------
# test_records.py    table of the model records
# ----------------------------------------------------------------------
import os

from meas import records

FIGURES = ", ".join(f"{name}={value}" for value, (name, _, _) in enumerate(records.FIGURES))


def corner(folder, name, line, curves=True):
    (folder / f"{name}.log").write_text(f"{line}\nNot a sign-off.\n")
    run = folder / name / "spec" / "model" / name
    run.mkdir(parents=True)
    if curves:
        for curve in records.CURVES:
            (run / curve).write_text("pin_dbm gain_db\n-40 16\n")


def test_every_corner_recorded(tmp_path):
    corner(tmp_path, "tt", f"model tt: {FIGURES}")
    output = tmp_path / "table.rst"
    assert records.main(str(tmp_path), ["tt"], str(output)) == 0
    assert "   * - tt\n     - 0.00\n     - 1.00" in output.read_text()
    assert os.path.isfile(tmp_path / "tt.model_p1db.txt")


def test_failed_corners_are_kept_and_fail(tmp_path):
    corner(tmp_path, "tt", f"model tt: {FIGURES}")
    corner(tmp_path, "ss_cold", "model ss_cold: the command of bench model exited with 2")
    corner(tmp_path, "ff_cold", f"model ff_cold: {FIGURES}", curves=False)
    output = tmp_path / "table.rst"
    assert records.main(str(tmp_path), ["tt", "ss_cold", "ff_cold", "ss_hot"], str(output)) == 1
    text = output.read_text()
    assert "failed: the command of bench model exited with 2" in text
    assert "failed: no model_p1db.txt" in text
    assert "failed: no log" in text


def test_garbled_figure_fails(tmp_path):
    corner(tmp_path, "tt", "model tt: ip1db_dbm=abc")
    assert records.read_log(str(tmp_path / "tt.log"), "tt")[0] is None


def test_figures_of_the_class_a_follower_fail(tmp_path):
    old = FIGURES.replace("follower_rest_ua", "i_sink_ua")
    corner(tmp_path, "tt", f"model tt: {old}")
    figures, reason = records.read_log(str(tmp_path / "tt.log"), "tt")
    assert figures is None
    assert reason == "no follower_rest_ua"


def sweep_log(folder, name, line):
    (folder / f"p1db.{name}.log").write_text(f"{line}\nNot a sign-off.\n")


def test_sweep_against_the_model(tmp_path):
    corner(tmp_path, "ss_cold", f"model ss_cold: {FIGURES}")
    sweep_log(tmp_path, "ss_cold", "p1db ss_cold: ip1db_dbm=-9.5, gain_db=12.3, model_ip1db_dbm=-8.75, "
                                    "model_error_db=0.75")
    output = tmp_path / "table.rst"
    assert records.main(str(tmp_path), ["ss_cold"], str(output), ["ss_cold"]) == 0
    text = output.read_text()
    assert "Transistor power sweep against the model" in text
    assert "     - -9.50\n     - -8.75\n     - 0.75" in text


def test_missing_sweep_fails(tmp_path):
    corner(tmp_path, "ss_cold", f"model ss_cold: {FIGURES}")
    sweep_log(tmp_path, "ss_cold", "p1db ss_cold: ip1db_dbm=-9.5, gain_db=12.3")
    output = tmp_path / "table.rst"
    assert records.main(str(tmp_path), ["ss_cold"], str(output), ["ss_cold", "tt"]) == 1
    text = output.read_text()
    assert "failed: no model_ip1db_dbm, model_error_db" in text
    assert "failed: no log" in text
