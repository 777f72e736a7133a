"""Draws the datasheet's curves from the runs that `make plots` leaves in build/signoff."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "tb"))
from margin import worst  # noqa: E402
from settle import edges  # noqa: E402
from wrdata import MeasureError, read  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RANGES = {0: "160 kOhm", 1: "40 kOhm"}
STEP_RUNS = "bolmon.sim.step/spec/step"
TYPICAL_RUNS = "bolmon.sim.transfer+loop+noise/spec"
MODEL_RUNS = "bolmon.sim.model/spec/model"
NETLIST = "extracted core"

# agreement asked of the plotted noise density with the bench's own total
NOISE_AGREEMENT = 0.01


def printed(path, name):
    """The one value printed as 'name = number' in a bench's log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: {name} is printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{path}: {name} is {value}")
    return value


def slowest(folder):
    """(corner, range, settle_us) of the longest settling over every corner and both ranges."""
    times = [(printed(Path(folder) / f"{corner}_range_sel_{number}/post.log", "settle_us"), corner, number)
             for corner in CORNERS for number in RANGES]
    value, corner, number = max(times)
    return corner, number, value


def bode(path):
    """Frequency, gain in dB, phase in degrees, and (margin, crossing) read as tb/margin.py reads them."""
    frequency, columns = read(path, ["real", "imag"])
    gain = columns["real"] + 1j * columns["imag"]
    margin, crossing, _ = worst(frequency, gain)
    return frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain))), margin, crossing


def integrated(frequency, density, low=1e3, high=1e6):
    """RMS of a noise density (per root hertz) from low to high, by the trapezoid rule."""
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return np.sqrt(np.trapezoid(density[band] ** 2, frequency[band]))


def figure(rows=1, columns=1, height=3.6, **options):
    # imported here, so that the tests of the readers run without matplotlib
    from matplotlib.figure import Figure

    fig = Figure(figsize=(6, height), dpi=100)
    return fig, fig.subplots(rows, columns, **options)


def save(fig, target):
    fig.tight_layout()
    fig.savefig(target)
    print(f"wrote {target}")


def transfer(runs, target):
    fig, axes = figure()
    for number, name in RANGES.items():
        current, columns = read(runs / TYPICAL_RUNS / f"transfer/tt/transfer_r{number}.txt", ["out", "in", "ref", "iref"])
        axes.plot(current * 1e6, columns["out"], "o-", markersize=2, label=name)
    axes.set_xlabel("photocurrent (uA)")
    axes.set_ylabel("OUT (V)")
    axes.set_title(f"DC transfer, {NETLIST}, tt")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(fig, target / "transfer.png")


def loop_gain(runs, target):
    fig, (magnitude, phase) = figure(2, 1, height=5, sharex=True)
    for number, name in RANGES.items():
        frequency, gain, degrees, margin, crossing = bode(runs / TYPICAL_RUNS / f"loop/tt_range_sel_{number}/loop_gain.txt")
        line, = magnitude.semilogx(frequency, gain, label=f"{name}: {crossing / 1e6:.2f} MHz, PM {margin:.1f} deg")
        phase.semilogx(frequency, degrees, color=line.get_color())
        magnitude.plot(crossing, 0, "o", color=line.get_color())
        phase.plot(crossing, margin - 180, "o", color=line.get_color())
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-60, 120)
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-270, 20)
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=8, title="unity crossing and phase margin", title_fontsize=8)
    magnitude.set_title(f"Loop gain, {NETLIST}, tt, mid-scale input")
    save(fig, target / "loop_gain.png")


def step(runs, target):
    corner, number, settle = slowest(runs / STEP_RUNS)
    folder = runs / MODEL_RUNS / f"{corner}_range_sel_{number}"
    if not folder.is_dir():
        raise MeasureError(f"no model run at {folder}, so the step has no model to overlay "
                           f"(run signoff sim signoff/bolmon.toml model --corner {corner})")
    traces = {}
    for kind in ("transistor", "model"):
        time, columns = read(folder / f"step_{kind}.txt", ["stim", "out"])
        found = edges(time, columns["stim"])
        if [direction for _, direction, _ in found] != [1, -1]:
            raise MeasureError(f"{folder}/step_{kind}.txt: expected one rising and one falling edge")
        traces[kind] = time, columns["out"], [when for when, _, _ in found]

    fig, axes = figure(1, 2, sharey=True)
    for kind, style, label in (("transistor", "-", f"transistors, {NETLIST}"), ("model", "--", "Verilog-A model")):
        time, out, starts = traces[kind]
        for edge, when in zip(axes, starts):
            near = (time >= when - 0.5e-6) & (time <= when + 3e-6)
            edge.plot((time[near] - when) * 1e6, out[near], style, label=label)
    for edge, name in zip(axes, ("rising", "falling")):
        edge.set_xlabel(f"time from {name} edge (us)")
        edge.grid(True, alpha=0.3)
    axes[0].set_ylabel("OUT (V)")
    axes[0].legend(fontsize=8)
    fig.suptitle(f"Full-scale step, {RANGES[number]} range, {corner}, the slowest (settles in {settle:.2f} us)", fontsize=11)
    save(fig, target / "step.png")


def noise(runs, target):
    folder = runs / TYPICAL_RUNS / "noise/tt"
    frequency, columns = read(folder / "noise_density.txt", ["density"])
    total = printed(folder / "run.log", "out_uv")
    check = 1e6 * integrated(frequency, columns["density"])
    if abs(check / total - 1) > NOISE_AGREEMENT:
        raise MeasureError(f"{folder}: the density integrates to {check:.4g} uV, the bench printed {total:.4g} uV")
    fig, axes = figure()
    axes.semilogx(frequency, columns["density"] * 1e9, label=f"1 kHz to 1 MHz: {total:.1f} uV rms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_ylim(bottom=0)
    axes.set_title(f"Output noise, 160 kOhm range, {NETLIST}, tt")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(fig, target / "noise.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="?", type=Path, default=ROOT / "build/signoff", help="signoff's output folder")
    parser.add_argument("target", nargs="?", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    parser.add_argument("--slowest", action="store_true", help="print the corner of the slowest step and stop")
    arguments = parser.parse_args()

    if arguments.slowest:
        try:
            print(slowest(arguments.runs / STEP_RUNS)[0])
        except MeasureError as error:
            print(f"Error: {error}", file=sys.stderr)
            return 1
        return 0

    # every figure is tried, so a missing run names itself and the rest are still drawn
    status = 0
    for draw in (transfer, loop_gain, noise, step):
        try:
            draw(arguments.runs, arguments.target)
        except MeasureError as error:
            print(f"Error: {draw.__name__}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
