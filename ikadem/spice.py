"""Running ngspice on the decks that the bench scripts write."""

import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open", re.M)


class SimulationError(RuntimeError):
    """ngspice failed or reported an error."""


def header_lines():
    """The corner's model and parameter lines that signoff wrote, and the netlist of the listed cells."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run this bench through signoff (signoff sim signoff/ikadem.toml BENCH)")
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def run(deck_path, log_path=None):
    """Run one deck in batch mode, in its own folder; raise on a non-zero exit or an error line."""
    deck_path = Path(deck_path)
    log_path = Path(log_path or deck_path.with_suffix(".log"))
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log_path.write_text(text)
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0) if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck_path}: {reason}; see {log_path}")
    return text
