import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from scipy import stats

from . import EnsweakError, luts, mismatch, sizing, topology
from .layout import write_whole

CELL = "ulgm_ota"
ROW = "offset_sigma"
BENCH = "mc"
QUANTITY = "vos_mv"
UNIT = "mV"
ROOT = topology.TOPOLOGY_DIR.parent
CONFIG = ROOT / "signoff" / "ensweak.toml"
DESIGN = topology.DESIGN_DIR / f"{CELL}.toml"
SIM_VALUES = Path("build") / "signoff" / "ensweak.sim.mc" / "spec" / "values.csv"
SIGNOFF_VALUES = Path("build") / "signoff" / "ensweak" / "spec" / "values.csv"
REPORT = Path("runs") / "ota-offset-mc.md"
REPORT_COMMAND = "python3 -m ensweak.mcreport report"
REPORT_POINT = ("tt", 27, 1.2)
REPORT_SAMPLES = 500
SIM_COMMAND = ("signoff sim signoff/ensweak.toml mc --samples {samples} --corner {corner} "
               "--at vdd={vdd:g} --at temp={temperature:g}")
# the copies of the bias block against its reference branch, in the same samples
COPY_ROWS = tuple((f"copy{index}_match", f"ib{index}_pct") for index in range(1, 5))
COPY_UNIT = "%"
# the bias block's predicted sigmas, each against the same samples' sigma of a figure of the mc deck; a current's
# sigma is taken in percent of its mean, a copy error's is already in percent
BIAS_DESIGN = topology.DESIGN_DIR / "nano_bias.toml"
BIAS_PREDICTIONS = (("core_sigma_pct", "iref_na", "the reference branch (iref)", True),
                    ("copy_sigma_pct", "ib1_pct", "ib1 against the reference branch", False),
                    ("ib1_sigma_pct", "ib1_na", "ib1", True))
CI_POINTS = (("tt", -20, 1.2), ("tt", 85, 1.2))
CI_SAMPLES = 40
CONFIDENCE = 0.95
AGREEMENT = 0.10
SIZE_KEYS = ("flavour", "scale", "w", "l")
WHERE = re.compile(r"(?P<corner>\w+)(?P<changes>(?: [\w.]+=[^ ,]+)*), sigma of (?P<count>\d+) samples")


@dataclass
class Entry:
    corner: str
    temperature: float
    vdd: float
    sigma: float
    count: int
    label: str


def describe(corner, temperature, vdd):
    return f"{corner}, {temperature:g} C, {vdd:g} V"


def shown(path):
    try:
        return Path(path).resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return Path(path).as_posix()


def configuration(config=CONFIG):
    """Every table of a signoff configuration and of the files it includes, in the order read."""
    found, pending, seen = [], [Path(config)], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(path, "rb") as stream:
                loaded = tomllib.load(stream)
        except FileNotFoundError:
            raise EnsweakError(f"{path}: no signoff configuration") from None
        except tomllib.TOMLDecodeError as error:
            raise EnsweakError(f"{path}: garbled signoff configuration ({type(error).__name__}: {error})") from None
        found.append((path, loaded))
        included = loaded.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
    return found


def corners(config=CONFIG):
    """Temperature and supply of every [[corner]] of a signoff configuration and the files it includes."""
    found = {}
    for path, loaded in configuration(config):
        try:
            for corner in loaded.get("corner", []):
                found[corner["name"]] = (float(corner["temp"]), float(corner["vdd"]))
        except (KeyError, TypeError, ValueError) as error:
            raise EnsweakError(f"{path}: garbled signoff configuration ({type(error).__name__}: {error})") from None
    return found


def read_entries(path, config=CONFIG, row=ROW, unit=UNIT):
    """Every sigma of a mismatch row (the offset row unless named) in a signoff values.csv, with the point and
    sample count it came from."""
    path = Path(path)
    if not path.is_file():
        raise EnsweakError(f"{path}: no values; run signoff first")
    known = corners(config)
    entries = []
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not {"row", "where", "value", "unit"} <= set(table.fieldnames or ()):
            raise EnsweakError(f"{path}: garbled values (columns {table.fieldnames})")
        for line, record in enumerate(table, start=2):
            if record["row"] != row:
                continue
            where = WHERE.fullmatch(record["where"] or "")
            if where is None or where["corner"] not in known:
                raise EnsweakError(f"{path}:{line}: garbled point '{record['where']}'")
            temperature, vdd = known[where["corner"]]
            changes = dict(change.split("=", 1) for change in where["changes"].split())
            try:
                temperature = float(changes.get("temp", temperature))
                vdd = float(changes.get("vdd", vdd))
                sigma = float(record["value"])
            except ValueError:
                raise EnsweakError(f"{path}:{line}: garbled value '{record['value']}' at {record['where']}") from None
            if not math.isfinite(sigma) or sigma <= 0 or record["unit"] != unit:
                raise EnsweakError(f"{path}:{line}: garbled value '{record['value']} {record['unit']}' at {record['where']}")
            label = record["where"].split(",")[0]
            entries.append(Entry(where["corner"], temperature, vdd, sigma, int(where["count"]), label))
    return entries


