import json
import math
import re

import numpy as np
import pytest

from conftest import CASES
from ensweak import EnsweakError, mismatch, ngspice, pdk

TOLERANCE = 0.10

# threshold shifts in V and current-factor shifts of five samples, each set summing to zero
THRESHOLDS = np.array([3.0e-3, -1.0e-3, 0.5e-3, -2.5e-3, 0.0])
FACTORS = np.array([0.010, -0.005, 0.020, -0.015, -0.010])
GM_ID_LOW, GM_ID_HIGH = 28.0, 7.0


def probes(gm_id_low, gm_id_high, sign=1):
    """gm and ID of three probed devices at each current, whose mean gm over mean ID is the gm/ID asked for."""
    currents = np.array([1e-10, 2e-10, 3e-10])
    rows = []
    for gm_id, scale in ((gm_id_low, 1.0), (gm_id_high, 2e4)):
        row = []
        for current, spread in zip(currents * scale, (1.2, 0.9, 1.0)):
            row += [sign * gm_id * current * spread, sign * current]
        rows.append(row)
    return np.array(rows)


def gates():
    # dVGS = dVT - (dbeta/beta) / (gm/ID) on top of each current's mean gate voltage
    return np.array([0.30 + THRESHOLDS - FACTORS / GM_ID_LOW, 0.70 + THRESHOLDS - FACTORS / GM_ID_HIGH])


@pytest.mark.parametrize("sign", [1, -1])
def test_extract_against_hand_calculation(sign):
    threshold, factor, gm_id = mismatch.extract(gates(), probes(GM_ID_LOW, GM_ID_HIGH, sign))
    assert gm_id == pytest.approx([GM_ID_LOW, GM_ID_HIGH], rel=1e-12)
    assert np.max(np.abs(factor - FACTORS)) < 1e-9
    # threshold output is the gate shift at the low current, as extract defines it
    assert np.max(np.abs(threshold - (THRESHOLDS - FACTORS / GM_ID_LOW))) < 1e-9


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: extract returns the gate shift at gm/ID = 28 /V, which is dVT - (dbeta/beta)/28, "
    "so a 2 % current-factor shift leaves the threshold shift 0.71 mV off"))
def test_extract_gives_back_the_threshold_shifts():
    threshold, _, _ = mismatch.extract(gates(), probes(GM_ID_LOW, GM_ID_HIGH))
    assert np.max(np.abs(threshold - THRESHOLDS)) < 1e-9


@pytest.mark.parametrize("low, high", [(7.0, 28.0), (14.0, 14.0), (0.0, 0.0)])
def test_extract_refuses_gm_id_that_does_not_fall_with_current(low, high):
    with pytest.raises(EnsweakError, match="gm/ID at the low current is not above"):
        mismatch.extract(gates(), probes(low, high))


@pytest.mark.parametrize("shape", [(3, 5), (2, 1), (1, 5), (10,)])
def test_extract_refuses_gates_of_the_wrong_shape(shape):
    with pytest.raises(EnsweakError, match="expected gate voltages of two currents"):
        mismatch.extract(np.zeros(shape), probes(GM_ID_LOW, GM_ID_HIGH))


def test_extract_refuses_probes_of_one_current():
    with pytest.raises(EnsweakError):
        mismatch.extract(gates(), probes(GM_ID_LOW, GM_ID_HIGH)[:1])


def points(device, factors):
    """Made-up fits of a device at its own geometries, each at a given fraction of the kit's sigma."""
    out = []
    for (w, l), factor in zip(mismatch.geometries(device), factors):
        kit = pdk.kit_sigma_vt(device, w, l) * 1e3
        out.append({"w": w, "l": l, "sigma_vt_mv": factor * kit, "sigma_beta_pct": 0.1, "kit_sigma_vt_mv": kit})
    return out


