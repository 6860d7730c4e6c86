import math
import re

import pytest

from conftest import ROOT, schematic_deck
from ensweak import EnsweakError, benches, ngspice, topology
from ensweak.checks import wi

BENCHES = ROOT / "benches"
POINT = ("tt", 27, 1.2)


def bench_lines(name):
    return (BENCHES / f"{name}.sp").read_text().splitlines()


def run(lines, folder, figures):
    text = ngspice.run(schematic_deck(lines, POINT), folder, "bench")
    return ngspice.values(text, figures, folder / "bench.log")


def with_line(lines, old, *new):
    assert old in lines, f"the bench no longer holds '{old}'"
    index = lines.index(old)
    return lines[:index] + list(new) + lines[index + 1:]


def test_committed_decks_are_the_generated_ones():
    topo = topology.load("ulgm_ota")
    design = topology.design_file("ulgm_ota")
    for name, deck in benches.BENCHES.items():
        assert deck("ulgm_ota", topo.ports, design, "ensweak design") == (BENCHES / f"{name}.sp").read_text(), name


@pytest.fixture(scope="module")
def offset(tmp_path_factory):
    return run(bench_lines("offset"), tmp_path_factory.mktemp("offset"), ["vos_mv"])["vos_mv"]


def test_offset_on_the_sweeps_agrees_with_one_fine_sweep(offset, tmp_path):
    # a second simulation steps 20 uV about the crossing that the coarse and fine sweeps found
    lines = bench_lines("offset")
    control = lines.index(".control")
    fine = [f"dc vid {(offset - 1) / 1e3:g} {(offset + 1) / 1e3:g} 2e-05", "meas dc vos_v when i(vout)=0",
            "let vos_mv = vos_v * 1000", "echo vos_mv = $&vos_mv", ".endc", ".end"]
    found = run(lines[:control + 1] + fine, tmp_path, ["vos_mv"])["vos_mv"]
    assert offset == pytest.approx(found, abs=0.01)


@pytest.mark.parametrize("planted_mv", [2.5, -2.5])
def test_an_offset_planted_at_inp_reads_back_with_its_sense(offset, tmp_path, planted_mv):
    # a source in series with inp adds to Vid, so Iout crosses zero that much lower on the sweep
    lines = with_line(bench_lines("offset"), "ep inp cm id 0 0.5", "ep inq cm id 0 0.5", f"vplant inp inq {planted_mv}m")
    found = run(lines, tmp_path, ["vos_mv"])["vos_mv"]
    assert found == pytest.approx(offset - planted_mv, abs=0.02)


def test_an_offset_beyond_the_sweep_gives_no_figure(tmp_path):
    lines = with_line(bench_lines("offset"), "ep inp cm id 0 0.5", "ep inq cm id 0 0.5", "vplant inp inq 0.25")
    with pytest.raises(EnsweakError, match=r"measure\s+coarse_v\s+when.*out of interval"):
        run(lines, tmp_path, ["vos_mv"])


def test_the_bias_sources_follow_the_design_file(tmp_path):
    fixture = wi.read_design(ROOT / "design" / "ulgm_ota.toml")
    lines = bench_lines("offset")
    for pin, (current, sense) in fixture.bias.items():
        assert (f"i{pin} {pin} 0 {current:.4e}" if sense == "sink" else f"i{pin} vdd {pin} {current:.4e}") in lines


@pytest.fixture(scope="module")
def ac_figures(tmp_path_factory):
    return run(bench_lines("ac"), tmp_path_factory.mktemp("ac"), ["gm_low_nav", "gout_ns", "gain_db", "gm_f3db_hz"])


def dc_slope(tmp_path, sweep, probe="i(vout)"):
    """dIout/dV by a central difference of two DC points, from a deck with the bench's fixture."""
    lines = [line for line in bench_lines("ac") if not line.startswith(("cint", "alter", "ac ", "let", "meas", "echo",
                                                                         "set "))]
    lines = with_line(lines, ".control", ".control", sweep, f"let slope = ({probe}[2] - {probe}[0]) / 0.002",
                      "echo slope = $&slope")
    return run(lines, tmp_path, ["slope"])["slope"]


def test_gm_and_output_conductance_agree_with_dc_differences(ac_figures, tmp_path):
    # second simulation: Gm and Gout as slopes of the DC output current at Vid = 0, where the AC runs read them
    gm = dc_slope(tmp_path / "gm", "dc vid -0.001 0.001 0.001")
    gout = dc_slope(tmp_path / "gout", "dc vout 0.599 0.601 0.001")
    assert abs(gm) * 1e9 == pytest.approx(ac_figures["gm_low_nav"], rel=0.02)
    assert abs(gout) * 1e9 == pytest.approx(ac_figures["gout_ns"], rel=0.02)
    assert ac_figures["gain_db"] == pytest.approx(20 * math.log10(abs(gm / gout)), abs=0.2)


def test_gm_bandwidth_lies_inside_the_sweep(ac_figures):
    assert benches.AC_SWEEP[1] < ac_figures["gm_f3db_hz"] < benches.AC_SWEEP[2]


def test_the_integrating_capacitor_is_the_50_hz_one():
    assert any(re.fullmatch(r"cint out 0 32p", line) for line in bench_lines("ac"))
