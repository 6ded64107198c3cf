import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from ikadem import prbs
from ikadem.measure import MeasureError
from model import plant, training
from model.ring_table import FIRST_RING_TYPICAL

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES / "logic"))

import harness  # noqa: E402
import runner  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", BENCHES / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

SPECS = [{"name": "slow_c0"}, {"name": "parked"}]


def result(name, passed, lock_us=None):
    return {"name": name, "passed": passed, "lock_us": lock_us,
            "checks": [{"check": "lock: lock within 20 us", "passed": passed, "detail": "x"}]}


# FINE DAC DYNAMICS
def test_a_case_names_its_fine_dac_table():
    table = Path(__file__).resolve().parent / "cases" / "fine_dynamics" / "known.txt"
    assert harness.fine_dynamics({"name": "plain"}).toggled_lsb(127) == \
        harness.FineDynamics.read(harness.DYNAMICS).toggled_lsb(127)
    assert harness.fine_dynamics({"dynamics": str(table)}).kick_lsb_s(31, 32) == pytest.approx(0.08e-9)
    with pytest.raises(MeasureError, match="missing.txt"):
        harness.fine_dynamics({"dynamics": str(table.with_name("missing.txt"))})


# REPORTS
def test_every_case_must_report_in_order():
    results = [result("slow_c0", True, 8.0), result("parked", False)]
    assert runner.check_reports(SPECS, results) == results
    with pytest.raises(runner.LogicBenchError, match="parked"):
        runner.check_reports(SPECS, results[:1])
    with pytest.raises(runner.LogicBenchError, match="out of order"):
        runner.check_reports(SPECS, results[::-1])
    with pytest.raises(runner.LogicBenchError, match="no verdict"):
        runner.check_reports(SPECS, [results[0], {"name": "parked", "checks": []}])


def test_summary_counts_failed_cases_and_prints_lock_times():
    lines = logic_bench.summary([result("slow_c0", True, 8.25), result("parked", False)], SPECS)
    assert "lock_us_slow_c0 = 8.250" in lines
    assert not any(line.startswith("lock_us_parked") for line in lines)
    assert lines[-3:] == ["failures = 1", "listed_misses = 0", "cases = 2"]
    assert "  failed: lock: lock within 20 us (x)" in lines


@pytest.mark.parametrize("reverse", [False, True])
def test_a_listed_miss_is_counted_apart_and_only_when_it_fails(reverse):
    specs = [{"name": "slow_c0"}, {"name": "parked", "listed_miss": "known"}]
    specs = specs[::-1] if reverse else specs
    names = [spec["name"] for spec in specs]
    results = [result(name, name == "slow_c0") for name in names]
    lines = logic_bench.summary(results, specs)
    assert lines[-3:] == ["failures = 0", "listed_misses = 1", "cases = 2"]
    assert "case parked: FAIL, listed miss: known" in lines
    results = [result(name, name == "parked") for name in names]
    assert logic_bench.summary(results, specs)[-3:] == ["failures = 1", "listed_misses = 0", "cases = 2"]


# CODE CHANGE LOG
def step_codes(bench, coarse, fine, word):
    before = bench.coarse, bench.word
    bench.coarse, bench.fine, bench.word = coarse, fine, word
    bench.log_codes(*before)


def test_code_log_ignores_the_dither_and_single_votes():
    bench = harness.Bench(None, plant.Plant(FIRST_RING_TYPICAL))
    step_codes(bench, 29, 128, 0x8000)
    for period in range(1000):
        step_codes(bench, 29, 128 + period % 2, 0x8080 + period % 3)
    assert len(bench.code_changes) == 2
    assert bench.word_moves == 1000
    assert bench.mean_fine == pytest.approx((0x8080 + 999 % 3) / 256)


def test_code_log_takes_coarse_changes_and_whole_lsb_moves():
    bench = harness.Bench(None, plant.Plant(FIRST_RING_TYPICAL))
    step_codes(bench, 29, 128, 0x8000)
    step_codes(bench, 29, 131, 0x8333)
    step_codes(bench, 29, 131, 0x8400)
    step_codes(bench, 30, 128, 0x8400)
    step_codes(bench, 30, 128, 0x8300)
    assert [entry[1:] for entry in bench.code_changes] == [(32, 0x8000), (29, 0x8000), (29, 0x8333), (30, 0x8400),
                                                          (30, 0x8300)]
    assert bench.word_moves == 3


# WORST LOCK TIME
def test_worst_lock_time_in_either_order():
    assert training.worst_lock_us({"a": 7.5, "b": 12.25}) == 12.25
    assert training.worst_lock_us({"b": 12.25, "a": 7.5}) == 12.25
    assert training.worst_lock_us({"a": 7.5, "b": None}) == math.inf
    with pytest.raises(training.TrainingError):
        training.worst_lock_us({})


# TRANSITION POSITION
@pytest.mark.parametrize("position, distance", [(7.5, 0.0), (3.5, 4.0), (15.4, 0.1), (0.2, 0.7), (11.0, 3.5)])
def test_distance_to_the_nearest_edge_channel(position, distance):
    ring = plant.Plant(FIRST_RING_TYPICAL, start_phase_ui=16 - position)
    assert ring.transition_position_ui() == pytest.approx(position)
    assert ring.distance_to_edge_channel_ui() == pytest.approx(distance)


def test_default_offsets_stay_inside_the_dac():
    offsets = np.concatenate([plant.default_offsets_mv(seed) for seed in range(50)])
    assert np.all(np.abs(offsets) <= 15.0)
    assert 3.5 < offsets.std() < 5.5


# PRBS7 CHECK
def test_prbs7_check_counts_three_per_flipped_bit():
    bits = prbs.prbs7(300, seed=0x35)
    assert plant.prbs7_violations(bits) == 0
    assert plant.prbs7_violations(plant.PRBS7_SEQUENCE) == 0
    bits[150] ^= 1
    assert plant.prbs7_violations(bits) == 3
    assert plant.prbs7_violations(1 - prbs.prbs7(300)) == 293


def test_prbs7_check_sees_words_in_the_wrong_bit_order():
    words = prbs.prbs7(320).reshape(10, 32)
    assert plant.prbs7_violations(words.ravel()) == 0
    assert plant.prbs7_violations(words[:, ::-1].ravel()) > 100


def test_prbs7_check_rejects_garbled_bits():
    with pytest.raises(plant.PlantError):
        plant.prbs7_violations([0, 1, 2, 1, 0, 1, 1, 0, 1])
    with pytest.raises(plant.PlantError):
        plant.prbs7_violations([1, 0, 1])
