"""Long records on the Verilog-A model: the 1024-point transfer curve and a 1 ms power-control cycle in each range."""

import argparse
import datetime
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from model import simulate  # noqa: E402
from settle import BAND, settling  # noqa: E402
from wrdata import MeasureError, read  # noqa: E402

ROOT = Path(__file__).parents[1]
FULL_SCALE = {0: 5e-6, 1: 20e-6}
RANGES = {0: "160 kOhm", 1: "40 kOhm"}
POINTS = 1024
SETTLE_LIMIT_US = 2.0

# power-control cycle: the photocurrent steps between 10 % and 90 % of full scale every 50 us for 1 ms
CYCLE_LOW = 0.1
CYCLE_HIGH = 0.9
CYCLE_PERIOD = 50e-6
CYCLE_LENGTH = 1e-3
EDGE = 10e-9

DECK = """* {title}
.include header.spice
.include {params}
.param ifs={full_scale}
nota ref sense out vdd 0 ota
nstring out sense in string
vsup vdd 0 {{vdd}}
vref refsrc 0 0.4
rref refsrc ref 1k
cpd in 0 5p
rpd in 0 50meg
xcs out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire out 0 50f
{source}
.control
pre_osdi {osdi}
{analysis}
.endc
.end
"""


def nonlinearity(current, out):
    """Integral and differential nonlinearity in LSB (the end-point line's span over POINTS - 1 steps)."""
    if len(current) != POINTS:
        raise MeasureError(f"expected {POINTS} points, found {len(current)}")
    if np.any(np.diff(current) <= 0):
        raise MeasureError("the photocurrent does not rise")
    span = out[-1] - out[0]
    if span <= 0:
        raise MeasureError(f"the output falls by {-span:.3g} V over the range")
    lsb = span / (POINTS - 1)
    line = out[0] + (current - current[0]) / (current[-1] - current[0]) * span
    inl = (out - line) / lsb
    dnl = np.diff(out) / lsb - 1
    return lsb, inl, dnl


def cycle_levels():
    """PWL points of the cycle's stimulus (0 at 10 % of full scale, 1 at 90 %), starting low."""
    points = [(0.0, 0.0)]
    level = 0.0
    when = CYCLE_PERIOD
    while when < CYCLE_LENGTH - 1e-12:
        points.append((when, level))
        level = 1.0 - level
        points.append((when + EDGE, level))
        when += CYCLE_PERIOD
    points.append((CYCLE_LENGTH, level))
    return points


def cycle_settling(time, stimulus, out):
    """Settling time of every step of the cycle after the first, from the edge's 50 % point, each with its direction."""
    middle = stimulus > 0.5
    edges = np.nonzero(middle[1:] != middle[:-1])[0]
    if len(edges) < 2:
        raise MeasureError("the cycle has fewer than two steps")
    found = []
    for number, index in enumerate(edges):
        start = time[index] + (0.5 - stimulus[index]) / (stimulus[index + 1] - stimulus[index]) * (time[index + 1] - time[index])
        stop = time[edges[number + 1]] if number + 1 < len(edges) else time[-1]
        found.append((1 if middle[index + 1] else -1, settling(time, out, start, stop - EDGE)))
    return found


