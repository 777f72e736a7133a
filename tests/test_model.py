import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import model
from wrdata import MeasureError

ROOT = Path(__file__).parents[1]
FREQUENCY = np.logspace(0, np.log10(300e6), 851)

# a transadmittance and an output admittance like the core's at tt in the 160 kOhm range
OTA = {"a0": 1.8e5, "f1": 900.0, "fz": 5.5e6, "qz": 0.9, "fp": 25e6, "qp": 0.25, "fr": 84e6, "fa": 100e6}
OUTPUT = {"g0": 1.1e-5, "g1": 1.7e-4, "fo1": 900.0, "fo2": 5.5e6, "co": 4e-12}
STRING = {"rf": 160e3, "rf_vc": 0.0, "cf": 1.29e-12, "cb": 0.07e-12, "rsw": 680.0, "cspread": 0.55e-12}


def test_ota_fit_recovers_its_response():
    target = model.ota_response(OTA, FREQUENCY)
    fitted = model.fit_ota(FREQUENCY, target)
    band = FREQUENCY <= model.FIT_HIGH_HZ
    ratio = model.ota_response(fitted, FREQUENCY[band]) / target[band]
    assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < 0.01
    assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 0.1
    assert fitted["a0"] == pytest.approx(OTA["a0"], rel=1e-3)


def test_ota_fit_sees_a_halved_gain():
    fitted = model.fit_ota(FREQUENCY, 0.5 * model.ota_response(OTA, FREQUENCY))
    assert fitted["a0"] == pytest.approx(0.5 * OTA["a0"], rel=1e-3)


def test_ota_fit_refuses_a_dead_amplifier():
    with pytest.raises(MeasureError):
        model.fit_ota(FREQUENCY, np.full(len(FREQUENCY), 0.5 + 0j))


def test_output_fit_recovers_its_admittance():
    fitted = model.fit_output(FREQUENCY, model.output_admittance(OUTPUT, FREQUENCY))
    for name in ("g0", "g1", "co"):
        assert fitted[name] == pytest.approx(OUTPUT[name], rel=0.01)
    assert fitted["output_fit_db"] < 0.01


def test_output_fit_refuses_a_negative_conductance():
    with pytest.raises(MeasureError):
        model.fit_output(FREQUENCY, -model.output_admittance(OUTPUT, FREQUENCY))


def test_loaded_gain_is_the_transadmittance_over_the_admittance():
    ota = {**OTA, **OUTPUT, "r0": 1 / (OUTPUT["g0"] + 1e-8)}
    gain = model.loaded_gain(ota, STRING, 2e-12, np.array([1.0]))
    load = model.load_admittance(STRING, 2e-12, np.array([1.0]))
    assert abs(gain[0]) == pytest.approx(OTA["a0"] / ota["r0"] / abs(OUTPUT["g0"] + load[0]), rel=1e-3)


def test_string_fit_recovers_its_elements():
    beta = model.string_beta(STRING, FREQUENCY)
    fitted = model.fit_string(FREQUENCY, beta, STRING["rf"])
    for name in ("cf", "rsw", "cspread"):
        assert fitted[name] == pytest.approx(STRING[name], rel=1e-2)
    assert fitted["string_fit_db"] < 0.01 and fitted["string_fit_deg"] < 0.1


def test_string_fit_sees_a_doubled_feedback_capacitor():
    fitted = model.fit_string(FREQUENCY, model.string_beta({**STRING, "cf": 2 * STRING["cf"]}, FREQUENCY), STRING["rf"])
    assert fitted["cf"] == pytest.approx(2 * STRING["cf"], rel=1e-2)


def test_string_at_low_frequency_is_its_dc_divider():
    beta, into = model.string_network(STRING, np.array([0.01]))
    total = STRING["rf"] + STRING["rsw"] + model.PHOTODIODE_R
    assert beta[0].real == pytest.approx((STRING["rsw"] + model.PHOTODIODE_R) / total, rel=1e-6)
    assert into[0].real == pytest.approx(1 / total, rel=1e-6)


def test_resistance_and_its_voltage_coefficient():
    current = np.linspace(0, 5e-6, 9)
    resistance, coefficient = 160e3, -0.02
    across = -1e-4 + resistance * current + coefficient * resistance ** 2 * current ** 2
    fitted, slope = model.fit_resistance(current, across)
    assert fitted == pytest.approx(resistance, rel=1e-6)
    assert slope == pytest.approx(coefficient, rel=1e-4)
    assert model.fit_resistance(current, 2 * across)[0] == pytest.approx(2 * resistance, rel=1e-6)


