"""The trim under mismatch (make mc): each sample's code is chosen at 27 C and 1.2 V on the first OTA, as the gm
bench chooses it, and both OTAs are judged at that code at 27 C and 1.2 V and at the four extremes of the grid of
row gm_trimmed, at tt, ss, sf and fs with sign-off's resistors and capacitors for each corner."""
import argparse
import math
import re
import statistics
import sys
from datetime import datetime, timezone
from pathlib import Path

from . import EnsweakError, benches, sizing, topology
from .layout import write_whole
from .mcreport import CONFIG, configuration, predicted_bias_sigmas, section, spread

BENCH = "trim_yield"
ROW = "gm_trimmed"
CORNERS = ("tt", "ss", "sf", "fs")
SAMPLES = 250
OTAS = (1, 2)
CODES = 2 ** benches.BIAS_BITS
RUNS = Path("build") / "signoff" / "ensweak.sim.trim_yield" / "spec" / BENCH
REPORT = Path("runs") / "trim-yield-mc.md"
REPORT_COMMAND = "python3 -m ensweak.trimreport report"
SIM_COMMAND = "signoff sim signoff/ensweak.toml trim_yield --samples {samples} --corner {corners}"
BIAS_DESIGN = topology.DESIGN_DIR / "nano_bias.toml"
COPY_FIGURES = ("iref_na", "ib1_na", "ib1_pct")
NOMINAL_FIGURES = tuple(f"gm{ota}_nominal_nav" for ota in OTAS)
POINT_ROW = re.compile(r"\|\s*(-?\d+(?:\.\d+)?)\s*\|\s*(\d+(?:\.\d+)?)\s*\|")


def row_limits(config=CONFIG, row=ROW):
    """Least and greatest Gm of the row, and its grid's temperatures and supplies."""
    for path, loaded in configuration(config):
        for spec in loaded.get("spec", []):
            if spec.get("name") != row:
                continue
            try:
                at = spec["at"]
                return (float(spec["min"]), float(spec["max"]), [float(t) for t in at["temp"]],
                        [float(v) for v in at["vdd"]])
            except (KeyError, TypeError, ValueError) as error:
                raise EnsweakError(f"{path}: garbled row {row} ({type(error).__name__}: {error})") from None
    raise EnsweakError(f"{config}: no row {row}")


def required_points(config=CONFIG):
    """The calibration point and the four extremes of the row's grid, which a trim must hold."""
    _, _, temperatures, supplies = row_limits(config)
    extremes = {(t, v) for t in (min(temperatures), max(temperatures)) for v in (min(supplies), max(supplies))}
    return {tuple(float(x) for x in benches.CALIBRATION)} | extremes


def check_points(points, config=CONFIG, where="the runs"):
    """Refuse a trim judged without the calibration point or any extreme of the grid."""
    missing = required_points(config) - {(float(t), float(v)) for t, v in points}
    if missing:
        shown = "; ".join(f"{t:g} C, {v:g} V" for t, v in sorted(missing))
        raise EnsweakError(f"{where}: the trim is not judged at {shown}, so a code chosen at 27 C and 1.2 V is "
                           "not shown to hold over the grid")


def figure_names(points):
    names = ["code", *COPY_FIGURES, *NOMINAL_FIGURES]
    for temperature, vdd in points:
        names += [f"gm{ota}_{benches.point_tag(temperature, vdd)}_nav" for ota in OTAS]
    return names


def read_run(log, points):
    """Every figure that one run must print, each printed once and finite."""
    log = Path(log)
    if not log.is_file():
        raise EnsweakError(f"{log}: no run log")
    text = log.read_text(errors="replace")
    values = {}
    for name in figure_names(points):
        printed = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(printed) != 1:
            raise EnsweakError(f"{log}: {name} printed {len(printed)} times, not once")
        try:
            values[name] = float(printed[0])
        except ValueError:
            raise EnsweakError(f"{log}: garbled {name} '{printed[0]}'") from None
        if not math.isfinite(values[name]):
            raise EnsweakError(f"{log}: garbled {name} '{printed[0]}'")
    code = values["code"]
    if code != int(code) or not 0 <= code < CODES:
        raise EnsweakError(f"{log}: code {code:g} is not one of 0 to {CODES - 1}")
    return values


def read_corner(runs, corner, samples, points):
    """The figures of every sample of one corner, by seed, refused when short of samples."""
    folders = {}
    for folder in Path(runs).glob(f"{corner}_sample_*"):
        seed = folder.name[len(corner) + len("_sample_"):]
        if seed.isdigit():
            folders[int(seed)] = folder
    if len(folders) < samples:
        raise EnsweakError(f"{runs}: {len(folders)} samples at {corner}, fewer than the {samples} asked")
    return {seed: read_run(folder / "run.log", points) for seed, folder in sorted(folders.items())}


