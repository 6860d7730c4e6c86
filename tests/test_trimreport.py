import csv
import math
import re
import shutil
import statistics

import pytest

from conftest import CASES, ROOT
from ensweak import EnsweakError, benches, topology, trimreport

POINTS = benches.YIELD_POINTS
FIXTURE = ROOT / "tests" / "fixtures" / "trimreport"


def log_text(code=9, gm=10.0, copies=(18.6, 4.68, 0.7), overrides=None):
    """A run log as the trim_yield deck prints it, with every Gm at gm unless overridden by name."""
    values = {"code": code, **dict(zip(trimreport.COPY_FIGURES, copies))}
    values.update({name: gm for name in trimreport.NOMINAL_FIGURES})
    for temperature, vdd in POINTS:
        for ota in trimreport.OTAS:
            values[f"gm{ota}_{benches.point_tag(temperature, vdd)}_nav"] = gm
    values.update(overrides or {})
    return "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + "".join(
        f"{name} = {value}\n" for name, value in values.items())


def write_runs(folder, corner, texts):
    for seed, text in enumerate(texts, start=1):
        run = folder / f"{corner}_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    return folder


def runs_of(values):
    return {seed: value for seed, value in enumerate(values, start=1)}


def test_the_limits_and_points_come_from_row_gm_trimmed():
    low, high, temperatures, supplies = trimreport.row_limits()
    assert (low, high) == (9.0, 11.0)
    assert trimreport.required_points() == {(27.0, 1.2), (-20.0, 1.0), (-20.0, 1.4), (85.0, 1.0), (85.0, 1.4)}
    assert set(POINTS) == trimreport.required_points()


@pytest.mark.parametrize("points", [[(27, 1.2)], [(27, 1.2), (-20, 1.0), (-20, 1.4), (85, 1.0)],
                                    [(-20, 1.0), (-20, 1.4), (85, 1.0), (85, 1.4)]])
def test_a_trim_judged_short_of_the_grid_is_refused(points):
    with pytest.raises(EnsweakError, match="not judged at"):
        trimreport.check_points(points)


def test_a_trim_report_judged_at_the_calibration_point_alone_is_refused():
    with pytest.raises(EnsweakError, match="not judged at -20 C, 1 V"):
        trimreport.check_report(CASES / "trimreport" / "calibration_only.md")


def test_the_committed_trim_report_is_judged_over_the_grid():
    trimreport.check_report(ROOT / trimreport.REPORT)
    assert set(trimreport.report_points(ROOT / trimreport.REPORT)) == trimreport.required_points()


@pytest.mark.parametrize("gm, passes", [(9.0, True), (11.0, True), (8.999, False), (11.001, False)])
def test_a_gm_just_past_either_limit_fails(gm, passes):
    tag = benches.point_tag(85, 1.4)
    found = runs_of([{name: 10.0 for name in trimreport.figure_names(POINTS)} | {f"gm2_{tag}_nav": gm}])
    passed, failures = trimreport.judge(found, POINTS, 9.0, 11.0)
    assert passed[1] == [1]
    assert passed[2] == ([1] if passes else [])
    assert failures == ([] if passes else [(1, 2, 85, 1.4, gm)])


@pytest.mark.parametrize("first, second", [(9.2, 10.9), (10.9, 9.2)])
def test_least_and_greatest_gm_in_both_orders(first, second):
    names = trimreport.figure_names(POINTS)
    tag = benches.point_tag(-20, 1.0)
    found = runs_of([{name: 10.0 for name in names} | {f"gm1_{tag}_nav": first},
                     {name: 10.0 for name in names} | {f"gm1_{tag}_nav": second}])
    least, greatest = trimreport.extremes(found, POINTS, 1)
    assert least == (9.2, 1 if first == 9.2 else 2, -20, 1.0)
    assert greatest == (10.9, 2 if first == 9.2 else 1, -20, 1.0)


def test_copy_spread_against_hand_calculation():
    found = runs_of([{"iref_na": 18.0, "ib1_na": 4.5, "ib1_pct": 1.0}, {"iref_na": 20.0, "ib1_na": 5.5, "ib1_pct": -1.0}])
    core, against, copy = trimreport.copy_spread(found)
    # two samples: sigma is |a - b| / sqrt(2)
    assert core == pytest.approx(100 * 2 / math.sqrt(2) / 19.0)
    assert against == pytest.approx(2 / math.sqrt(2))
    assert copy == pytest.approx(100 * 1 / math.sqrt(2) / 5.0)


@pytest.mark.parametrize("text, reason", [
    (None, "no sizing"),
    ("[predicted\n", "garbled sizing"),
    ("[predicted]\ncode = 7\n", "no core_sigma_pct"),
    ("[predicted]\ncode = 7\ncore_sigma_pct = 0.8\ncopy_sigma_pct = \"x\"\nib1_sigma_pct = 1.7\n", "garbled copy_sigma_pct"),
])
def test_a_missing_or_garbled_sizing_fails(tmp_path, text, reason):
    design = tmp_path / "nano_bias.toml"
    if text is not None:
        design.write_text(text)
    with pytest.raises(EnsweakError, match=re.escape(reason)):
        trimreport.write_report(nominal_runs(tmp_path / "runs"), tmp_path / "report.md", corners=("tt", "sf"),
                                samples=3, design=design)


