import math
import re
from collections import defaultdict

import numpy as np
import pytest

from conftest import ROOT, schematic_deck
from ensweak import EnsweakError, luts, ngspice, sizing, topology
from ensweak.checks import wi
from ensweak.predict import device_of

NETLIST = ROOT / "cells" / "ulgm_ota.spice"
DESIGN = ROOT / "design" / "ulgm_ota.toml"
BENCH = ROOT / "benches" / "noise.sp"
POINT = ("tt", 27, 1.2)
NOISE = "noise v(iout) vid dec 1 10 100"
INPUTS = ("mp1", "mp2", "mr1", "mr2")
DIVISION = ("mwa", "mna", "mwb", "mnb")
# bounds of the hand estimate over ngspice's noise density
LIMITS = (0.8, 1.25)


def drain_noise(table, l, density, width):
    """Drain current noise at 10 Hz in A^2/Hz of a device of total width W carrying ID/W = density.

    The subset is held at VSB 0 and VDS 0.5 V, so a device is placed on it at its own ID/W
    rather than at its own VGS. At equal ID/W the pair's VSB of 0.4 V moves its noise by 2 to
    5 %, whereas its VGS of 0.2 V read at VSB 0 would give 180 times the noise.
    """
    subset = table.info["grid"]["noise"]
    lengths = table.info["grid"]["l"]
    logged = np.log(lengths)
    if not logged[0] - 1e-9 <= math.log(l) <= logged[-1] + 1e-9:
        raise EnsweakError(f"{table.file.name}: L = {l:g} um is outside the noise subset "
                           f"({lengths[0]:g} to {lengths[-1]:g} um)")
    upper = int(np.clip(np.searchsorted(logged, math.log(l)), 1, len(lengths) - 1))
    fraction = (math.log(l) - logged[upper - 1]) / (logged[upper] - logged[upper - 1])
    gates = np.array(subset["vgs"])

    # log noise against log ID/W between the subset's VGS nodes, which is linear in weak inversion
    total = 0.0
    for index, weight in ((upper - 1, 1 - fraction), (upper, fraction)):
        if weight < 1e-9:
            continue
        nodes = np.log(table.density(gates, lengths[index], subset["vds"], subset["vsb"], subset["w"]))
        if not np.all(np.diff(nodes) > 0):
            raise EnsweakError(f"{table.file.name}: ID/W does not rise over the noise subset at L = {lengths[index]:g} um")
        if not nodes[0] <= math.log(density) <= nodes[-1]:
            raise EnsweakError(f"{table.file.name}: {density:.3g} A/um at L = {lengths[index]:g} um is outside the "
                               f"noise subset ({math.exp(nodes[0]):.3g} to {math.exp(nodes[-1]):.3g} A/um)")
        total += weight * np.interp(math.log(density), nodes, np.log(table.noise("low")[index]))

    # at a fixed VGS thermal noise (about 2qI) and flicker noise (gm^2 / (W L)) both grow as W
    return float(np.exp(total)) * width / subset["w"]


def input_noise(cell, design, result, folder):
    """Input-referred noise density at 10 Hz in V/rtHz and each signal-path device's share of its power.

    A device's current noise over its gm is its gate noise, which reaches the input through the
    topology's gain from that device's threshold. For the pair that is 1 / (gm_p - gm_r) on
    either side, and for a division or conversion device it is 1 / Gm, which carries the K.
    """
    corner, temperature, _ = result["point"]
    tables = {}
    terms = {}
    for name, gain in cell["gains"](result["device_gm"], result["gm"]).items():
        group_name, share = cell["devices"][name][:2]
        group = design.groups[group_name]
        if group.flavour not in tables:
            tables[group.flavour] = luts.Table.load(group.flavour, corner, temperature, folder)
        width = share * group.scale * group.w
        current = drain_noise(tables[group.flavour], group.l, result["devices"][name]["id"] / width, width)
        terms[name] = current * (gain / result["device_gm"][name]) ** 2
    return math.sqrt(sum(terms.values())), terms


def deck(bench):
    return schematic_deck(bench, POINT, NETLIST)


@pytest.fixture(scope="module")
def predicted(lut_folder):
    cell = topology.cell(topology.module("ulgm_ota"), sizing.read_options(DESIGN))
    design = sizing.read(cell, DESIGN)
    result = sizing.evaluate(cell, design, sizing.Tables(lut_folder), *POINT)
    return cell, design, result


