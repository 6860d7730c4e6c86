import math
import os
from pathlib import Path

from .. import EnsweakError


def pairs(path, names):
    """Line numbers and the two numbers of every line that ngspice's wrdata wrote; a garbled line fails."""
    return rows(path, 2, names)


def rows(path, count, names):
    """Line numbers and the count numbers of every line that ngspice's wrdata wrote; a garbled line fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise EnsweakError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise EnsweakError(f"{path}: unreadable ({error})") from None
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise EnsweakError(f"{path}:{number}: garbled line '{line.strip()[:60]}', "
                               f"expected {names} as {count} numbers")
        found.append((number, values))
    if not found:
        raise EnsweakError(f"{path}: no data")
    return found


def run_folder():
    """The run folder that signoff gives a post script."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise EnsweakError("SIGNOFF_DIR is not set")
    return Path(folder)
