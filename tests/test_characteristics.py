# ----------------------------------------------------------------------------
# test_characteristics.py  datasheet table generator
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("characteristics", ROOT / "doc" / "characteristics.py")
characteristics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characteristics)


@pytest.mark.parametrize("numbers", [[20.2, 25.2], [25.2, 20.2]])
def test_worst_of_a_lower_bound(numbers):
    assert characteristics.worst({"min": 18}, numbers) == 20.2


@pytest.mark.parametrize("numbers", [[-12.4, 15.0], [15.0, -12.4]])
def test_worst_of_two_bounds(numbers):
    assert characteristics.worst({"min": -50, "max": 50}, numbers) == 15.0


def test_limit_text():
    assert characteristics.limit_text({"min": -50, "max": 50, "unit": "mV"}) == "at least -50, at most 50 mV"


def test_missing_and_garbled_runs(tmp_path):
    with pytest.raises(SystemExit):
        characteristics.main(tmp_path, "no run")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nconversion_gain,tt_27C_1v80,abc,dB,schematic\n")
    with pytest.raises(SystemExit):
        characteristics.main(tmp_path, "garbled run")
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nconversion_gain,tt_27C_1v80,22.8,dB,schematic\n")
    with pytest.raises(SystemExit):
        characteristics.main(tmp_path, "run with rows missing")