def test_the_copies_section_gives_the_sizing_result_s_sigmas(tmp_path):
    design = tmp_path / "nano_bias.toml"
    design.write_text("[predicted]\ncode = 7\ncore_sigma_pct = 0.84\ncopy_sigma_pct = 1.36\nib1_sigma_pct = 1.72\n")
    out = tmp_path / "report.md"
    trimreport.write_report(nominal_runs(tmp_path / "runs"), out, corners=("tt", "sf"), samples=3, design=design)
    rows = trimreport.section(out, "## Copies at code 7, 27 C and 1.2 V", "copies table", "make mc")
    assert any(line.endswith("predicts 0.84, 1.36 and 1.72 % at tt.") for line in rows)


@pytest.mark.parametrize("text, reason", [
    (None, "no run log"),
    (log_text(overrides={"ib1_pct": "nan"}), "garbled ib1_pct"),
    (log_text(overrides={"code": "x9"}), "garbled code"),
    (log_text() + "code = 9\n", "code printed 2 times"),
    (log_text().replace("gm2_85c_1v4_nav = 10.0\n", ""), "gm2_85c_1v4_nav printed 0 times"),
    (log_text().replace("gm1_nominal_nav = 10.0\n", ""), "gm1_nominal_nav printed 0 times"),
    (log_text(overrides={"gm2_nominal_nav": "nan"}), "garbled gm2_nominal_nav"),
    (log_text(overrides={"gm2_nominal_nav": "10.0nA"}), "garbled gm2_nominal_nav"),
    (log_text(code=16), "code 16 is not one of 0 to 15"),
    (log_text(code=2.5), "code 2.5 is not one of"),
])
def test_a_missing_or_garbled_run_fails(tmp_path, text, reason):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    with pytest.raises(EnsweakError, match=reason):
        trimreport.read_run(tmp_path / "run.log", POINTS)


def test_a_corner_short_of_samples_is_refused(tmp_path):
    write_runs(tmp_path, "sf", [log_text()] * 3)
    with pytest.raises(EnsweakError, match="3 samples at sf, fewer than the 4 asked"):
        trimreport.read_corner(tmp_path, "sf", 4, POINTS)


def test_the_report_counts_yield_codes_and_failing_seeds(tmp_path):
    tag = benches.point_tag(-20, 1.4)
    write_runs(tmp_path / "runs", "tt", [log_text(code=9), log_text(code=9), log_text(code=10)])
    write_runs(tmp_path / "runs", "sf", [log_text(code=15, overrides={f"gm1_{tag}_nav": 11.2}), log_text(code=13),
                                         log_text(code=0, overrides={f"gm2_{tag}_nav": 8.7})])
    out = tmp_path / "report.md"
    _, failing = trimreport.write_report(tmp_path / "runs", out, corners=("tt", "sf"), samples=3)
    assert failing == [("sf", 1, 1, -20, 1.4, 11.2), ("sf", 3, 2, -20, 1.4, 8.7)]
    text = out.read_text()
    assert "| tt | 1 | 3 of 3 | 100.0 % |" in text and "| sf | 1 | 2 of 3 | 66.7 % |" in text
    assert "| sf | 2 | 2 of 3 | 66.7 % |" in text
    assert "| sf | 1 | 15 | 1 | -20 C, 1.4 V | 11.2000 |" in text
    assert "| tt | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 1 | 0 | 0 | 0 | 0 | 0 |" in text
    assert "| sf | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 |" in text
    trimreport.check_report(out)


def test_runs_of_the_trim_bench_read_back(tmp_path):
    # two run logs of the trim_yield deck from a signoff sim at sf, copied unchanged into tests/fixtures
    shutil.copytree(FIXTURE, tmp_path / "runs")
    found = trimreport.read_corner(tmp_path / "runs", "sf", 2, POINTS)
    assert sorted(found) == [1, 2]
    for values in found.values():
        assert 0 <= values["code"] <= 15
        assert all(8 < values[f"gm{ota}_{benches.point_tag(t, v)}_nav"] < 12 for ota in (1, 2) for t, v in POINTS)
    assert statistics.fmean(values["iref_na"] for values in found.values()) > 10
    # at sf code 8 leaves Gm low, so the search moves up and Gm at 27 C and 1.2 V rises towards 10 nA/V
    for values in found.values():
        assert values["code"] > 8
        for ota in (1, 2):
            assert 7 < values[f"gm{ota}_nominal_nav"] < values[f"gm{ota}_27c_1v2_nav"]


# sigma of 1 over 3 samples: chi-square with 2 degrees of freedom is 0.05064 and 7.3778 (tables)
THREE_LOW, THREE_HIGH = math.sqrt(2 / 7.3778), math.sqrt(2 / 0.05064)


