from pathlib import Path

import pytest

import kelvin

CASES = Path(__file__).parent / "cases"


def networks(text):
    return kelvin.parse(text)


def test_known_shares():
    resistors, devices = networks((CASES / "kelvin_rc.spice").read_text())
    assert kelvin.shared(resistors, devices, "xfb_bh") == pytest.approx(2.0, abs=1e-4)
    assert kelvin.shared(resistors, devices, "xfb_bl") == pytest.approx(0.5, abs=1e-4)


def test_tap_on_the_force_wire_counts_the_whole_path():
    # the sense gate moved to the force gate's end of the wire: 2 + 1 Ohm shared
    text = (CASES / "kelvin_rc.spice").read_text().replace("X4 xfb_bh__s", "X4 xfb_bh__f")
    resistors, devices = networks(text)
    assert kelvin.shared(resistors, devices, "xfb_bh") == pytest.approx(3.0, abs=1e-4)


def run(tmp_path, capsys, monkeypatch, text):
    path = tmp_path / "rc.spice"
    path.write_text(text)
    monkeypatch.setattr("sys.argv", ["kelvin.py", str(path)])
    code = kelvin.main()
    return code, capsys.readouterr().out


@pytest.mark.parametrize("heavy", ["R1 xfb_bh__h1 xfb_bh__a 2", "R5 xfb_bl__h1 xfb_bl__b 0.5"])
def test_either_node_over_the_limit_fails(tmp_path, capsys, monkeypatch, heavy):
    name, a, b, _ = heavy.split()
    text = (CASES / "kelvin_rc.spice").read_text().replace(heavy, f"{name} {a} {b} 12")
    code, out = run(tmp_path, capsys, monkeypatch, text)
    assert code == 1
    assert "shared with the photocurrent" in out
    assert ("at bh" in out) == heavy.startswith("R1")


def test_clean_netlist_passes(tmp_path, capsys, monkeypatch):
    code, out = run(tmp_path, capsys, monkeypatch, (CASES / "kelvin_rc.spice").read_text())
    assert code == 0
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert float(printed["kelvin_bh_ohm"]) == pytest.approx(2.0, abs=1e-3)
    assert float(printed["kelvin_bl_ohm"]) == pytest.approx(0.5, abs=1e-3)


def test_c_only_netlist_fails(tmp_path, capsys, monkeypatch):
    text = "\n".join(line for line in (CASES / "kelvin_rc.spice").read_text().splitlines() if not line.startswith("R"))
    code, out = run(tmp_path, capsys, monkeypatch, text)
    assert code == 1 and "not an rc extraction" in out


def test_missing_and_garbled_inputs_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["kelvin.py", str(tmp_path / "absent.spice")])
    assert kelvin.main() == 1
    code, out = run(tmp_path, capsys, monkeypatch, "R1 a b ohms\n")
    assert code == 1 and "unreadable resistor" in out


def test_missing_sense_gate_fails():
    text = (CASES / "kelvin_rc.spice").read_text().replace("X4 xfb_bh__s selh SENSE__p1", "X4 xfb_bh__s selh OTHER")
    resistors, devices = networks(text)
    with pytest.raises(kelvin.KelvinError, match="sense gates"):
        kelvin.shared(resistors, devices, "xfb_bh")
