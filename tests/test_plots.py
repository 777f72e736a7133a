from pathlib import Path

import numpy as np
import pytest

import plots
from test_margin import FREQUENCY, two_pole, two_pole_margin
from wrdata import MeasureError

CASES = Path(__file__).parent / "cases"


def write_step_runs(folder, times):
    """post.log of every step run, settle_us from times[(corner, range)] or 1.0."""
    for corner in plots.CORNERS:
        for number in plots.RANGES:
            run = folder / f"{corner}_range_sel_{number}"
            run.mkdir(parents=True)
            value = times.get((corner, number), 1.0)
            (run / "post.log").write_text(f"settle_rise_us = 0.5\nsettle_fall_us = {value}\nsettle_us = {value}\n")


# printed figures

def test_printed_reads_its_own_name(tmp_path):
    (tmp_path / "run.log").write_text("iref_ua = 4.99779\nout_uv = 99.983\nNote: done\n")
    assert plots.printed(tmp_path / "run.log", "out_uv") == pytest.approx(99.983)
    assert plots.printed(tmp_path / "run.log", "iref_ua") == pytest.approx(4.99779)


@pytest.mark.parametrize("text, match", [
    ("settle_rise_us = 1.2\n", "0 times"),
    ("settle_us = 1.2\nsettle_us = 1.3\n", "2 times"),
    ("settle_us = 1.2.3\n", "not a number"),
    ("settle_us = nan\n", "nan"),
])
def test_printed_fails_unless_once_and_a_number(tmp_path, text, match):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(MeasureError, match=match):
        plots.printed(tmp_path / "post.log", "settle_us")


def test_printed_fails_on_a_missing_log(tmp_path):
    with pytest.raises(MeasureError):
        plots.printed(tmp_path / "post.log", "settle_us")


# slowest step

@pytest.mark.parametrize("first, second", [(1.53, 1.22), (1.22, 1.53)])
def test_slowest_takes_the_longer_settling(tmp_path, first, second):
    write_step_runs(tmp_path, {("ss_cold", 0): first, ("ff_hot", 1): second})
    expected = ("ss_cold", 0, first) if first > second else ("ff_hot", 1, second)
    assert plots.slowest(tmp_path) == expected


def test_slowest_reads_settle_us_not_the_rise(tmp_path):
    write_step_runs(tmp_path, {("tt", 1): 1.4})
    (tmp_path / "ss_hot_range_sel_0/post.log").write_text("settle_rise_us = 9.0\nsettle_fall_us = 1.3\nsettle_us = 1.3\n")
    assert plots.slowest(tmp_path) == ("tt", 1, 1.4)


def test_slowest_fails_on_a_missing_run(tmp_path):
    write_step_runs(tmp_path, {})
    (tmp_path / "ff_cold_range_sel_1/post.log").unlink()
    with pytest.raises(MeasureError, match="ff_cold_range_sel_1"):
        plots.slowest(tmp_path)


def test_slowest_fails_on_a_voided_run(tmp_path):
    write_step_runs(tmp_path, {})
    (tmp_path / "ss_hot_range_sel_1/post.log").write_text("Error: the output is still outside its band at the end of the window\n")
    with pytest.raises(MeasureError, match="ss_hot_range_sel_1"):
        plots.slowest(tmp_path)


# loop gain

@pytest.mark.parametrize("second", [2e6, 4e6])
def test_bode_marks_the_crossing_and_margin(tmp_path, second):
    gain = two_pole(1e5, 20, second)
    np.savetxt(tmp_path / "loop_gain.txt", np.column_stack([FREQUENCY, gain.real, FREQUENCY, gain.imag]))
    frequency, decibels, degrees, margin, crossing = plots.bode(tmp_path / "loop_gain.txt")
    expected, where = two_pole_margin(1e5, 20, second)
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(where, rel=0.005)
    assert decibels[0] == pytest.approx(100, abs=0.01)
    assert np.interp(np.log10(20), np.log10(frequency), degrees) == pytest.approx(-45, abs=0.1)
    assert degrees[-1] == pytest.approx(-180, abs=1)


def test_bode_fails_on_a_garbled_file():
    with pytest.raises(MeasureError):
        plots.bode(CASES / "garbled_wrdata.txt")


