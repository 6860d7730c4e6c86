"""The benches of nano_bias feeding two ulgm_ota: the trimmed gm and its code search, the copies against the
reference branch and the offset's secant search, each against a hand calculation or a second simulation."""
import re

import numpy as np
import pytest

from conftest import ROOT
from ensweak import EnsweakError, benches, luts, ngspice, pdk, sizing, spec, topology
from ensweak.checks import wi
from test_bias_benches import deck

POINT = ("tt", 27, 1.2)
GM_FIGURES = ["gm_untrimmed_nav", "code", "gm_nav", "gm2_nav", "itotal_na", "ib1_na", "ib3_ratio_pct",
              "ib4_ratio_pct"]
COPY_FIGURES = ["iref_na", *(f"ib{index}_{unit}" for index in range(1, 5) for unit in ("na", "pct"))]
NOMINAL_FIGURES = ["gm1_nominal_nav", "gm2_nominal_nav", "code", "gm1_27c_1v2_nav", "ib1_pct"]
BIAS = topology.module("nano_bias")
FIXED, NOMINAL_CODE, STEPS = BIAS.FIXED_STEPS, BIAS.NOMINAL_CODE, BIAS.REFERENCE_STEPS


def bench_lines(name):
    return (ROOT / "benches" / f"{name}.sp").read_text().splitlines()


def with_line(lines, old, *new):
    assert old in lines, f"the bench no longer holds '{old}'"
    index = lines.index(old)
    return lines[:index] + list(new) + lines[index + 1:]


def before_end(lines, *new):
    """Lines added after the bench's last analysis."""
    index = lines.index(".endc")
    return lines[:index] + list(new) + lines[index:]


def run_bench(name, folder, names, change=lambda lines: lines):
    """One system bench on the schematics at tt, 27 C, 1.2 V, with its lines changed first."""
    lines = deck(name, POINT).splitlines()
    text = ngspice.run("\n".join(change(lines)), folder, name)
    return ngspice.values(text, names, folder / f"{name}.log"), text


def test_committed_bias_decks_are_the_generated_ones():
    topo = topology.load("nano_bias")
    design = topology.design_file("nano_bias")
    for name, bench in benches.BIAS_BENCHES.items():
        assert bench("nano_bias", topo.ports, design, "ensweak design") == (ROOT / "benches" / f"{name}.sp").read_text(), name


@pytest.mark.parametrize("code", [NOMINAL_CODE, 0, 15, 5])
def test_copy_ratio_against_the_unit_counts(code):
    # the DAC passes (19 fixed + code) of the 26 steps of nd's diode into the line, whose diode of 8 units
    # feeds copies of 2 units each
    assert (FIXED, STEPS) == (19, 26)
    ratios = benches.copy_ratios("nano_bias", code)
    line = (FIXED + code) / STEPS
    assert ratios == pytest.approx({f"ib{index}": line * 2 / 8 for index in range(1, 5)}, rel=1e-12)


@pytest.mark.parametrize("temperature, vdd, tag", [(-20, 1.0, "m20c_1v0"), (85, 1.4, "85c_1v4"), (27, 1.2, "27c_1v2")])
def test_point_tags(temperature, vdd, tag):
    assert benches.point_tag(temperature, vdd) == tag


@pytest.fixture(scope="module")
def gm_run(tmp_path_factory):
    # the pair's terminals after the last analysis, for the hand calculation
    probes = ["let s1_v = v(xota1.s1)", "echo s1_v = $&s1_v", "let na_v = v(xota1.na)", "echo na_v = $&na_v"]
    return run_bench("gm", tmp_path_factory.mktemp("gm"), [*GM_FIGURES, "s1_v", "na_v"],
                     lambda lines: before_end(lines, *probes))