@pytest.mark.parametrize("factors", [(0.905, 1.0, 1.095), (1.095, 1.0, 0.905)])
def test_judge_agrees_just_inside_the_tolerance(factors):
    assert mismatch.TOLERANCE == TOLERANCE
    verdict = mismatch.judge("pfet_01v8", points("pfet_01v8", factors))
    assert verdict["agrees"] is True
    assert abs(verdict["worst_geometry_error"]) == pytest.approx(0.095)
    assert verdict["fit_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("factors, worst", [
    ((0.895, 1.0, 1.05), -0.105),
    ((1.05, 1.0, 0.895), -0.105),
    ((1.09, 0.895, 1.0), -0.105),
    ((1.105, 1.0, 0.95), 0.105),
    ((0.95, 1.0, 1.105), 0.105),
    ((0.91, 1.105, 1.0), 0.105),
])
def test_judge_misses_on_one_geometry_just_outside(factors, worst):
    verdict = mismatch.judge("pfet_01v8", points("pfet_01v8", factors))
    # the fitted coefficient alone is inside the tolerance here
    assert abs(verdict["fit_ratio"] - 1) <= TOLERANCE
    assert verdict["agrees"] is False
    assert verdict["worst_geometry_error"] == pytest.approx(worst)


def test_fit_against_hand_calculation():
    made_up = [
        {"w": 1.0, "l": 1.0, "sigma_vt_mv": 5.0, "sigma_beta_pct": 0.10, "kit_sigma_vt_mv": 5.5},
        {"w": 4.0, "l": 1.0, "sigma_vt_mv": 2.6, "sigma_beta_pct": 0.06, "kit_sigma_vt_mv": 2.75},
        {"w": 4.0, "l": 4.0, "sigma_vt_mv": 1.2, "sigma_beta_pct": 0.02, "kit_sigma_vt_mv": 1.375},
    ]
    # mean of sigma sqrt(W L) over roots of area 1, 2 and 4 um
    a_vt = (5.0 * 1 + 2.6 * 2 + 1.2 * 4) / 3
    a_beta = (0.10 * 1 + 0.06 * 2 + 0.02 * 4) / 3
    kit = (5.5 * 1 + 2.75 * 2 + 1.375 * 4) / 3
    assert (a_vt, a_beta, kit) == pytest.approx((5.0, 0.1, 5.5), rel=1e-12)
    assert mismatch.fit(made_up) == pytest.approx((a_vt, a_beta, kit), rel=1e-12)


def fet_card():
    return (pdk.pdk_root() / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()


def subcircuit(card, device):
    return re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends", card, re.S | re.M)[0]


def test_kit_sigma_against_the_card():
    card = fet_card()

    # nfet_01v8: the mismatch term sits in swx_vth, which delvto scales by the geometry
    assert "+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in subcircuit(
        card, "nfet_01v8")
    assert pdk.matching_constant("nfet_01v8") == 3.356e-3
    hand = 3.356 * (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 1.0 + 0.965) * (0.001 * 56 / 0.5 + 0.999) / math.sqrt(0.5)
    assert hand == pytest.approx(7.1459, abs=1e-4)
    assert pdk.kit_sigma_vt("nfet_01v8", 1.0, 0.5) * 1e3 == pytest.approx(hand, rel=1e-9)

    # pfet_01v8_lvt: the mismatch term is added to delvto unscaled
    assert "+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)" in (
        subcircuit(card, "pfet_01v8_lvt"))
    assert pdk.matching_constant("pfet_01v8_lvt") == 1.089e-2
    assert pdk.kit_sigma_vt("pfet_01v8_lvt", 1.0, 0.5) * 1e3 == pytest.approx(10.89 / math.sqrt(0.5), rel=1e-9)


@pytest.fixture(scope="module")
def fits(lut_folder):
    report = mismatch.load(lut_folder)
    assert report["header"] == mismatch.header(list(pdk.DEVICES)), "mismatch.json is stale"
    return report["devices"]


