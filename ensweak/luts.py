import json
import os
import tempfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np

from . import EnsweakError, ngspice, pdk

FORMAT = 2
# the kit's models are binned in W, so ID/W moves with W and the tables carry a W axis
WIDTHS = (1.0, 2.0, 4.0, 8.0, 16.0)
# the start-up natives are drawn at the least width, where their leakage per um is several times lower
WIDTHS_NATIVE = (0.42, *WIDTHS)
W_UM = 4.0
VDS = (0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.4)
# the input pair sits with its well on vdd, so its VSB reaches VDD/2 less its VSG
VSB = (0.0, 0.1, 0.2, 0.4, 0.6, 0.8)
VGS_STEP = 0.01
VGS_START = {"nfet_03v3_nvt": -0.6}
VGS_STOP = 1.4
# roughly sqrt(2) steps, so that linear interpolation in log L stays close
L_STEPS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.3, 16.0)
L_NATIVE = (0.5, 0.6, 0.7, 0.8, 0.9)
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "vth")
# positive over every table, and read on a log scale because they move exponentially with VSB
LOGARITHMIC = ("id", "gm", "gds", "gmbs")
# ngspice gives Cgs and Cgd as dQg/dVs and dQg/dVd, which are negative; the tables keep the usual sign
NEGATED = ("cgs", "cgd")
NOISE_VDS = 0.5
NOISE_VGS_STEP = 0.1
NOISE_FREQUENCIES = (10.0, 1e6)
BUILD = Path("build") / "luts"


def lengths(device_name):
    dev = pdk.device(device_name)
    if dev.name == "nfet_03v3_nvt":
        return L_NATIVE
    return tuple(sorted({dev.l_min, *(l for l in L_STEPS if dev.l_min <= l <= 16.0)}))


def widths(device_name):
    return WIDTHS_NATIVE if pdk.device(device_name).name == "nfet_03v3_nvt" else WIDTHS


def grid(device_name):
    start = VGS_START.get(device_name, -0.2)
    count = int(round((VGS_STOP - start) / VGS_STEP)) + 1
    vgs = np.round(np.linspace(start, VGS_STOP, count), 6)
    noise_count = int(round((VGS_STOP - start) / NOISE_VGS_STEP)) + 1
    noise_vgs = np.round(np.linspace(start, VGS_STOP, noise_count), 6)
    return {"l": list(lengths(device_name)), "vgs": vgs.tolist(), "vds": list(VDS), "vsb": list(VSB),
            "w": list(widths(device_name)), "noise": {"vgs": noise_vgs.tolist(), "vds": NOISE_VDS, "vsb": 0.0, "w": W_UM,
                                         "frequencies": list(NOISE_FREQUENCIES)}}


def json_current(target, info):
    """Whether a JSON table exists with the header the tool would write now."""
    if not Path(target).is_file():
        return False
    try:
        return json.loads(Path(target).read_text()).get("header") == info
    except json.JSONDecodeError:
        return False


def header(device_name, corner, temperature):
    return {"format": FORMAT, "device": device_name, "corner": corner, "temperature": temperature,
            "grid": grid(device_name), "quantities": list(QUANTITIES), "ngspice": ngspice.version(),
            "models_sha256": pdk.models_sha256(corner)}


def path(device_name, corner, temperature, folder=BUILD):
    return Path(folder) / f"{device_name}_{corner}_{temperature}.npz"


def instances(device_name):
    """(W index, L index, W, L) of every device of a table's deck."""
    table_grid = grid(device_name)
    return [(wi, li, w, l) for wi, w in enumerate(table_grid["w"]) for li, l in enumerate(table_grid["l"])]


