import numpy as np
import pytest

import records
import settle
from wrdata import MeasureError


def transfer(curve=0.0, points=records.POINTS):
    current = np.linspace(0, 5e-6, points)
    out = 0.4 + 160e3 * current + curve * (current / 5e-6) * (1 - current / 5e-6)
    return current, out


def test_straight_line_has_no_nonlinearity():
    lsb, inl, dnl = records.nonlinearity(*transfer())
    assert lsb == pytest.approx(0.8 / (records.POINTS - 1))
    assert np.max(np.abs(inl)) < 1e-6 and np.max(np.abs(dnl)) < 1e-6


def test_bow_gives_its_inl():
    # a bow of height h at mid-scale is h / LSB of INL there, and twice the bow is twice the INL
    lsb, inl, _ = records.nonlinearity(*transfer(curve=4e-3))
    assert np.max(inl) == pytest.approx(1e-3 / lsb, rel=1e-3)
    _, twice, _ = records.nonlinearity(*transfer(curve=8e-3))
    assert np.max(twice) == pytest.approx(2 * np.max(inl), rel=1e-6)


def test_missing_code_shows_in_dnl():
    current, out = transfer()
    out[500:] += 0.5 * 0.8 / (records.POINTS - 1)
    _, _, dnl = records.nonlinearity(current, out)
    assert np.max(dnl) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("bad", ["short", "falling", "reversed"])
def test_bad_transfer_fails(bad):
    current, out = transfer()
    if bad == "short":
        current, out = transfer(points=512)
    elif bad == "falling":
        out = out[::-1]
    else:
        current = current[::-1]
    with pytest.raises(MeasureError):
        records.nonlinearity(current, out)


def test_cycle_starts_low_and_steps_every_period():
    points = records.cycle_levels()
    assert points[0] == (0.0, 0.0)
    edges = [when for (when, level), (_, after) in zip(points, points[1:]) if level != after]
    assert len(edges) == round(records.CYCLE_LENGTH / records.CYCLE_PERIOD) - 1
    assert np.allclose(np.diff(edges), records.CYCLE_PERIOD)


def cycle(tau_rise, tau_fall):
    points = records.cycle_levels()
    time = np.arange(0, records.CYCLE_LENGTH, 5e-9)
    stimulus = np.interp(time, *zip(*points))
    out = np.full_like(time, 0.48)
    level = 0.48
    for (when, before), (_, after) in zip(points, points[1:]):
        if before == after:
            continue
        target = 0.48 + 0.64 * after
        tau = tau_rise if after > before else tau_fall
        later = time >= when + records.EDGE / 2
        out[later] = target + (level - target) * np.exp(-(time[later] - when - records.EDGE / 2) / tau)
        level = target
    return time, stimulus, out


@pytest.mark.parametrize("taus", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_cycle_settling_of_each_direction(taus):
    steps = records.cycle_settling(*cycle(*taus))
    assert len(steps) == 19
    for direction, value in steps:
        tau = taus[0] if direction > 0 else taus[1]
        assert value == pytest.approx(tau * np.log(0.64 / settle.BAND), rel=0.02)


def test_cycle_without_steps_fails():
    time, stimulus, out = cycle(100e-9, 100e-9)
    with pytest.raises(MeasureError):
        records.cycle_settling(time, np.zeros_like(stimulus), out)
