"""Model bench: characterises the core at the corner, fits the Verilog-A model and compares its step, overload
recovery and loop with the transistors'."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.linalg import eig
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).parent))
from margin import margins  # noqa: E402
from settle import edges, settle_times, settling  # noqa: E402
from wrdata import MeasureError, read  # noqa: E402

BENCHES = Path(__file__).parent
TWO_PI = 2 * np.pi

# photodiode and wire of the benches
PHOTODIODE_C = 5e-12
PHOTODIODE_R = 50e6
WIRE_C = 50e-15

# the fit's band: the loop crosses over at 2 to 10 MHz, and above 100 MHz the OTA's phase wraps
FIT_LOW_HZ = 10.0
FIT_HIGH_HZ = 100e6

STRING_FIT_HIGH_HZ = 30e6

OTA_NAMES = ["a0", "f1", "fz", "qz", "fp", "qp", "fr", "fa"]
STRING_NAMES = ["cf", "cb", "rsw", "cspread"]

# the string's own capacitance is spread over this many sections
STRING_SECTIONS = 4

# OUT after the inner nodes, the sense node and IN in the load's nodal matrices
OUT_NODE = STRING_SECTIONS + 1
OUTPUT_NAMES = ["g0", "g1", "fo1", "fo2", "co"]


# ---------------------------------------------------------------- equations of the model

def ota_response(params, frequency):
    """Gm r0 = A0 / (1 + s/w1) * zero pair / pole pair * (1 - s/wr) / (1 + s/wa), as in model/bolmon.va."""
    s = 1j * TWO_PI * np.asarray(frequency, dtype=float)
    w1, wz, wp, wr, wa = (TWO_PI * params[name] for name in ("f1", "fz", "fp", "fr", "fa"))
    zeros = 1 + s / (params["qz"] * wz) + (s / wz) ** 2
    poles = 1 + s / (params["qp"] * wp) + (s / wp) ** 2
    return params["a0"] / (1 + s / w1) * zeros / poles * (1 - s / wr) / (1 + s / wa)


def output_admittance(params, frequency):
    """Yo = g0 + g1 (s/wo1) / ((1 + s/wo1) (1 + s/wo2)) + s co, as in model/bolmon.va."""
    s = 1j * TWO_PI * np.asarray(frequency, dtype=float)
    wo1, wo2 = TWO_PI * params["fo1"], TWO_PI * params["fo2"]
    return params["g0"] + params["g1"] * (s / wo1) / ((1 + s / wo1) * (1 + s / wo2)) + s * params["co"]


def load_network(string, load=0.0, gate=0.0, output=None):
    """Nodal conductance and capacitance matrices (G, C) of the string with its force gate, the photodiode and a
    capacitance load at OUT, with OUT after the string's nodes; with output, the OTA's output admittance too, its
    two states after OUT. The string is STRING_SECTIONS equal sections of rf / STRING_SECTIONS with cspread /
    STRING_SECTIONS at each inner node, and cf across the whole, as in model/bolmon.va."""
    inner = STRING_SECTIONS - 1
    sense, node_in, out = inner, inner + 1, OUT_NODE
    size = out + 1 + (2 if output else 0)
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))

    def branch(matrix, first, second, value):
        matrix[first, first] += value
        if second is not None:
            matrix[second, second] += value
            matrix[first, second] -= value
            matrix[second, first] -= value

    section = STRING_SECTIONS / string["rf"]
    chain = [out, *range(inner), sense]
    for first, second in zip(chain[:-1], chain[1:]):
        branch(conductance, first, second, section)
    for node in range(inner):
        branch(capacitance, node, None, string["cspread"] / STRING_SECTIONS)
    branch(capacitance, out, sense, string["cf"])
    branch(capacitance, sense, None, string["cb"] + gate)
    branch(conductance, sense, node_in, 1 / string["rsw"])
    branch(conductance, node_in, None, 1 / PHOTODIODE_R)
    branch(capacitance, node_in, None, PHOTODIODE_C)
    branch(capacitance, out, None, load)

    # Yo as in model/bolmon.va: l is OUT's low-pass at wo1, w the band-pass of OUT - l at wo2
    if output:
        low, band = out + 1, out + 2
        conductance[out, out] += output["g0"]
        conductance[out, band] += output["g1"]
        capacitance[out, out] += output["co"]
        conductance[low, low], conductance[low, out] = 1, -1
        capacitance[low, low] = 1 / (TWO_PI * output["fo1"])
        conductance[band, band], conductance[band, out], conductance[band, low] = 1, -1, 1
        capacitance[band, band] = 1 / (TWO_PI * output["fo2"])
    return conductance, capacitance


def string_network(string, frequency, gate=0.0):
    """V(sense) / V(out) with the sense node carrying only its capacitance and the gate, and the admittance that
    the string, its force gate and the photodiode present at OUT, with OUT driven at 1 V."""
    s = 1j * TWO_PI * np.asarray(frequency, dtype=float)[:, None, None]
    conductance, capacitance = load_network(string, gate=gate)
    matrix = conductance + s * capacitance
    rest, out = slice(0, -1), -1
    voltage = np.linalg.solve(matrix[:, rest, rest], -matrix[:, rest, out][..., None])[..., 0]
    into = matrix[:, out, out] + np.einsum("fi,fi->f", matrix[:, out, rest], voltage)
    return voltage[:, STRING_SECTIONS - 1], into


def load_admittance(string, sampling, frequency):
    """Admittance at OUT of the string with the sense node open, the photodiode, the sampling capacitor and its wire."""
    s = 1j * TWO_PI * np.asarray(frequency, dtype=float)
    return string_network(string, frequency)[1] + s * (sampling + WIRE_C)


def loaded_gain(ota, string, sampling, frequency):
    """The model's OTA gain on its load, Gm / (Yo + Yload)."""
    return ota_response(ota, frequency) / ota["r0"] / (output_admittance(ota, frequency) + load_admittance(string, sampling, frequency))


