import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
LAYOUT = ROOT / "build/layout/bolmon_core.gds"
SCRIPT = ROOT / "layout/check_gds.py"
sys.path.insert(0, str(ROOT / "layout"))

try:
    import klayout.db as db
except ImportError:
    db = None


def test_klayout_module_imports():
    assert db is not None, "KLayout's Python module is missing: python3 -c 'import klayout.db' must work"


@pytest.fixture(scope="module")
def cg():
    if db is None:
        pytest.fail("KLayout's Python module (klayout.db) is missing, so no GDS can be checked")
    import check_gds
    return check_gds


@pytest.fixture(scope="module")
def built(cg):
    if not LAYOUT.is_file():
        run = subprocess.run(["make", "layout"], cwd=ROOT, capture_output=True, text=True)
        if run.returncode != 0 or not LAYOUT.is_file():
            pytest.fail(f"make layout did not write {LAYOUT}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return LAYOUT


# ---------------------------------------------------------------- tiny layouts with known answers
# Written by the tests themselves, in um. A ring is four tap bars with li, one licon and an implant.

class Tiny:
    def __init__(self, cg, path):
        self.cg = cg
        self.path = path
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("tiny")

    def box(self, name, x1, y1, x2, y2, cell=None, info=None):
        info = info or self.cg.LAYER[name]
        (cell or self.top).shapes(self.layout.layer(*info)).insert(db.DBox(x1, y1, x2, y2))

    def label(self, metal, text, x, y):
        info = self.cg.LABEL[metal]
        self.top.shapes(self.layout.layer(*info)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def fill_block(self, x1, y1, x2, y2, layers=None):
        for info in self.cg.FILL_BLOCK if layers is None else layers:
            self.box(None, x1, y1, x2, y2, info=info)

    def ring(self, implant, rail, strap):
        for bar in ((0, 0, 4, 0.17), (0, 3.83, 4, 4), (0, 0, 0.17, 4), (3.83, 0, 4, 4)):
            self.box("tap", *bar)
            self.box("li", *bar)
        self.box(implant, -0.13, -0.13, 4.13, 4.13)
        self.box("licon", 0, 1.0, 0.17, 1.17)
        self.box("m1", -0.5, -1.5, 4.5, -1.0)
        self.label("m1", rail, 0, -1.25)
        if strap:
            self.box("mcon", 1.0, 0.0, 1.17, 0.17)
            self.box("m1", 0.9, -1.2, 1.27, 0.2)

    def resistor(self):
        self.box("poly", 0, 0, 1.41, 40)
        self.box("polyres", 0, 2.2, 1.41, 37.8)

    def device(self, name):
        child = self.layout.create_cell(name)
        self.box("diff", 0, 0, 1.58, 2, cell=child)
        self.box("poly", 0.29, -0.44, 1.29, 2.13, cell=child)
        self.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(10, 10))))

    def mim(self, top_net, strap_net):
        # bottom plate (m3) with its strap through a via3 beside the capm, top plate through a via3 on the capm
        self.box("m3", 0, 0, 12, 10)
        self.box("capm", 0.2, 0.2, 9.8, 9.8)
        self.box("via3", 4.9, 4.9, 5.1, 5.1)
        self.box("m4", 0.5, 0.5, 9.5, 9.5)
        self.box("via3", 11.0, 4.9, 11.2, 5.1)
        self.box("m4", 10.8, 0.5, 11.9, 9.5)
        self.label("m4", top_net, 5, 5)
        self.label("m4", strap_net, 11.3, 5)

    def read(self):
        self.layout.write(str(self.path))
        layout = db.Layout()
        layout.read(str(self.path))
        return layout, layout.top_cell()

    def rings(self):
        layout, cell = self.read()
        l2n, layer = self.cg.nets(layout, cell)
        return self.cg.check_rings(layout, cell, l2n, layer)

    def plates(self):
        layout, cell = self.read()
        l2n, layer = self.cg.nets(layout, cell)
        return self.cg.check_plates(layout, cell, l2n, layer)

    def fill(self, matched=()):
        layout, cell = self.read()
        return self.cg.check_fill_block(layout, cell, matched=matched)


@pytest.fixture
def tiny(cg, tmp_path):
    return Tiny(cg, tmp_path / "tiny.gds")


