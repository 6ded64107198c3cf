import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("sigma_delta", ROOT / "benches" / "sigma_delta.py")
sigma_delta = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sigma_delta)

END = sigma_delta.END_MARKER


def reorder(text, order):
    """The known case's runs of four samples, in the given order of its three words."""
    lines = [line for line in text.splitlines() if line.startswith("sample")]
    runs = [lines[index:index + 4] for index in range(0, len(lines), 4)]
    return "\n".join(line for index in order for line in runs[index]) + f"\n{END}\n"


# KNOWN ANSWER
# 0140 (1.25 LSB) reads 1.5, a quarter high, and steps up by 2. 0280 (2.5 LSB) reads 2.0, half low,
# and steps down by 3. 8000 sits between them, so a step taken across words would read 124 or more.
@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (0, 2, 1), (2, 0, 1)])
def test_known_case_in_any_order(order):
    text = reorder((CASES / "sigma_delta_known.txt").read_text(), order)
    figures = sigma_delta.figures(sigma_delta.read_samples(text, cycles=4))
    assert figures == {"sigma_delta_mean_error_lsb": 0.5, "sigma_delta_step_max_lsb": 3, "sigma_delta_words": 3}


# 0200 (2 LSB) reads 1.5, half low, and 0300 (3 LSB) reads 3.25, a quarter high.
@pytest.mark.parametrize("runs", [[("0200", "1 1 2 2"), ("0300", "3 3 3 4")],
                                  [("0300", "3 3 3 4"), ("0200", "1 1 2 2")]])
def test_worst_mean_error_is_taken_by_size(runs):
    text = "".join(f"sample {word} {code}\n" for word, codes in runs for code in codes.split())
    figures = sigma_delta.figures(sigma_delta.read_samples(text + f"{END}\n", cycles=4))
    assert figures["sigma_delta_mean_error_lsb"] == 0.5


def test_fraction_is_one_256th():
    text = "sample 0001 0\n" * 255 + "sample 0001 1\n" + f"{END}\n"
    figures = sigma_delta.figures(sigma_delta.read_samples(text, cycles=256))
    assert figures["sigma_delta_mean_error_lsb"] == 0.0
    assert figures["sigma_delta_step_max_lsb"] == 1


# BROKEN OUTPUT
def test_garbled_sample_fails():
    with pytest.raises(sigma_delta.SigmaDeltaBenchError, match="garbled"):
        sigma_delta.read_samples((CASES / "sigma_delta_garbled.txt").read_text(), cycles=4)


def test_cut_off_output_fails():
    with pytest.raises(sigma_delta.SigmaDeltaBenchError, match="garbled"):
        sigma_delta.read_samples((CASES / "sigma_delta_cut.txt").read_text(), cycles=4)


def test_code_above_255_fails():
    with pytest.raises(sigma_delta.SigmaDeltaBenchError, match="garbled"):
        sigma_delta.read_samples(f"sample 0080 256\n{END}\n", cycles=1)


def test_missing_end_fails():
    with pytest.raises(sigma_delta.SigmaDeltaBenchError, match="stopped"):
        sigma_delta.read_samples("sample 0080 0\nsample 0080 1\n", cycles=2)


def test_empty_output_fails():
    with pytest.raises(sigma_delta.SigmaDeltaBenchError, match="no samples"):
        sigma_delta.read_samples(f"{END}\n", cycles=2)


def test_short_run_fails():
    with pytest.raises(sigma_delta.SigmaDeltaBenchError, match="3 samples"):
        sigma_delta.read_samples(f"sample 0080 0\nsample 0080 1\nsample 0080 0\n{END}\n", cycles=4)


def test_word_run_twice_fails():
    text = "sample 0080 0\nsample 0100 1\nsample 0080 1\n" + f"{END}\n"
    with pytest.raises(sigma_delta.SigmaDeltaBenchError, match="twice"):
        sigma_delta.read_samples(text, cycles=1)


def test_missing_icarus_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sigma_delta.SigmaDeltaBenchError, match="not on PATH"):
        sigma_delta.icarus_tools()


def test_compile_failure_is_reported(tmp_path):
    with pytest.raises(sigma_delta.SigmaDeltaBenchError, match="iverilog failed"):
        sigma_delta.simulate(sigma_delta.SOURCES, "no_such_top", tmp_path)


# RTL
def test_code_held_at_255_above_ff00(tmp_path):
    sources = [CASES / "sigma_delta_over_tb.sv", ROOT / "rtl" / "rx_sigma_delta.sv"]
    text = sigma_delta.simulate(sources, "sigma_delta_over_tb", tmp_path)
    assert "reset 128" in text.splitlines()
    runs = sigma_delta.read_samples(text, cycles=64)
    assert [word for word, _ in runs] == [0xff80, 0xffff]
    assert all(code == 255 for _, codes in runs for code in codes)


def test_bench_meets_its_rows(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "sigma_delta.py")], capture_output=True,
                         text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert set(figures) == {"sigma_delta_mean_error_lsb", "sigma_delta_step_max_lsb", "sigma_delta_words", "cpu_s"}
    assert float(figures["sigma_delta_mean_error_lsb"]) <= 1 / 256
    assert figures["sigma_delta_step_max_lsb"] == "1"
    assert figures["sigma_delta_words"] == "11"