def string_beta(string, frequency, gate=0.0):
    """V(sense) / V(out) of the string with its force gate and the photodiode, and the OTA's gate at the sense node."""
    return string_network(string, frequency, gate)[0]


def pair_roots(frequency, quality):
    """The two roots in rad/s of 1 + s / (Q w) + (s / w)^2, w = 2 pi frequency."""
    return np.roots([1 / (TWO_PI * frequency) ** 2, 1 / (quality * TWO_PI * frequency), 1])


def natural_frequencies(conductance, capacitance):
    """The finite roots in rad/s of det(G + s C) = 0."""
    scale = 1 / np.max(np.abs(np.hstack([conductance, capacitance])), axis=1)
    roots = eig(scale[:, None] * conductance, -scale[:, None] * capacitance, right=False)
    return roots[np.isfinite(roots)]


def poles_and_zeros(ota, string, sampling):
    """Poles and zeros in rad/s of the loaded gain Gm / (Yo + Yload): those of Gm, then the natural frequencies of
    OUT's node left open (poles of its impedance) and grounded (its zeros)."""
    conductance, capacitance = load_network(string, sampling + WIRE_C, output=ota)
    kept = [index for index in range(len(conductance)) if index != OUT_NODE]
    poles = [-TWO_PI * ota["f1"], *pair_roots(ota["fp"], ota["qp"]), -TWO_PI * ota["fa"],
             *natural_frequencies(conductance, capacitance)]
    zeros = [*pair_roots(ota["fz"], ota["qz"]), TWO_PI * ota["fr"],
             *natural_frequencies(conductance[np.ix_(kept, kept)], capacitance[np.ix_(kept, kept)])]
    return cancel(np.array(poles), np.array(zeros))


def cancel(poles, zeros, tolerance=1e-9):
    """Poles and zeros less the pairs that cancel exactly, such as the states of a branch that OUT does not reach."""
    poles, zeros = list(poles), list(zeros)
    for pole in list(poles):
        match = [zero for zero in zeros if abs(zero - pole) <= tolerance * abs(pole)]
        if match:
            poles.remove(pole)
            zeros.remove(match[0])
    return np.array(poles), np.array(zeros)


def doublets(ota, string, sampling):
    """The two poles of the loaded gain nearest the zero pair, lower first, each as (pole Hz, pole Q, nearest zero
    Hz). The zero pair is the one that the double pole-zero cancellation sets against them."""
    poles, zeros = poles_and_zeros(ota, string, sampling)
    centre = np.log(TWO_PI * ota["fz"])
    nearest = sorted(poles, key=lambda pole: abs(np.log(abs(pole)) - centre))[:2]
    found = []
    for pole in sorted(nearest, key=abs):
        zero = min(zeros, key=lambda zero: abs(np.log(abs(zero) / abs(pole))))
        found.append((abs(pole) / TWO_PI, abs(pole) / (2 * abs(pole.real)), abs(zero) / TWO_PI))
    return found


