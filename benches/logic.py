#!/usr/bin/env python3
"""Logic bench: rx_logic in Icarus with its loops closed around the plant, one named case after another."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "logic")]

from cases import logic_cases, loss_cases  # noqa: E402
from ikadem import bench  # noqa: E402
from runner import LogicBenchError, run  # noqa: E402


GROUPS = {"main": logic_cases, "loss": loss_cases}


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1] not in GROUPS):
        print(f"usage: benches/logic.py [{' | '.join(GROUPS)}], not {' '.join(argv[1:])}", file=sys.stderr)
        return 2
    group = argv[1] if len(argv) == 2 else "main"
    work_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / f"logic_{group}"))
    specs = GROUPS[group]()
    try:
        results = run(specs, work_dir, log_file=work_dir / "simulation.log")
    except LogicBenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in summary(results, specs):
        print(line)
    print(f"cpu_s = {bench.cpu_s():.1f}")
    return 0


def summary(results, specs):
    """Each case's verdict and failed checks, the lock times, then failures, listed misses and cases.

    A case whose spec names a listed miss still runs and prints its checks, but its failure is counted
    apart, as a known miss with its reason, and not in failures.
    """
    lines = []
    misses = 0
    for result, spec in zip(results, specs):
        miss = spec.get("listed_miss") if not result["passed"] else None
        misses += miss is not None
        verdict = "pass" if result["passed"] else f"FAIL, listed miss: {miss}" if miss else "FAIL"
        lines.append(f"case {result['name']}: {verdict}")
        lines += [f"  failed: {item['check']} ({item['detail']})" for item in result["checks"] if not item["passed"]]
    for result in results:
        for figure in ("lock_us", "relock_us", "drop_us"):
            if result.get(figure) is not None:
                lines.append(f"{figure}_{result['name']} = {result[figure]:.3f}")
        if result.get("bad_words") is not None:
            lines.append(f"bad_words_{result['name']} = {result['bad_words']}")
    # The edge quality count is zero in lock by construction; its largest window over every hold in lock.
    seen = [result["quality_in_lock"] for result in results if result.get("quality_in_lock") is not None]
    if seen:
        lines.append(f"quality_in_lock_max = {max(seen)}")
    lines.append(f"failures = {sum(not result['passed'] for result in results) - misses}")
    lines.append(f"listed_misses = {misses}")
    lines.append(f"cases = {len(results)}")
    return lines


if __name__ == "__main__":
    sys.exit(main(sys.argv))
