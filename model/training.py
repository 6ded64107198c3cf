"""The real rx_logic, simulated in Icarus, training on the plant with a corner's ring table."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.ring_table import RingTable

LOGIC_BENCH = Path(__file__).resolve().parents[1] / "benches" / "logic"


class TrainingError(RuntimeError):
    """The logic could not be simulated on the plant."""


@dataclass
class Training:
    lock_time_us: float                  # worst over every run, inf when a run did not lock
    coarse: int                          # final codes of the nominal run
    fine: int                            # the settled frequency word's nearest code
    word: int                            # the settled frequency word, fine code and 8 fraction bits
    trace: np.ndarray                    # nominal run: time_s, coarse, fine, transition position in UI (E0 at 7.5)
    lock_times_us: dict                  # each run, None when it did not lock
    failed: list                         # runs whose own checks failed


def worst_lock_us(lock_times_us):
    """Longest lock time of the runs, inf when any run did not lock."""
    if not lock_times_us:
        raise TrainingError("no training run reported a lock time")
    return max(math.inf if value is None else float(value) for value in lock_times_us.values())


def train(table, work_dir):
    if not isinstance(table, RingTable):
        raise TrainingError(f"training needs a RingTable, not {type(table).__name__}")
    if str(LOGIC_BENCH) not in sys.path:
        sys.path.insert(0, str(LOGIC_BENCH))
    from cases import training_cases
    from runner import LogicBenchError, run

    work_dir = Path(work_dir)
    try:
        results = run(training_cases(table), work_dir, log_file=work_dir.resolve() / "training.log")
    except LogicBenchError as error:
        raise TrainingError(str(error)) from error

    lock_times = {result["name"]: result.get("lock_us") for result in results}
    worst = worst_lock_us(lock_times)
    nominal = results[0]
    trace = np.array(nominal["trace"], dtype=float).reshape(-1, 4)
    coarse, fine = nominal["final_codes"]
    if "final_word" not in nominal:
        raise TrainingError("the nominal training run reported no frequency word")
    failed = [result["name"] for result in results if not result["passed"]]
    return Training(worst, int(coarse), int(fine), int(nominal["final_word"]), trace, lock_times, failed)