def deck(device_name, corner, temperature):
    """Every W and L of the table as its own device on shared gate, drain and bulk sources.

    The devices of the noise width sit behind their own zero-volt sources, which the noise
    outputs sense.
    """
    dev = pdk.device(device_name)
    table_grid = grid(device_name)
    sign = 1 if dev.polarity == "n" else -1
    vgs = table_grid["vgs"]
    noise = table_grid["noise"]
    lines = [f"* table {device_name} {corner} {temperature} C", *pdk.models(corner),
             f".temp {temperature}", ".option gmin=1e-15", "vg g 0 dc 0 ac 1", "vb b 0 0",
             f"vd d 0 {sign * VDS[0]}"]
    saves = []
    for wi, li, w, l in instances(device_name):
        drain = "d"
        if w == noise["w"]:
            drain = f"n{li}"
            lines += [f"vn{li} d n{li} 0", f"h{li} out{li} 0 vn{li} 1"]
        lines.append(f"x{wi}_{li} {drain} g 0 b {dev.model} w={w:g} l={l:g} nf=1")
        saves += [f"@m.x{wi}_{li}.{dev.instance}[{quantity}]" for quantity in QUANTITIES]
    # a plain write of the whole plot: naming hundreds of vectors makes ngspice search for each
    lines += [f".save all {' '.join(saves)}", ".control", "set filetype=binary"]

    for bulk_index, vsb in enumerate(VSB):
        lines.append(f"alter vb dc={-sign * vsb:g}")
        for drain_index, vds in enumerate(VDS):
            lines += [f"alter vd dc={sign * vds:g}", f"dc vg {sign * vgs[0]:g} {sign * vgs[-1]:g} {sign * VGS_STEP:g}",
                      f"write dc_{bulk_index}_{drain_index}.raw", "destroy all"]

    lines += [f"alter vb dc={-sign * noise['vsb']:g}", f"alter vd dc={sign * noise['vds']:g}"]
    low, high = noise["frequencies"]
    for gate_index, gate in enumerate(noise["vgs"]):
        lines.append(f"alter vg dc={sign * gate:g}")
        for index in range(len(table_grid["l"])):
            lines += [f"noise v(out{index}) vg lin 2 {low:g} {high:g}", "setplot noise1",
                      "let low = onoise_spectrum[0]", "let high = onoise_spectrum[1]",
                      f"echo noise {index} {gate_index} $&low $&high",
                      "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def build_one(device_name, corner, temperature, folder=BUILD, work=None):
    """Simulate one table and store it whole, or raise with the log named."""
    info = header(device_name, corner, temperature)
    table_grid = info["grid"]
    shape = (len(table_grid["w"]), len(table_grid["l"]), len(VSB), len(VDS), len(table_grid["vgs"]))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    work = Path(work or tempfile.mkdtemp(prefix=f"{device_name}_{corner}_{temperature}.", dir=folder))
    text = ngspice.run(deck(device_name, corner, temperature), work, "table")

    data = {quantity: np.empty(shape) for quantity in QUANTITIES}
    instance = pdk.device(device_name).instance
    for bulk_index in range(len(VSB)):
        for drain_index in range(len(VDS)):
            file = work / f"dc_{bulk_index}_{drain_index}.raw"
            vectors = ngspice.raw(file)
            for wi, li, _, _ in instances(device_name):
                for quantity in QUANTITIES:
                    name = f"@m.x{wi}_{li}.{instance}[{quantity}]"
                    if name not in vectors or len(vectors[name]) != shape[-1]:
                        raise EnsweakError(f"ngspice: {file} holds no {shape[-1]} points of {name}")
                    data[quantity][wi, li, bulk_index, drain_index] = vectors[name]
    for quantity in NEGATED:
        data[quantity] = -data[quantity]

    noise_shape = (len(table_grid["l"]), len(table_grid["noise"]["vgs"]))
    low, high = np.full(noise_shape, np.nan), np.full(noise_shape, np.nan)
    for line in text.splitlines():
        if line.startswith("noise "):
            words = line.split()
            try:
                index, gate_index = int(words[1]), int(words[2])
                low[index, gate_index], high[index, gate_index] = float(words[3]) ** 2, float(words[4]) ** 2
            except (IndexError, ValueError):
                raise EnsweakError(f"ngspice: unparsed noise line '{line.strip()}' (log in {work / 'table.log'})") from None
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise EnsweakError(f"ngspice: noise points missing (log in {work / 'table.log'})")

    target = path(device_name, corner, temperature, folder)
    handle, temporary = tempfile.mkstemp(prefix=f".{target.stem}.", suffix=".npz", dir=folder)
    with os.fdopen(handle, "wb") as stream:
        np.savez_compressed(stream, header=np.array(json.dumps(info)), noise_low=low, noise_high=high,
                            **{quantity: data[quantity].astype(np.float32) for quantity in QUANTITIES})
    os.chmod(temporary, 0o644)
    os.replace(temporary, target)
    for item in work.iterdir():
        item.unlink()
    work.rmdir()
    return target


def read_header(file):
    file = Path(file)
    if not file.is_file():
        raise EnsweakError(f"{file}: no such table; run `ensweak luts`")
    try:
        with np.load(file, allow_pickle=False) as stored:
            info = json.loads(str(stored["header"]))
    except Exception as error:
        raise EnsweakError(f"{file}: garbled table ({type(error).__name__}: {str(error)[:80]})") from None
    if not isinstance(info, dict) or "format" not in info:
        raise EnsweakError(f"{file}: garbled table (no header)")
    return info


def is_current(device_name, corner, temperature, folder=BUILD):
    # a missing ngspice or model file must stop the build here, not read as a stale table
    wanted = header(device_name, corner, temperature)
    try:
        return read_header(path(device_name, corner, temperature, folder)) == wanted
    except EnsweakError:
        return False


def _build_task(device_name, corner, temperature, folder):
    build_one(device_name, corner, temperature, folder)
    return device_name, corner, temperature


def build(devices=None, corners=None, temperatures=None, folder=BUILD, jobs=None, force=False, log=print):
    """Build every stale or missing table in a pool of one-thread ngspice runs."""
    devices = devices or list(pdk.DEVICES)
    corners = corners or list(pdk.CORNERS)
    temperatures = temperatures or list(pdk.TEMPERATURES)
    for name in devices:
        pdk.device(name)
    for name in corners:
        pdk.corner(name)
    wanted = [(d, c, t) for d in devices for c in corners for t in temperatures]
    todo = [key for key in wanted if force or not is_current(*key, folder)]
    log(f"ensweak: {len(wanted) - len(todo)} of {len(wanted)} tables current, building {len(todo)}")
    if not todo:
        return 0
    jobs = max(1, min(jobs or len(os.sched_getaffinity(0)), len(todo)))
    failed = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(_build_task, *key, folder): key for key in todo}
        for done, future in enumerate(as_completed(futures), start=1):
            key = futures[future]
            try:
                future.result()
                log(f"ensweak: table {done}/{len(todo)} {key[0]} {key[1]} {key[2]} C")
            except EnsweakError as error:
                failed.append(f"{key[0]} {key[1]} {key[2]} C: {error}")
    if failed:
        raise EnsweakError(f"{len(failed)} tables failed, first {failed[0]}")
    return len(todo)


