import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)$")


def run_post(module, folder):
    """A post script run as signoff runs it, in folder as $SIGNOFF_DIR, or with none when folder is None."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if folder is None:
        environment.pop("SIGNOFF_DIR")
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def figures(result):
    """The figures that a post script printed; a failed run or an unparsed line fails the test."""
    assert result.returncode == 0, result.stderr
    found = [FIGURE.match(line) for line in result.stdout.splitlines()]
    assert all(found), result.stdout
    return {match[1]: float(match[2]) for match in found}


def run_ensweak(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "ensweak", *args], cwd=cwd,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.fixture(scope="session")
def ota_gds(tmp_path_factory):
    """The OTA's GDS, built by Magic from the committed layout script."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH; the layout tests cannot run")
    from ensweak.layout import run_magic
    out = tmp_path_factory.mktemp("gds") / "ulgm_ota.gds"
    run_magic(ROOT / "layout" / "ulgm_ota.tcl", out)
    return out


@pytest.fixture(scope="session")
def lut_folder():
    """build/luts with every device table, the resistor and junction tables and the Pelgrom fits, built where stale."""
    from ensweak import junctions, luts, mismatch, resistors
    folder = ROOT / "build" / "luts"
    quiet = lambda line: None  # noqa: E731
    luts.build(folder=folder, log=quiet)
    resistors.build(folder, log=quiet)
    junctions.build(folder, log=quiet)
    mismatch.build(folder=folder, log=quiet)
    return folder


def schematic_deck(bench, point, netlist=ROOT / "cells" / "ulgm_ota.spice", cell="ulgm_ota"):
    """A bench's lines on the schematic as signoff builds the deck: models, temperature, supply, cell, bench."""
    from ensweak.checks import wi
    corner, temperature, vdd = point
    return "\n".join([f"* {cell} at {corner}, {temperature} C, {vdd} V", *wi.header(*point),
                      *wi.read_cell(netlist, cell).lines, *bench, ""])