# noise

def test_integrated_white_noise():
    frequency = np.logspace(3, 6, 121)
    assert plots.integrated(frequency, np.full(121, 100e-9)) == pytest.approx(100e-9 * np.sqrt(999e3), rel=1e-9)


def test_integrated_flicker_noise():
    # 1/f power: k ln(1000) over three decades
    frequency = np.logspace(3, 6, 1201)
    assert plots.integrated(frequency, np.sqrt(1e-10 / frequency)) == pytest.approx(np.sqrt(1e-10 * np.log(1000)), rel=1e-4)


def test_integrated_keeps_to_its_band():
    frequency = np.logspace(2, 7, 201)
    density = np.where((frequency >= 1e3) & (frequency <= 1e6), 100e-9, 1e-6)
    assert plots.integrated(frequency, density) == pytest.approx(100e-9 * np.sqrt(999e3), rel=1e-9)


def test_integrated_fails_on_a_short_sweep():
    frequency = np.logspace(3, 5, 81)
    with pytest.raises(MeasureError, match="covers"):
        plots.integrated(frequency, np.full(81, 100e-9))


def noise_run(runs, printed_uv):
    folder = runs / plots.TYPICAL_RUNS / "noise/tt"
    folder.mkdir(parents=True)
    frequency = np.logspace(3, 6, 121)
    np.savetxt(folder / "noise_density.txt", np.column_stack([frequency, np.full(121, 100e-9)]))
    (folder / "run.log").write_text(f"out_uv = {printed_uv}\n")


def test_noise_fails_when_the_density_and_the_total_disagree(tmp_path):
    noise_run(tmp_path, 2 * 99.95)
    with pytest.raises(MeasureError, match="integrates"):
        plots.noise(tmp_path, tmp_path)


# step overlay

def step_file(path, delay=0.0):
    time = np.linspace(0, 11e-6, 2201)
    stimulus = np.interp(time, [0, 1e-6, 1.01e-6, 6e-6, 6.01e-6, 11e-6], [0, 0, 1, 1, 0, 0])
    out = 0.4 + 0.8 * np.interp(time - delay, time, stimulus)
    np.savetxt(path, np.column_stack([time, stimulus, time, out]))


def test_step_fails_without_the_model_run(tmp_path):
    write_step_runs(tmp_path / plots.STEP_RUNS, {("ss_cold", 0): 1.5})
    with pytest.raises(MeasureError, match="no model run .*ss_cold_range_sel_0"):
        plots.step(tmp_path, tmp_path)


def model_run_without_model(tmp_path):
    """Step runs whose slowest is ff_hot in the 40 kOhm range, and a model run there with the transistors only."""
    write_step_runs(tmp_path / plots.STEP_RUNS, {("ff_hot", 1): 1.5})
    folder = tmp_path / plots.MODEL_RUNS / "ff_hot_range_sel_1"
    folder.mkdir(parents=True)
    step_file(folder / "step_transistor.txt")
    return folder


def test_step_fails_without_the_model_file(tmp_path):
    model_run_without_model(tmp_path)
    with pytest.raises(MeasureError, match="step_model.txt"):
        plots.step(tmp_path, tmp_path)


def test_step_fails_on_a_swapped_stimulus(tmp_path):
    folder = model_run_without_model(tmp_path)
    time, stimulus, _, out = np.loadtxt(folder / "step_transistor.txt", unpack=True)
    np.savetxt(folder / "step_model.txt", np.column_stack([time, 1 - stimulus, time, out]))
    with pytest.raises(MeasureError, match="step_model.txt: expected one rising"):
        plots.step(tmp_path, tmp_path)


# corner for the model bench

def test_main_prints_the_slowest_corner(tmp_path, capsys, monkeypatch):
    write_step_runs(tmp_path / plots.STEP_RUNS, {("ss_hot", 1): 1.7, ("ss_cold", 0): 1.6})
    monkeypatch.setattr("sys.argv", ["plots.py", str(tmp_path), "--slowest"])
    assert plots.main() == 0
    assert capsys.readouterr().out == "ss_hot\n"


def test_main_fails_without_step_runs(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["plots.py", str(tmp_path), "--slowest"])
    assert plots.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "Error" in captured.err
