from pathlib import Path

import numpy as np
import pytest

import settle
from wrdata import MeasureError, read

CASES = Path(__file__).parent / "cases"


def waveform(tau_rise, tau_fall, swing=0.8, delay=0.0):
    """A stimulus with edges at 1 us and 6 us, and an output that settles exponentially after each."""
    time = np.linspace(0, 11e-6, 22001)
    stimulus = np.interp(time, [0, 1e-6, 1.01e-6, 6e-6, 6.01e-6, 11e-6], [0, 0, 1, 1, 0, 0])
    out = np.full_like(time, 0.4)
    rising = time > 1.005e-6 + delay
    out[rising] = 0.4 + swing * (1 - np.exp(-(time[rising] - 1.005e-6 - delay) / tau_rise))
    high = 0.4 + swing * (1 - np.exp(-(6.005e-6 - 1.005e-6 - delay) / tau_rise))
    falling = time > 6.005e-6 + delay
    out[falling] = 0.4 + (high - 0.4) * np.exp(-(time[falling] - 6.005e-6 - delay) / tau_fall)
    return time, stimulus, out


def expected(tau, swing=0.8):
    return tau * np.log(swing / settle.BAND)


def test_single_pole_answer():
    rise, fall = settle.settle_times(*waveform(100e-9, 100e-9))
    assert rise == pytest.approx(expected(100e-9), rel=0.01)
    assert fall == pytest.approx(expected(100e-9), rel=0.01)


@pytest.mark.parametrize("taus", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_each_edge_is_its_own(taus):
    rise, fall = settle.settle_times(*waveform(*taus))
    assert rise == pytest.approx(expected(taus[0]), rel=0.01)
    assert fall == pytest.approx(expected(taus[1]), rel=0.01)


def test_delay_counts_from_the_input_edge():
    rise, _ = settle.settle_times(*waveform(100e-9, 100e-9, delay=300e-9))
    assert rise == pytest.approx(300e-9 + expected(100e-9), rel=0.01)


def test_swapped_edges_fail():
    time, stimulus, out = waveform(100e-9, 100e-9)
    with pytest.raises(MeasureError):
        settle.settle_times(time, 1 - stimulus, out)


def test_unsettled_output_fails():
    with pytest.raises(MeasureError):
        settle.settle_times(*waveform(1.5e-6, 100e-9))


@pytest.mark.parametrize("bump, settled", [(1e-3, 4e-6 - 1.005e-6), (0.6e-3, None)])
def test_band_is_0p8_mv(bump, settled):
    time, stimulus, out = waveform(100e-9, 100e-9)
    out = out + np.where((time > 3e-6) & (time < 4e-6), bump, 0)
    rise, _ = settle.settle_times(time, stimulus, out)
    assert rise == pytest.approx(settled or expected(100e-9), rel=0.01)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "absent.txt", ["stim", "out"])
    with pytest.raises(MeasureError):
        read(CASES / "garbled_wrdata.txt", ["stim", "out"])


def test_main(tmp_path, capsys, monkeypatch):
    time, stimulus, out = waveform(100e-9, 150e-9)
    np.savetxt(tmp_path / "step.txt", np.column_stack([time, stimulus, time, out]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["settle_us"]) == pytest.approx(1e6 * expected(150e-9), rel=0.01)


def test_main_fails_without_its_file(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 1
    assert capsys.readouterr().out.startswith("Error:")


def test_window_ends_where_the_next_edge_starts():
    # the output starts to fall with the stimulus, 5 ns before its 50 % point
    time, stimulus, out = waveform(100e-9, 100e-9, delay=-5e-9)
    rise, fall = settle.settle_times(time, stimulus, out)
    assert rise == pytest.approx(expected(100e-9) - 5e-9, rel=0.01)
    assert fall == pytest.approx(expected(100e-9) - 5e-9, rel=0.01)
