"""What the command benches that signoff runs share: the corner from signoff's environment and the CPU time."""

import os
from pathlib import Path


def cpu_s():
    """CPU seconds of this process and of every child process it has waited for."""
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def signoff_corner(error):
    """(corner name, vdd in V, temperature in C, run folder) from signoff's environment; error(message) when a
    bench runs outside signoff or signoff set a value that is not a number."""
    try:
        name = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError):
        raise error("SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_DIR must be set: "
                    "run this bench through signoff") from None
    return name, vdd, temp, folder
