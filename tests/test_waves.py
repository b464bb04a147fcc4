from pathlib import Path

import numpy as np
import pytest

from sirocco.waves import MeasurementError, emit, read_wrdata, supply_volts, vector

CASES = Path(__file__).parent / "cases"


def test_reads_named_columns():
    waves = read_wrdata(CASES / "wrdata_good.txt")
    assert np.allclose(waves["time"], [0, 1e-11, 2e-11])
    assert np.allclose(vector(waves, "vin"), [1e-3, 2e-3, 3e-3])
    assert np.allclose(vector(waves, "clkd"), [0, 0.6, 1.2])


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_no_header.txt", "wrdata_short_row.txt",
                                  "wrdata_complex.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name)


def test_missing_file_fails():
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(CASES / "absent.txt")


def test_missing_vector_fails():
    with pytest.raises(MeasurementError, match="no vector 'q1'"):
        vector(read_wrdata(CASES / "wrdata_good.txt"), "q1")


def test_emit_refuses_nan(capsys):
    emit("codes", 16)
    assert capsys.readouterr().out == "codes = 16\n"
    with pytest.raises(MeasurementError):
        emit("codes", float("nan"))


def test_supply_from_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert supply_volts() == 1.08
    monkeypatch.setenv("SIGNOFF_VDD", "1,08")
    with pytest.raises(MeasurementError):
        supply_volts()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasurementError):
        supply_volts()
