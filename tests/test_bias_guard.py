"""A bench whose bias cell delivers no current must void its run, never pass a max-only row."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
PATCH = ROOT / "tests" / "faults" / "bias_held_off.patch"


def project_copy(folder):
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, folder / name, follow_symlinks=False)
    return folder


def run(command, folder):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)


def built_copy(folder, patch=None):
    for tool in ("signoff", "ngspice", "xschem", "magic", "openvaf", "patch", "make"):
        assert shutil.which(tool), f"{tool} is not installed"
    project_copy(folder)
    if patch:
        with open(patch) as stream:
            patched = subprocess.run(["patch", "-p1"], cwd=folder, stdin=stream, capture_output=True, text=True)
        assert patched.returncode == 0, patched.stdout + patched.stderr
    built = run(["make", "netlists", "layout", "model"], folder)
    assert built.returncode == 0, built.stdout + built.stderr
    return folder


@pytest.fixture(scope="module")
def held_off(tmp_path_factory):
    return built_copy(tmp_path_factory.mktemp("held_off"), PATCH)


@pytest.fixture(scope="module")
def running(tmp_path_factory):
    return built_copy(tmp_path_factory.mktemp("running"))


@pytest.mark.parametrize("bench, extra", [("noise", []), ("transfer", ["--samples", "0"])])
def test_held_off_bias_voids_the_run(held_off, bench, extra):
    done = run(["signoff", "sim", "signoff/bolmon.toml", bench, "--corner", "tt", *extra], held_off)
    assert done.returncode != 0
    assert "bias is not running" in done.stdout, done.stdout[-2000:]
    assert ", met on" not in done.stdout


def test_running_bias_passes_the_guard(running):
    done = run(["signoff", "sim", "signoff/bolmon.toml", "noise", "--corner", "tt"], running)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "iref_ua=" in done.stdout, done.stdout[-2000:]
    assert "bias is not running" not in done.stdout