def find(path, corner, temperature, vdd, samples, config=CONFIG, row=ROW, unit=UNIT):
    """The sigma of a mismatch row at one point, refused when it rests on fewer samples than asked."""
    chosen = [entry for entry in read_entries(path, config, row, unit)
              if entry.corner == corner and math.isclose(entry.temperature, temperature)
              and math.isclose(entry.vdd, vdd)]
    if not chosen:
        raise EnsweakError(f"{path}: no {row} value at {describe(corner, temperature, vdd)}")
    if len(chosen) > 1:
        raise EnsweakError(f"{path}: {len(chosen)} {row} values at {describe(corner, temperature, vdd)}")
    if chosen[0].count < samples:
        raise EnsweakError(f"{path}: {row} at {describe(corner, temperature, vdd)} has {chosen[0].count} samples, "
                           f"fewer than the {samples} asked")
    return chosen[0]


def run_value(log, quantity=QUANTITY):
    """The one value of a quantity, vos_mv unless named, that a run printed."""
    if not log.is_file():
        raise EnsweakError(f"{log}: no run log")
    printed = re.findall(rf"^\s*{quantity}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.M)
    if len(printed) != 1:
        raise EnsweakError(f"{log}: {quantity} printed {len(printed)} times, not once")
    try:
        value = float(printed[0])
    except ValueError:
        raise EnsweakError(f"{log}: garbled {quantity} '{printed[0]}'") from None
    if not math.isfinite(value):
        raise EnsweakError(f"{log}: garbled {quantity} '{printed[0]}'")
    return value


def run_folders(path, entry):
    """The run folder of every sample behind an entry of values.csv, by seed."""
    # signoff names a run folder after its point with every other character made an underscore
    prefix = re.sub(r"[^\w.+-]", "_", entry.label)
    folders = {}
    for folder in (Path(path).parent / BENCH).glob(f"{prefix}_sample_*"):
        seed = folder.name[len(prefix) + len("_sample_"):]
        if seed.isdigit():
            folders[int(seed)] = folder
    if len(folders) != entry.count:
        raise EnsweakError(f"{Path(path).parent / BENCH}: {len(folders)} runs at {entry.label}, "
                           f"where values.csv counts {entry.count}")
    return dict(sorted(folders.items()))


def read_samples(path, corner, temperature, vdd, samples, config=CONFIG, row=ROW, quantity=QUANTITY, unit=UNIT):
    """The value of a row's quantity (vos_mv unless named) in every sample at one point, by seed, from the run
    folders beside values.csv."""
    path = Path(path)
    entry = find(path, corner, temperature, vdd, samples, config, row, unit)
    values = {seed: run_value(folder / "run.log", quantity) for seed, folder in run_folders(path, entry).items()}

    # the logs must give back the sigma that signoff judged
    if not math.isclose(statistics.stdev(values.values()), entry.sigma, rel_tol=1e-6):
        raise EnsweakError(f"{path}: sigma {entry.sigma:.6g} {unit} of {row} at {entry.label} does not follow from "
                           f"the {entry.count} run logs ({statistics.stdev(values.values()):.6g} {unit})")
    return values


def interval(sigma, count, confidence=CONFIDENCE):
    """Two-sided confidence interval of a normal population's sigma from a sample sigma of count samples."""
    if count < 2:
        raise EnsweakError(f"a sigma needs 2 samples or more, not {count}")
    freedom = count - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom)),
            sigma * math.sqrt(freedom / stats.chi2.ppf(tail, freedom)))


def spread(values):
    """Mean, sample sigma and the 95 % interval of sigma of a set of samples."""
    values = list(values)
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return (statistics.fmean(values), sigma, *interval(sigma, len(values)))


def prediction(corner, temperature, vdd, design=DESIGN, folder=luts.BUILD):
    """Predicted sigma and systematic value of the input offset at one point, both in V."""
    cell = topology.cell(topology.module(CELL), sizing.read_options(design))
    sized = sizing.read(cell, design)
    fits = {flavour: device["a_vt_mv_um"] for flavour, device in mismatch.load(folder)["devices"].items()}
    result = sizing.evaluate(cell, sized, sizing.Tables(folder), corner, temperature, vdd)
    return sizing.offset_sigma(cell, sized, fits, result)[0], result["offset"]


