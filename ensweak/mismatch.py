import json
import os
import tempfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import EnsweakError, ngspice, pdk
from .layout import write_whole
from .luts import BUILD

FORMAT = 1
SEED = 1
SAMPLES = 1000
TOLERANCE = 0.10
CORNER = "tt"
TEMPERATURE = 27
# W, L in um; the native's L stays inside its model's 0.5 to 0.9 um
GEOMETRIES = {
    "nfet_03v3_nvt": ((0.42, 0.9), (1.0, 0.5), (4.0, 0.9)),
}
DEFAULT_GEOMETRIES = ((1.0, 0.5), (4.0, 2.0), (8.0, 8.0))
# diode currents per square: near weak inversion and well into strong inversion
DENSITY_LOW = 0.1e-9
DENSITY_HIGH = 2e-6
PROBED = 10
DRAIN = 0.6


def geometries(device_name):
    return GEOMETRIES.get(pdk.device(device_name).name, DEFAULT_GEOMETRIES)


def output(folder=BUILD):
    return Path(folder) / "mismatch.json"


def header(devices):
    return {"format": FORMAT, "ngspice": ngspice.version(), "models_sha256": pdk.models_sha256(CORNER, mismatch=True),
            "corner": CORNER, "temperature": TEMPERATURE, "seed": SEED, "samples": SAMPLES,
            "densities": [DENSITY_LOW, DENSITY_HIGH],
            "geometries": {name: [list(g) for g in geometries(name)] for name in devices}}


