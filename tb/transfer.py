"""Figures of the transfer bench: offset, gain ratio, gain error and monotonicity."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from wrdata import MeasureError, read  # noqa: E402

COLUMNS = ["out", "in", "ref", "iref"]
IREF_RANGE = (2.5e-6, 10e-6)
NOMINAL = {0: 160e3, 1: 40e3}


def slope(current, out, full_scale):
    """Least-squares transimpedance over 10 to 90 % of full scale."""
    inside = (current >= 0.1 * full_scale * (1 - 1e-9)) & (current <= 0.9 * full_scale * (1 + 1e-9))
    if inside.sum() < 3:
        raise MeasureError("fewer than three points between 10 and 90 % of full scale")
    return np.polyfit(current[inside], out[inside], 1)[0]


def step_ratio(out):
    """Smallest output step over the mean step, along a sweep that rises in current."""
    steps = np.diff(out)
    mean = steps.mean()
    if mean <= 0:
        raise MeasureError("the output does not rise with the input current")
    return steps.min() / mean


def figures(sweeps):
    """sweeps: {range: (current, {column: values})} for ranges 0 (160 kOhm) and 1 (40 kOhm)."""
    if set(sweeps) != {0, 1}:
        raise MeasureError("both ranges are needed")
    gains, ratios = {}, {}
    for number, (current, columns) in sweeps.items():
        reference = np.abs(columns["iref"])
        if reference.min() < IREF_RANGE[0] or reference.max() > IREF_RANGE[1]:
            raise MeasureError(f"range {number}: the bias is not running (reference current {reference.min():.3g} to {reference.max():.3g} A)")
        if not np.all(np.diff(current) > 0):
            raise MeasureError(f"range {number}: the current does not rise along the sweep")
        gains[number] = slope(current, columns["out"], current[-1])
        ratios[number] = step_ratio(columns["out"])
    current, columns = sweeps[0]
    if abs(current[0]) > 1e-15:
        raise MeasureError("the 160 kOhm sweep does not start at zero current")
    return {
        "vos_mv": 1e3 * (columns["in"][0] - columns["ref"][0]),
        "gain_ratio": gains[0] / gains[1],
        "gain_error_pct": 100 * max(abs(gains[number] / NOMINAL[number] - 1) for number in NOMINAL),
        "step_ratio_min": min(ratios.values()),
        "rt_high_kohm": gains[0] / 1e3,
        "rt_low_kohm": gains[1] / 1e3,
        "iref_ua": 1e6 * np.abs(sweeps[0][1]["iref"][0]),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path(sys.argv[1])
    try:
        found = figures({number: read(folder / f"transfer_r{number}.txt", COLUMNS) for number in (0, 1)})
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