def predicted_bias_sigmas(design=BIAS_DESIGN):
    """The bias block's predicted sigmas in percent at tt, 27 C, 1.2 V, by key of [predicted]."""
    predicted = sizing.read_file(design).get("predicted")
    if not isinstance(predicted, dict):
        raise EnsweakError(f"{design}: garbled sizing (no [predicted])")
    found = {}
    for key, *_ in BIAS_PREDICTIONS:
        if key not in predicted:
            raise EnsweakError(f"{design}: no {key} in [predicted]; run `ensweak size nano_bias`")
        value = predicted[key]
        # TOML reads true as a bool, which float() would take as 1
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise EnsweakError(f"{design}: garbled {key} '{value}' in [predicted], not a sigma in percent")
        found[key] = float(value)
    return found


def relative_spread(values):
    """Mean, and sigma with its 95 % interval in percent of the mean, of samples of a positive quantity."""
    mean, sigma, low, high = spread(values)
    if mean <= 0:
        raise EnsweakError(f"a sigma in percent of the mean needs a positive mean, not {mean:g}")
    return mean, 100 * sigma / mean, 100 * low / mean, 100 * high / mean


def verdict(predicted, sigma, low, high, subject="sigma"):
    """The predicted sigma against the simulated one and its interval, held to the sizing's agreement."""
    if sigma <= 0:
        raise EnsweakError(f"the simulated {subject} is {sigma:g}, so no prediction can be held to it")
    error = predicted / sigma - 1
    side = "above" if error > 0 else "below"
    placed = "inside" if low <= predicted <= high else "outside"
    if abs(error) <= AGREEMENT:
        return error, (f"The predicted {subject} lies {100 * abs(error):.1f} % {side} the simulated one, within the "
                       f"{100 * AGREEMENT:.0f} % that the sizing is held to, and {placed} the 95 % interval.")
    return error, (f"The prediction fails. The predicted {subject} lies {100 * abs(error):.1f} % {side} the "
                   f"simulated one, outside the {100 * AGREEMENT:.0f} % that the sizing is held to, and {placed} the "
                   "95 % interval.")


def bias_comparison(samples, predicted):
    """Each predicted sigma of the bias block against the simulated one of its figure over the samples, which map
    a seed to that sample's figures."""
    if len(samples) < 2:
        raise EnsweakError(f"a sigma needs 2 samples or more, not {len(samples)}")
    found = {}
    for key, quantity, subject, relative in BIAS_PREDICTIONS:
        values = [sample[quantity] for sample in samples.values()]
        _, sigma, low, high = relative_spread(values) if relative else spread(values)
        error, sentence = verdict(predicted[key], sigma, low, high, f"sigma of {subject}")
        found[key] = {"quantity": quantity, "subject": subject, "sigma": sigma, "interval": (low, high),
                      "predicted": predicted[key], "error": error, "passed": abs(error) <= AGREEMENT,
                      "verdict": sentence}
    return found


def design_sizes(design=DESIGN):
    """Flavour, scale, W and L of every group of a design file, as text."""
    try:
        with open(design, "rb") as stream:
            groups = tomllib.load(stream)["groups"]
        return {name: (group["flavour"], str(int(group["scale"])), f"{float(group['w']):g}", f"{float(group['l']):g}")
                for name, group in groups.items()}
    except FileNotFoundError:
        raise EnsweakError(f"{design}: no sizing; run `ensweak size`") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise EnsweakError(f"{design}: garbled sizing ({type(error).__name__}: {error})") from None


def section(report, heading, what, command):
    """The lines of a written report's section, up to the next heading."""
    report = Path(report)
    if not report.is_file():
        raise EnsweakError(f"{report}: no report; run `{command}`")
    lines = report.read_text().splitlines()
    try:
        start = lines.index(heading)
    except ValueError:
        raise EnsweakError(f"{report}: no {what}") from None
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("#")), len(lines))
    return lines[start + 1:end]


def report_sizes(report=REPORT):
    """The sizes table of a written report."""
    sizes = {}
    for line in section(report, "## Sizes", "sizes table", REPORT_COMMAND):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("|") or cells[0] in ("Group", "") or set(cells[0]) <= set("-"):
            continue
        if len(cells) != 1 + len(SIZE_KEYS):
            raise EnsweakError(f"{report}: garbled sizes row '{line}'")
        try:
            sizes[cells[0]] = (cells[1], str(int(cells[2])), f"{float(cells[3]):g}", f"{float(cells[4]):g}")
        except ValueError:
            raise EnsweakError(f"{report}: garbled sizes row '{line}'") from None
    if not sizes:
        raise EnsweakError(f"{report}: empty sizes table")
    return sizes


def check_sizes(report=REPORT, design=DESIGN):
    """Refuse a report made for other sizes than the design file holds now."""
    made, current = report_sizes(report), design_sizes(design)
    for name in sorted(set(made) | set(current)):
        if name not in made or name not in current:
            where = "report" if name not in made else "design file"
            raise EnsweakError(f"{report}: group {name} is missing from the {where}; rerun the Monte Carlo")
        for key, old, new in zip(SIZE_KEYS, made[name], current[name]):
            if old != new:
                raise EnsweakError(f"{report}: made for {name} {key} {old}, but {design} has {new}; "
                                   "rerun the Monte Carlo")


def check_netlist(folder, sizes):
    """Refuse runs whose extracted netlist lacks a device of the flavour, W and L of some group."""
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise EnsweakError(f"{netlist}: no netlist of the run")
    drawn = set(re.findall(r"sky130_fd_pr__(\w+) .*?\bw=([\d.]+) l=([\d.]+)", netlist.read_text()))
    drawn = {(flavour, f"{float(w):g}", f"{float(l):g}") for flavour, w, l in drawn}
    for name, (flavour, scale, w, l) in sizes.items():
        if (flavour, w, l) not in drawn:
            raise EnsweakError(f"{netlist}: no {flavour} of W/L {w}/{l} um for group {name}, "
                               "so the runs were not made from the current design")


def write_report(values_path=SIM_VALUES, out=REPORT, design=DESIGN, folder=luts.BUILD, config=CONFIG,
                 samples=REPORT_SAMPLES, bias_design=BIAS_DESIGN):
    """The Markdown report of the Monte Carlo run at the report's point."""
    corner, temperature, vdd = REPORT_POINT
    values_path = Path(values_path)
    bias_predicted = predicted_bias_sigmas(bias_design)
    entry = find(values_path, corner, temperature, vdd, samples, config)
    folders = run_folders(values_path, entry)
    sizes = design_sizes(design)
    check_netlist(next(iter(folders.values())), sizes)

    values = read_samples(values_path, corner, temperature, vdd, samples, config)
    count = len(values)
    mean, sigma, low, high = spread(values.values())
    predicted, systematic = (1e3 * value for value in prediction(corner, temperature, vdd, design, folder))
    error, offset_verdict = verdict(predicted, sigma, low, high)
    worst_seed = max(values, key=lambda seed: abs(values[seed]))
    worst = values[worst_seed]
    day = datetime.fromtimestamp(values_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")

    command = SIM_COMMAND.format(samples=count, corner=corner, vdd=vdd, temperature=temperature)
    lines = [f"Generated by `{REPORT_COMMAND}` from the values of the signoff run below; do not edit.", "",
             "# OTA input offset over mismatch samples", "",
             f"The input offset of {CELL} was simulated on its extracted layout at {describe(corner, temperature, vdd)} "
             f"with `OMP_NUM_THREADS=1 {command}`, which ended on {day}. Each of the {count} samples is one "
             f"mismatch draw (seeds {min(values)} to {max(values)}) of nano_bias feeding two {CELL}, both extracted. "
             "benches/mc.sp takes the offset of the first OTA as the differential input at which its output current "
             "is zero with the output held at VDD/2, found by a secant search on three operating points.", "",
             f"The predicted sigma comes from the Pelgrom fits in {shown(folder)} and the gain of every signal-path "
             f"device to the input at the same point. The interval assumes a normal population.", "",
             "## Sizes", "",
             f"The run was made for these groups of {shown(design)}.", "",
             "| Group | Flavour | Scale | W, um | L, um |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {' | '.join(size)} |" for name, size in sizes.items()]
    copies = {row: spread(read_samples(values_path, corner, temperature, vdd, samples, config, row, quantity,
                                       COPY_UNIT).values())
              for row, quantity in COPY_ROWS}
    lines += ["", "## Results", "",
              "| Quantity | Value |", "|---|---|",
              f"| Samples | {count} |",
              f"| Mean | {mean:+.4f} mV |",
              f"| Sigma, simulated | {sigma:.4f} mV |",
              f"| Sigma, 95 % interval | {low:.4f} to {high:.4f} mV |",
              f"| Sigma, predicted | {predicted:.4f} mV |",
              f"| Predicted against simulated sigma | {100 * error:+.1f} % |",
              f"| Systematic offset, predicted | {systematic:+.4f} mV |",
              f"| Worst sample | {worst:+.4f} mV (seed {worst_seed}) |",
              "", offset_verdict, "",
              "## Copies against the reference branch", "",
              "The same samples' copy errors, 100 (Ik / (rk Iref) - 1) with Iref the current that the resistor sets "
              "and rk the design ratio at the nominal code (rows copy1_match to copy4_match, whose limit is 2 % of sigma).", "",
              "| Row | Mean | Sigma | Sigma, 95 % interval |", "|---|---|---|---|"]
    lines += [f"| {row} | {copy_mean:+.3f} % | {copy_sigma:.3f} % | {copy_low:.3f} to {copy_high:.3f} % |"
              for row, (copy_mean, copy_sigma, copy_low, copy_high) in copies.items()]

    bias_samples = {seed: {quantity: run_value(folder / "run.log", quantity) for _, quantity, _, _ in BIAS_PREDICTIONS}
                    for seed, folder in folders.items()}
    bias = bias_comparison(bias_samples, bias_predicted)
    lines += ["", f"The sizing result of nano_bias ({shown(bias_design)}, table [predicted]) gives three sigmas at "
              f"{describe(corner, temperature, vdd)}, which are held to the same {len(bias_samples)} samples. The "
              "sigma of iref (iref_na) and of ib1 (ib1_na) is taken in percent of its mean, and that of ib1 against "
              "the reference branch is the sigma of ib1_pct. The sizer's copy_sigma_pct is the largest of the four "
              "copies, which are drawn alike, so it is held to ib1's.", "",
              "| Key | Sigma of | Sigma, simulated | Sigma, 95 % interval | Sigma, predicted | Predicted against "
              f"simulated | Within {100 * AGREEMENT:.0f} % |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {key} | {found['subject']} | {found['sigma']:.3f} % | {found['interval'][0]:.3f} to "
              f"{found['interval'][1]:.3f} % | {found['predicted']:.3f} % | {100 * found['error']:+.1f} % | "
              f"{'yes' if found['passed'] else 'no'} |" for key, found in bias.items()]
    lines += ["", *(found["verdict"] for found in bias.values()), ""]
    write_whole(Path(out), "\n".join(lines))
    return {"count": count, "mean": mean, "sigma": sigma, "interval": (low, high), "predicted": predicted,
            "error": error, "worst": (worst, worst_seed), "day": day, "copies": copies, "bias": bias}


def ci_lines(values_path=SIGNOFF_VALUES, design=DESIGN, folder=luts.BUILD, config=CONFIG):
    """One line for each point of the offset row of a full signoff run, refused when a point is missing."""
    lines = []
    for corner, temperature, vdd in CI_POINTS:
        entry = find(values_path, corner, temperature, vdd, CI_SAMPLES, config)
        low, high = interval(entry.sigma, entry.count)
        predicted = 1e3 * prediction(corner, temperature, vdd, design, folder)[0]
        placed = "inside" if low <= predicted <= high else "outside"
        lines.append(f"{ROW} at {describe(corner, temperature, vdd)}: {entry.sigma:.4f} mV over {entry.count} "
                     f"samples, 95 % interval {low:.4f} to {high:.4f} mV, predicted {predicted:.4f} mV ({placed})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensweak.mcreport",
                                     description="offset Monte Carlo of the OTA against the predicted sigma")
    commands = parser.add_subparsers(dest="command", required=True)
    report = commands.add_parser("report", help=f"write {REPORT} from the {REPORT_SAMPLES}-sample run")
    report.add_argument("--values", default=SIM_VALUES, type=Path)
    report.add_argument("--out", default=REPORT, type=Path)
    ci = commands.add_parser("ci", help=f"print the {CI_SAMPLES}-sample sigmas of the signoff run")
    ci.add_argument("--values", default=SIGNOFF_VALUES, type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "report":
            found = write_report(arguments.values, arguments.out)
            low, high = found["interval"]
            held = sum(1 for bias in found["bias"].values() if bias["passed"])
            print(f"mcreport: wrote {arguments.out}: sigma {found['sigma']:.4f} mV ({low:.4f} to {high:.4f}), "
                  f"predicted {found['predicted']:.4f} mV ({100 * found['error']:+.1f} %); {held} of "
                  f"{len(found['bias'])} predicted sigmas of the bias block within {100 * AGREEMENT:.0f} %")
        else:
            print("\n".join(ci_lines(arguments.values)))
    except EnsweakError as error:
        print(f"mcreport: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