@dataclass
class Table:
    """One device at one corner and temperature; voltages are magnitudes in the device's own sense."""

    file: Path
    info: dict
    data: dict

    @classmethod
    def load(cls, device_name, corner, temperature, folder=BUILD, quantities=QUANTITIES):
        file = path(device_name, corner, temperature, folder)
        info = read_header(file)
        if info != header(device_name, corner, temperature):
            raise EnsweakError(f"{file}: stale table (grid, ngspice or model files changed); run `ensweak luts`")
        try:
            with np.load(file, allow_pickle=False) as stored:
                data = {key: np.array(stored[key], dtype=float) for key in (*quantities, "noise_low", "noise_high")}
        except Exception as error:
            raise EnsweakError(f"{file}: garbled table ({type(error).__name__})") from None
        shape = (len(info["grid"]["w"]), len(info["grid"]["l"]), len(VSB), len(VDS), len(info["grid"]["vgs"]))
        if any(data[key].shape != shape for key in quantities):
            raise EnsweakError(f"{file}: garbled table (arrays do not fit the grid)")
        return cls(file, info, data)

    @property
    def device(self):
        return self.info["device"]

    @cached_property
    def vgs(self):
        return np.array(self.info["grid"]["vgs"])

    @cached_property
    def _log_l(self):
        return np.log(np.array(self.info["grid"]["l"]))

    @cached_property
    def _log_w(self):
        return np.log(np.array(self.info["grid"]["w"]))

    @cached_property
    def _splines(self):
        from scipy.interpolate import PchipInterpolator

        widths = np.array(self.info["grid"]["w"]).reshape(-1, 1, 1, 1, 1)
        splines = {}
        for quantity in (quantity for quantity in QUANTITIES if quantity in self.data):
            values = self.data[quantity] / (widths if quantity != "vth" else 1.0)
            if quantity in LOGARITHMIC:
                values = np.log(np.maximum(values, 1e-40))
            splines[quantity] = PchipInterpolator(self.vgs, values, axis=-1)
        return splines

    def _weights(self, axis, value, what, unit, logarithmic=False):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            shown = np.exp if logarithmic else (lambda x: x)
            raise EnsweakError(f"{self.file.name}: {what} = {shown(value):g} {unit} is outside the table "
                               f"({shown(axis[0]):g} to {shown(axis[-1]):g} {unit})")
        upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
        fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        return ((upper - 1, 1 - fraction), (upper, fraction))

    def _blend(self, quantity, vgs, l, vds, vsb, w):
        """Linear in log W, log L, VSB and VDS between the table's nodes, on the log of positive quantities."""
        values = self._splines[quantity](self._check_vgs(vgs))
        total = 0.0
        for wi, ww in self._weights(self._log_w, np.log(w), "W", "um", logarithmic=True):
            for li, lw in self._weights(self._log_l, np.log(l), "L", "um", logarithmic=True):
                for bi, bw in self._weights(np.array(VSB), vsb, "VSB", "V"):
                    for di, dw in self._weights(np.array(VDS), vds, "VDS", "V"):
                        total = total + ww * lw * bw * dw * values[wi, li, bi, di]
        return np.exp(total) if quantity in LOGARITHMIC else total

    def _check_vgs(self, vgs):
        vgs = np.asarray(vgs, dtype=float)
        if np.any(vgs < self.vgs[0] - 1e-9) or np.any(vgs > self.vgs[-1] + 1e-9):
            raise EnsweakError(f"{self.file.name}: VGS outside the table ({self.vgs[0]:g} to {self.vgs[-1]:g} V)")
        return vgs

    def density(self, vgs, l, vds, vsb=0.0, w=W_UM):
        """ID/W in A/um."""
        return self._blend("id", vgs, l, vds, vsb, w)

    def per_width(self, quantity, vgs, l, vds, vsb=0.0, w=W_UM):
        """gm, gds, gmbs, cgg, cgs or cgd per um of W, or vth, at any point."""
        if quantity not in QUANTITIES[1:] or quantity not in self.data:
            raise EnsweakError(f"{self.file.name}: no quantity '{quantity}' loaded")
        return self._blend(quantity, vgs, l, vds, vsb, w)

    def gm_id(self, vgs, l, vds, vsb=0.0, w=W_UM):
        return self.per_width("gm", vgs, l, vds, vsb, w) / self.density(vgs, l, vds, vsb, w)

    def gds_id(self, vgs, l, vds, vsb=0.0, w=W_UM):
        return self.per_width("gds", vgs, l, vds, vsb, w) / self.density(vgs, l, vds, vsb, w)

    def curve(self, l, vds, vsb=0.0, w=W_UM, step=0.001):
        vgs = np.arange(self.vgs[0], self.vgs[-1] + step / 2, step)
        return vgs, self.gm_id(vgs, l, vds, vsb, w)

    def plateau(self, l, vds, vsb=0.0, w=W_UM):
        """Largest gm/ID over the VGS sweep at this W, L, VDS and VSB, and the VGS where it lies."""
        vgs, ratio = self.curve(l, vds, vsb, w)
        peak = int(np.argmax(ratio))
        return float(ratio[peak]), float(vgs[peak])

    def vgs_for_gm_id(self, target, l, vds, vsb=0.0, w=W_UM):
        """VGS on the branch above the plateau where gm/ID falls to the target."""
        vgs, ratio = self.curve(l, vds, vsb, w)
        peak = int(np.argmax(ratio))
        if target > ratio[peak]:
            raise EnsweakError(f"{self.file.name}: gm/ID = {target:g} /V is above the plateau "
                               f"{ratio[peak]:.2f} /V at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        branch_vgs, branch = vgs[peak:], ratio[peak:]
        if target < branch[-1]:
            raise EnsweakError(f"{self.file.name}: gm/ID = {target:g} /V is below the table's least "
                               f"{branch[-1]:.2f} /V at L = {l:g} um")
        # gm/ID falls along the branch; np.interp wants rising abscissae
        falling = np.minimum.accumulate(branch)
        return float(np.interp(target, falling[::-1], branch_vgs[::-1]))

    def density_for_gm_id(self, target, l, vds, vsb=0.0, w=W_UM):
        return float(self.density(self.vgs_for_gm_id(target, l, vds, vsb, w), l, vds, vsb, w))

    def slice(self, w, l):
        """The table at one W and L, for many fast look-ups at any VGS, VDS and VSB."""
        return Slice(self, w, l)

    def noise(self, which="low"):
        """Drain current noise in A^2/Hz at the noise subset, (L, VGS), at the noise width of the header."""
        return self.data["noise_low" if which == "low" else "noise_high"]


class Slice:
    """ID/W and gm/ID of one W and L over (VSB, VDS, VGS), blended once from the table's nodes."""

    def __init__(self, table, w, l):
        self.table = table
        self.w, self.l = w, l
        self.vgs = table.vgs
        widths = np.array(table.info["grid"]["w"]).reshape(-1, 1, 1, 1, 1)
        log_id = np.log(np.maximum(table.data["id"] / widths, 1e-40))
        log_gm = np.log(np.maximum(table.data["gm"] / widths, 1e-40))
        self._log_id = 0.0
        self._log_gm = 0.0
        for wi, ww in table._weights(table._log_w, np.log(w), "W", "um", logarithmic=True):
            for li, lw in table._weights(table._log_l, np.log(l), "L", "um", logarithmic=True):
                self._log_id = self._log_id + ww * lw * log_id[wi, li]
                self._log_gm = self._log_gm + ww * lw * log_gm[wi, li]
        self._vsb = np.array(VSB)
        self._vds = np.array(VDS)

    def _column(self, values, vds, vsb):
        total = 0.0
        for bi, bw in self.table._weights(self._vsb, vsb, "VSB", "V"):
            for di, dw in self.table._weights(self._vds, vds, "VDS", "V"):
                total = total + bw * dw * values[bi, di]
        return total

    def log_density(self, vds, vsb):
        """log of ID/W in A/um over the table's VGS axis."""
        return self._column(self._log_id, vds, vsb)

    def gm_id(self, vds, vsb):
        """gm/ID over the table's VGS axis."""
        return np.exp(self._column(self._log_gm, vds, vsb) - self._column(self._log_id, vds, vsb))

    def density(self, vgs, vds, vsb=0.0):
        column = self.log_density(vds, vsb)
        return float(np.exp(np.interp(vgs, self.vgs, column)))

    def vgs_for(self, density, vds, vsb=0.0):
        """VGS at which ID/W equals density, on the rising part of the curve."""
        column = np.maximum.accumulate(self.log_density(vds, vsb))
        target = np.log(density)
        if not column[0] <= target <= column[-1]:
            raise EnsweakError(f"{self.table.file.name}: {density:.3g} A/um at W = {self.w:g}, L = {self.l:g} um, "
                               f"VDS = {vds:.3f} V is outside the table's VGS range")
        return float(np.interp(target, column, self.vgs))

    def ratio(self, vgs, vds, vsb=0.0):
        """gm/ID at VGS over the largest gm/ID of the same VDS and VSB."""
        curve = self.gm_id(vds, vsb)
        return float(np.interp(vgs, self.vgs, curve) / curve.max())