@pytest.fixture(scope="module")
def estimate(predicted, lut_folder):
    return input_noise(*predicted, lut_folder)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    text = ngspice.run(deck(BENCH.read_text().splitlines()), folder, "noise")
    return ngspice.values(text, ["vn_10hz_uv"], folder / "noise.log")["vn_10hz_uv"] * 1e-6


@pytest.fixture(scope="module")
def breakdown(tmp_path_factory):
    """Input-referred noise power at 10 Hz, and each device's share of it in V^2/Hz, from ngspice's own sum."""
    bench = BENCH.read_text().splitlines()
    assert NOISE in bench, f"{BENCH} no longer runs '{NOISE}'"
    bench[bench.index(NOISE)] = f"{NOISE} 1"
    end = bench.index(".endc")
    bench[end:end] = ["set filetype=binary", "write contributions.raw"]
    folder = tmp_path_factory.mktemp("breakdown")
    ngspice.run(deck(bench), folder, "breakdown")
    vectors = ngspice.raw(folder / "contributions.raw")

    # each device's vector is a density in V/rtHz, so the units add in power
    output = vectors["onoise_spectrum"][0] ** 2
    gain = vectors["inoise_spectrum"][0] ** 2 / output
    power = defaultdict(float)
    for name, values in vectors.items():
        found = re.fullmatch(r"onoise\.m\.xdut\.(x\w+)\.m\w+", name)
        if found:
            power[device_of(found[1])] += values[0] ** 2
    return output * gain, {name: value * gain for name, value in power.items()}


def test_breakdown_at_10_hz(breakdown, estimate, simulated):
    # ngspice puts 75 % of the power in the narrow division devices, 12 % in the wide diodes,
    # 7 % in the conversion mirror and 5 % in the input devices. Noise at the division's output
    # reaches the input multiplied by K = 6, and the pair's own noise is mostly thermal.
    referred_power, referred = breakdown
    _, terms = estimate
    total = sum(referred.values())
    assert total == pytest.approx(referred_power, rel=1e-6)
    assert math.sqrt(referred_power) == pytest.approx(simulated, rel=1e-4)
    shares = {name: value / total for name, value in referred.items()}
    for name in sorted(terms, key=shares.get, reverse=True):
        print(f"{name}: ngspice {100 * shares[name]:.1f} %, hand over ngspice {terms[name] / referred[name]:.3f}")
    assert sum(shares[name] for name in INPUTS) < 0.10
    assert shares["mna"] + shares["mnb"] > 0.5
    assert sum(shares[name] for name in terms) == pytest.approx(1.0, abs=0.001)

    # the division devices sit well above the knee described in test_hand_estimate_matches_ngspice
    for name in DIVISION:
        assert terms[name] == pytest.approx(referred[name], rel=0.10)


def test_hand_estimate_matches_ngspice(estimate, simulated):
    # The kit's thermal noise falls steeply below a knee in VGS, and the subset holds only W 4 um
    # in steps of 0.1 V. The pair's units (8.96 um) therefore read 2.2 times low and the hvt
    # conversion units (13.98 um) 3.3 times low. Together they carry 12 % of the power, which
    # costs some 4 % of density, while the division devices read within 3 %. The limits hold
    # that and still fail a lost or doubled side (a factor of 1.41) or a missing K.
    hand, _ = estimate
    ratio = hand / simulated
    print(f"vn at 10 Hz, tt, 27 C, 1.2 V: hand {hand * 1e6:.3f} uV/rtHz, ngspice {simulated * 1e6:.3f} uV/rtHz, "
          f"ratio {ratio:.3f}")
    assert LIMITS[0] < ratio < LIMITS[1]


def test_missing_table_fails(predicted, tmp_path):
    with pytest.raises(EnsweakError, match="no such table"):
        input_noise(*predicted, tmp_path)


@pytest.mark.parametrize("l, density, message", [
    (2.0, 1e-3, "outside the noise subset"),
    (2.0, 1e-20, "outside the noise subset"),
    (0.2, 1e-11, "L = 0.2 um is outside"),
    (20.0, 1e-11, "L = 20 um is outside"),
])
def test_point_outside_the_noise_subset_fails(lut_folder, l, density, message):
    table = luts.Table.load("pfet_01v8_lvt", "tt", 27, lut_folder)
    with pytest.raises(EnsweakError, match=message):
        drain_noise(table, l, density, 8.96)