# ---------------------------------------------------------------- fits

def finite(residual):
    """A fit's residual with the points that a trial step sent to infinity counted as far off, not as NaN."""
    return np.nan_to_num(residual, nan=1e3, posinf=1e3, neginf=-1e3)


def fit_ota(frequency, gain):
    """OTA parameters from its response on its load, fitted in log magnitude and phase from 10 Hz to 100 MHz."""
    band = (frequency >= FIT_LOW_HZ) & (frequency <= FIT_HIGH_HZ)
    if band.sum() < 50:
        raise MeasureError("too few points in the OTA's fit band")
    frequency, gain = frequency[band], gain[band]
    a0 = abs(gain[0])
    if a0 <= 1:
        raise MeasureError(f"the OTA's low-frequency gain is {a0:.3g}, below unity")
    dominant = frequency[np.argmax(np.abs(gain) < a0 / np.sqrt(2))]

    def residual(logs):
        ratio = ota_response(dict(zip(OTA_NAMES, np.exp(logs))), frequency) / gain
        return finite(np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)]))

    best = None
    # the pairs may be complex or split into real roots, so the fit starts from a small grid
    for zero_hz in (2e6, 5e6, 1e7):
        for spread in (1.5, 3.0):
            for quality in (0.5, 1.0):
                for rhp_hz in (3e7, 1e8):
                    start = np.log([a0, dominant, zero_hz, quality, zero_hz * spread, quality, rhp_hz, 3 * rhp_hz])
                    try:
                        result = least_squares(residual, start, method="trf", max_nfev=2000)
                    except (ValueError, FloatingPointError):
                        continue
                    if np.isfinite(result.cost) and (best is None or result.cost < best.cost):
                        best = result
    if best is None:
        raise MeasureError("the OTA fit did not converge from any start")
    params = dict(zip(OTA_NAMES, np.exp(best.x)))
    error = residual(best.x)
    params["fit_db"] = float(20 / np.log(10) * np.max(np.abs(error[: len(frequency)])))
    params["fit_deg"] = float(np.degrees(np.max(np.abs(error[len(frequency):]))))
    return params


def fit_output(frequency, admittance):
    """Output admittance parameters, fitted in log magnitude and phase from 1 Hz to 100 MHz."""
    band = (frequency >= 1.0) & (frequency <= FIT_HIGH_HZ)
    if band.sum() < 50:
        raise MeasureError("too few points in the output admittance's fit band")
    frequency, admittance = frequency[band], admittance[band]
    if admittance[0].real <= 0:
        raise MeasureError(f"the OTA's output conductance reads {admittance[0].real:.3g} S")

    def residual(logs):
        ratio = output_admittance(dict(zip(OUTPUT_NAMES, np.exp(logs))), frequency) / admittance
        return finite(np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)]))

    middle = float(np.median(np.abs(admittance[(frequency > 1e4) & (frequency < 1e6)])))
    best = None
    for low_hz in (1e2, 1e3):
        for high_hz in (3e6, 1e7):
            start = np.log([admittance[0].real, middle, low_hz, high_hz, 3e-12])
            result = least_squares(residual, start, method="trf", max_nfev=2000)
            if np.isfinite(result.cost) and (best is None or result.cost < best.cost):
                best = result
    error = residual(best.x)
    params = dict(zip(OUTPUT_NAMES, np.exp(best.x)))
    params["output_fit_db"] = float(20 / np.log(10) * np.max(np.abs(error[: len(frequency)])))
    return params


def fit_resistance(current, across):
    """Rf and its voltage coefficient from the string's voltage at each current, I = V / (rf (1 + vc V)).

    To second order V = V0 + rf I + vc rf^2 I^2, where V0 is what the string shows at zero current."""
    if len(current) < 4 or np.any(np.diff(current) <= 0):
        raise MeasureError("expected four or more rising currents")
    curve, slope, _ = np.polyfit(current, across, 2)
    if slope <= 0:
        raise MeasureError(f"the string reads {slope:.3g} Ohm")
    return slope, curve / slope ** 2