def test_resistance_needs_rising_currents():
    with pytest.raises(MeasureError):
        model.fit_resistance(np.linspace(5e-6, 0, 9), np.linspace(0.8, 0, 9))


def pulse_response(rise, fall):
    """The output of an open-loop tanh pair after each pulse: it moves by gain * linear * tanh(v / linear)."""
    time = np.linspace(0, 6.3e-6, 6301)
    out = np.full_like(time, 0.8)
    level = 0.8
    for start, amplitude in model.PULSES:
        linear = fall if amplitude > 0 else rise
        level -= 4.0 * linear * np.tanh(amplitude / linear)
        out[time >= start + model.PULSE_WIDTH] = level
    out[time >= model.RAIL_STEPS[0]] = 0.05
    out[time >= model.RAIL_STEPS[1]] = 1.6
    return time, out


@pytest.mark.parametrize("ranges", [(0.06, 0.12), (0.12, 0.06)])
def test_linear_range_of_each_sign(ranges):
    rise, fall = model.linear_range(*pulse_response(*ranges))
    assert rise == pytest.approx(ranges[0], rel=0.01)
    assert fall == pytest.approx(ranges[1], rel=0.01)


def test_linear_range_refuses_a_wrong_way_output():
    time, out = pulse_response(0.08, 0.08)
    with pytest.raises(MeasureError):
        model.linear_range(time, 1.6 - out)


def test_rails():
    assert model.rails(*pulse_response(0.08, 0.08)) == pytest.approx((0.05, 1.6))
    time, out = pulse_response(0.08, 0.08)
    with pytest.raises(MeasureError):
        model.rails(time, np.full_like(out, 0.8))


@pytest.mark.parametrize("pair", [(1.0, 1.2), (1.2, 1.0)])
def test_error_pct_both_ways(pair):
    assert model.error_pct(*pair) == pytest.approx(100 * abs(pair[0] - pair[1]) / pair[1])


def test_error_pct_refuses_a_zero_time():
    with pytest.raises(MeasureError):
        model.error_pct(1.0, 0.0)


def rational(poles, zeros, frequency):
    s = 1j * model.TWO_PI * frequency
    return np.prod([1 - s / zero for zero in zeros], axis=0) / np.prod([1 - s / pole for pole in poles], axis=0)


def test_poles_and_zeros_rebuild_the_loaded_gain():
    ota = {**OTA, **OUTPUT, "r0": 9e4}
    poles, zeros = model.poles_and_zeros(ota, STRING, 2e-12)
    gain = model.loaded_gain(ota, STRING, 2e-12, FREQUENCY)
    rebuilt = rational(poles, zeros, FREQUENCY)
    assert np.allclose(rebuilt / rebuilt[0], gain / gain[0], rtol=1e-6)


def test_output_admittance_pole_is_a_zero_of_the_loaded_gain():
    ota = {**OTA, **OUTPUT, "r0": 9e4}
    poles, zeros = model.poles_and_zeros(ota, STRING, 2e-12)
    corner = -model.TWO_PI * OUTPUT["fo2"]
    assert np.min(np.abs(zeros - corner)) < 1e-6 * abs(corner)
    assert np.min(np.abs(poles - corner)) > 1e-3 * abs(corner)


@pytest.mark.parametrize("order", [1, -1])
def test_doublets_pair_the_nearest_poles_with_their_nearest_zeros(monkeypatch, order):
    hz = model.TWO_PI
    pair = hz * 4.8e6 * np.exp(1j * np.radians(np.array([120, -120])))
    poles = np.array([-hz * 40, *pair, -hz * 9e6, -hz * 60e6])[::order]
    zeros = np.array([*model.pair_roots(5.5e6, 0.9), -hz * 8.5e6, hz * 80e6])[::order]
    monkeypatch.setattr(model, "poles_and_zeros", lambda *args: (poles, zeros))
    found = model.doublets({"fz": 5.5e6}, STRING, 2e-12)
    assert [pole for pole, _, _ in found] == pytest.approx([4.8e6, 4.8e6])
    assert [quality for _, quality, _ in found] == pytest.approx([1.0, 1.0])
    assert [zero for _, _, zero in found] == pytest.approx([5.5e6, 5.5e6])


def test_doublets_take_a_real_pole_with_its_own_zero(monkeypatch):
    hz = model.TWO_PI
    poles = np.array([-hz * 40, -hz * 4e6, -hz * 7e6, -hz * 60e6])
    zeros = np.array([*model.pair_roots(5.5e6, 0.9), -hz * 7.2e6])
    monkeypatch.setattr(model, "poles_and_zeros", lambda *args: (poles, zeros))
    found = model.doublets({"fz": 5.5e6}, STRING, 2e-12)
    assert [(round(pole), round(zero)) for pole, _, zero in found] == [(4000000, 5500000), (7000000, 7200000)]
    assert found[0][1] == pytest.approx(0.5)


