"""Settling time of the step bench: from each input edge's 50 % point until OUT stays in its band."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from wrdata import MeasureError, read  # noqa: E402

BAND = 0.8e-3


def crossings(time, stimulus, level):
    """Times where the stimulus crosses a level, each with its direction (+1 rising, -1 falling)."""
    above = stimulus > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - stimulus[index]) / (stimulus[index + 1] - stimulus[index])
        found.append((time[index] + fraction * (time[index + 1] - time[index]), 1 if above[index + 1] else -1))
    return found


def edges(time, stimulus):
    """Each edge as (50 % time, direction, time at which the stimulus first left its old level by 0.1 %)."""
    low, high = stimulus.min(), stimulus.max()
    if high - low <= 0:
        raise MeasureError("the stimulus never moves")
    middle = crossings(time, stimulus, 0.5 * (low + high))
    starts = {+1: crossings(time, stimulus, low + 1e-3 * (high - low)), -1: crossings(time, stimulus, high - 1e-3 * (high - low))}
    found = []
    for when, direction in middle:
        before = [start for start, way in starts[direction] if way == direction and start <= when]
        found.append((when, direction, before[-1] if before else when))
    return found


def settling(time, out, start, stop, band=BAND):
    """Time after start at which out last leaves the band around its last value before stop."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise MeasureError(f"too few points between {start:g} and {stop:g} s")
    when, value = time[window], out[window]
    final = value[-1]
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(value):
        raise MeasureError("the output is still outside its band at the end of the window")
    # the band edge crossing between the last point outside and the next one
    edge = final + np.sign(value[last] - final) * band
    fraction = (edge - value[last]) / (value[last + 1] - value[last])
    settled = when[last] + fraction * (when[last + 1] - when[last]) - start
    if settled > 0.8 * (stop - start):
        raise MeasureError(f"settling took {settled:g} s of a {stop - start:g} s window, so the final value is in doubt")
    return settled


def settle_times(time, stimulus, out):
    """Settling after the rising and the falling edge. Each window ends where the next edge starts to move."""
    found = edges(time, stimulus)
    directions = [direction for _, direction, _ in found]
    if directions != [1, -1]:
        raise MeasureError(f"expected one rising and one falling edge, found {directions}")
    stops = [found[1][2], time[-1]]
    return [settling(time, out, start, stop) for (start, _, _), stop in zip(found, stops)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path(sys.argv[1])
    try:
        time, columns = read(folder / "step.txt", ["stim", "out"])
        rise, fall = settle_times(time, columns["stim"], columns["out"])
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    print(f"settle_rise_us = {rise * 1e6:.6g}")
    print(f"settle_fall_us = {fall * 1e6:.6g}")
    print(f"settle_us = {max(rise, fall) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
