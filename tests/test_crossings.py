import shutil
from pathlib import Path

import pytest

import crossings

CASE = Path(__file__).parent / "cases" / "crossings"

PHASE_MARGIN = {"name": "phase_margin_range", "figure": "loop.pm_deg", "min": 55, "unit": "deg"}
SETTLING = {"name": "settling", "figure": "step.settle_us", "max": 2.0, "unit": "us"}
OFFSET = {"name": "offset_systematic", "figure": "transfer.vos_mv", "min": -0.5, "max": 0.5, "unit": "mV"}


@pytest.fixture
def case(tmp_path, monkeypatch):
    shutil.copytree(CASE, tmp_path / "case")
    monkeypatch.chdir(tmp_path / "case")
    return tmp_path / "case"


def run(case):
    code = crossings.main(["crossings.toml", "crossings.rst", "run"])
    text = (case / "crossings.rst").read_text() if (case / "crossings.rst").exists() else None
    return code, text


def table_row(text, corner, bench):
    """(figures, limits, status) of one row of the written table."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith(f"   * - {corner} (") and lines[number + 1] == f"     - {bench}":
            return tuple(entry.removeprefix("     - ") for entry in lines[number + 2:number + 5])
    raise AssertionError(f"no row for {corner} {bench}")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known answer

def test_loop_shows_worst_at_each_level(case):
    code, text = run(case)
    figures, limits, status = table_row(text, "ss_lowp_hot", "loop")
    assert figures == "pm_deg = 63.159 (frac=0 range_sel=0), 60.443 (frac=0.5 range_sel=1), 57.08 (frac=1 range_sel=1)"
    assert limits == "pm_deg at least 55 deg"
    assert status == "met"


def test_missed_row_fails_after_the_table(case):
    code, text = run(case)
    assert code == 1
    _, _, status = table_row(text, "sf_hot", "loop")
    assert status == "missed: pm_deg = 54.201 at frac=1 range_sel=1 (at least 55 deg, 1 of 6 values)"
    assert "- sf_hot, loop: missed" in text


def test_met_rows_and_their_worst(case):
    _, text = run(case)
    assert table_row(text, "sf_hot", "step") == ("settle_us = 1.4295 (range_sel=0)", "settle_us at most 2 us", "met")
    assert table_row(text, "ss_lowp_hot", "transfer") == ("vos_mv = 0.014602", "vos_mv -0.5 to 0.5 mV", "met")
    assert table_row(text, "ss_lowp_hot", "startup")[0] == "out_v = 0.75212"


def test_header_names_command_netlists_and_rows_left_out(case):
    _, text = run(case)
    assert "   signoff sim crossings.toml transfer loop step startup --samples 0" in text
    assert "bolmon_core from its extracted layout (C only)" in text
    assert "bolmon_bias and bolmon_biasdist as simulated from their schematics" in text
    assert "- supply_current, which holds at tt only" in text
    assert "- dc_gain_stretch, which gates nothing (stretch)" in text
    # rows left out never reach the table, though supply_current reads 195.9 uA and the stretch row 105.4 dB
    assert "idd_ua" not in text and "dc_gain_db" not in text


def test_all_met_passes(case):
    edit(case / "run" / "spec" / "values.csv", "54.2012", "55.2012")
    edit(case / "run.log", "row phase_margin_range, missed on the schematic", "row phase_margin_range, met on the schematic")
    code, text = run(case)
    assert code == 0
    assert table_row(text, "sf_hot", "loop")[2] == "met"
    assert text.rstrip().endswith("None.")


def test_signoff_verdict_stands_over_the_values(case):
    edit(case / "run" / "spec" / "values.csv", "54.2012", "55.2012")
    code, text = run(case)
    assert code == 1
    assert table_row(text, "sf_hot", "loop")[2] == "met"
    assert "- signoff sim: row phase_margin_range, missed on the schematic" in text


def test_void_run_is_placed_at_its_corner(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("settling,")))
    edit(case / "run.log", "step sf_hot range_sel=1: settle_rise_us=0.91738, settle_fall_us=0.87509, settle_us=0.91738",
         "step sf_hot range_sel=1: the post of bench step exited with 1: Error: settling took 4.4e-06 s; see run/spec/step/x/post.log")
    edit(case / "run.log", "row settling, met on the schematic: 1.42952 us (at most 2) at sf_hot range_sel=0; 4 values from 0.66255 to 1.4295",
         "row settling, not measured: 1 of 4 runs gave no value")
    code, text = run(case)
    assert code == 1
    assert table_row(text, "sf_hot", "step")[2] == \
        "void: range_sel=1: the post of bench step exited with 1: Error: settling took 4.4e-06 s"
    assert table_row(text, "ss_lowp_hot", "step")[2] == "void: signoff sim gave no value of settling, void at another corner"


def test_corner_left_out_of_the_run_is_void(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if ",sf_hot" not in line))
    code, text = run(case)
    assert code == 1
    assert table_row(text, "sf_hot", "transfer")[2] == "void: no value of offset_systematic at this corner"


# worst, in both orders

@pytest.mark.parametrize("row, low, high, worse", [
    (PHASE_MARGIN, ("a", 57.1), ("b", 60.4), "a"),
    (SETTLING, ("a", 1.11), ("b", 1.43), "b"),
    (OFFSET, ("a", -0.30), ("b", 0.40), "b"),
    (OFFSET, ("a", -0.40), ("b", 0.30), "a"),
])
def test_worst_either_order(row, low, high, worse):
    assert crossings.worst([low, high], row)[0] == worse
    assert crossings.worst([high, low], row)[0] == worse


def test_levels_in_either_order():
    entries = [("frac=1.0 range_sel=0.0", 61.9), ("frac=1.0 range_sel=1.0", 57.1),
               ("frac=0.0 range_sel=0.0", 63.2), ("frac=0.0 range_sel=1.0", 63.6)]
    expected = "63.2 (frac=0 range_sel=0), 57.1 (frac=1 range_sel=1)"
    assert crossings.figure_text(entries, PHASE_MARGIN) == expected
    assert crossings.figure_text(entries[::-1], PHASE_MARGIN) == expected


# inputs that must fail

def test_missing_values_fail(case):
    (case / "run" / "spec" / "values.csv").unlink()
    code, text = run(case)
    assert code == 2 and text is None


def test_missing_column_fails(case):
    edit(case / "run" / "spec" / "values.csv", "row,where,value,unit,netlist", "row,where,figure,unit,netlist")
    code, text = run(case)
    assert code == 2 and text is None


@pytest.mark.parametrize("garbled", ["1.1.4", "nan", ""])
def test_garbled_number_fails(case, garbled):
    edit(case / "run" / "spec" / "values.csv", "settling,sf_hot range_sel=0,1.42952", f"settling,sf_hot range_sel=0,{garbled}")
    code, text = run(case)
    assert code == 2 and text is None


def test_log_without_command_fails(case):
    log = case / "run.log"
    log.write_text("".join(log.read_text().splitlines(True)[1:]))
    code, text = run(case)
    assert code == 2 and text is None
