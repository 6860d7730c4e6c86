import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import EnsweakError

# the settings that signoff runs with
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

FAILURES = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|could not find a valid modelname"
    r"|no such command|is not a valid .* line|undefined parameter|unable to open|doanalyses:|not available or has zero length"
    r"|too (few|many) parameters for subcircuit|unknown subckt|singular matrix|can't find model", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@()]*)\s*=\s*(\S+)\s*$")


def executable():
    path = shutil.which("ngspice")
    if path is None:
        raise EnsweakError("ngspice: not found on PATH")
    return path


@lru_cache(maxsize=None)
def version():
    result = subprocess.run([executable(), "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    found = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    if found is None:
        raise EnsweakError("ngspice: -v printed no version")
    return found[1]


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURES.search(line)]


def run(deck, folder, name="run"):
    """Run a deck in batch in its own folder on one thread and return the log's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    # without stdbuf a message on stderr can land inside a printed number
    command = ["stdbuf", "-oL", executable(), "-b", path.name] if shutil.which("stdbuf") else [executable(), "-b", path.name]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)
    text = log.read_text(errors="replace")
    found = failures(text)
    if found:
        raise EnsweakError(f"ngspice: {found[0]} (log in {log})")
    if result.returncode != 0:
        raise EnsweakError(f"ngspice: exit {result.returncode} (log in {log})")
    return text


def values(text, names, log="the log"):
    """The last value printed as 'name = number' for every name asked for; a missing or unparsed one fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    out = {}
    for name in names:
        if name.lower() not in found:
            raise EnsweakError(f"ngspice: no value of {name} in {log}")
        try:
            out[name] = float(found[name.lower()])
        except ValueError:
            raise EnsweakError(f"ngspice: {name} = {found[name.lower()]} is not a number in {log}") from None
    return out


def table(path, columns, rows):
    """A file of wrdata with one header line, checked for its shape and for numbers only."""
    path = Path(path)
    if not path.is_file():
        raise EnsweakError(f"ngspice: {path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) != rows + 1:
        raise EnsweakError(f"ngspice: {path} has {len(lines) - 1} rows, expected {rows}")
    data = np.empty((rows, columns))
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != columns:
            raise EnsweakError(f"ngspice: {path} line {number} has {len(words)} columns, expected {columns}")
        try:
            data[number - 2] = [float(word) for word in words]
        except ValueError:
            raise EnsweakError(f"ngspice: {path} line {number} is not numeric: {line[:80]}") from None
    if not np.all(np.isfinite(data)):
        raise EnsweakError(f"ngspice: {path} holds a value that is not finite")
    return data


def raw(path):
    """Vectors of a binary rawfile of real data, by name; a short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise EnsweakError(f"ngspice: {path} was not written")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise EnsweakError(f"ngspice: {path} is not a binary rawfile")
    fields = {}
    names = []
    lines = content[:marker].decode(errors="replace").splitlines()
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [row.split()[1] for row in lines[number + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise EnsweakError(f"ngspice: {path} has no variable or point count") from None
    if fields.get("Flags") != "real" or len(names) != count:
        raise EnsweakError(f"ngspice: {path} holds {len(names)} names for {count} real variables")
    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise EnsweakError(f"ngspice: {path} holds {len(body)} bytes, expected {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise EnsweakError(f"ngspice: {path} holds a value that is not finite")
    # ngspice writes a probed current as i(@m...[id]) and a probed voltage as v(@m...[vth])
    return {re.sub(r"^[iv]\((@.*)\)$", r"\1", name).lower(): data[:, index] for index, name in enumerate(names)}