def deck(device_name, w, l, seed):
    """SAMPLES devices, each with its source fed a copy of one swept master current.

    The gate sits at 0 V and the drain 0.6 V away, and the bulk is tied to the source, so the
    gate-source voltage reads off the source and the native stays in saturation where its VGS is
    negative.
    """
    dev = pdk.device(device_name)
    pdk.check_size(device_name, w, l)
    sign = 1 if dev.polarity == "n" else -1
    lines = [f"* mismatch {device_name} {w:g}/{l:g}", *pdk.models(CORNER, mismatch=True),
             f".option seed={seed}", f".temp {TEMPERATURE}", ".option gmin=1e-15",
             "imaster 0 nm dc 0", "vsense nm 0 0", f"vdrain d 0 {sign * DRAIN:g}"]
    ratio = w / l
    for index in range(SAMPLES):
        # the copy pulls current out of an nfet's source and pushes it into a pfet's
        ends = f"s{index} 0" if dev.polarity == "n" else f"0 s{index}"
        lines += [f"x{index} d 0 s{index} s{index} {dev.model} w={w:g} l={l:g} nf=1",
                  f"f{index} {ends} vsense {ratio:.9g}"]
    probes = [f"@m.x{index}.{dev.instance}[{what}]" for index in range(PROBED) for what in ("gm", "id")]
    nodes = [f"v(s{index})" for index in range(SAMPLES)]
    lines += [f".save {' '.join(nodes + probes)}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc imaster {DENSITY_LOW:g} {DENSITY_HIGH:g} {DENSITY_HIGH - DENSITY_LOW:g}",
              f"wrdata gates.txt {' '.join(nodes)}", f"wrdata probes.txt {' '.join(probes)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def extract(gates, probes):
    """Threshold and current-factor shifts of each sample from its gate voltage at two currents.

    The threshold shift is the gate-voltage shift at the weak-inversion current. At a fixed current
    dVGS = dVT - (dbeta/beta) / (gm/ID), so the difference between the two currents gives the
    current factor. The kit varies the threshold alone, and what remains in the current factor is
    its mobility's dependence on the threshold.
    """
    gates = np.asarray(gates, dtype=float)
    if gates.ndim != 2 or gates.shape[0] != 2 or gates.shape[1] < 2:
        raise EnsweakError("mismatch: expected gate voltages of two currents for two or more samples")
    probes = np.asarray(probes, dtype=float)
    if probes.ndim != 2 or probes.shape[0] != 2 or probes.shape[1] < 2 or probes.shape[1] % 2:
        raise EnsweakError("mismatch: expected gm and ID probes at the same two currents")
    gm_id = np.abs(probes[:, 0::2]).mean(axis=1) / np.abs(probes[:, 1::2]).mean(axis=1)
    if not np.all(np.isfinite(gm_id)) or gm_id[0] <= gm_id[1]:
        raise EnsweakError("mismatch: gm/ID at the low current is not above that at the high current")
    shift = gates - gates.mean(axis=1, keepdims=True)
    beta = (shift[0] - shift[1]) / (1 / gm_id[1] - 1 / gm_id[0])
    return shift[0], beta, gm_id


def run_geometry(device_name, w, l, seed, work):
    ngspice.run(deck(device_name, w, l, seed), work, "mismatch")
    sources = ngspice.table(Path(work) / "gates.txt", 1 + SAMPLES, 2)[:, 1:]
    # the gate is at 0 V: VGS of an nfet is minus its source voltage, VSG of a pfet is the source voltage
    gates = -sources if pdk.device(device_name).polarity == "n" else sources
    probes = ngspice.table(Path(work) / "probes.txt", 1 + 2 * PROBED, 2)[:, 1:]
    threshold, beta, gm_id = extract(gates, probes)
    return {"w": w, "l": l, "seed": seed, "sigma_vt_mv": float(threshold.std(ddof=1) * 1e3),
            "sigma_beta_pct": float(beta.std(ddof=1) * 100),
            "kit_sigma_vt_mv": float(pdk.kit_sigma_vt(device_name, w, l) * 1e3),
            "gm_id": [float(value) for value in gm_id]}


def fit(points):
    """A of sigma = A / sqrt(W L) as the mean of sigma sqrt(W L) over the geometries, and the same for the kit."""
    root_area = np.array([np.sqrt(p["w"] * p["l"]) for p in points])
    a_vt = float(np.mean([p["sigma_vt_mv"] for p in points] * root_area))
    a_beta = float(np.mean([p["sigma_beta_pct"] for p in points] * root_area))
    kit = float(np.mean([p["kit_sigma_vt_mv"] for p in points] * root_area))
    return a_vt, a_beta, kit


def judge(device_name, points):
    a_vt, a_beta, kit = fit(points)
    points = [dict(point, ratio=point["sigma_vt_mv"] / point["kit_sigma_vt_mv"]) for point in points]
    worst = max((point["ratio"] - 1 for point in points), key=abs)
    return {"device": device_name, "a_vt_mv_um": a_vt, "a_beta_pct_um": a_beta, "kit_a_vt_mv_um": kit,
            "fit_ratio": a_vt / kit, "worst_geometry_error": worst,
            "agrees": abs(a_vt / kit - 1) <= TOLERANCE and abs(worst) <= TOLERANCE, "geometries": points}


def _task(device_name, w, l, seed, folder):
    work = tempfile.mkdtemp(prefix=f"mismatch_{device_name}.", dir=folder)
    result = run_geometry(device_name, w, l, seed, work)
    for item in Path(work).iterdir():
        item.unlink()
    Path(work).rmdir()
    return device_name, result


def build(devices=None, folder=BUILD, jobs=None, force=False, log=print):
    """Fit every device's coefficients, or keep mismatch.json when it was made from the same inputs."""
    devices = devices or list(pdk.DEVICES)
    info = header(devices)
    target = output(folder)
    if not force and target.is_file():
        try:
            if json.loads(target.read_text()).get("header") == info:
                log(f"ensweak: {target} is current")
                return json.loads(target.read_text())
        except json.JSONDecodeError:
            pass
    Path(folder).mkdir(parents=True, exist_ok=True)
    work = [(name, w, l, SEED + index) for index, (name, (w, l)) in
            enumerate((name, geometry) for name in devices for geometry in geometries(name))]
    results = {name: [] for name in devices}
    with ProcessPoolExecutor(max_workers=max(1, min(jobs or len(os.sched_getaffinity(0)), len(work)))) as pool:
        futures = [pool.submit(_task, *item, folder) for item in work]
        for done, future in enumerate(as_completed(futures), start=1):
            name, result = future.result()
            results[name].append(result)
            log(f"ensweak: mismatch {done}/{len(work)} {name} {result['w']:g}/{result['l']:g} um")
    report = {"header": info, "devices": {}}
    for name in devices:
        points = sorted(results[name], key=lambda p: p["w"] * p["l"])
        report["devices"][name] = judge(name, points)
    write_whole(target, json.dumps(report, indent=1))
    return report


def load(folder=BUILD):
    target = output(folder)
    if not target.is_file():
        raise EnsweakError(f"{target}: no mismatch coefficients; run `ensweak mismatch`")
    try:
        report = json.loads(target.read_text())
        report["devices"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise EnsweakError(f"{target}: garbled mismatch coefficients") from None
    if report.get("header") != header(list(report["devices"])):
        raise EnsweakError(f"{target}: stale mismatch coefficients; run `ensweak mismatch`")
    return report