def test_gm_against_the_hand_value_from_the_tail_current(gm_run, lut_folder):
    """Gm = It / (2 n UT) (1 - c) / K, with It the first OTA's ib1, which its tail mirrors 1:1, and n from the pair's
    gm/ID in the tables at its current density and terminal voltages."""
    found, _ = gm_run
    options = sizing.read_options(ROOT / "design" / "ulgm_ota.toml")
    c, k = int(options["replica"]) / 8, int(options["wide"])
    tail = found["ib1_na"] * 1e-9
    pair = wi.read_cell(ROOT / "cells" / "ulgm_ota.spice", "ulgm_ota")
    widths = [float(re.search(r"\bw=(\S+)", line)[1]) for line in pair.lines if line.startswith("xmp1_")]
    length = float(re.search(r"\bl=(\S+)", next(line for line in pair.lines if line.startswith("xmp1_")))[1])
    vdd = POINT[2]
    vsb, vds = vdd - found["s1_v"], found["s1_v"] - found["na_v"]
    table = luts.Table.load("pfet_01v8_lvt", *POINT[:2], folder=lut_folder)
    cut = table.slice(widths[0], length)
    vgs = cut.vgs_for(tail / 2 / sum(widths), vds, vsb)
    gm_id = float(np.interp(vgs, cut.vgs, cut.gm_id(vds, vsb)))
    hand = tail / 2 * gm_id * (1 - c) / k * 1e9
    # the table's n and the tail mirror's error leave a few %; a factor of 2 or a lost (1 - c) is far outside
    assert found["gm_nav"] == pytest.approx(hand, rel=0.06)
    slope = 1 / (gm_id * sizing.thermal_voltage(POINT[1]))
    assert 1.2 < slope < 1.5


def test_the_second_ota_sits_at_the_first_ones_gm_and_copies(gm_run):
    found, _ = gm_run
    assert found["gm2_nav"] == pytest.approx(found["gm_nav"], rel=1e-4)
    assert abs(found["ib3_ratio_pct"]) < 1e-4 and abs(found["ib4_ratio_pct"]) < 1e-4
    # mid-scale sits within a few steps of the target at tt, and the trim moves gm towards it
    target = spec.load()["ulgm_ota"].gm * 1e9
    assert abs(found["gm_nav"] - target) <= abs(found["gm_untrimmed_nav"] - target)


def test_the_code_is_chosen_at_27_c_and_gm_read_back_at_the_rows_point(gm_run, tmp_path):
    """A run at -20 C and 1.4 V chooses the code that a run at 27 C and 1.2 V chooses, and reads Gm at its own
    point again: with Gm following the DAC's line current, code c gives (19 + c) / 27 of mid-scale's Gm there."""
    found, _ = gm_run
    lines = deck("gm", ("tt", -20, 1.4)).splitlines()
    cold = ngspice.values(ngspice.run("\n".join(lines), tmp_path, "gm"), GM_FIGURES, tmp_path / "gm.log")
    assert cold["code"] == found["code"]
    ratio = (FIXED + found["code"]) / (FIXED + benches.MID_SCALE)
    assert cold["gm_nav"] / cold["gm_untrimmed_nav"] == pytest.approx(ratio, rel=3e-3)
    assert abs(cold["gm_nav"] / found["gm_nav"] - 1) > 0.02


def test_a_current_planted_on_ib3_reads_as_its_ratio_error_and_as_gm2(gm_run, tmp_path):
    # a source from vdd into the copy's pin supplies 1 % of ib1 itself, so the second OTA's ib1 pin is fed 1 % less
    found, _ = gm_run
    plant = found["ib1_na"] * 1e-11
    planted, _ = run_bench("gm", tmp_path, GM_FIGURES, lambda lines: [*lines[:2], f"iplant vdd b3 {plant:.6g}", *lines[2:]])
    assert planted["ib3_ratio_pct"] == pytest.approx(-1.0, abs=0.03)
    assert abs(planted["ib4_ratio_pct"]) < 0.01
    # Gm follows the tail current
    assert planted["gm2_nav"] / planted["gm_nav"] - 1 == pytest.approx(-0.01, abs=0.002)


LAST_CURRENT = ["let i_last_na = -i(vdd) * 1e9", "echo i_last_na = $&i_last_na"]


def test_the_supply_current_is_code_15s_when_it_draws_more(gm_run, tmp_path):
    # the deck's last analysis is at the calibrated code, 8 here, which draws less than code 15
    found, _ = gm_run
    assert found["code"] == 8, "the test expects code 8 at tt, 27 C, 1.2 V"
    last, _ = run_bench("gm", tmp_path, ["itotal_na", "i_last_na"], lambda lines: before_end(lines, *LAST_CURRENT))
    assert last["itotal_na"] == pytest.approx(found["itotal_na"], rel=1e-9)
    # the DAC's seven more steps raise the line and the four copies by 7 / 27 of their current
    assert last["itotal_na"] > last["i_last_na"] * 1.02