def test_tied_ring_passes(tiny):
    tiny.ring("psdm", "VSS", strap=True)
    assert tiny.rings() == ([], 1)


def test_untied_ring_fails(tiny):
    tiny.ring("psdm", "VSS", strap=False)
    failures, count = tiny.rings()
    assert count == 1
    assert len(failures) == 1 and failures[0].startswith("guard ring not tied to its rail: p+ ring")


def test_n_ring_on_vss_fails(tiny):
    tiny.ring("nsdm", "VSS", strap=True)
    failures, _ = tiny.rings()
    assert len(failures) == 1 and "n+ ring" in failures[0] and "is on VSS" in failures[0]


def test_n_ring_on_its_well_net_passes(tiny):
    tiny.ring("nsdm", "CS", strap=True)
    assert tiny.rings() == ([], 1)


def test_resistor_under_the_fill_block_passes(tiny):
    tiny.resistor()
    tiny.fill_block(-1, -1, 2.5, 41)
    assert tiny.fill() == ([], 1)


def test_resistor_outside_one_fill_block_layer_fails(tiny, cg):
    tiny.resistor()
    tiny.fill_block(-1, -1, 2.5, 41, layers=cg.FILL_BLOCK[:-1])
    failures, _ = tiny.fill()
    assert len(failures) == 1 and "outside the fill block 117/4" in failures[0]


def test_matched_device_half_outside_the_fill_block_fails(tiny):
    tiny.resistor()
    tiny.fill_block(-1, -1, 2.5, 41)
    tiny.device("ota_mirror")
    tiny.fill_block(9, 9, 11.0, 13)
    failures, _ = tiny.fill(matched=("ota_mirror",))
    assert len(failures) == 1 and failures[0].startswith("ota_mirror at") and "outside the fill block" in failures[0]


def test_matched_device_under_the_fill_block_passes(tiny):
    tiny.resistor()
    tiny.fill_block(-1, -1, 2.5, 41)
    tiny.device("ota_mirror")
    tiny.fill_block(9, 9, 12, 13)
    assert tiny.fill(matched=("ota_mirror",)) == ([], 2)


def test_missing_matched_cell_fails(tiny):
    tiny.resistor()
    tiny.fill_block(-1, -1, 2.5, 41)
    failures, _ = tiny.fill(matched=("ota_mirror",))
    assert failures == ["no instance of a matched cell ota_mirror*"]


def test_wire_over_a_mirror_channel_fails(tiny):
    tiny.device("ota_mirror")
    tiny.box("m2", 9, 10.5, 13, 10.9)
    layout, cell = tiny.read()
    failures, count = tiny.cg.check_channels(layout, cell)
    assert count == 1
    assert len(failures) == 1 and failures[0].startswith("wiring over a channel of ota_mirror")


def test_wire_beside_a_mirror_channel_passes(tiny):
    tiny.device("ota_mirror")
    tiny.box("m2", 9, 12.4, 13, 12.8)
    layout, cell = tiny.read()
    assert tiny.cg.check_channels(layout, cell) == ([], 1)


def test_mim_with_x_on_its_top_plate_passes(tiny):
    tiny.mim("X", "OUT")
    assert tiny.plates() == ([], 1)


def test_mim_with_x_on_its_bottom_plate_fails(tiny):
    # X reaches the bottom plate only through the strap's via3 beside the capm
    tiny.mim("OUT", "X")
    failures, tops = tiny.plates()
    assert tops == 0
    assert any(line.startswith("MIM bottom plate on X") for line in failures)


def test_command_prints_the_failure_and_exits_nonzero(tiny):
    tiny.ring("psdm", "VSS", strap=False)
    tiny.read()
    run = subprocess.run([sys.executable, str(SCRIPT), str(tiny.path)], capture_output=True, text=True)
    assert run.returncode == 1
    assert "guard ring not tied to its rail" in run.stdout


def test_command_fails_on_a_missing_layout(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert run.returncode == 1 and "no layout" in run.stdout


# ---------------------------------------------------------------- the built core

def test_built_core_passes(cg, built):
    failures, summary = cg.check(built)
    assert failures == [], "\n".join(failures)
    assert "2 MIM top plates on X" in summary
