import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_reset", ROOT / "benches" / "logic_reset.py")
logic_reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_reset)

END = logic_reset.END_MARKER


def test_planted_unreset_flop_counts_one(tmp_path):
    text = logic_reset.simulate([CASES / "logic_reset_one_x.sv"], "logic_reset_one_x", tmp_path)
    assert logic_reset.count_unknown(text) == (1, 5)


def test_clean_module_counts_zero(tmp_path):
    text = logic_reset.simulate([CASES / "logic_reset_clean.sv"], "logic_reset_clean", tmp_path)
    assert logic_reset.count_unknown(text) == (0, 5)


@pytest.mark.parametrize("first, second", [("1x0", "110"), ("110", "1x0")])
def test_unknown_in_any_sample_counts_once(first, second):
    text = f"out a {first}\nout b 1\nout a {second}\nout b 0\n{END}\n"
    assert logic_reset.count_unknown(text) == (1, 4)


def test_z_and_several_bits_count():
    text = f"out a zz0x\nout b Z\n{END}\n"
    assert logic_reset.count_unknown(text) == (4, 5)


def test_garbled_sample_fails():
    with pytest.raises(logic_reset.ResetBenchError, match="garbled"):
        logic_reset.count_unknown(f"out a 10q1\n{END}\n")


def test_width_change_fails():
    with pytest.raises(logic_reset.ResetBenchError, match="bits"):
        logic_reset.count_unknown(f"out a 101\nout a 10\n{END}\n")


def test_missing_end_fails():
    with pytest.raises(logic_reset.ResetBenchError, match="stopped"):
        logic_reset.count_unknown("out a 0\n")


def test_no_samples_fails():
    with pytest.raises(logic_reset.ResetBenchError, match="no output samples"):
        logic_reset.count_unknown(f"{END}\n")


def test_compile_failure_is_reported(tmp_path):
    with pytest.raises(logic_reset.ResetBenchError, match="iverilog failed"):
        logic_reset.simulate([CASES / "logic_reset_clean.sv"], "no_such_top", tmp_path)