def test_the_supply_current_is_the_calibrated_codes_when_it_draws_more(gm_run, tmp_path):
    # a load drawing 1 uA from vdd only while trim1 is low: code 8 (1000) draws it and code 15 does not
    plant = "bplant vdd 0 i = 1e-6 * (1 - v(trim1) / v(vdd))"
    planted, _ = run_bench("gm", tmp_path, ["itotal_na", "i_last_na"],
                           lambda lines: before_end([*lines[:2], plant, *lines[2:]], *LAST_CURRENT))
    assert planted["i_last_na"] > 1000
    assert planted["itotal_na"] == pytest.approx(planted["i_last_na"], rel=1e-9)


def test_the_supply_current_holds_both_blocks(gm_run, tmp_path):
    """Hand calculation of each OTA's share: its vdd pin feeds the reference device (ib1), the tail (It), the
    replica's tail (c It), the follower that ib2 sinks (It) and the conversion mirror ((1 + c) It / K), with
    It = ib1; the bias block takes the rest."""
    cells = ("xdut", "xota1", "xota2")

    def split(lines):
        out = []
        for line in lines:
            words = line.split()
            if words and words[0] in cells:
                position = 1 if words[0] == "xdut" else len(words) - 3
                assert words[position] == "vdd", line
                words[position] = f"vdd_{words[0]}"
                out += [" ".join(words), f"v{words[0]} vdd vdd_{words[0]} 0"]
            else:
                out.append(line)
        return out

    probes = [*LAST_CURRENT, *(f"let i_{name}_na = i(v{name}) * 1e9" for name in cells),
              *(f"echo i_{name}_na = $&i_{name}_na" for name in cells)]
    parts, _ = run_bench("gm", tmp_path, ["ib1_na", "i_last_na", *(f"i_{name}_na" for name in cells)],
                         lambda lines: before_end(split(lines), *probes))
    options = sizing.read_options(ROOT / "design" / "ulgm_ota.toml")
    c, k = int(options["replica"]) / 8, int(options["wide"])
    for ota in ("xota1", "xota2"):
        assert parts[f"i_{ota}_na"] == pytest.approx(parts["ib1_na"] * (3 + c + (1 + c) / k), rel=0.03)
    # each part is printed to six digits
    assert sum(parts[f"i_{name}_na"] for name in cells) == pytest.approx(parts["i_last_na"], rel=2e-5)
    assert parts["i_xdut_na"] > 0


def calibration_deck(code_at_target, power=1):
    """A deck with the bench's trim sources and code search, where Gm is a(20 + code)^power exactly and reaches the
    spec's target at a chosen, possibly fractional, code."""
    target = spec.load()["ulgm_ota"].gm
    scale = target / (FIXED + code_at_target) ** power
    code = " + ".join(f"{2 ** bit} * v(trim{bit}) / v(vdd)" for bit in range(benches.BIAS_BITS))
    lines = ["* Gm set by the trim code alone", "vdd vdd 0 1.2", "vid id 0 0",
             *(f"et{bit} trim{bit} 0 vdd 0 0" for bit in range(benches.BIAS_BITS)),
             "eout1 out1 0 vdd 0 0.5", f"bgm out1 0 i = {scale:.6g} * v(id) * ({FIXED} + {code}) ** {power}",
             "rid id 0 1g"]
    control = ["alter @vid[acmag] = 1", *benches._calibration("nano_bias", NOMINAL_CODE), "echo code = $&code"]
    return "\n".join([*lines, *benches._control(control)])


@pytest.mark.parametrize("code_at_target, power, chosen", [
    (9.3, 1, 9), (9.7, 1, 10),      # above the nominal code, the closer side either way
    (3.4, 1, 3), (3.6, 1, 4),       # below it
    (14.8, 1, 15), (0.2, 1, 0),     # inside the last step at either end
    (17.0, 1, 15), (-2.0, 1, 0),    # out of reach: the code at that end
    (12.4, 2, 12), (5.6, 2, 6),     # Gm bending with the code
])
def test_the_code_search_picks_the_closest_code(tmp_path, code_at_target, power, chosen):
    text = ngspice.run(calibration_deck(code_at_target, power), tmp_path, "search")
    assert ngspice.values(text, ["code"])["code"] == chosen
    # a few AC points, not sixteen
    assert text.count("Doing analysis") <= 5


