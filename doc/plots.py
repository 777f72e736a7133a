"""Draws the datasheet's curves from the typical-corner runs that `make benches` leaves in build/."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).parents[1]
RUNS = ROOT / "build/signoff/bolmon.sim.transfer+loop+ota+step+noise+startup/spec"
RANGES = {0: "160 kOhm", 1: "40 kOhm"}


def columns(path, count):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * count:
        sys.exit(f"{path}: expected {count} vectors")
    return table[:, 0], [table[:, 1 + 2 * index] for index in range(count)]


def figure():
    fig, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / name)
    plt.close(fig)


def finish(fig, axes, xlabel, title, name):
    """Labels a plot of OUT against xlabel, one line per range, and saves it."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel("OUT (V)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(fig, name)


def bode(path):
    """Frequency, gain in dB and unwrapped phase in degrees, from a file of real and imaginary parts."""
    frequency, (real, imaginary) = columns(path, 2)
    gain = real + 1j * imaginary
    return frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def loop_gain():
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for number, name in RANGES.items():
        frequency, gain, degrees = bode(RUNS / f"loop/tt_range_sel_{number}/loop_gain.txt")
        magnitude.semilogx(frequency, gain, label=f"loop, {name}")
        phase.semilogx(frequency, degrees, label=f"loop, {name}")
    for end in ("light", "heavy"):
        frequency, gain, degrees = bode(RUNS / f"ota/tt/ota_{end}.txt")
        magnitude.semilogx(frequency, gain, "--", label=f"OTA, {end} load")
        phase.semilogx(frequency, degrees, "--", label=f"OTA, {end} load")
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_ylim(-40, 120)
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-200, 20)
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=8)
    magnitude.set_title("Loop gain and OTA gain, schematic, tt")
    save(fig, "loop_gain.png")


def step():
    fig, axes = figure()
    for number, name in RANGES.items():
        time, (stimulus, out) = columns(RUNS / f"step/tt_range_sel_{number}/step.txt", 2)
        axes.plot(time * 1e6, out, label=name)
    finish(fig, axes, "time (us)", "Full-scale photocurrent step, schematic, tt", "step.png")


def transfer():
    fig, axes = figure()
    for number, name in RANGES.items():
        current, (out, *_) = columns(RUNS / f"transfer/tt/transfer_r{number}.txt", 4)
        axes.plot(current * 1e6, out, "o-", markersize=2, label=name)
    finish(fig, axes, "photocurrent (uA)", "DC transfer, schematic, tt", "transfer.png")


def noise():
    fig, axes = figure()
    frequency, (density,) = columns(RUNS / "noise/tt/noise_density.txt", 1)
    axes.loglog(frequency, density * 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("Output noise density, 160 kOhm range, schematic, tt")
    axes.grid(True, which="both", alpha=0.3)
    save(fig, "noise.png")


if __name__ == "__main__":
    noise()
    loop_gain()
    step()
    transfer()