def fit_string(frequency, beta, rf):
    """Cf, the sense node's capacitance, the force gate's resistance and the string's spread capacitance, from
    V(sense) / V(out) with the sense node open."""
    band = (frequency >= 1e3) & (frequency <= STRING_FIT_HIGH_HZ)
    if band.sum() < 20:
        raise MeasureError("too few points in the string's fit band")
    frequency, beta = frequency[band], beta[band]

    def residual(logs):
        string = {"rf": rf, **dict(zip(STRING_NAMES, np.exp(logs)))}
        ratio = string_beta(string, frequency) / beta
        return finite(np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)]))

    result = least_squares(residual, np.log([1e-12, 0.1e-12, 700.0, 0.3e-12]), method="trf")
    error = residual(result.x)
    fitted = dict(zip(STRING_NAMES, np.exp(result.x)))
    fitted["string_fit_db"] = float(20 / np.log(10) * np.max(np.abs(error[: len(frequency)])))
    fitted["string_fit_deg"] = float(np.degrees(np.max(np.abs(error[len(frequency):]))))
    return fitted


# pulses at INN in the OTA bench: start, width and amplitude
PULSE_WIDTH = 80e-9
PULSES = [(0.3e-6 + 0.5e-6 * index, amplitude) for index, amplitude in enumerate([0.01, -0.01, 0.04, -0.04, 0.12, -0.12])]
PULSE_SETTLE = 0.35e-6
RAIL_STEPS = (3.3e-6, 4.8e-6, 6.3e-6, 7.8e-6)

# 900 mV at INN for 20 us saturates the inner stages at the high rail, then at the low one; each ends with a ramp
# that drives OUT off its rail
DEEP_RELEASES = (28e-6, 51e-6)
DEEP_WINDOW = 3e-6

# OUT has left a rail once it is this far from it
RAIL_LEFT = 0.05


def compression(amplitude, linear):
    """Large-signal gain over small-signal gain of a tanh pair with the given linear range."""
    return np.tanh(amplitude / linear) * linear / amplitude


def linear_range(time, out):
    """The input pair's linear range for each sign of the input, from the OTA's output move after each pulse.

    The loop is open, so the move is the first stage's charge on Cc1 and scales as tanh(v / linear)."""
    moves = {}
    for start, amplitude in PULSES:
        before = np.interp(start - 10e-9, time, out)
        after = np.interp(start + PULSE_WIDTH + PULSE_SETTLE, time, out)
        moves[amplitude] = (before - after) / amplitude
    found = {}
    for sign, name in ((-1, "rise"), (1, "fall")):
        small = moves[sign * 0.01]
        if small <= 0:
            raise MeasureError(f"a 10 mV pulse moves the output the wrong way ({small:.3g})")
        ratios = np.array([moves[sign * level] / small for level in (0.04, 0.12)])
        if np.any(ratios <= 0) or np.any(ratios > 1.1):
            raise MeasureError(f"the {name} pulses give gain ratios {ratios}, neither a compression nor a pair")

        def residual(logs):
            linear = np.exp(logs[0])
            return [compression(level, linear) / compression(0.01, linear) - ratio for level, ratio in zip((0.04, 0.12), ratios)]

        # bounded to 5 mV to 2 V, since a pair that hardly compresses leaves the fit flat
        found[name] = float(np.exp(least_squares(residual, [np.log(0.05)], bounds=(np.log(5e-3), np.log(2.0))).x[0]))
    return found["rise"], found["fall"]


def rails(time, out):
    """The output levels at the end of the steps that drive it low and then high."""
    low = np.interp(RAIL_STEPS[1] - 10e-9, time, out)
    high = np.interp(RAIL_STEPS[2] - 10e-9, time, out)
    if high - low < 0.5:
        raise MeasureError(f"the output swings only from {low:.3g} to {high:.3g} V")
    return low, high


def current_limits(time, held, out, node_in, resistance):
    """The OTA's source and sink limits with OUT held at mid-scale, from the current into the holding source at the
    end of the steps that drive OUT low and then high. The string's current, OUT - IN over its resistance, is
    added back, since the OTA carries it besides the holding source's."""
    total = held + (out - node_in) / resistance
    sink = -np.interp(RAIL_STEPS[1] - 10e-9, time, total)
    source = np.interp(RAIL_STEPS[2] - 10e-9, time, total)
    if sink <= 0 or source <= 0:
        raise MeasureError(f"the held output reads {source:.3g} A of source and {sink:.3g} A of sink limit")
    return source, sink


