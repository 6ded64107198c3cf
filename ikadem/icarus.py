"""Icarus 13 runs of a testbench and its sources, for the benches that simulate RTL alone."""

import re
import shutil
import subprocess
from pathlib import Path


class IcarusError(RuntimeError):
    """Icarus is missing or a compile or run failed."""


def tools(error=IcarusError):
    found = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    for name, path in found.items():
        if path is None:
            raise error(f"{name} is not on PATH")
    version = subprocess.run([found["iverilog"], "-V"], capture_output=True, text=True).stdout
    if not re.search(r"version 13\.", version):
        first = version.splitlines()[0] if version else "no version"
        raise error(f"{found['iverilog']} is not Icarus 13 ({first})")
    return found


def simulate(sources, top, folder, error=IcarusError):
    """Compile sources with top as the root and run it in folder; the simulation's standard output."""
    found = tools(error)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    build = subprocess.run([found["iverilog"], "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    (folder / "compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise error(f"iverilog failed:\n{build.stderr.strip()}")
    run = subprocess.run([found["vvp"], "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "simulation.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise error(f"vvp exited with {run.returncode}:\n{run.stderr.strip()}")
    return run.stdout
