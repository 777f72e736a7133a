from pathlib import Path

import numpy as np
import pytest

import transfer
from wrdata import MeasureError, read

CASES = Path(__file__).parent / "cases"


def sweep(full_scale, gain, offset=0.0, vin=0.4, bend=None):
    current = np.linspace(0, full_scale, 33)
    out = 0.4 + gain * current
    if bend is not None:
        out[bend:] -= 0.8 * gain * (current[1] - current[0])
    return current, {"out": out, "in": np.full(33, vin + offset), "ref": np.full(33, 0.4), "iref": np.full(33, -5e-6)}


def test_ideal_gains():
    found = transfer.figures({0: sweep(5e-6, 160e3), 1: sweep(20e-6, 40e3)})
    assert found["gain_ratio"] == pytest.approx(4.0, abs=1e-9)
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["step_ratio_min"] == pytest.approx(1.0, abs=1e-9)


def test_ratio_catches_a_doubled_gain_and_swapped_ranges():
    assert transfer.figures({0: sweep(5e-6, 320e3), 1: sweep(20e-6, 40e3)})["gain_ratio"] == pytest.approx(8.0)
    assert transfer.figures({0: sweep(20e-6, 40e3), 1: sweep(5e-6, 160e3)})["gain_ratio"] == pytest.approx(0.25)


def test_offset_has_its_sign():
    assert transfer.figures({0: sweep(5e-6, 160e3, offset=1.2e-3), 1: sweep(20e-6, 40e3)})["vos_mv"] == pytest.approx(1.2)
    assert transfer.figures({0: sweep(5e-6, 160e3, offset=-1.2e-3), 1: sweep(20e-6, 40e3)})["vos_mv"] == pytest.approx(-1.2)


@pytest.mark.parametrize("high, low, worst", [(1.01, 0.97, 3.0), (0.97, 1.01, 3.0)])
def test_gain_error_takes_the_worse_range(high, low, worst):
    found = transfer.figures({0: sweep(5e-6, 160e3 * high), 1: sweep(20e-6, 40e3 * low)})
    assert found["gain_error_pct"] == pytest.approx(worst)


@pytest.mark.parametrize("bent", [0, 1])
def test_smallest_step_in_either_range(bent):
    sweeps = {0: sweep(5e-6, 160e3), 1: sweep(20e-6, 40e3)}
    sweeps[bent] = sweep(*((5e-6, 160e3) if bent == 0 else (20e-6, 40e3)), bend=20)
    assert transfer.figures(sweeps)["step_ratio_min"] == pytest.approx(0.2, abs=0.01)


def test_falling_output_fails():
    current, columns = sweep(5e-6, 160e3)
    columns["out"] = columns["out"][::-1].copy()
    with pytest.raises(MeasureError):
        transfer.figures({0: (current, columns), 1: sweep(20e-6, 40e3)})


def test_one_range_missing_fails():
    with pytest.raises(MeasureError):
        transfer.figures({0: sweep(5e-6, 160e3)})


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "absent.txt", transfer.COLUMNS)
    with pytest.raises(MeasureError):
        read(CASES / "garbled_wrdata.txt", transfer.COLUMNS)
    with pytest.raises(MeasureError):
        read(CASES / "short_wrdata.txt", transfer.COLUMNS)


def test_main_reads_both_files(tmp_path, capsys, monkeypatch):
    for number, (full_scale, gain) in enumerate([(5e-6, 160e3), (20e-6, 40e3)]):
        current, columns = sweep(full_scale, gain)
        table = np.column_stack([column for name in transfer.COLUMNS for column in (current, columns[name])])
        np.savetxt(tmp_path / f"transfer_r{number}.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transfer.main() == 0
    assert "gain_ratio = 4\n" in capsys.readouterr().out


def test_main_fails_without_its_files(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transfer.main() == 1
    assert capsys.readouterr().out.startswith("Error:")


@pytest.mark.parametrize("reference", [0.0, 1e-9, -2e-6, 25e-6])
def test_a_dead_or_runaway_bias_fails(reference):
    current, columns = sweep(20e-6, 40e3)
    columns["iref"] = np.full(33, reference)
    with pytest.raises(MeasureError, match="bias"):
        transfer.figures({0: sweep(5e-6, 160e3), 1: (current, columns)})
