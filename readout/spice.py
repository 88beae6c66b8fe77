"""Running ngspice decks and reading what they print."""

import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    """ngspice failed, printed an error, or left out a figure that was asked for."""


def figures(text):
    """Every "name = number" line of an ngspice log, last value of a name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def run(deck, folder, name, wanted=()):
    """Write `deck` to folder/name.sp, run ngspice in batch mode there, return its figures.

    ngspice errors, a non-zero exit and a missing wanted figure all raise. So does an
    operating point that only ngspice's transient fallback found, because on this
    circuit that fallback stops in the half-powered state of a start-up.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=folder,
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"^\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line
              or "Timestep too small" in line or "timestep too small" in line
              or "Transient op started" in line]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed: {detail}")
    found = figures(log)
    missing = [key for key in wanted if key not in found]
    if missing:
        raise SimulationError(f"{name}: ngspice printed no {', '.join(missing)}")
    return found