def judge(runs, points, low, high, config=CONFIG):
    """For each OTA, the seeds that hold low to high at every point, and every point where a seed does not."""
    check_points(points, config)
    passed = {ota: [] for ota in OTAS}
    failures = []
    for seed, values in runs.items():
        for ota in OTAS:
            missed = [(temperature, vdd, values[f"gm{ota}_{benches.point_tag(temperature, vdd)}_nav"])
                      for temperature, vdd in points
                      if not low <= values[f"gm{ota}_{benches.point_tag(temperature, vdd)}_nav"] <= high]
            if missed:
                failures += [(seed, ota, *miss) for miss in missed]
            else:
                passed[ota].append(seed)
    return passed, failures


def extremes(runs, points, ota):
    """Least and greatest Gm of one OTA over every sample and point, with the seed and point of each."""
    found = [(values[f"gm{ota}_{benches.point_tag(t, v)}_nav"], seed, t, v)
             for seed, values in runs.items() for t, v in points]
    return min(found), max(found)


def nominal_spread(runs, ota):
    """Mean Gm of one OTA at the nominal code, 27 C and 1.2 V, its sigma and the sigma's 95 % interval in percent of the
    mean, and the number of samples."""
    mean, sigma, low, high = spread(values[f"gm{ota}_nominal_nav"] for values in runs.values())
    if mean <= 0:
        raise EnsweakError(f"mean Gm of OTA {ota} at the nominal code is {mean:g} nA/V, so no sigma in percent of it")
    return mean, 100 * sigma / mean, 100 * low / mean, 100 * high / mean, len(runs)


def relative_sigma(values):
    values = list(values)
    return 100 * statistics.stdev(values) / statistics.fmean(values)


def copy_spread(runs):
    """Sigma in % of the core branch, of ib1 against it and of ib1, over the samples."""
    return (relative_sigma(values["iref_na"] for values in runs.values()),
            statistics.stdev(values["ib1_pct"] for values in runs.values()),
            relative_sigma(values["ib1_na"] for values in runs.values()))


def nominal_code(design=BIAS_DESIGN):
    """The code that the sizing predicts for nano_bias, at which the deck reads Gm before the code search."""
    sized = sizing.read_file(design)
    try:
        code = sized["predicted"]["code"]
    except (KeyError, TypeError) as error:
        raise EnsweakError(f"{design}: garbled sizing ({type(error).__name__}: {error})") from None
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise EnsweakError(f"{design}: garbled sizing (code {code!r} is not one of 0 to {CODES - 1})")
    return code


def report_points(report):
    """The points that a written report says it judged."""
    points = []
    for line in section(report, "## Points", "points table", "make mc"):
        match = POINT_ROW.fullmatch(line.strip())
        if match:
            points.append((float(match[1]), float(match[2])))
    if not points:
        raise EnsweakError(f"{report}: empty points table")
    return points


def check_report(report=REPORT, config=CONFIG):
    """Refuse a written trim report that was not judged at every extreme of the grid."""
    check_points(report_points(report), config, where=str(report))


def write_report(runs=RUNS, out=REPORT, corners=CORNERS, samples=SAMPLES, points=benches.YIELD_POINTS,
                 config=CONFIG, design=BIAS_DESIGN):
    """The Markdown report of the trim under mismatch at each corner."""
    runs = Path(runs)
    low, high, _, _ = row_limits(config)
    check_points(points, config)
    by_corner = {corner: read_corner(runs, corner, samples, points) for corner in corners}
    day = datetime.fromtimestamp(max((runs / f"{corner}_sample_1" / "run.log").stat().st_mtime for corner in corners),
                                 timezone.utc).strftime("%Y-%m-%d")
    command = SIM_COMMAND.format(samples=samples, corners=",".join(corners))
    lines = [f"Generated by `{REPORT_COMMAND}` from the run logs of the signoff run below; do not edit.", "",
             "# Trim of Gm under mismatch", "",
             f"nano_bias feeding two ulgm_ota, both extracted from their layouts, was simulated with "
             f"`OMP_NUM_THREADS=1 {command}` (make mc), which ended on {day}: {samples} mismatch samples (seeds 1 to "
             f"{samples}) at each corner, with sign-off's resistors and capacitors for that corner. In each sample "
             "benches/trim_yield.sp chooses the code at 27 C and 1.2 V on the first OTA, as the gm bench does, and "
             "measures both OTAs at that code at the points below. A sample passes for an OTA when its Gm lies "
             f"within {low:g} to {high:g} nA/V (row {ROW}) at every point.", "",
             "## Points", "", "| Temperature, C | Supply, V |", "|---|---|"]
    lines += [f"| {temperature:g} | {vdd:.1f} |" for temperature, vdd in points]
    lines += ["", "## Yield", "",
              "| Corner | OTA | Passed | Yield | Least Gm, nA/V | Greatest Gm, nA/V |", "|---|---|---|---|---|---|"]
    failing = []
    for corner, found in by_corner.items():
        passed, failures = judge(found, points, low, high, config)
        failing += [(corner, *failure) for failure in failures]
        for ota in OTAS:
            least, greatest = extremes(found, points, ota)
            lines.append(f"| {corner} | {ota} | {len(passed[ota])} of {len(found)} | "
                         f"{100 * len(passed[ota]) / len(found):.1f} % | "
                         f"{least[0]:.4f} (seed {least[1]}, {least[2]:g} C, {least[3]:.1f} V) | "
                         f"{greatest[0]:.4f} (seed {greatest[1]}, {greatest[2]:g} C, {greatest[3]:.1f} V) |")
    lines += ["", "## Failing samples", "",
              "Every seed whose trimmed Gm lies outside the row's window, with each point where it does so.", ""]
    if failing:
        lines += ["| Corner | Seed | Code | OTA | Point | Gm, nA/V |", "|---|---|---|---|---|---|"]
        lines += [f"| {corner} | {seed} | {by_corner[corner][seed]['code']:.0f} | {ota} | {temperature:g} C, "
                  f"{vdd:.1f} V | {value:.4f} |" for corner, seed, ota, temperature, vdd, value in failing]
    else:
        lines.append("None.")
    lines += ["", "## Gm at the nominal code", "",
              f"Gm of each OTA at code {nominal_code(design)}, the sizing's nominal code, and 27 C, 1.2 V, read in "
              "each sample before the code search. Its sigma is given in percent of the mean, with an interval that "
              "assumes a normal population.", "",
              "| Corner | OTA | Mean Gm, nA/V | Sigma, % | Sigma, 95 % interval, % | Samples |",
              "|---|---|---|---|---|---|"]
    for corner, found in by_corner.items():
        for ota in OTAS:
            mean, sigma, sigma_low, sigma_high, count = nominal_spread(found, ota)
            lines.append(f"| {corner} | {ota} | {mean:.4f} | {sigma:.2f} | {sigma_low:.2f} to {sigma_high:.2f} | "
                         f"{count} |")
    lines += ["", "## Codes", "", "Samples at each code chosen at 27 C and 1.2 V.", "",
              f"| Corner | {' | '.join(str(code) for code in range(CODES))} |", "|---" * (CODES + 1) + "|"]
    for corner, found in by_corner.items():
        counts = [sum(1 for values in found.values() if values["code"] == code) for code in range(CODES)]
        lines.append(f"| {corner} | {' | '.join(str(count) for count in counts)} |")
    predicted = predicted_bias_sigmas(design)
    lines += ["", f"## Copies at code {nominal_code(design)}, 27 C and 1.2 V", "",
              "Sigma over the samples of the core branch (the current that the resistor sets), of ib1 against it "
              "(ib1_pct of the mc bench) and of ib1 itself. The sizing result of nano_bias predicts "
              f"{predicted['core_sigma_pct']:.2f}, {predicted['copy_sigma_pct']:.2f} and "
              f"{predicted['ib1_sigma_pct']:.2f} % at tt.", "",
              "| Corner | Core branch, % | ib1 against the core branch, % | ib1, % |", "|---|---|---|---|"]
    for corner, found in by_corner.items():
        lines.append(f"| {corner} | {' | '.join(f'{sigma:.2f}' for sigma in copy_spread(found))} |")
    write_whole(Path(out), "\n".join(lines) + "\n")
    return by_corner, failing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensweak.trimreport",
                                     description="yield of the trimmed Gm of both OTAs under mismatch")
    commands = parser.add_subparsers(dest="command", required=True)
    report = commands.add_parser("report", help=f"write {REPORT} from the trim_yield runs of make mc")
    report.add_argument("--runs", default=RUNS, type=Path)
    report.add_argument("--out", default=REPORT, type=Path)
    commands.add_parser("check", help=f"refuse {REPORT} if it was not judged over the grid")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "report":
            _, failing = write_report(arguments.runs, arguments.out)
            print(f"trimreport: wrote {arguments.out}: {len(failing)} failing points")
        else:
            check_report()
            print(f"trimreport: {REPORT} is judged at {len(report_points(REPORT))} points")
    except EnsweakError as error:
        print(f"trimreport: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
