import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import EnsweakError, pdk
from . import magic, plan as plan_module

# Magic goes on after most of these, so the log decides
FAILURES = ("Error", "Unrecognized", "Unknown", "Invalid", "Usage", "Bad ")


def write_script(topo, path, command):
    layout_plan = plan_module.build(topo)
    text = magic.script(layout_plan, f"{topo.name}.gds", command)
    write_whole(Path(path), text)
    return layout_plan


def run_magic(script_path, gds_path):
    """Run Magic in batch on a layout script and move the GDS into place."""
    if shutil.which("magic") is None:
        raise EnsweakError("magic: not found on PATH")
    script_path = Path(script_path).resolve()
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="ensweak-magic-", dir=gds_path.parent) as work:
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), str(script_path)]
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        log = Path(work) / "magic.log"
        log.write_text(result.stdout + result.stderr)
        errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith(FAILURES)]
        built = Path(work) / gds_path.name
        if result.returncode != 0 or errors or not built.is_file():
            shutil.copy(log, gds_path.with_suffix(".magic.log"))
            reason = errors[0] if errors else f"exit {result.returncode}, no {gds_path.name}"
            raise EnsweakError(f"magic: {script_path.name}: {reason} (log in {gds_path.with_suffix('.magic.log')})")
        os.replace(built, gds_path)
        shutil.copy(log, gds_path.with_suffix(".magic.log"))
    return gds_path


def write_whole(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)