@pytest.fixture(scope="module")
def trim_run(tmp_path_factory):
    return run_bench("trim_yield", tmp_path_factory.mktemp("trim_yield"), NOMINAL_FIGURES)


def test_gm_at_the_nominal_code_against_the_gm_benchs_mid_scale_gm(trim_run, gm_run):
    # second simulation: the gm bench reads mid-scale at the row's point, here 27 C and 1.2 V, and Gm follows
    # the DAC's line current from there to the nominal code
    found, text = trim_run
    untrimmed, _ = gm_run
    ratio = (FIXED + NOMINAL_CODE) / (FIXED + benches.MID_SCALE)
    assert found["gm1_nominal_nav"] == pytest.approx(untrimmed["gm_untrimmed_nav"] * ratio, rel=3e-3)
    # without mismatch both OTAs sit at the same Gm
    assert found["gm2_nominal_nav"] == pytest.approx(found["gm1_nominal_nav"], rel=1e-4)
    assert found["code"] == untrimmed["code"]
    assert found["gm1_27c_1v2_nav"] == pytest.approx(untrimmed["gm_nav"], rel=1e-4)
    # the nominal point is read before the code search begins
    assert text.index("gm1_nominal_nav =") < text.index("code =")


def test_gm_at_the_nominal_code_sets_that_code_itself(trim_run, tmp_path):
    # the fixture's trim sources set to the next code up: the bench must still read the nominal code's Gm
    found, _ = trim_run
    planted_code = NOMINAL_CODE + 1

    def moved_code(lines):
        for bit in range(benches.BIAS_BITS):
            lines = with_line(lines, f"et{bit} trim{bit} 0 vdd 0 {NOMINAL_CODE >> bit & 1}",
                              f"et{bit} trim{bit} 0 vdd 0 {planted_code >> bit & 1}")
        return lines

    planted, _ = run_bench("trim_yield", tmp_path, ["gm1_nominal_nav", "ib1_pct"], moved_code)
    assert planted["gm1_nominal_nav"] == pytest.approx(found["gm1_nominal_nav"], rel=1e-4)
    # the copies are read at the fixture's code, before the bits are set, so ib1 rises by one step in 26
    moved = (1 + planted["ib1_pct"] / 100) / (1 + found["ib1_pct"] / 100)
    assert moved == pytest.approx((FIXED + planted_code) / STEPS, abs=0.01)


@pytest.fixture(scope="module")
def offset_run(tmp_path_factory):
    return run_bench("mc", tmp_path_factory.mktemp("mc"), ["vos_mv", *COPY_FIGURES])


def test_offset_agrees_with_a_fine_sweep(offset_run, tmp_path):
    # second simulation: 50 uV steps across the secant's crossing, read where the first OTA's output current is zero
    found, _ = offset_run
    vos = found["vos_mv"] / 1e3
    sweep = [f"dc vid {vos - 1e-4:.6g} {vos + 1e-4:.6g} 5e-05", "meas dc vos_v when i(eout1)=0",
             "let vos_fine_mv = vos_v * 1000", "echo vos_fine_mv = $&vos_fine_mv"]
    fine, _ = run_bench("mc", tmp_path, ["vos_fine_mv"], lambda lines: before_end(lines, *sweep))
    assert found["vos_mv"] == pytest.approx(fine["vos_fine_mv"], abs=0.005)


@pytest.mark.parametrize("planted_mv", [2.5, -2.5])
def test_an_offset_planted_at_inp_reads_back_with_its_sense(offset_run, tmp_path, planted_mv):
    # a source in series with inp adds to Vid, so Iout crosses zero that much lower
    found, _ = offset_run
    planted, _ = run_bench("mc", tmp_path, ["vos_mv"], lambda lines: with_line(
        lines, "ep inp cm id 0 0.5", "ep inq cm id 0 0.5", f"vplant inp inq {planted_mv}m"))
    assert planted["vos_mv"] == pytest.approx(found["vos_mv"] - planted_mv, abs=0.01)