@pytest.mark.parametrize("device", [
    "nfet_01v8_lvt",
    pytest.param("pfet_01v8_lvt", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: pfet_01v8_lvt at 1/0.5 um reads 0.887 of the kit's sigma (A_VT 9.961 against "
        "10.890 mV um), as its VGS at 0.1 nA per square moves 0.909 of a step in the kit's delvto"))),
    pytest.param("nfet_03v3_nvt", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: nfet_03v3_nvt at 1/0.5 um reads 0.846 of the kit's sigma (A_VT 9.868 against "
        "10.593 mV um), as its VGS at 0.1 nA per square moves 0.859 of a step in the kit's delvto"))),
    "nfet_01v8",
    "pfet_01v8",
    "pfet_01v8_hvt",
])
def test_fit_agrees_with_the_kit_expression(device, fits):
    fit = fits[device]
    assert [(p["w"], p["l"]) for p in fit["geometries"]] == sorted(mismatch.geometries(device),
                                                                    key=lambda g: g[0] * g[1])
    misses = []
    kit_area = []
    for point in fit["geometries"]:
        kit = pdk.kit_sigma_vt(device, point["w"], point["l"]) * 1e3
        kit_area.append(kit * math.sqrt(point["w"] * point["l"]))
        ratio = point["sigma_vt_mv"] / kit
        if abs(ratio - 1) > TOLERANCE:
            misses.append(f"{point['w']:g}/{point['l']:g} um at {ratio:.3f}")
    fitted = fit["a_vt_mv_um"] / np.mean(kit_area)
    if abs(fitted - 1) > TOLERANCE:
        misses.append(f"A_VT {fit['a_vt_mv_um']:.3f} against {np.mean(kit_area):.3f} mV um")
    assert not misses, "; ".join(misses)
    assert fit["agrees"] is True


@pytest.fixture(scope="module")
def gate_shift_per_step(tmp_path_factory):
    """dVGS / d(delvto) of each device at 1/0.5 um and the fit's low current, from one alter of delvto at tt."""
    names = list(pdk.DEVICES)
    w, l = 1.0, 0.5
    lines = ["* gate shift per threshold step", *pdk.models(mismatch.CORNER), f".temp {mismatch.TEMPERATURE}",
             ".option gmin=1e-15"]
    for index, name in enumerate(names):
        device = pdk.device(name)
        sign = 1 if device.polarity == "n" else -1
        ends = f"s{index} 0" if device.polarity == "n" else f"0 s{index}"
        lines += [f"vd{index} d{index} 0 {sign * mismatch.DRAIN:g}",
                  f"x{index} d{index} 0 s{index} s{index} {device.model} w={w:g} l={l:g} nf=1",
                  f"i{index} {ends} {mismatch.DENSITY_LOW * w / l:g}"]
    thresholds = [f"@m.x{index}.{pdk.device(name).instance}[delvto]" for index, name in enumerate(names)]
    prints = [f"print {vector}" for index in range(len(names)) for vector in (f"v(s{index})", thresholds[index])]
    lines += [".control", "op", *prints, *(f"alter {vector} = {vector} + 0.01" for vector in thresholds),
              "op", *prints, ".endc", ".end", ""]
    text = ngspice.run("\n".join(lines), tmp_path_factory.mktemp("threshold_step"), "step")

    names_printed = {f"v(s{index})" for index in range(len(names))} | {vector.lower() for vector in thresholds}
    printed = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and match[1].lower() in names_printed:
            printed.setdefault(match[1].lower(), []).append(float(match[2]))
    out = {}
    for index, name in enumerate(names):
        sources, steps = printed[f"v(s{index})"], printed[thresholds[index].lower()]
        assert len(sources) == len(steps) == 2, name
        assert steps[1] - steps[0] == pytest.approx(0.01), name
        out[name] = abs(sources[1] - sources[0]) / (steps[1] - steps[0])
    return out


