"""Stability and settling of the follower loop that drives the tail's gate line of ulgm_ota.

    python3 runs/ota-follower-loop.py

At each corner, at -20 and 85 C and at 1.0 and 1.4 V, it runs an AC current
into ib1 and reads the peaking of the gate line's response (ib2) over its
low-frequency value, a transient in which ib1 steps up by 10 % at 1 ms,
reading the overshoot and the 1 % settling time of the gate line's voltage,
and two start-ups in which ib1 and ib2 rise from zero 0.5 ms apart in either
order, reading the time from the later rise until the line stays within 1 mV
of its final value.
"""
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ensweak import ngspice  # noqa: E402
from ensweak.checks import wi  # noqa: E402

POINTS = [(corner, temperature, vdd) for corner in ("tt", "ss", "ff", "sf", "fs")
          for temperature in (-20, 85) for vdd in (1.0, 1.4)]
STEP = 0.1


def deck(corner, temperature, vdd):
    design = tomllib.loads((ROOT / "design" / "ulgm_ota.toml").read_text())
    ib1, ib2 = (design["bias"][pin]["current"] for pin in ("ib1", "ib2"))
    return "\n".join([
        f"* follower loop of ulgm_ota at {corner}, {temperature} C, {vdd} V",
        *wi.header(corner, temperature, vdd), f".include {ROOT / 'cells' / 'ulgm_ota.spice'}",
        "xdut inp inn out ib1 ib2 vdd 0 ulgm_ota", f"vdd vdd 0 {vdd}", f"vinp inp 0 {vdd / 2}",
        f"vinn inn 0 {vdd / 2}", f"vout out 0 {vdd / 2}",
        f"iib1 ib1 0 pulse({ib1:.4e} {ib1 * (1 + STEP):.4e} 1m 10u 10u 1 2)", f"iib2 ib2 0 pulse({ib2:.4e} {ib2:.4e} 1 10u 10u 1 2)",
        "iac 0 ib1 dc 0 ac 1", ".option gmin=1e-15", ".control",
        "ac dec 20 1 1meg", "let h = abs(v(ib2))", "meas ac h_low find h at=1",
        "meas ac h_peak max h", "let peaking = h_peak / h_low", "echo peaking = $&peaking",
        "tran 2u 6m", "wrdata line.txt v(ib2)",
        f"alter @iib1[pulse] = [ 0 {ib1:.4e} 0.1m 10u 10u 1 2 ]",
        f"alter @iib2[pulse] = [ 0 {ib2:.4e} 0.6m 10u 10u 1 2 ]",
        "tran 2u 4m", "wrdata first_ib1.txt v(ib2)",
        f"alter @iib1[pulse] = [ 0 {ib1:.4e} 0.6m 10u 10u 1 2 ]",
        f"alter @iib2[pulse] = [ 0 {ib2:.4e} 0.1m 10u 10u 1 2 ]",
        "tran 2u 4m", "wrdata first_ib2.txt v(ib2)",
        ".endc", ".end", ""])


def settling(path):
    """Overshoot in % of the step and the time from the step until the line stays within 1 % of it."""
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines()[1:]]
    before = [v for t, v in rows if t < 1e-3][-1]
    after = rows[-1][1]
    step = after - before
    late = [(t, v) for t, v in rows if t >= 1e-3]
    overshoot = max(0.0, max((v - after) / step for t, v in late)) * 100
    outside = [t for t, v in late if abs(v - after) > 0.01 * abs(step)]
    return overshoot, (outside[-1] - 1e-3) * 1e6 if outside else 0.0, step


def start_up(path):
    """Time from the later bias rise at 0.6 ms until the line stays within 1 mV of its final value."""
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines()[1:]]
    final = rows[-1][1]
    outside = [t for t, v in rows if abs(v - final) > 1e-3]
    return max(0.0, outside[-1] - 0.6e-3) * 1e6 if outside else 0.0


def run(point):
    corner, temperature, vdd = point
    folder = ROOT / "build" / "loop" / f"{corner}_{temperature}_{vdd}"
    text = ngspice.run(deck(*point), folder, "loop")
    peaking = ngspice.values(text, ["peaking"])["peaking"]
    return point, (peaking, *settling(folder / "line.txt"), start_up(folder / "first_ib1.txt"),
                   start_up(folder / "first_ib2.txt"))


if __name__ == "__main__":
    print("| Corner | Temperature | Supply | Peaking | Overshoot | Settling to 1 % | Line step "
          "| Start, ib1 first | Start, ib2 first |")
    print("|---|---|---|---|---|---|---|---|---|")
    with ProcessPoolExecutor() as pool:
        for (corner, temperature, vdd), figures in pool.map(run, POINTS):
            peaking, overshoot, settle, step, first_ib1, first_ib2 = figures
            print(f"| {corner} | {temperature} C | {vdd} V | {peaking:.3f} | {overshoot:.1f} % | {settle:.0f} us "
                  f"| {step * 1e3:+.2f} mV | {first_ib1:.0f} us | {first_ib2:.0f} us |")
