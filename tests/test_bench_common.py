"""The command benches' shared corner reader and CPU count."""

import subprocess
import sys

import pytest

from ikadem import bench

BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3: pass\nprint(time.process_time())"


def test_cpu_counts_a_child_once():
    before = bench.cpu_s()
    child = float(subprocess.run([sys.executable, "-c", BURN], capture_output=True, text=True, check=True).stdout)
    spent = bench.cpu_s() - before
    # The child's own count, plus its interpreter's start-up and this process's few milliseconds, in the
    # kernel's 10 ms ticks: a child left out or counted twice is far outside.
    assert 0.8 * child <= spent < child + 0.25


def test_corner_from_signoff(monkeypatch, tmp_path):
    for key, value in {"SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "-40",
                       "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(key, value)
    assert bench.signoff_corner(RuntimeError) == ("slow", 1.14, -40.0, tmp_path)


@pytest.mark.parametrize("missing, garbled", [("SIGNOFF_DIR", {}), (None, {"SIGNOFF_VDD": "high"})])
def test_corner_outside_signoff_fails(monkeypatch, tmp_path, missing, garbled):
    values = {"SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(tmp_path)}
    values.update(garbled)
    for key, value in values.items():
        monkeypatch.setenv(key, value)
    if missing:
        monkeypatch.delenv(missing)

    class Refused(Exception):
        pass

    with pytest.raises(Refused, match="run this bench through signoff"):
        bench.signoff_corner(Refused)