def record(run, osdi):
    """Both long records on the model fitted in one model-bench run folder."""
    range_sel = int(run.name.rsplit("_", 1)[1])
    full_scale = FULL_SCALE[range_sel]
    params = run / "params.spice"
    for needed in (params, run / "header.spice"):
        if not needed.exists():
            raise MeasureError(f"{needed} is missing: run the model bench first")
    common = {"params": params.name, "full_scale": f"{full_scale:g}", "osdi": osdi}

    step = full_scale / (POINTS - 1)
    simulate(run, "record_transfer", DECK.format(
        title="record_transfer: the model's transfer curve", source="ipd in 0 dc 0",
        analysis=f"dc ipd 0 {full_scale:.9g} {step:.9g}\nwrdata record_transfer.txt v(out)", **common))
    current, columns = read(run / "record_transfer.txt", ["out"])
    lsb, inl, dnl = nonlinearity(current, columns["out"])

    pwl = " ".join(f"{when:.9g} {level:g}" for when, level in cycle_levels())
    simulate(run, "record_cycle", DECK.format(
        title="record_cycle: the model in a 1 ms power-control cycle",
        source=f"vstim stim 0 pwl({pwl})\ngpd in 0 stim 0 {{ifs * {CYCLE_HIGH - CYCLE_LOW:g}}}\nibase in 0 {{ifs * {CYCLE_LOW:g}}}",
        analysis=f"tran 5n {CYCLE_LENGTH:g} 0 5n\nwrdata record_cycle.txt v(stim) v(out)", **common))
    time, columns = read(run / "record_cycle.txt", ["stim", "out"])
    steps = cycle_settling(time, columns["stim"], columns["out"])
    rises = [value * 1e6 for direction, value in steps if direction > 0]
    falls = [value * 1e6 for direction, value in steps if direction < 0]
    return {
        "range": RANGES[range_sel], "lsb_uv": lsb * 1e6, "inl": float(np.max(np.abs(inl))), "dnl": float(np.max(np.abs(dnl))),
        "steps": len(steps), "rise_us": max(rises), "fall_us": max(falls),
    }


def table(rows):
    header = ["Corner", "Range", "LSB (uV)", "INL (LSB)", "DNL (LSB)", "Steps", "Rise (us)", "Fall (us)", "Settling"]
    body = [[row["corner"], row["range"], f"{row['lsb_uv']:.1f}", f"{row['inl']:.4f}", f"{row['dnl']:.4f}", str(row["steps"]),
             f"{row['rise_us']:.3f}", f"{row['fall_us']:.3f}", "met" if max(row["rise_us"], row["fall_us"]) <= SETTLE_LIMIT_US else "missed"]
            for row in rows]
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(line, widths)) for line in body]
    return lines + [rule]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="the model bench's run folders, <corner>_range_sel_<n>")
    parser.add_argument("output", type=Path)
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--osdi", type=Path, default=ROOT / "build/model/bolmon.osdi")
    options = parser.parse_args()
    if not options.osdi.exists():
        print(f"Error: {options.osdi} is missing: run make model")
        return 1

    rows, failures = [], []
    for corner in options.corners.split(","):
        for range_sel in RANGES:
            run = options.runs / f"{corner}_range_sel_{range_sel}"
            try:
                rows.append({"corner": corner, **record(run, options.osdi.resolve())})
            except MeasureError as error:
                failures.append(f"{corner}, {RANGES[range_sel]}: {error}")

    text = [
        ".. Generated by tb/records.py (make records); do not edit.",
        "",
        "Long records on the model",
        "=========================",
        "",
        f"Written on {datetime.date.today():%Y-%m-%d} from the model bench's fits at {options.corners.replace(',', ', ')},",
        "each made by `signoff sim signoff/bolmon.toml model` on the extracted core (C only) with the bias cells from schematic.",
        f"The transfer curve has {POINTS} points from zero to full scale. INL is against the end-point line and both",
        "nonlinearities are in LSB of that line. The power-control cycle steps the photocurrent between 10 % and 90 % of",
        f"full scale every {CYCLE_PERIOD * 1e6:g} us for {CYCLE_LENGTH * 1e3:g} ms, with {EDGE * 1e9:g} ns edges, and each step's settling to",
        f"{BAND * 1e3:g} mV is read from its 50 % point. The worst step of each direction is given.",
        "",
        "The model's transfer carries the string's resistance with its voltage coefficient, the offset and the OTA's",
        "finite gain, each fitted to the transistors at the corner. Any other nonlinearity of the transistors is not in",
        "it, so the transfer bench's 32 points on the transistors stay the check of monotonicity.",
        "",
        *table(rows),
        "",
    ]
    if failures:
        text += ["Records that did not run:", ""] + [f"- {failure}" for failure in failures] + [""]
    options.output.write_text("\n".join(text))
    for failure in failures:
        print(f"Error: {failure}")
    return 1 if failures or any(max(row["rise_us"], row["fall_us"]) > SETTLE_LIMIT_US for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