def test_pair_roots_of_a_real_pair():
    low, high = sorted(abs(model.pair_roots(10e6, 0.4)) / model.TWO_PI)
    # 1 + s/(Q w) + s^2/w^2 with Q = 0.4 has real roots at w (1.25 -+ 0.75)
    assert low == pytest.approx(5e6, rel=1e-6)
    assert high == pytest.approx(20e6, rel=1e-6)
    assert np.all(model.pair_roots(10e6, 0.4).real < 0)


def test_cancel_removes_only_equal_pairs():
    poles, zeros = model.cancel(np.array([-1.0, -2.0, -3.0]), np.array([-2.0, -3.1]))
    assert list(poles) == [-1.0, -3.0] and list(zeros) == [-3.1]


def test_deck_takes_the_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.62\n.param range_sel=1\n")
    text = model.deck(ROOT / "tb/step.sp", header, tmp_path / "cells.spice")
    lines = text.splitlines()
    assert not any(line.startswith(".include ../") for line in lines)
    assert lines[1] == f".include {header}"
    assert lines[-2] == ".param range_sel=1" and lines[-1] == ".end"


def test_deck_refuses_a_deck_without_end(tmp_path):
    source = tmp_path / "bad.sp"
    source.write_text("* bad\nr1 a 0 1k\n")
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    with pytest.raises(MeasureError):
        model.deck(source, header, tmp_path / "cells.spice")


def test_model_step_matches_the_step_bench():
    """The model's step deck must carry the step bench's stimulus, photodiode and load line for line."""
    kept = ("vstim", "gpd", "cpd", "rpd", "rcs", "xcs", "cwire", "tran", ".param ifs", ".param sampling")

    def lines(path):
        return [line for line in path.read_text().splitlines() if line.startswith(kept)]

    assert lines(ROOT / "tb/model/step.sp") == [line for line in lines(ROOT / "tb/step.sp") if not line.startswith("wrdata")]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to check the Verilog-A model")
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(ROOT / "model/bolmon.va"), "-o", str(folder / "bolmon.osdi")], check=True, capture_output=True)
    return folder


def test_verilog_a_follows_its_equations(compiled):
    """Gm with the output held, then Yo with the input held, from ngspice against the equations above."""
    ota = {**OTA, **OUTPUT, "r0": 9e4}
    card = " ".join(f"{name}={value:g}" for name, value in ota.items())
    (compiled / "check.sp").write_text(f"""* model check
.model ota bolmon_ota {card}
nota p n out vdd 0 ota
vdd vdd 0 1.8
vp p 0 0.4
vn n 0 dc 0.4 ac 1
vo out 0 dc 0.8 ac 0
.control
pre_osdi bolmon.osdi
ac dec 20 1 100meg
wrdata gm.txt real(i(vo)) imag(i(vo))
alter vn acmag=0
alter vo acmag=1
ac dec 20 1 100meg
wrdata yo.txt real(i(vo)) imag(i(vo))
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=compiled, check=True, capture_output=True)
    gm = np.loadtxt(compiled / "gm.txt")
    yo = np.loadtxt(compiled / "yo.txt")
    frequency = gm[:, 0]
    # INN driven, so vid = -1 and the current leaves OUT into the source
    assert np.allclose(gm[:, 1] + 1j * gm[:, 3], -model.ota_response(ota, frequency) / ota["r0"], rtol=1e-5)
    assert np.allclose(-(yo[:, 1] + 1j * yo[:, 3]), model.output_admittance(ota, frequency), rtol=1e-5)


def test_verilog_a_string(compiled):
    card = " ".join(f"{name}={value:g}" for name, value in STRING.items())
    (compiled / "string.sp").write_text(f"""* string check
.model string bolmon_string {card}
nstring out sense in string
vo out 0 dc 0.8 ac 1
cpd in 0 5p
rpd in 0 50meg
.control
pre_osdi bolmon.osdi
ac dec 20 1k 100meg
wrdata beta.txt real(v(sense)) imag(v(sense)) real(i(vo)) imag(i(vo))
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "string.sp"], cwd=compiled, check=True, capture_output=True)
    table = np.loadtxt(compiled / "beta.txt")
    beta, into = model.string_network(STRING, table[:, 0])
    assert np.allclose(table[:, 1] + 1j * table[:, 3], beta, rtol=1e-5)
    assert np.allclose(-(table[:, 5] + 1j * table[:, 7]), into, rtol=1e-5)