def test_fitted_sigma_follows_the_gate_shift_per_threshold_step(fits, gate_shift_per_step):
    assert gate_shift_per_step["pfet_01v8_lvt"] == pytest.approx(0.909, abs=0.001)
    assert gate_shift_per_step["nfet_03v3_nvt"] == pytest.approx(0.859, abs=0.001)

    # a sigma from 1000 samples has a standard error of 1 / sqrt(2 x 999), about 2.2 %
    bound = 3 / math.sqrt(2 * (mismatch.SAMPLES - 1))
    misses = []
    for name, shift in gate_shift_per_step.items():
        point = next(p for p in fits[name]["geometries"] if (p["w"], p["l"]) == (1.0, 0.5))
        ratio = point["sigma_vt_mv"] / (pdk.kit_sigma_vt(name, 1.0, 0.5) * 1e3)
        if abs(ratio / shift - 1) > bound:
            misses.append(f"{name} at {ratio:.3f} of the kit's sigma with a gate shift of {shift:.3f} per step")
    assert not misses, "; ".join(misses)


def test_native_coefficient_against_the_kit_expression_at_two_widths(fits):
    # models_fet.spice: delvto = -0.0387 + 1.37 swx_vth (0.026*10/w + 0.974) + 0.0058/w, mismatch inside swx_vth
    native = subcircuit(fet_card(), "nfet_03v3_nvt")
    assert "+ delvto = {-0.0387+1.37*swx_vth*(0.026*10/w+0.974)+0.0058/w}" in native
    assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)" in native
    assert pdk.matching_constant("nfet_03v3_nvt") == 6.0e-3

    by_geometry = {(p["w"], p["l"]): p for p in fits["nfet_03v3_nvt"]["geometries"]}
    for w in (0.42, 4.0):
        point = by_geometry[(w, 0.9)]
        coefficient = point["sigma_vt_mv"] * math.sqrt(w * 0.9)
        expected = 1.37 * (0.974 + 0.26 / w) * 6.0
        assert abs(coefficient / expected - 1) <= TOLERANCE, (w, coefficient, expected)


@pytest.mark.parametrize("device, w, l", [
    ("nfet_03v3_nvt", 1.0, 1.0),
    ("nfet_03v3_nvt", 1.0, 0.45),
    ("pfet_01v8_lvt", 1.0, 0.3),
])
def test_deck_refuses_length_outside_the_model(device, w, l):
    with pytest.raises(EnsweakError, match=f"L = {l} um is outside"):
        mismatch.deck(device, w, l, 1)


@pytest.mark.parametrize("device, nodes", [
    ("pfet_01v8", ("0", "s{}")),
    ("pfet_01v8_lvt", ("0", "s{}")),
    ("nfet_01v8", ("s{}", "0")),
    ("nfet_03v3_nvt", ("s{}", "0")),
])
def test_copy_current_direction(device, nodes):
    # a current source's current runs from its first node through it to its second
    w, l = mismatch.geometries(device)[1]
    lines = mismatch.deck(device, w, l, 1).splitlines()
    assert "imaster 0 nm dc 0" in lines and "vsense nm 0 0" in lines
    copies = [line.split() for line in lines if line.startswith("f")]
    assert len(copies) == mismatch.SAMPLES
    for index, words in enumerate(copies):
        assert words[0] == f"f{index}"
        assert words[1:3] == [node.format(index) for node in nodes]
        assert words[3] == "vsense" and float(words[4]) == pytest.approx(w / l)


def one_line_error(folder):
    with pytest.raises(EnsweakError) as error:
        mismatch.load(folder)
    assert "\n" not in str(error.value)
    return str(error.value)


def test_missing_coefficients_are_refused(tmp_path):
    assert "no mismatch coefficients" in one_line_error(tmp_path)


@pytest.mark.parametrize("case", ["truncated", "no_devices"])
def test_garbled_coefficients_are_refused(case):
    assert "garbled mismatch coefficients" in one_line_error(CASES / "mismatch" / case)


def test_stale_coefficients_are_refused(lut_folder, tmp_path):
    report = json.loads(mismatch.output(lut_folder).read_text())
    report["header"]["seed"] += 1
    report["header"]["samples"] = 10
    mismatch.output(tmp_path).write_text(json.dumps(report))
    assert "stale mismatch coefficients" in one_line_error(tmp_path)