def nominal_runs(folder):
    """Run logs of the samples of nominal_gm.csv, by corner, with the trimmed Gm at 10 nA/V."""
    with open(CASES / "trimreport" / "nominal_gm.csv", newline="") as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    for corner in dict.fromkeys(row["corner"] for row in rows):
        write_runs(folder, corner, [log_text(overrides={name: row[name] for name in trimreport.NOMINAL_FIGURES})
                                    for row in rows if row["corner"] == corner])
    return folder


@pytest.mark.parametrize("corner, ota, mean, sigma", [("tt", 1, 10.0, 10.0), ("tt", 2, 10.0, 2.0),
                                                     ("sf", 1, 8.0, 5.0), ("sf", 2, 8.0, 10.0)])
def test_gm_at_the_nominal_code_against_hand_calculation(tmp_path, corner, ota, mean, sigma):
    found = trimreport.read_corner(nominal_runs(tmp_path), corner, 3, POINTS)
    spread = trimreport.nominal_spread(found, ota)
    assert spread == pytest.approx((mean, sigma, sigma * THREE_LOW, sigma * THREE_HIGH, 3), rel=1e-3)


def test_the_report_gives_gm_at_the_nominal_code(tmp_path):
    out = tmp_path / "report.md"
    trimreport.write_report(nominal_runs(tmp_path / "runs"), out, corners=("tt", "sf"), samples=3)
    rows = trimreport.section(out, "## Gm at the nominal code", "nominal table", "make mc")
    assert "| tt | 1 | 10.0000 | 10.00 | 5.21 to 62.85 | 3 |" in rows
    assert "| tt | 2 | 10.0000 | 2.00 | 1.04 to 12.57 | 3 |" in rows
    assert "| sf | 1 | 8.0000 | 5.00 | 2.60 to 31.42 | 3 |" in rows
    assert "| sf | 2 | 8.0000 | 10.00 | 5.21 to 62.85 | 3 |" in rows
    code = topology.module("nano_bias").NOMINAL_CODE
    assert any(line.startswith(f"Gm of each OTA at code {code}, the sizing's nominal code,") for line in rows)
    # every trimmed Gm is 10 nA/V, so the failing samples table stays and lists none
    assert trimreport.section(out, "## Failing samples", "failing table", "make mc")[-2:] == ["None.", ""]


@pytest.mark.parametrize("values, reason", [
    ([10.0], "2 samples or more, not 1"),
    ([-10.0, 9.0], "mean Gm of OTA 1 at the nominal code is -0.5 nA/V"),
])
def test_gm_at_the_nominal_code_without_a_sigma_fails(values, reason):
    found = runs_of([{"gm1_nominal_nav": value} for value in values])
    with pytest.raises(EnsweakError, match=re.escape(reason)):
        trimreport.nominal_spread(found, 1)


@pytest.mark.parametrize("text, reason", [
    (None, "no sizing"),
    ("[options]\n", "garbled sizing (KeyError"),
    ("[predicted]\ncopy_sigma_pct = 0.9\n", "garbled sizing (KeyError"),
    ("[predicted]\ncode = 16\n", "code 16 is not one of 0 to 15"),
    ("[predicted]\ncode = -1\n", "code -1 is not one of"),
    ("[predicted]\ncode = 8.0\n", "code 8.0 is not one of"),
    ("[predicted]\ncode = \"8\"\n", "code '8' is not one of"),
    ("[predicted]\ncode = true\n", "code True is not one of"),
])
def test_a_missing_or_garbled_nominal_code_fails(tmp_path, text, reason):
    design = tmp_path / "nano_bias.toml"
    if text is not None:
        design.write_text(text)
    with pytest.raises(EnsweakError, match=re.escape(reason)):
        trimreport.nominal_code(design)


@pytest.mark.parametrize("code", [0, 8, 15])
def test_the_nominal_code_is_the_sizing_s(tmp_path, code):
    design = tmp_path / "nano_bias.toml"
    design.write_text(f"[predicted]\ncode = {code}\n")
    assert trimreport.nominal_code(design) == code


def test_make_mc_runs_as_many_samples_as_the_report_asks():
    lines = [line for line in (ROOT / "Makefile").read_text().splitlines()
             if "signoff sim" in line and " trim_yield " in line]
    assert len(lines) == 1
    assert re.search(r"--samples (\d+)", lines[0])[1] == str(trimreport.SAMPLES) == "250"


@pytest.mark.parametrize("count, passes", [(249, False), (250, True)])
def test_a_run_one_sample_short_is_refused(tmp_path, count, passes):
    write_runs(tmp_path, "fs", [log_text()] * count)
    if passes:
        assert len(trimreport.read_corner(tmp_path, "fs", trimreport.SAMPLES, POINTS)) == 250
    else:
        with pytest.raises(EnsweakError, match="249 samples at fs, fewer than the 250 asked"):
            trimreport.read_corner(tmp_path, "fs", trimreport.SAMPLES, POINTS)
