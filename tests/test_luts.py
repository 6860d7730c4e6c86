import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, run_ensweak
from ensweak import EnsweakError, luts, ngspice, pdk

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# the hvt pfet carries only 1e-17 A at 0.3 V, so it is probed at 0.8 V, still in weak inversion
GATE = {"nfet_01v8_lvt": 0.3, "pfet_01v8_hvt": 0.8}


def operating_point(device_name, folder, length, vgs, vds, vsb, width=luts.W_UM):
    """ID and gm of one device from a fresh ngspice run, biased in the table's own sense."""
    dev = pdk.device(device_name)
    sign = 1 if dev.polarity == "n" else -1
    probe = f"@m.x1.{dev.instance}"
    lines = [f"* operating point {device_name}", *pdk.models("tt"), ".temp 27", ".option gmin=1e-15",
             f"vg g 0 {sign * vgs:g}", f"vd d 0 {sign * vds:g}", f"vb b 0 {-sign * vsb:g}",
             f"x1 d g 0 b {dev.model} w={width:g} l={length:g} nf=1",
             ".control", "op"]
    names = [f"{probe}[id]", f"{probe}[gm]"]
    lines += [f"print {' '.join(names)}", ".endc", ".end", ""]
    found = ngspice.values(ngspice.run("\n".join(lines), folder, "op"), names)
    return found[names[0]], found[names[1]]


def relative(value, reference):
    return float(value / reference - 1)


# table against a fresh simulation

@pytest.mark.parametrize("device_name", list(GATE))
def test_grid_point_matches_a_fresh_run(device_name, lut_folder, tmp_path):
    table = luts.Table.load(device_name, "tt", 27, lut_folder)
    gate = GATE[device_name]
    current, gm = operating_point(device_name, tmp_path, 2.0, gate, 0.5, 0.2)
    assert current > 0 and gm > 0
    assert relative(table.density(gate, 2.0, 0.5, 0.2) * luts.W_UM, current) == pytest.approx(0, abs=0.01)
    assert relative(table.per_width("gm", gate, 2.0, 0.5, 0.2) * luts.W_UM, gm) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("device_name", list(GATE))
def test_off_grid_point_matches_a_fresh_run(device_name, lut_folder, tmp_path):
    table = luts.Table.load(device_name, "tt", 27, lut_folder)
    gate = GATE[device_name] + 0.005
    current, gm = operating_point(device_name, tmp_path, 3.0, gate, 0.6, 0.15)

    # measured -0.46 % and -0.56 % (nfet), -0.04 % and -0.17 % (pfet) for ID and gm
    assert relative(table.density(gate, 3.0, 0.6, 0.15) * luts.W_UM, current) == pytest.approx(0, abs=0.01)
    assert relative(table.per_width("gm", gate, 3.0, 0.6, 0.15) * luts.W_UM, gm) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("device_name", list(GATE))
def test_gm_id_between_bulk_nodes(device_name, lut_folder, tmp_path):
    table = luts.Table.load(device_name, "tt", 27, lut_folder)
    current, gm = operating_point(device_name, tmp_path, 2.0, GATE[device_name], 0.5, 0.15)
    assert relative(table.gm_id(GATE[device_name], 2.0, 0.5, 0.15), gm / current) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("device_name", list(GATE))
def test_stored_noise_matches_a_fresh_run(device_name, lut_folder, tmp_path):
    table = luts.Table.load(device_name, "tt", 27, lut_folder)
    noise_grid = table.info["grid"]["noise"]
    assert (noise_grid["vds"], noise_grid["vsb"], noise_grid["frequencies"]) == (0.5, 0.0, [10.0, 1e6])
    length_index = table.info["grid"]["l"].index(2.0)
    gate_index = int(np.flatnonzero(np.isclose(noise_grid["vgs"], GATE[device_name]))[0])

    dev = pdk.device(device_name)
    sign = 1 if dev.polarity == "n" else -1
    deck = "\n".join([f"* noise {device_name}", *pdk.models("tt"), ".temp 27", ".option gmin=1e-15",
                      f"vg g 0 dc {sign * GATE[device_name]:g} ac 1", f"vd d 0 {sign * 0.5:g}", "vb b 0 0",
                      f"x1 d g 0 b {dev.model} w={luts.W_UM:g} l=2 nf=1", "h1 out 0 vd 1",
                      ".control", "noise v(out) vg lin 2 10 1e6", "setplot noise1",
                      "let low = onoise_spectrum[0]^2", "let high = onoise_spectrum[1]^2", "print low high",
                      ".endc", ".end", ""])
    fresh = ngspice.values(ngspice.run(deck, tmp_path, "noise"), ["low", "high"])

    assert fresh["low"] > fresh["high"] > 0
    assert relative(table.noise("low")[length_index, gate_index], fresh["low"]) == pytest.approx(0, abs=0.01)
    assert relative(table.noise("high")[length_index, gate_index], fresh["high"]) == pytest.approx(0, abs=0.01)