def rail_delays(time, out, low, high):
    """Time from each step that drives OUT off a rail until it is RAIL_LEFT away: the low and high rails after
    1.5 us there, then the high and low rails after 20 us of overload."""
    found = []
    for start, stop, away in ((RAIL_STEPS[1], RAIL_STEPS[2], out - low), (RAIL_STEPS[2], RAIL_STEPS[3], high - out),
                              (DEEP_RELEASES[0], DEEP_RELEASES[0] + DEEP_WINDOW, high - out),
                              (DEEP_RELEASES[1], DEEP_RELEASES[1] + DEEP_WINDOW, out - low)):
        window = (time > start) & (time < stop) & (away > RAIL_LEFT)
        if not window.any():
            raise MeasureError(f"OUT does not leave its rail within {1e6 * (stop - start):.2g} us of the step at {1e6 * start:.3g} us")
        index = np.argmax(window)
        fraction = (RAIL_LEFT - away[index - 1]) / (away[index] - away[index - 1])
        found.append(time[index - 1] + fraction * (time[index] - time[index - 1]) - start)
    return found


def recovery_us(path):
    """Settling after the overload's release, from its 50 % point until OUT stays within the band."""
    time, columns = read(path, ["stim", "out", "in"])
    found = edges(time, columns["stim"])
    if [direction for _, direction, _ in found] != [1, -1]:
        raise MeasureError(f"{path.name}: expected one rise into the overload and one release")
    return 1e6 * settling(time, columns["out"], found[1][0], time[-1])


def clamp_levels(path):
    """OUT and IN just before the overload's release."""
    time, columns = read(path, ["stim", "out", "in"])
    release = edges(time, columns["stim"])[-1][2]
    return float(np.interp(release - 0.1e-6, time, columns["out"])), float(np.interp(release - 0.1e-6, time, columns["in"]))


def loop_margin(path):
    """Worst phase margin and its crossover of a loop gain written as real and imaginary parts."""
    frequency, columns = read(path, ["re", "im"])
    return min(margins(frequency, columns["re"] + 1j * columns["im"]))


# ---------------------------------------------------------------- runs

def deck(source, header, netlist):
    """A bench deck with the corner's header and the cells' netlist in place of its includes of project netlists.

    The header's parameters are repeated before .end, because ngspice keeps the last .param of a name."""
    lines = [line for line in Path(source).read_text().splitlines() if not line.lower().startswith(".include ../")]
    if lines[-1].lower() != ".end":
        raise MeasureError(f"{source} does not end with .end")
    params = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:-1], *params, ".end"]) + "\n"


