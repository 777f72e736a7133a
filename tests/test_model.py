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


@pytest.mark.parametrize("output_pole", [3e6, 9e6])
def test_doublets_in_order_of_their_poles(output_pole):
    params = {"fp": 25e6, "qp": 0.25, "fa": 100e6, "fz": 5.5e6, "qz": 0.4, "fo2": output_pole}
    found = model.doublets(params)
    low, high = model.pair_roots(25e6, 0.25)
    assert [pole for pole, _ in found] == pytest.approx(sorted([low, output_pole]))
    assert [zero for _, zero in found] == pytest.approx(model.pair_roots(5.5e6, 0.4))


def test_pair_roots_of_a_real_pair():
    low, high = model.pair_roots(10e6, 0.4)
    # 1 + s/(Q w) + s^2/w^2 with Q = 0.4 has real roots at w (1.25 -+ 0.75)
    assert low == pytest.approx(5e6, rel=1e-6)
    assert high == pytest.approx(20e6, rel=1e-6)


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
nota p n out ota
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