# weak-inversion plateau

@pytest.mark.parametrize("device_name", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_plateau_is_one_over_n_ut(device_name, lut_folder):
    slopes = {}
    for temperature in (-20, 85):
        table = luts.Table.load(device_name, "tt", temperature, lut_folder)
        assert table.info["temperature"] == temperature
        thermal = BOLTZMANN * (temperature + 273.15) / CHARGE
        threshold = float(table.per_width("vth", 0.0, 2.0, 0.5))

        # 0.45 V and 0.40 V under the threshold, where log ID is still a straight line
        low, high = threshold - 0.45, threshold - 0.40
        rise = np.log(table.density(high, 2.0, 0.5) / table.density(low, 2.0, 0.5))
        slopes[temperature] = (high - low) / (thermal * rise)
        assert 1.0 < slopes[temperature] < 2.0

        plateau, _ = table.plateau(2.0, 0.5)
        assert relative(plateau, 1 / (slopes[temperature] * thermal)) == pytest.approx(0, abs=0.02)

    # the slope factor barely moves with temperature, so a table simulated at the wrong one shows here
    assert relative(slopes[85], slopes[-20]) == pytest.approx(0, abs=0.03)


# width scaling

WIDTH_POINTS = [(width, gate) for width in (1.0, 16.0) for gate in (0.3, 0.9)]
# between the table's widths and across the kit's bin edges at 3, 5 and 7 um
BETWEEN_POINTS = [(device_name, width) for device_name in GATE for width in (1.5, 3.0, 6.0, 12.0)]


@pytest.fixture(scope="module")
def widths(lut_folder, tmp_path_factory):
    folder = tmp_path_factory.mktemp("widths")
    table = luts.Table.load("nfet_01v8_lvt", "tt", 27, lut_folder)
    found = {}
    for width, gate in WIDTH_POINTS:
        current, gm = operating_point("nfet_01v8_lvt", folder / f"{width:g}_{gate:g}", 2.0, gate, 0.5, 0.0, width)
        found[width, gate] = (current / width, gm / current, table.density(gate, 2.0, 0.5, 0.0, width),
                              table.gm_id(gate, 2.0, 0.5, 0.0, width), table.density(gate, 2.0, 0.5))
    return found


@pytest.mark.parametrize("width, gate", WIDTH_POINTS)
def test_gm_id_holds_across_width(width, gate, widths):
    _, ratio, _, table_ratio, _ = widths[width, gate]
    assert relative(ratio, table_ratio) == pytest.approx(0, abs=0.02)


@pytest.mark.parametrize("width, gate", WIDTH_POINTS)
def test_density_holds_across_width(width, gate, widths):
    density, _, table_density, _, at_four = widths[width, gate]
    assert relative(density, table_density) == pytest.approx(0, abs=0.02)
    # the kit's bins move ID/W by 4.8 to 16.5 % between these widths and 4 um, which the W axis carries
    assert abs(relative(density, at_four)) > 0.04


@pytest.fixture(scope="module")
def between(lut_folder, tmp_path_factory):
    folder = tmp_path_factory.mktemp("between")
    found = {}
    for device_name, width in BETWEEN_POINTS:
        table = luts.Table.load(device_name, "tt", 27, lut_folder)
        gate = GATE[device_name]
        current, gm = operating_point(device_name, folder / f"{device_name}_{width:g}", 2.0, gate, 0.5, 0.0, width)
        found[device_name, width] = (relative(table.density(gate, 2.0, 0.5, 0.0, width) * width, current),
                                     relative(table.gm_id(gate, 2.0, 0.5, 0.0, width), gm / current))
    return found


@pytest.mark.parametrize("device_name, width", BETWEEN_POINTS)
def test_width_between_table_nodes(device_name, width, between):
    # measured at most 1.3 % (nfet) and 5.4 % (pfet, W = 1.5 um) on ID, 1.2 % on gm/ID
    density_error, ratio_error = between[device_name, width]
    assert density_error == pytest.approx(0, abs=0.06)
    assert ratio_error == pytest.approx(0, abs=0.02)


# native device and the table ends

def test_native_table_ends_at_the_models_end(lut_folder):
    assert luts.lengths("nfet_03v3_nvt")[-1] == 0.9
    for corner in pdk.CORNERS:
        for temperature in pdk.TEMPERATURES:
            table = luts.Table.load("nfet_03v3_nvt", corner, temperature, lut_folder)
            assert table.info["grid"]["l"] == list(luts.lengths("nfet_03v3_nvt"))
            assert table.vgs[0] == pytest.approx(-0.6)
            for key, values in table.data.items():
                assert np.all(np.isfinite(values[-1])), (corner, temperature, key)
            assert np.all(table.data["id"][-1] > 0)
            assert table.density(0.0, 0.9, 0.5) > table.density(-0.3, 0.9, 0.5) > 0
    with pytest.raises(EnsweakError, match="L = 0.91 um is outside 0.5 to 0.9 um"):
        pdk.check_size("nfet_03v3_nvt", 1.0, 0.91)


@pytest.mark.parametrize("device_name, inside, outside", [
    ("nfet_01v8_lvt", 16.0, 16.5),
    ("nfet_01v8_lvt", 0.15, 0.145),
    ("nfet_03v3_nvt", 0.5, 0.45),
    ("nfet_03v3_nvt", 0.9, 0.905),
])
def test_interpolation_past_the_table_ends_is_refused(device_name, inside, outside, lut_folder):
    table = luts.Table.load(device_name, "tt", 27, lut_folder)
    assert table.density(0.4, inside, 0.5) > 0
    with pytest.raises(EnsweakError, match="outside"):
        table.density(0.4, outside, 0.5)
    with pytest.raises(EnsweakError, match="outside"):
        table.per_width("gm", 0.4, outside, 0.5)


def test_refusal_past_the_table_names_l_in_um(lut_folder):
    table = luts.Table.load("nfet_01v8_lvt", "tt", 27, lut_folder)
    with pytest.raises(EnsweakError, match=r"\bL = 16.5\b") as caught:
        table.density(0.4, 16.5, 0.5)
    assert "log" not in str(caught.value)


# garbled and stale tables

def test_random_bytes_fail_with_one_line(tmp_path):
    file = luts.path("nfet_03v3_nvt", "tt", 27, tmp_path)
    file.write_bytes(np.random.default_rng(1).bytes(4096))
    with pytest.raises(EnsweakError) as caught:
        luts.Table.load("nfet_03v3_nvt", "tt", 27, tmp_path)
    assert "\n" not in str(caught.value)
    assert str(caught.value).startswith(f"{file}: garbled table")
    assert not luts.is_current("nfet_03v3_nvt", "tt", 27, tmp_path)


def test_changed_model_digest_reads_as_stale(lut_folder, tmp_path):
    source = luts.path("nfet_03v3_nvt", "tt", 27, lut_folder)
    with np.load(source, allow_pickle=False) as stored:
        arrays = {key: np.array(stored[key]) for key in stored.files}
    info = json.loads(str(arrays.pop("header")))
    target = luts.path("nfet_03v3_nvt", "tt", 27, tmp_path)

    np.savez_compressed(target, header=np.array(json.dumps(info)), **arrays)
    assert luts.is_current("nfet_03v3_nvt", "tt", 27, tmp_path)

    info["models_sha256"] = "0" * 64
    np.savez_compressed(target, header=np.array(json.dumps(info)), **arrays)
    assert not luts.is_current("nfet_03v3_nvt", "tt", 27, tmp_path)
    with pytest.raises(EnsweakError, match=re.escape(f"{target}: stale table")):
        luts.Table.load("nfet_03v3_nvt", "tt", 27, tmp_path)


def test_build_replaces_a_garbled_table(tmp_path):
    file = luts.path("nfet_03v3_nvt", "tt", 27, tmp_path)
    file.write_bytes(np.random.default_rng(2).bytes(4096))
    messages = []
    built = luts.build(["nfet_03v3_nvt"], ["tt"], [27], tmp_path, jobs=1, log=messages.append)
    assert built == 1
    assert messages[0] == "ensweak: 0 of 1 tables current, building 1"
    assert luts.is_current("nfet_03v3_nvt", "tt", 27, tmp_path)
    assert luts.Table.load("nfet_03v3_nvt", "tt", 27, tmp_path).density(0.0, 0.9, 0.5) > 0
    assert sorted(item.name for item in tmp_path.iterdir()) == [file.name]


# missing or failing ngspice

def stripped_path(tmp_path):
    """A PATH holding python alone."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "python3").symlink_to(sys.executable)
    return dict(os.environ, PATH=str(folder))


def run_without_ngspice(tmp_path, *args):
    return subprocess.run([sys.executable, "-m", "ensweak", *args], cwd=ROOT, env=stripped_path(tmp_path),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_missing_ngspice_fails_the_build(tmp_path):
    build = tmp_path / "build"
    result = run_without_ngspice(tmp_path, "--build", str(build), "luts", "--devices", "nfet_03v3_nvt",
                                 "--corners", "tt", "--temperatures", "27")
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ensweak: ")
    assert "ngspice: not found on PATH" in lines[0]
    assert not list(build.rglob("*.npz"))


def test_missing_ngspice_is_named_before_any_build(lut_folder, tmp_path):
    folder = tmp_path / "build" / "luts"
    folder.mkdir(parents=True)
    name = luts.path("nfet_03v3_nvt", "tt", 27).name
    (folder / name).write_bytes((lut_folder / name).read_bytes())
    result = run_without_ngspice(tmp_path, "--build", str(tmp_path / "build"), "luts", "--devices", "nfet_03v3_nvt",
                                 "--corners", "tt", "--temperatures", "27")
    assert result.returncode == 1
    assert "building" not in result.stdout
    assert result.stderr == "ensweak: ngspice: not found on PATH\n"


def test_unknown_model_fails_the_run(tmp_path):
    deck = "\n".join(["* unknown model", *pdk.models("tt"), "vd d 0 0.5", "vg g 0 0.5",
                      "x1 d g 0 0 sky130_fd_pr__nfet_01v8_bogus w=4 l=2 nf=1",
                      ".control", "op", "print i(vd)", ".endc", ".end", ""])
    with pytest.raises(EnsweakError) as caught:
        ngspice.run(deck, tmp_path, "bogus")
    assert str(caught.value).startswith("ngspice: ")
    assert str(caught.value).endswith(f"(log in {tmp_path / 'bogus.log'})")


# gm/ID inversion

@pytest.mark.parametrize("device_name, vsb", [("nfet_01v8_lvt", 0.2), ("pfet_01v8_lvt", 0.0)])
def test_vgs_for_gm_id_gives_the_target_back(device_name, vsb, lut_folder):
    table = luts.Table.load(device_name, "tt", 27, lut_folder)
    plateau, plateau_vgs = table.plateau(2.0, 0.5, vsb)
    target = 0.916 * plateau
    vgs = table.vgs_for_gm_id(target, 2.0, 0.5, vsb)
    assert vgs > plateau_vgs
    assert relative(table.gm_id(vgs, 2.0, 0.5, vsb), target) == pytest.approx(0, abs=0.005)
    with pytest.raises(EnsweakError, match="above the plateau"):
        table.vgs_for_gm_id(1.001 * plateau, 2.0, 0.5, vsb)


def synthetic_table(slope, log_current):
    """A table in memory whose gm/ID over VGS from 0 to 1 V is slope(vgs) at every L, VSB and VDS."""
    vgs = np.round(np.linspace(0.0, 1.0, 101), 6)
    shape = (2, 2, len(luts.VSB), len(luts.VDS), len(vgs))
    current = np.broadcast_to(np.exp(log_current(vgs)), shape).copy()
    data = {quantity: np.zeros(shape) for quantity in luts.QUANTITIES}
    data["id"] = current
    data["gm"] = current * slope(vgs)
    info = {"device": "nfet_01v8_lvt", "grid": {"w": [1.0, 4.0], "l": [1.0, 2.0], "vgs": vgs.tolist()}}
    return luts.Table(Path("synthetic.npz"), info, data)


@pytest.mark.parametrize("slope, log_current, where", [
    (lambda v: 30 - 20 * v, lambda v: -20 + 30 * v - 10 * v ** 2, 0.0),
    (lambda v: 10 + 20 * v, lambda v: -20 + 10 * v + 10 * v ** 2, 1.0),
    (lambda v: 30 - 40 * (v - 0.4) ** 2, lambda v: -20 + 30 * v - 40 / 3 * (v - 0.4) ** 3, 0.4),
], ids=["low_end", "high_end", "middle"])
def test_plateau_takes_the_greatest_value(slope, log_current, where):
    table = synthetic_table(slope, log_current)
    value, vgs = table.plateau(1.0, 0.5)
    assert value == pytest.approx(30, rel=0.001)
    assert vgs == pytest.approx(where, abs=0.01)


# command line refusals

@pytest.mark.parametrize("args, reason", [
    (["--devices", "nfet_01v8_bogus"], "device 'nfet_01v8_bogus': not a device of sky130"),
    (["--devices", "nfet_03v3_nvt", "nfet_01v8_bogus"], "device 'nfet_01v8_bogus': not a device of sky130"),
    (["--corners", "xx"], "corner 'xx': not a corner of the specification"),
    (["--devices", "nfet_03v3_nvt", "--corners", "tt", "xx"], "corner 'xx': not a corner of the specification"),
], ids=["device", "device_after_a_good_one", "corner", "corner_after_a_good_one"])
def test_luts_refuses_unknown_names(args, reason, tmp_path):
    build = tmp_path / "build"
    result = run_ensweak("--build", str(build), "luts", *args, "--temperatures", "27")
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("ensweak: ") and reason in lines[0]
    assert not [item for item in build.rglob("*") if item.is_file()]


@pytest.mark.parametrize("device_name, w, l, vds, vsb", [("pfet_01v8_hvt", 13.85, 2.0, 0.3, 0.0),
                                                        ("pfet_01v8_lvt", 7.56, 2.0, 0.5, 0.45)])
def test_slice_agrees_with_the_table_and_inverts_its_density(device_name, w, l, vds, vsb, lut_folder):
    table = luts.Table.load(device_name, "sf", -20, lut_folder)
    table_slice = table.slice(w, l)
    for vgs in (0.2, 0.45, 0.7):
        assert relative(table_slice.density(vgs, vds, vsb), float(table.density(vgs, l, vds, vsb, w))) == \
            pytest.approx(0, abs=0.02)
        assert table_slice.vgs_for(table_slice.density(vgs, vds, vsb), vds, vsb) == pytest.approx(vgs, abs=1e-3)
    plateau, _ = table.plateau(l, vds, vsb, w)
    assert table_slice.ratio(0.45, vds, vsb) == pytest.approx(float(table.gm_id(0.45, l, vds, vsb, w)) / plateau,
                                                              abs=0.01)


def test_slice_refuses_a_density_outside_the_table(lut_folder):
    table_slice = luts.Table.load("nfet_01v8", "tt", 27, lut_folder, ("id", "gm")).slice(4.0, 8.0)
    with pytest.raises(EnsweakError, match=r"outside the table's VGS range"):
        table_slice.vgs_for(1.0, 0.3)
    with pytest.raises(EnsweakError, match=r"no quantity 'gds' loaded"):
        luts.Table.load("nfet_01v8", "tt", 27, lut_folder, ("id", "gm")).per_width("gds", 0.4, 8.0, 0.3)