def simulate(folder, name, text):
    """Runs one deck in the run folder; any ngspice error or bench Error line fails the bench."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()]
    if code or bad:
        raise MeasureError(f"{name}: ngspice returned {code}: {bad[:3]}")
    return text


def model_card(ota, string):
    names = OTA_NAMES + ["r0"] + OUTPUT_NAMES + ["vout_op", "vos", "linear_rise", "linear_fall", "headroom_low",
                                                "headroom_high", "isource", "isink", "sat_low", "sat_high", "cin"]
    ota_line = " ".join(f"{name}={ota[name]:.6g}" for name in names)
    string_line = " ".join(f"{name}={string[name]:.6g}" for name in ["rf", "rf_vc", "vin_min"] + STRING_NAMES)
    return f".model ota bolmon_ota {ota_line}\n.model string bolmon_string {string_line}\n"


def settle_us(path):
    time, columns = read(path, ["stim", "out"])
    return [1e6 * value for value in settle_times(time, columns["stim"], columns["out"])]


def error_pct(model, transistors):
    """Relative error of one of the model's times or frequencies against the transistors'."""
    if transistors <= 0:
        raise MeasureError(f"the transistors' figure reads {transistors:g}")
    return 100 * abs(model - transistors) / transistors


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


def small_signal(folder):
    """The string and the OTA's small-signal fits, and the model's own figures from them."""
    frequency, ac = read(folder / "ota_ac.txt", ["gain_re", "gain_im", "beta_re", "beta_im", "gate_re", "gate_im"])
    probed, zout = read(folder / "ota_zout.txt", ["out_re", "out_im", "probe_re", "probe_im"])
    if len(probed) != len(frequency) or np.any(probed != frequency):
        raise MeasureError("the two AC sweeps of the OTA do not share their frequencies")
    gain = ac["gain_re"] + 1j * ac["gain_im"]
    total = 1 / (zout["out_re"] + 1j * zout["out_im"])
    sampling = float(np.median((-(zout["probe_re"] + 1j * zout["probe_im"]) / (1j * TWO_PI * frequency)).real))
    gate = (ac["gate_re"] + 1j * ac["gate_im"]) / (1j * TWO_PI * frequency)

    current, dc = read(folder / "string_dc.txt", ["out", "sense", "in", "ref"])
    string = {}
    string["rf"], string["rf_vc"] = fit_resistance(current, dc["out"] - dc["sense"])
    used = current > 0.1 * current.max()
    gate_dc = float(np.median((dc["sense"][used] - dc["in"][used]) / current[used]))
    string.update(fit_string(frequency, ac["beta_re"] + 1j * ac["beta_im"], string["rf"]))

    # output admittance left once the load is taken away, then the transadmittance on the DC load r0
    # The transadmittance is fitted against the gain times the fitted admittance, so that errors of the
    # two fits near the dominant pole cancel in the loaded gain rather than leave a slow doublet.
    ota = {"vos": float(dc["sense"][0] - dc["ref"][0])}
    load = load_admittance(string, sampling, frequency)
    ota.update(fit_output(frequency, total - load))
    ota["r0"] = 1 / total[0].real
    ota.update(fit_ota(frequency, gain * (output_admittance(ota, frequency) + load) * ota["r0"]))
    ota["cin"] = float(np.median(gate.real[(frequency >= 1e5) & (frequency <= 1e7)]))

    loaded = loaded_gain(ota, string, sampling, frequency)
    ota_margin, ota_crossing = min(margins(frequency, loaded))
    figures = {
        "model_a0_db": 20 * np.log10(ota["a0"]), "model_loaded_a0_db": 20 * np.log10(abs(loaded[0])),
        "model_f1_hz": ota["f1"], "model_fz_mhz": ota["fz"] / 1e6, "model_qz": ota["qz"],
        "model_fp_mhz": ota["fp"] / 1e6, "model_qp": ota["qp"], "model_fr_mhz": ota["fr"] / 1e6,
        "model_fa_mhz": ota["fa"] / 1e6,
    }
    for number, (pole, quality, zero) in enumerate(doublets(ota, string, sampling), 1):
        figures[f"model_doublet{number}_pole_mhz"] = pole / 1e6
        figures[f"model_doublet{number}_pole_q"] = quality
        figures[f"model_doublet{number}_zero_mhz"] = zero / 1e6
    figures.update({
        "model_fit_db": ota["fit_db"], "model_fit_deg": ota["fit_deg"], "model_r0_kohm": ota["r0"] / 1e3,
        "model_g1_us": ota["g1"] * 1e6, "model_co_pf": ota["co"] * 1e12, "model_output_fit_db": ota["output_fit_db"],
        "sampling_pf": sampling * 1e12, "model_vos_mv": 1e3 * ota["vos"], "model_cin_pf": ota["cin"] * 1e12,
        "model_rf_kohm": string["rf"] / 1e3, "model_cf_pf": string["cf"] * 1e12, "model_cb_pf": string["cb"] * 1e12,
        "model_rsw_ohm": string["rsw"], "force_gate_dc_ohm": gate_dc, "model_cspread_pf": string["cspread"] * 1e12,
        "model_string_fit_db": string["string_fit_db"], "model_string_fit_deg": string["string_fit_deg"],
        "model_ota_crossover_mhz": ota_crossing / 1e6, "model_ota_pm_deg": ota_margin,
    })
    return ota, string, figures


def transistors(folder, bench, header, netlist):
    """One of the project's benches on the transistors, its record renamed beside the model's."""
    written = {"step": "step.txt", "overload": "overload.txt", "loop": "loop_gain.txt"}[bench]
    simulate(folder, f"{bench}_transistor", deck(BENCHES / f"{bench}.sp", header, netlist))
    (folder / written).rename(folder / written.replace(".txt", "_transistor.txt"))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"Error: {missing} is not set or not a number; the model bench runs under signoff")
        return 1

    # the transistors' OTA on its load and their string, then the small-signal fits; a failure here voids the run
    try:
        simulate(folder, "ota", deck(BENCHES / "model/ota.sp", header, netlist))
        simulate(folder, "string", deck(BENCHES / "model/string.sp", header, netlist))
        ota, string, figures = small_signal(folder)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    show(figures)

    # large signal: the pair's linear range, the rails, the current limits and IN's clamp
    try:
        transistors(folder, "overload", header, netlist)
        time, tran = read(folder / "ota_tran.txt", ["drive", "out"])
        ota["linear_rise"], ota["linear_fall"] = linear_range(time, tran["out"])
        low, high = rails(time, tran["out"])
        ota["headroom_low"], ota["headroom_high"] = low, vdd - high
        ota["vout_op"] = float(tran["out"][0])

        # the inner stages' saturation: first the delay after 20 us on a rail beyond the delay after 1.5 us
        low_short, high_short, high_long, low_long = rail_delays(time, tran["out"], low, high)
        ota["sat_low"], ota["sat_high"] = max(low_long - low_short, 0.0), max(high_long - high_short, 0.0)
        time, hold = read(folder / "ota_hold.txt", ["held", "out", "in"])
        ota["isource"], ota["isink"] = current_limits(time, hold["held"], hold["out"], hold["in"], string["rf"] + string["rsw"])
        out_clamp, string["vin_min"] = clamp_levels(folder / "overload_transistor.txt")

        # then the model on the same steps, its delays after 20 us set to the transistors'
        (folder / "params.spice").write_text(model_card(ota, string))
        simulate(folder, "rails_model", deck(BENCHES / "model/rails.sp", header, netlist))
        time, tran = read(folder / "rails_model.txt", ["drive", "out"])
        _, _, model_high, model_low = rail_delays(time, tran["out"], low, high)
        ota["sat_low"] = max(ota["sat_low"] + low_long - model_low, 0.0)
        ota["sat_high"] = max(ota["sat_high"] + high_long - model_high, 0.0)
    except (MeasureError, OSError) as error:
        print(f"note: the model's large-signal terms cannot be fitted, so it is not run: {error}")
        return 0
    show({"model_linear_rise_mv": ota["linear_rise"] * 1e3, "model_linear_fall_mv": ota["linear_fall"] * 1e3,
          "model_headroom_low_v": ota["headroom_low"], "model_headroom_high_v": ota["headroom_high"],
          "model_isource_ua": ota["isource"] * 1e6, "model_isink_ua": ota["isink"] * 1e6,
          "model_sat_low_ns": ota["sat_low"] * 1e9, "model_sat_high_ns": ota["sat_high"] * 1e9,
          "overload_out_v": out_clamp, "overload_in_v": string["vin_min"]})

    # the model on the same three benches
    # A model run that fails, or a figure that can't be read, leaves its rows not measured, while the OTA's own
    # figures above still stand.
    (folder / "params.spice").write_text(model_card(ota, string))
    comparisons = [
        ("step", lambda: [max(settle_us(folder / f"step_{side}.txt")) for side in ("transistor", "model")],
         lambda circuit, behaviour: {"settle_transistor_us": circuit, "settle_model_us": behaviour,
                                         "settle_error_pct": error_pct(behaviour, circuit)}),
        ("overload", lambda: [recovery_us(folder / f"overload_{side}.txt") for side in ("transistor", "model")],
         lambda circuit, behaviour: {"recovery_transistor_us": circuit, "recovery_model_us": behaviour,
                                         "recovery_error_pct": error_pct(behaviour, circuit),
                                         "overload_out_model_v": clamp_levels(folder / "overload_model.txt")[0]}),
        ("loop", lambda: [loop_margin(folder / f"loop_gain_{side}.txt") for side in ("transistor", "model")],
         lambda circuit, behaviour: {
             "loop_pm_transistor_deg": circuit[0], "loop_pm_model_deg": behaviour[0],
             "loop_pm_error_deg": behaviour[0] - circuit[0],
             "loop_crossover_transistor_mhz": circuit[1] / 1e6, "loop_crossover_model_mhz": behaviour[1] / 1e6,
             "loop_crossover_error_pct": error_pct(behaviour[1], circuit[1])}),
    ]
    for bench, measure, figures in comparisons:
        try:
            if not (folder / f"{bench}_transistor.log").exists():
                transistors(folder, bench, header, netlist)
            simulate(folder, f"{bench}_model", deck(BENCHES / f"model/{bench}.sp", header, netlist))
            show(figures(*measure()))
        except (MeasureError, OSError) as error:
            print(f"note: the model's {bench} is not compared: {error}")
    return 0


if __name__ == "__main__":
    # a fit's trial steps reach extreme values, and numpy's warnings would land among the printed figures
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        sys.exit(main())
