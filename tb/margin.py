"""Phase margin of a loop gain given as real and imaginary parts: the worst margin over every unity-gain crossing."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from wrdata import MeasureError, read  # noqa: E402

# largest phase change between neighbouring points that the unwrapping can follow
PHASE_STEP_DEG = 45.0

# one left-half-plane zero lifts the phase by at most 90 deg; a larger rise means right-half-plane poles
PHASE_RISE_DEG = 90.0

# top of the band searched for peaks past the crossover
PEAK_LIMIT_HZ = 100e6


def unity_crossings(frequency, magnitude):
    """Frequencies where the magnitude passes 1, interpolated in log frequency and log magnitude."""
    level = np.log(magnitude)
    above = level > 0
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = -level[index] / (level[index + 1] - level[index])
        found.append((index, fraction, np.exp(np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index]))))
    return found


def margins(frequency, gain):
    """(margin in degrees, crossing frequency) at every unity-gain crossing, phase unwrapped from the low end.

    Above the last crossing the phase is left alone: notches there do not bear on the margin."""
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies do not rise")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, not above unity")
    if magnitude[-1] >= 1:
        raise MeasureError(f"the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:g} Hz, the top of the sweep")
    crossings = unity_crossings(frequency, magnitude)
    last = crossings[-1][0] + 1
    phase = np.degrees(np.unwrap(np.angle(gain[:last + 1])))
    if abs(phase[0]) > 45:
        raise MeasureError(f"the phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz: the loop gain's sign is wrong")
    step = np.max(np.abs(np.diff(phase)))
    if step > PHASE_STEP_DEG:
        raise MeasureError(f"the phase moves by {step:.0f} deg between neighbouring points below the last crossing, too fast to unwrap")
    rise = np.max(phase - np.minimum.accumulate(phase))
    if rise > PHASE_RISE_DEG:
        raise MeasureError(f"the phase rises by {rise:.0f} deg below the last crossing, so the loop gain has right-half-plane poles and no margin can be read")
    found = []
    for index, fraction, where in crossings:
        degrees = phase[index] + fraction * (phase[index + 1] - phase[index])
        if degrees > 0:
            raise MeasureError(f"the phase is {degrees:.1f} deg at the crossing at {where:g} Hz, above 0, so no margin can be read")
        found.append((180 + degrees, where))
    return found


def gain_margin(frequency, gain, limit=PEAK_LIMIT_HZ):
    """Distance in dB from unity to the highest loop gain past the last crossover, up to limit.

    The candidates are every local peak of the magnitude, every crossing of the negative real axis and the
    magnitude at the limit, so a resonance that stays below unity still shows how close it came."""
    if frequency[-1] < limit:
        raise MeasureError(f"the sweep stops at {frequency[-1]:g} Hz, below {limit:g} Hz")
    crossings = unity_crossings(frequency, np.abs(gain))
    if not crossings:
        raise MeasureError("the loop gain never crosses unity")
    start = crossings[-1][0] + 1
    stop = np.searchsorted(frequency, limit, side="right")
    part = gain[start:stop]
    magnitude = np.abs(part)
    candidates = [np.abs(np.interp(limit, frequency[start:stop + 1], np.abs(gain[start:stop + 1])))]
    inner = np.arange(1, len(part) - 1)
    peaks = inner[(magnitude[inner] >= magnitude[inner - 1]) & (magnitude[inner] > magnitude[inner + 1])]
    candidates += list(magnitude[peaks])
    for index in np.nonzero((np.sign(part.imag[1:]) != np.sign(part.imag[:-1])) & (part.real[:-1] < 0))[0]:
        fraction = part.imag[index] / (part.imag[index] - part.imag[index + 1])
        candidates.append(magnitude[index] + fraction * (magnitude[index + 1] - magnitude[index]))
    return -20 * np.log10(max(candidates))


def worst(frequency, gain):
    """The least margin over the crossings, its frequency, and how many crossings there are."""
    found = margins(frequency, gain)
    value, where = min(found)
    return value, where, len(found)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if len(sys.argv) < 2:
        print("Error: no loop gain file given")
        return 1
    for name in sys.argv[1:]:
        try:
            frequency, columns = read(folder / name, ["real", "imag"])
            gain = columns["real"] + 1j * columns["imag"]
            value, where, count = worst(frequency, gain)
            distance = gain_margin(frequency, gain)
        except MeasureError as error:
            print(f"Error: {error}")
            return 1
        print(f"crossings = {count}")
        print(f"f_cross = {where:.6g}")
        print(f"pm_deg = {value:.6g}")
        print(f"gain_margin_db = {distance:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
