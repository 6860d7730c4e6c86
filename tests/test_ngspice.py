import re
import shutil

import numpy as np
import pytest

from ensweak import EnsweakError, ngspice


def test_values_reads_each_name():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nv(b) = 7.5000000000e-01\ni(vd) = -2.0e-06\n"
    assert ngspice.values(text, ["v(b)", "i(vd)"]) == {"v(b)": 0.75, "i(vd)": -2e-6}


def test_values_fails_on_a_missing_name():
    with pytest.raises(EnsweakError, match=r"no value of v\(c\) in run.log"):
        ngspice.values("v(b) = 0.75\n", ["v(b)", "v(c)"], log="run.log")


def test_values_fails_on_a_value_that_is_not_a_number():
    with pytest.raises(EnsweakError, match=r"v\(b\) = 0.75V is not a number"):
        ngspice.values("v(b) = 0.75V\n", ["v(b)"])


def test_values_takes_the_last_of_repeated_values():
    assert ngspice.values("gain = 1.5\ngain = 2.5\n", ["gain"]) == {"gain": 2.5}


def test_values_reads_a_device_probe():
    text = "@m.x1.msky130_fd_pr__nfet_01v8_lvt[id] = 2.9445071534e-09\n"
    found = ngspice.values(text, ["@m.x1.msky130_fd_pr__nfet_01v8_lvt[id]"])
    assert found["@m.x1.msky130_fd_pr__nfet_01v8_lvt[id]"] == pytest.approx(2.9445071534e-09)


def test_table_reads_a_good_file(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" v-sweep  x  y\n 0.0  1.5e-09  -2\n 0.1  3.0e-09  4\n")
    np.testing.assert_array_equal(ngspice.table(path, 3, 2), [[0.0, 1.5e-9, -2.0], [0.1, 3e-9, 4.0]])


def test_table_fails_on_a_missing_file(tmp_path):
    with pytest.raises(EnsweakError, match="absent.txt was not written"):
        ngspice.table(tmp_path / "absent.txt", 3, 2)


@pytest.mark.parametrize("body, reason", [
    (" 0.0 1 2\n 0.1 3\n", "line 3 has 2 columns, expected 3"),
    (" 0.0 1 2\n", "has 1 rows, expected 2"),
    (" 0.0 1 2\n 0.1 3 4\n 0.2 5 6\n", "has 3 rows, expected 2"),
    (" 0.0 1 2\n 0.1 abc 4\n", "line 3 is not numeric"),
    (" 0.0 1 2\n 0.1 nan 4\n", "not finite"),
    (" 0.0 1 inf\n 0.1 3 4\n", "not finite"),
])
def test_table_fails_on_a_bad_file(body, reason, tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" v-sweep x y\n" + body)
    with pytest.raises(EnsweakError, match=reason):
        ngspice.table(path, 3, 2)


@pytest.mark.parametrize("line", [
    "Error: Missing ')' in token  v(a",
    "could not find a valid modelname",
    "  Error on line 3 or its substitute:",
])
def test_failures_finds_an_error_line(line):
    text = f"Circuit: * deck\n{line}\nNo. of Data Rows : 1\n"
    assert ngspice.failures(text) == [line.strip()]


@pytest.mark.parametrize("line", [
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "No. of Data Rows : 161",
    "error = 1.2e-03",
    "Note: Simulation executed from .control section",
])
def test_failures_ignores_an_ordinary_line(line):
    assert ngspice.failures(line + "\n") == []


def test_run_returns_the_log_of_a_good_deck(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    text = ngspice.run(deck, tmp_path, "divider")
    assert ngspice.values(text, ["v(b)"])["v(b)"] == pytest.approx(0.75, rel=1e-9)
    assert (tmp_path / "divider.log").read_text() == text


@pytest.mark.parametrize("netlist, control", [
    ("v1 a 0 1\nr1 a\n", "op\n"),
    ("v1 a 0 1\nr1 a 0 1k\n", "op\nprint v(a\n"),
    ("v1 a 0 1\nr1 a 0 (((\n", "op\n"),
], ids=["netlist", "control", "resistor_without_value"])
def test_run_raises_on_a_syntax_error(netlist, control, tmp_path):
    deck = f"* syntax\n{netlist}.control\n{control}.endc\n.end\n"
    with pytest.raises(EnsweakError, match=re.escape(f"log in {tmp_path / 'syntax.log'}")):
        ngspice.run(deck, tmp_path, "syntax")


def test_executable_fails_without_ngspice(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(EnsweakError, match="^ngspice: not found on PATH$"):
        ngspice.executable()