# large-signal settings of the model card in the tests below
LARGE = {"headroom_low": 0.07, "headroom_high": 0.04, "isource": 90e-6, "isink": 70e-6, "sat_low": 0.0, "sat_high": 0.3e-6}


def run_model(compiled, name, body, control):
    ota = {**OTA, **OUTPUT, "r0": 9e4, "linear_rise": 0.1, "linear_fall": 0.1, **LARGE}
    card = " ".join(f"{key}={value:g}" for key, value in ota.items())
    (compiled / f"{name}.sp").write_text(f"* {name}\n.model ota bolmon_ota {card}\n{body}\n.control\npre_osdi bolmon.osdi\n{control}\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=compiled, check=True, capture_output=True)
    return np.loadtxt(compiled / f"{name}.txt")


def test_verilog_a_follower_does_not_wind_up(compiled):
    """A follower asked for 3 V for 50 us stays at the high rail, below VDD, and comes back after its saturation delay."""
    table = run_model(compiled, "windup", """nota p out out vdd 0 ota
vdd vdd 0 1.8
vp p 0 pwl(0 0.8 1u 0.8 1.01u 3 51u 3 51.01u 0.8)
rload out 0 100k""", "tran 5n 60u 0 5n\nwrdata windup.txt v(out)")
    time, out = table[:, 0], table[:, 1]
    held = out[(time > 10e-6) & (time < 51e-6)]
    assert np.all(np.abs(held - (1.8 - LARGE["headroom_high"])) < 0.02)
    # back within 10 mV of the input well before 5 us, no later than the saturation delay and a slew allow
    back = time[(time > 51e-6) & (np.abs(out - 0.8) > 0.01)][-1] - 51e-6
    assert LARGE["sat_high"] < back < 3e-6


def test_verilog_a_current_limits(compiled):
    """OUT held at 0.8 V with the input overdriven each way gives the source and the sink limit."""
    table = run_model(compiled, "limits", """nota p n out vdd 0 ota
vdd vdd 0 1.8
vn n 0 0.4
vp p 0 pwl(0 0.4 1u 0.4 1.01u 0.7 1m 0.7 1.0001m 0.1 2m 0.1)
vo out 0 0.8""", "tran 100n 2m 0 1u\nwrdata limits.txt i(vo)")
    time, into = table[:, 0], table[:, 1]
    # the held source takes what the OTA sources, once the drive's slow leak has brought it down to the limit
    assert np.interp(0.99e-3, time, into) == pytest.approx(LARGE["isource"], rel=0.05)
    assert -np.interp(1.99e-3, time, into) == pytest.approx(LARGE["isink"], rel=0.05)


def rail_waveform(low_short, high_short, high_long, low_long):
    """OUT of the OTA bench's rail steps, leaving each rail RAIL_LEFT + 10 mV in one step after the given delay."""
    time = np.arange(0, 54e-6, 1e-9)
    low, high = 0.07, 1.76
    out = np.full_like(time, 0.8)
    for start, level in ((model.RAIL_STEPS[0], low), (model.RAIL_STEPS[1] + low_short, high),
                         (model.RAIL_STEPS[2] + high_short, low), (model.DEEP_RELEASES[0] - 20e-6, high),
                         (model.DEEP_RELEASES[0] + high_long, low), (model.DEEP_RELEASES[1] - 20e-6, low),
                         (model.DEEP_RELEASES[1] + low_long, high)):
        out[time >= start] = level
    return time, out, low, high


@pytest.mark.parametrize("delays", [(10e-9, 40e-9, 300e-9, 20e-9), (40e-9, 10e-9, 20e-9, 300e-9)])
def test_rail_delays_in_their_order(delays):
    found = model.rail_delays(*rail_waveform(*delays))
    assert found == pytest.approx(delays, abs=2e-9)


def test_rail_delays_refuse_an_output_stuck_on_a_rail():
    time, out, low, high = rail_waveform(10e-9, 40e-9, 300e-9, 20e-9)
    out[time > model.DEEP_RELEASES[0]] = high
    with pytest.raises(MeasureError):
        model.rail_delays(time, out, low, high)


@pytest.mark.parametrize("limits", [(96e-6, 70e-6), (60e-6, 85e-6)])
def test_current_limits_add_back_the_string(limits):
    time = np.linspace(0, 6.3e-6, 631)
    leak = 2.5e-6
    held = np.select([time < model.RAIL_STEPS[0], time < model.RAIL_STEPS[1]], [0.0, -limits[1]], limits[0]) - leak
    out, node_in = np.full_like(time, 0.8), np.full_like(time, 0.8 - leak * 160e3)
    assert model.current_limits(time, held, out, node_in, 160e3) == pytest.approx(limits, rel=1e-6)


def test_current_limits_refuse_a_wrong_sign():
    time = np.linspace(0, 6.3e-6, 631)
    held = np.where(time < model.RAIL_STEPS[1], 50e-6, -50e-6)
    with pytest.raises(MeasureError):
        model.current_limits(time, held, np.full_like(time, 0.8), np.full_like(time, 0.4), 160e3)


def write_overload(path, settle, clamp=1.76):
    """An overload record: mid-scale, four times full scale from 1 to 21 us, OUT clamped, then back to 0.8 V with
    a decaying ring that leaves the 0.8 mV band for the last time settle after the release."""
    time = np.arange(0, 36e-6, 2e-9)
    stim = np.interp(time, [0, 1e-6, 1.01e-6, 21e-6, 21.01e-6, 36e-6], [0.5, 0.5, 4, 4, 0.5, 0.5])
    out = np.where(time < 1.2e-6, 0.8, clamp)
    after = time - 21.005e-6
    tail = 0.8 + 0.5 * np.exp(-after / (settle / np.log(0.5 / 0.8e-3)))
    out = np.where(after > 0, tail, out)
    node_in = np.where((time > 1.5e-6) & (time < 21e-6), -0.5, 0.4)
    table = np.column_stack([time, stim, time, out, time, node_in])
    np.savetxt(path, table)


@pytest.mark.parametrize("settle", [1.2e-6, 2.8e-6])
def test_recovery_is_the_settling_after_the_release(tmp_path, settle):
    write_overload(tmp_path / "overload.txt", settle)
    assert model.recovery_us(tmp_path / "overload.txt") == pytest.approx(settle * 1e6, rel=0.01)


def test_clamp_levels_before_the_release(tmp_path):
    write_overload(tmp_path / "overload.txt", 1e-6, clamp=1.58)
    assert model.clamp_levels(tmp_path / "overload.txt") == pytest.approx((1.58, -0.5))


def test_recovery_refuses_a_garbled_record(tmp_path):
    (tmp_path / "overload.txt").write_text("0 0.5 0 0.8\n1e-6 nan 1e-6 0.8\n")
    with pytest.raises(MeasureError):
        model.recovery_us(tmp_path / "overload.txt")


def test_loop_margin_of_a_known_loop(tmp_path):
    """T = A / ((1 + s/p1)(1 + s/p2)) with p2 at the crossover has 45 deg of margin there, less the low pole's lag."""
    frequency = np.logspace(-3, 9, 1201)
    crossover = 1e6
    # unity at the second pole, where it adds 45 deg to the first pole's 90
    gain = np.sqrt(2) * abs(1 + 1j * crossover) / ((1 + 1j * frequency) * (1 + 1j * frequency / crossover))
    table = np.column_stack([frequency, gain.real, frequency, gain.imag])
    np.savetxt(tmp_path / "loop.txt", table)
    margin, crossing = model.loop_margin(tmp_path / "loop.txt")
    assert crossing == pytest.approx(crossover, rel=0.01)
    assert margin == pytest.approx(45.0, abs=0.5)


@pytest.mark.parametrize("bench, kept", [
    ("overload", ("vstim", "gpd", "cpd", "rpd", "rcs", "xcs", "cwire", "tran", ".param ifs", ".param sampling")),
    ("loop", ("vinj", "iinj", "ipd", "cpd", "rpd", "rcs", "xcs", "cwire", "ac ", "let t", "alter", ".param")),
])
def test_model_decks_match_their_benches(bench, kept):
    """The model's decks carry their bench's stimulus, photodiode, load and analysis line for line."""

    def lines(path):
        return [line for line in path.read_text().splitlines() if line.startswith(kept)]

    assert lines(ROOT / f"tb/model/{bench}.sp") == [line for line in lines(ROOT / f"tb/{bench}.sp") if not line.startswith("wrdata")]


def test_model_rails_deck_matches_the_ota_bench():
    """The model's rail deck drives INN exactly as the OTA bench does."""
    kept = ("vdrive", "cfb", "lfb", "vshift", "eshift", "ipd", "cpd", "rpd", "xcs", "cwire", ".param")

    def lines(path):
        return [line for line in path.read_text().splitlines() if line.startswith(kept)]

    assert lines(ROOT / "tb/model/rails.sp") == lines(ROOT / "tb/model/ota.sp")