def test_copy_errors_against_the_printed_currents_and_the_core_devices(offset_run, tmp_path):
    """Hand calculation from the printed currents, and a second reading of the reference branch: the summed drain
    currents of its 16 units of m2 on the schematic, in place of the replica resistor."""
    found, _ = offset_run
    ratio = benches.copy_ratios("nano_bias", NOMINAL_CODE)
    for index in range(1, 5):
        hand = 100 * (found[f"ib{index}_na"] / (ratio[f"ib{index}"] * found["iref_na"]) - 1)
        assert found[f"ib{index}_pct"] == pytest.approx(hand, abs=1e-3)
        # each copy sinks current from its OTA, a quarter of the line
        assert 4.0 < found[f"ib{index}_na"] < 5.5
    lines = (ROOT / "cells" / "nano_bias.spice").read_text().splitlines()
    units = [line.split()[0] for line in lines if line.startswith("xm2_")]
    instance = pdk.device("nfet_01v8_lvt").instance
    probe = [f"let core_na = ({' + '.join(f'@m.xdut.{unit}.{instance}[id]' for unit in units)}) * 1e9",
             "echo core_na = $&core_na"]
    core, _ = run_bench("copy", tmp_path, ["core_na", "iref_na"], lambda lines: before_end(lines, *probe))
    assert core["core_na"] == pytest.approx(core["iref_na"], rel=2e-3)


@pytest.mark.parametrize("name", ["gm", "copy", "mc", "trim_yield", "startup"])
@pytest.mark.parametrize("text, reason", [
    (None, "FileNotFoundError"),
    ("[predicted]\ncopy = 4.7e-9\ncode = 8\n", "no nodes in [predicted]"),
    ("[predicted\n", "TOMLDecodeError"),
])
def test_a_system_bench_needs_the_predicted_working_point(tmp_path, name, text, reason):
    design = tmp_path / "nano_bias.toml"
    if text is not None:
        design.write_text(text)
    ports = wi.read_cell(ROOT / "cells" / "nano_bias.spice", "nano_bias").ports
    with pytest.raises(EnsweakError, match=re.escape(reason)):
        benches.BIAS_BENCHES[name]("nano_bias", ports, design, "ensweak design")


@pytest.mark.parametrize("ota, reason", [
    (None, "ulgm_ota.toml: no predicted working point (FileNotFoundError"),
    ("[predicted]\ngm = 1e-8\n", "ulgm_ota.toml: no predicted working point (no current in [predicted])"),
])
def test_the_startup_predictions_need_the_otas_sizing_beside_the_bias_blocks(tmp_path, ota, reason):
    design = tmp_path / "nano_bias.toml"
    design.write_text(topology.design_file("nano_bias").read_text())
    if ota is not None:
        (tmp_path / "ulgm_ota.toml").write_text(ota)
    ports = wi.read_cell(ROOT / "cells" / "nano_bias.spice", "nano_bias").ports
    with pytest.raises(EnsweakError, match=re.escape(reason)):
        benches.startup("nano_bias", ports, design, "ensweak design")


def test_the_startup_predictions_at_code_0():
    # each copy 19/26 of a quarter of Iref, each OTA its sized supply current scaled by 19/26 from code 7
    lines = bench_lines("startup")
    printed = {line.split()[1]: float(line.split()[3]) for line in lines
               if line.startswith("echo ") and "_pred_na" in line}
    bias = benches._sized(topology.design_file("nano_bias"))["predicted"]
    ota = benches._sized(topology.design_file("ulgm_ota"), ("current",))["predicted"]
    assert NOMINAL_CODE == 7 and [f"et{bit} trim{bit} 0 vdd 0 0" in lines for bit in range(4)] == [True] * 4
    expected = {f"ib{index}_pred_na": FIXED / STEPS / 4 * bias["iref"] * 1e9 for index in range(1, 5)}
    supply = ota["current"] * FIXED / STEPS * 1e9
    expected.update(ota1_pred_na=supply, ota2_pred_na=supply, core_pred_na=bias["iref"] * 1e9)
    assert printed == pytest.approx(expected, rel=1e-4)
