"""Running the simulators that the benches need; a missing tool or a failed run raises."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RunError(RuntimeError):
    pass


def need(program):
    path = shutil.which(program)
    if path is None:
        raise RunError(f"{program} is not on PATH")
    return path


def run(argv, cwd, log_name, timeout=3600):
    need(argv[0])
    log = Path(cwd) / log_name
    result = subprocess.run(argv, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise RunError(f"{' '.join(argv[:2])} failed with exit {result.returncode}; see {log}")
    return result.stdout


def figures(text, names):
    """Values printed as 'name = number'; every name must be there exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if len(values) != 1:
            raise RunError(f"'{name} = ...' printed {len(values)} times, expected once")
        found[name] = float(values[0])
    return found


def defines_subckt(path, name):
    """True where the netlist at path defines the subcircuit name."""
    return re.search(rf"^\s*\.subckt\s+{re.escape(name)}\b", Path(path).read_text(), re.I | re.M) is not None


def work_dir():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder
