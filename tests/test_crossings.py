import re
import shutil
from pathlib import Path

import pytest

import crossings

CASES = Path(__file__).parent / "cases"

LIMITS = """
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
at = {range_sel = [0, 1]}

[[spec]]
name = "settling"
figure = "step.settle_us"
max = 2.0
unit = "us"
at = {range_sel = [0, 1]}

[[spec]]
name = "gain_ratio"
figure = "transfer.gain_ratio"
min = 3.98
max = 4.02

[[spec]]
name = "gain_ratio_mismatch"
figure = "transfer.gain_ratio"
min = 3.98
max = 4.02
samples = 40

[[spec]]
name = "supply_current"
figure = "startup.idd_ua"
max = 160
unit = "uA"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "dc_gain_stretch"
figure = "loop.dc_gain_db"
min = 110
unit = "dB"
stretch = true
"""

CROSSINGS = """
include = "limits.toml"

[[corner]]
name = "ss_lowp_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.62
temp = -40
"""

BENCHES = {
    "loop": ["--at", "range_sel=0,1"],
    "step": ["--at", "range_sel=0,1"],
    "transfer": ["--samples", "0"],
    "startup": [],
}


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CROSSINGS)
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "date").write_text("2026-12-24\n")
    return tmp_path


def figure_text(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def write_call(project, corner, bench, runs, status=0):
    """A call's folder as make crossings leaves it. runs: {label: (run.log text, post.log text)}; a label of
    None writes no summary line for that run, and a text of None leaves that log out."""
    place = project / "out" / corner / bench
    place.mkdir(parents=True)
    summary = []
    for label, (run_log, post_log) in runs.items():
        if label is None:
            continue
        folder = place / "sim" / "spec" / bench / (corner + "".join(f"_{part.replace('=', '_')}" for part in label.split()))
        folder.mkdir(parents=True)
        if run_log is not None:
            (folder / "run.log").write_text(run_log)
        if post_log is not None:
            (folder / "post.log").write_text(post_log)
        text = (run_log or "") + (post_log or "")
        pairs = [f"{match[1]}={match[2]}" for match in map(re.compile(r"(\w+)\s*=\s*(\S+)").match, text.splitlines()) if match]
        errors = [line for line in text.splitlines() if line.startswith("Error")]
        rest = f"the post of bench {bench} exited with 1: {errors[0]}; see there" if errors else ", ".join(pairs)
        summary.append(f"{bench} {corner}{' ' + label if label else ''}: {rest}")
    (place / "sim.log").write_text("\n".join(summary + ["Not a sign-off."]) + "\n")
    if status is not None:
        (place / "status").write_text(f"{status}\n")
    return place


def loop_runs(first, second):
    return {
        "range_sel=0.0": ("iref_ua = 6.5\ndc_gain_db          =  1.01e+02\n", figure_text({"pm_deg": first})),
        "range_sel=1.0": ("iref_ua = 6.5\ndc_gain_db          =  9.9e+01\n", figure_text({"pm_deg": second})),
    }


def step_runs(first, second):
    return {
        "range_sel=0.0": ("iref_ua = 6.5\n", figure_text({"settle_us": first})),
        "range_sel=1.0": ("iref_ua = 6.5\n", figure_text({"settle_us": second})),
    }


def transfer_runs(ratio):
    return {"": ("", figure_text({"vos_mv": 1.15, "gain_ratio": ratio, "gain_error_pct": 12.3}))}


def startup_runs():
    run_log = ("idd_a               =  -1.893808e-04 from=  3.000000e-05 to=  4.000530e-05\nidd_ua = 189.381\n"
               "out_v               =  7.529221e-01\nidd_ua = 189.515\nout_v               =  7.532408e-01\n")
    return {"": (run_log, None)}


def rows_of(project, benches=BENCHES):
    rows = crossings.table(project / "crossings.toml", project / "out", project / "crossings.rst", benches, project)
    return {(row.corner, row.bench): row for row in rows}


def one(project, corner, bench, runs, status=0):
    write_call(project, corner, bench, runs, status)
    return rows_of(project, {bench: BENCHES[bench]})[(corner, bench)]


# known answers

def test_met_row_shows_every_figure_and_its_limit(project):
    row = one(project, "ss_lowp_hot", "loop", loop_runs(62.5, 58.25))
    assert row.status == "met"
    assert row.figures == "iref_ua = 6.5, dc_gain_db = 99 to 101, pm_deg = 58.25 (range_sel=1)"
    assert row.limits == "pm_deg at least 55 deg"


def test_missed_row_names_its_figure(project):
    row = one(project, "ss_lowp_hot", "step", step_runs(1.05, 2.1))
    assert row.status == "missed: settle_us = 2.1 at range_sel=1 (at most 2 us)"


def test_swapped_sign_is_missed(project):
    assert one(project, "ss_lowp_hot", "loop", loop_runs(62.5, -58.25)).status.startswith("missed: pm_deg = -58.25")


@pytest.mark.parametrize("settle, met", [(1.5, True), (3.0, False)])
def test_factor_of_two_in_settling(project, settle, met):
    assert one(project, "sf_cold", "step", step_runs(settle, 0.6)).met is met


def test_meas_lines_and_repeated_prints(project):
    row = one(project, "sf_cold", "startup", startup_runs())
    assert row.figures == "idd_a = -0.00018938, idd_ua = 189.38 to 189.51, out_v = 0.75292 to 0.75324"
    assert row.status == "met"


def test_typical_stretch_and_mismatch_rows_are_not_judged(project):
    write_call(project, "sf_cold", "startup", startup_runs())
    write_call(project, "sf_cold", "transfer", transfer_runs(4.0))
    rows = rows_of(project, {"transfer": [], "startup": []})
    assert rows[("sf_cold", "startup")].limits == "none"
    assert rows[("sf_cold", "transfer")].limits == "gain_ratio 3.98 to 4.02"
    text = (project / "crossings.rst").read_text()
    assert "gain_ratio_mismatch, supply_current, dc_gain_stretch, which hold" in text


# a limit missed on either side

@pytest.mark.parametrize("ratio, met", [(3.97, False), (3.99, True), (4.01, True), (4.03, False)])
def test_two_sided_limit(project, ratio, met):
    row = one(project, "sf_cold", "transfer", transfer_runs(ratio))
    assert row.met is met
    if not met:
        assert row.status == f"missed: gain_ratio = {ratio} (3.98 to 4.02)"


# the worst of unequal values, in both orders

@pytest.mark.parametrize("first, second", [(62.0, 53.0), (53.0, 62.0)])
def test_least_phase_margin_is_worst(project, first, second):
    row = one(project, "ss_lowp_hot", "loop", loop_runs(first, second))
    label = "range_sel=0" if first < second else "range_sel=1"
    assert row.status == f"missed: pm_deg = 53 at {label} (at least 55 deg)"
    assert f"pm_deg = 53 ({label})" in row.figures


@pytest.mark.parametrize("first, second", [(1.0, 1.5), (1.5, 1.0)])
def test_greatest_settling_is_worst(project, first, second):
    row = one(project, "ss_lowp_hot", "step", step_runs(first, second))
    assert row.met
    assert "settle_us = 1.5 (range_sel=" in row.figures


@pytest.mark.parametrize("values", [(3.99, 4.019), (4.019, 3.99)])
def test_nearer_bound_is_worst(project, values):
    assert crossings.worst([(value, "", {}) for value in values], {"min": 3.98, "max": 4.02})[0] == 4.019


# missing or garbled runs are void, never met

def test_call_never_made_is_void(project):
    write_call(project, "ss_lowp_hot", "loop", loop_runs(62.0, 60.0))
    rows = rows_of(project, {"loop": BENCHES["loop"]})
    row = rows[("sf_cold", "loop")]
    assert row.status.startswith("void: range_sel=0: signoff sim left no output")
    assert rows[("ss_lowp_hot", "loop")].met


def test_unfinished_call_is_void(project):
    row = one(project, "ss_lowp_hot", "loop", loop_runs(62.0, 60.0), status=None)
    assert row.status.startswith("void: range_sel=0: signoff sim did not finish")


def test_run_without_summary_is_void(project):
    runs = loop_runs(62.0, 60.0)
    runs[None] = runs.pop("range_sel=1.0")
    row = one(project, "ss_lowp_hot", "loop", runs, status=1)
    assert row.status == "void: range_sel=1: signoff sim printed no result for this run and exited with 1: Not a sign-off."


def test_missing_run_folder_is_void(project):
    place = write_call(project, "ss_lowp_hot", "loop", loop_runs(62.0, 60.0))
    shutil.rmtree(place / "sim" / "spec" / "loop" / "ss_lowp_hot_range_sel_1.0")
    row = rows_of(project, {"loop": BENCHES["loop"]})[("ss_lowp_hot", "loop")]
    assert row.status.startswith("void: range_sel=1: no run folder")


def test_missing_run_log_is_void(project):
    runs = {"range_sel=0.0": (None, "pm_deg = 62\n"), "range_sel=1.0": (None, "pm_deg = 60\n")}
    assert one(project, "ss_lowp_hot", "loop", runs).status.startswith("void: range_sel=0: no run.log")


@pytest.mark.parametrize("line", ["pm_deg = 6.5.3", "pm_deg = nan", "pm_deg = failed", "pm_deg = inf"])
def test_garbled_figure_is_void(project, line):
    runs = {"range_sel=0.0": ("", line + "\n"), "range_sel=1.0": ("", "pm_deg = 60\n")}
    row = one(project, "ss_lowp_hot", "loop", runs)
    assert row.status == f"void: range_sel=0: a figure is not a number: {line}"


def test_run_without_figures_is_void(project):
    place = project / "out" / "sf_cold" / "transfer"
    (place / "sim" / "spec" / "transfer" / "sf_cold").mkdir(parents=True)
    (place / "sim" / "spec" / "transfer" / "sf_cold" / "run.log").write_text("Note: no figures here\n")
    (place / "sim.log").write_text("transfer sf_cold: no line 'name = number' was printed\n")
    (place / "status").write_text("0\n")
    row = rows_of(project, {"transfer": []})[("sf_cold", "transfer")]
    assert row.status == "void: no line 'name = number' was printed"


def test_logs_without_figures_are_void_whatever_the_summary_says(project):
    place = write_call(project, "sf_cold", "startup", {"": ("Note: nothing\n", None)})
    (place / "sim.log").write_text("startup sf_cold: idd_ua=1.2, out_v=0.8\n")
    row = rows_of(project, {"startup": []})[("sf_cold", "startup")]
    assert row.status == "void: no figure was printed"


def test_error_line_voids_a_run_that_printed_figures(project):
    runs = {"": ("Error: the bias is not running\nidd_ua = 1.2\nout_v = 0.8\n", None)}
    place = write_call(project, "sf_cold", "startup", runs)
    (place / "sim.log").write_text("startup sf_cold: idd_ua=1.2, out_v=0.8\n")
    row = rows_of(project, {"startup": []})[("sf_cold", "startup")]
    assert row.status == "void: Error: the bias is not running"


def test_void_run_keeps_its_figures_and_misses(project):
    runs = loop_runs(62.0, 60.0)
    runs["range_sel=0.0"] = ("iref_ua = 6.5\ndc_gain_db = 93.6\npm_deg = 40\n", "Error: the phase rises by 131 deg\n")
    row = one(project, "ss_lowp_hot", "loop", runs, status=1)
    assert row.status == ("void: range_sel=0: Error: the phase rises by 131 deg; "
                          "missed: pm_deg = 40 at range_sel=0 (at least 55 deg)")
    assert "dc_gain_db = 93.6 to 99" in row.figures


def test_missing_date_fails(project):
    (project / "out" / "date").unlink()
    with pytest.raises(crossings.CrossingsError):
        rows_of(project)


def test_garbled_configuration_fails(project):
    (project / "limits.toml").write_text("[[spec]\nname = \n")
    with pytest.raises(crossings.CrossingsError):
        rows_of(project)


def test_configuration_without_corners_fails(project):
    (project / "crossings.toml").write_text('include = "limits.toml"\n')
    with pytest.raises(crossings.CrossingsError):
        rows_of(project)


# rows held at some points of the sweep only

UNLOADED = """
[[spec]]
name = "settling_unloaded"
figure = "step.settle_us"
max = 1.5
unit = "us"
at = {range_sel = [0, 1], sampling = [0]}
"""

SWEPT = {"step": ["--at", "range_sel=0,1", "--at", "sampling=0,1"]}


@pytest.mark.parametrize("unloaded, loaded, status", [
    (1.2, 1.8, "met"),
    (1.8, 1.2, "missed: settle_us = 1.8 at range_sel=1 sampling=0 (at most 1.5 us)"),
])
def test_row_judges_its_own_points(project, unloaded, loaded, status):
    (project / "limits.toml").write_text(LIMITS + UNLOADED)
    runs = {}
    for label, value in (("range_sel=0.0 sampling=0.0", 0.9), ("range_sel=0.0 sampling=1.0", 0.9),
                         ("range_sel=1.0 sampling=0.0", unloaded), ("range_sel=1.0 sampling=1.0", loaded)):
        runs[label] = ("iref_ua = 6.5\n", figure_text({"settle_us": value}))
    write_call(project, "sf_cold", "step", runs)
    row = rows_of(project, SWEPT)[("sf_cold", "step")]
    assert row.limits == "settle_us at most 2 us, settle_us at most 1.5 us (at sampling=0)"
    assert row.status == status


def test_rows_outside_the_sweep_still_judge(project):
    (project / "limits.toml").write_text(LIMITS + UNLOADED)
    row = one(project, "sf_cold", "step", step_runs(1.8, 0.6))
    assert row.limits == "settle_us at most 2 us, settle_us at most 1.5 us"
    assert row.status == "missed: settle_us = 1.8 at range_sel=0 (at most 1.5 us)"


# a recorded call: at ss_cold_hv the 40 kOhm step outlasts the settling window

def test_recorded_step_call(project):
    (project / "crossings.toml").write_text(CROSSINGS.replace('name = "sf_cold"', 'name = "ss_cold_hv"'))
    # the case keeps its run folders at its top, because spec/ folders are not kept in the repository
    place = project / "out" / "ss_cold_hv" / "step"
    place.mkdir(parents=True)
    for path in (CASES / "crossings_step").iterdir():
        if path.is_dir():
            shutil.copytree(path, place / "sim" / "spec" / "step" / path.name)
        else:
            shutil.copy(path, place / path.name)
    row = rows_of(project, SWEPT)[("ss_cold_hv", "step")]
    assert row.status == (
        "void: range_sel=1 sampling=0: Error: settling took 4.41321e-06 s of a 4.99501e-06 s window, so the final value "
        "is in doubt; range_sel=1 sampling=1: Error: settling took 4.34791e-06 s of a 4.99501e-06 s window, so the final "
        "value is in doubt")
    assert row.figures == ("iref_ua = 3.9673, settle_rise_us = 1.8747 to 1.9383, settle_fall_us = 1.9048 to 1.9666, "
                           "settle_us = 1.9666 (range_sel=0 sampling=0)")
    assert row.limits == "settle_us at most 2 us"


# the document and the calls

def test_document_lists_every_row_and_the_misses(project):
    write_call(project, "ss_lowp_hot", "loop", loop_runs(62.0, 53.0))
    rows = rows_of(project, {"loop": BENCHES["loop"]})
    text = (project / "crossings.rst").read_text()
    assert text.startswith("Crossing corners\n================\n\nThe crossing corners of ")
    assert "on 2026-12-24 by ``make crossings``" in text
    assert "   * - ss_lowp_hot (ss, 1.62 V, 85 C, low R and C)\n     - loop\n" in text
    assert "   * - sf_cold (sf, 1.62 V, -40 C, typical R and C)\n     - loop\n" in text
    misses = text.split("Misses\n------\n\n")[1].splitlines()
    assert misses == [
        "- ss_lowp_hot, loop: missed: pm_deg = 53 at range_sel=1 (at least 55 deg)",
        "- sf_cold, loop: void: range_sel=0: signoff sim left no output: the call was not made; "
        "range_sel=1: signoff sim left no output: the call was not made",
    ]
    assert len(rows) == 2


def test_escape_keeps_names_readable():
    assert crossings.escape("pm_deg = 5 *x* `y` a|b c_") == "pm_deg = 5 \\*x\\* \\`y\\` a\\|b c\\_"


def test_jobs_cover_every_corner_and_bench(project):
    found = crossings.jobs(project / "crossings.toml", project / "out", BENCHES, project)
    assert [(job.corner, job.bench) for job in found] == [
        (corner, bench) for corner in ("ss_lowp_hot", "sf_cold") for bench in BENCHES]
    loop = found[0]
    assert loop.arguments == ["loop", "--corner", "ss_lowp_hot", "-j", "1", "--out",
                              str(project / "out" / "ss_lowp_hot" / "loop" / "sim"), "--at", "range_sel=0,1"]


def test_points_of_a_sweep():
    assert crossings.points(["--samples", "0"]) == [{}]
    assert crossings.points(["--at", "range_sel=0,1"]) == [{"range_sel": 0.0}, {"range_sel": 1.0}]


def test_schematic_cells_are_read_from_the_sim_logs(tmp_path):
    first, second, silent = tmp_path / "a", tmp_path / "b", tmp_path / "c"
    for place, text in ((first, "Not a sign-off. Schematic of bolmon_bias, bolmon_biasdist; runs in x"),
                        (second, "Not a sign-off. Schematic of bolmon_bias; runs in y"), (silent, "nothing")):
        place.mkdir()
        (place / "sim.log").write_text(text + "\n")
    found = crossings.schematic_cells([first, second, first, silent, tmp_path / "absent"])
    assert found == ["bolmon_bias, bolmon_biasdist", "bolmon_bias"]
    assert "bolmon_bias, bolmon_biasdist and, in other runs, bolmon_bias" in crossings.source_text(found)
    assert "did not say" in crossings.source_text([])


# the loop at zero, mid and full scale

LEVELS = {"loop": ["--at", "range_sel=0,1", "--at", "frac=0,0.5,1"]}


def level_runs(margins):
    """Loop runs at each range and input level; margins: {(range_sel, frac): pm_deg}."""
    return {f"frac={frac:.1f} range_sel={range_sel:.1f}": ("iref_ua = 6.5\n", figure_text({"pm_deg": value}))
            for (range_sel, frac), value in margins.items()}


@pytest.mark.parametrize("low, high", [(61.0, 64.0), (64.0, 61.0)])
def test_margin_shown_at_each_level(project, low, high):
    margins = {(0, 0): 66.0, (1, 0): 65.0, (0, 0.5): 63.0, (1, 0.5): 62.5, (0, 1): low, (1, 1): high}
    write_call(project, "ss_lowp_hot", "loop", level_runs(margins))
    row = rows_of(project, LEVELS)[("ss_lowp_hot", "loop")]
    worse = "range_sel=0" if low < high else "range_sel=1"
    assert row.figures == ("iref_ua = 6.5, pm_deg = 65 (range_sel=1 frac=0), 62.5 (range_sel=1 frac=0.5), "
                           f"61 ({worse} frac=1)")
    assert row.met


def test_miss_at_one_level_names_it(project):
    margins = {(0, 0): 66.0, (1, 0): 65.0, (0, 0.5): 63.0, (1, 0.5): 62.5, (0, 1): 60.0, (1, 1): 53.9}
    write_call(project, "ss_lowp_hot", "loop", level_runs(margins))
    row = rows_of(project, LEVELS)[("ss_lowp_hot", "loop")]
    assert row.status == "missed: pm_deg = 53.9 at range_sel=1 frac=1 (at least 55 deg)"
    assert row.figures.endswith("53.9 (range_sel=1 frac=1)")
