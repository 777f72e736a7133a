from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import margin
from wrdata import MeasureError, read

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(-1, 9, 1001)


def two_pole(dc_gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(dc_gain, first, second):
    """The same loop's margin from its crossing, solved directly."""
    def excess(log_frequency):
        f = 10 ** log_frequency
        return np.log(dc_gain) - 0.5 * np.log((1 + (f / first) ** 2) * (1 + (f / second) ** 2))
    crossing = 10 ** brentq(excess, -1, 9)
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second)), crossing


def shaped(levels, phases):
    """A loop gain from log10 magnitude and phase, each linear in log10 frequency between the given points."""
    position = np.log10(FREQUENCY)
    magnitude = 10 ** np.interp(position, *zip(*levels))
    phase = np.interp(position, *zip(*phases))
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("second", [2e6, 4e6])
def test_two_pole_answer(second):
    expected, crossing = two_pole_margin(1e5, 20, second)
    found = margin.margins(FREQUENCY, two_pole(1e5, 20, second))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(expected, abs=0.2)
    assert found[0][1] == pytest.approx(crossing, rel=0.005)


def test_second_pole_moves_the_margin():
    # 52 and 66 deg: a second pole twice as far must not read the same
    low = margin.margins(FREQUENCY, two_pole(1e5, 20, 2e6))[0][0]
    high = margin.margins(FREQUENCY, two_pole(1e5, 20, 4e6))[0][0]
    assert high - low > 10


# three crossings at 1e6, 10^6.45 and 10^6.69 Hz
LEVELS = [(-1, 5), (6, 0), (6.3, -0.3), (6.6, 0.3), (7, -1), (9, -3)]


def test_worst_crossing_is_the_last():
    # phase -120, -133.5 and -140.8 deg at the three crossings
    gain = shaped(LEVELS, [(-1, 0), (2, -90), (5, -90), (7, -150), (9, -150)])
    assert [round(value, 1) for value, _ in margin.margins(FREQUENCY, gain)] == pytest.approx([60.0, 46.5, 39.2], abs=0.15)
    value, where, count = margin.worst(FREQUENCY, gain)
    assert count == 3
    assert value == pytest.approx(39.2, abs=0.15)
    assert where == pytest.approx(10 ** (6.6 + 0.3 / 1.3 * 0.4), rel=0.01)


def test_worst_crossing_is_the_first():
    # phase -115, -108.3 and -104.6 deg at the three crossings
    gain = shaped(LEVELS, [(-1, 0), (2, -90), (5, -130), (7, -100), (9, -100)])
    value, where, count = margin.worst(FREQUENCY, gain)
    assert count == 3
    assert value == pytest.approx(65.0, abs=0.15)
    assert where == pytest.approx(1e6, rel=0.01)


def test_inverted_loop_fails():
    with pytest.raises(MeasureError, match="sign"):
        margin.margins(FREQUENCY, -two_pole(1e5, 20, 4e6))


def test_right_half_plane_pair_fails():
    s = 1j * FREQUENCY
    natural = 3e6
    unstable = 1e4 / (1 + s / 100) / ((s / natural) ** 2 - s / (5 * natural) + 1)
    with pytest.raises(MeasureError, match="right-half-plane"):
        margin.margins(FREQUENCY, unstable)


def test_coarse_sweep_fails():
    coarse = np.logspace(-1, 9, 51)
    s = 1j * coarse
    natural = 3e6
    peaked = 1e4 / (1 + s / 100) / ((s / natural) ** 2 + s / (50 * natural) + 1)
    with pytest.raises(MeasureError, match="too fast"):
        margin.margins(coarse, peaked)


def test_gain_that_never_falls_fails():
    with pytest.raises(MeasureError, match="top of the sweep"):
        margin.margins(FREQUENCY, two_pole(1e12, 20, 4e9))


def test_gain_below_unity_at_the_start_fails():
    with pytest.raises(MeasureError, match="not above unity"):
        margin.margins(FREQUENCY, two_pole(0.5, 20, 4e6))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "absent.txt", ["real", "imag"])
    with pytest.raises(MeasureError):
        read(CASES / "garbled_wrdata.txt", ["real", "imag"])


def test_main(tmp_path, capsys, monkeypatch):
    gain = two_pole(1e5, 20, 4e6)
    np.savetxt(tmp_path / "loop_gain.txt", np.column_stack([FREQUENCY, gain.real, FREQUENCY, gain.imag]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["margin.py", "loop_gain.txt"])
    assert margin.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["pm_deg"]) == pytest.approx(two_pole_margin(1e5, 20, 4e6)[0], abs=0.2)
    assert printed["crossings"] == "1"


def test_main_fails_on_a_missing_file(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["margin.py", "loop_gain.txt"])
    assert margin.main() == 1
    assert "Error" in capsys.readouterr().out


# gain margin past the crossover

def test_gain_margin_of_a_falling_loop_is_read_at_the_limit():
    gain = two_pole(1e5, 20, 4e6)
    expected = -20 * np.log10(abs(two_pole(1e5, 20, 4e6, np.array([1e8]))[0]))
    assert margin.gain_margin(FREQUENCY, gain) == pytest.approx(expected, abs=0.05)


def resonant(quality, frequency=FREQUENCY):
    s = 1j * frequency
    natural = 20e6
    return 1e4 / (1 + s / 100) / ((s / natural) ** 2 + s / (quality * natural) + 1)


@pytest.mark.parametrize("quality", [5, 10])
def test_gain_margin_finds_a_resonance(quality):
    # a peak of about 0.05 Q at 20 MHz: 12 dB for Q = 5, 6 dB for Q = 10
    dense = np.logspace(7, 7.6, 200001)
    expected = -20 * np.log10(np.abs(resonant(quality, dense)).max())
    assert margin.gain_margin(FREQUENCY, resonant(quality)) == pytest.approx(expected, abs=0.1)


def test_gain_margin_doubles_with_the_peak():
    assert margin.gain_margin(FREQUENCY, resonant(5)) - margin.gain_margin(FREQUENCY, resonant(10)) == pytest.approx(6.0, abs=0.3)


def test_gain_margin_at_the_negative_real_axis():
    # three poles at 1 MHz: the phase reaches -180 deg at 1.732 MHz, where the gain is 4/8
    s = 1j * FREQUENCY
    gain = 4 / (1 + s / 1e6) ** 3
    assert margin.gain_margin(FREQUENCY, gain) == pytest.approx(20 * np.log10(2), abs=0.05)


def test_gain_margin_needs_the_whole_band():
    short = np.logspace(-1, 7.5, 851)
    with pytest.raises(MeasureError, match="below"):
        margin.gain_margin(short, two_pole(1e5, 20, 4e6, short))


def test_main_reads_every_file(tmp_path, capsys, monkeypatch):
    for name, second in (("light.txt", 2e6), ("heavy.txt", 4e6)):
        gain = two_pole(1e5, 20, second)
        np.savetxt(tmp_path / name, np.column_stack([FREQUENCY, gain.real, FREQUENCY, gain.imag]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["margin.py", "light.txt", "heavy.txt"])
    assert margin.main() == 0
    values = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.split("\n") if line.startswith("pm_deg")]
    assert values == pytest.approx([two_pole_margin(1e5, 20, 2e6)[0], two_pole_margin(1e5, 20, 4e6)[0]], abs=0.2)
