import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TOP = "rx_logic"


class LogicBenchError(RuntimeError):
    """The logic could not be built or simulated, or a case did not report."""


def table_entry(table):
    return {"coarse_codes": table.coarse_codes.tolist(), "frequencies_hz": table.frequencies_hz.tolist(),
            "fine_step_ppm": table.fine_step_ppm}


def check_icarus():
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise LogicBenchError("iverilog is not on PATH")
    banner = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout
    found = re.search(r"version (\d+)", banner)
    if not found or int(found.group(1)) < 12:
        raise LogicBenchError(f"{iverilog} is not Icarus 12 or later (it says {banner.splitlines()[:1]})")
    return banner.splitlines()[0]


def run(specs, work_dir, log_file=None):
    """Simulate the cases on rx_logic and return their results in order; raise LogicBenchError when any is missing."""
    from cocotb_tools.runner import get_runner

    check_icarus()
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(source.stem == TOP for source in sources):
        raise LogicBenchError(f"rtl/{TOP}.sv is missing")
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    cases_path = work_dir / "cases.json"
    results_path = work_dir / "results.json"
    cases_path.write_text(json.dumps(specs, indent=1))
    results_path.unlink(missing_ok=True)

    # Both the test module and the runner's child process find the harness through sys.path.
    for path in (str(HERE), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    simulator = get_runner("icarus")
    build_dir = work_dir / "sim_build"
    where = f" (see {log_file})" if log_file else ""
    try:
        simulator.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ns", "1fs"), always=True,
                        log_file=log_file)
    except (Exception, SystemExit) as error:
        raise LogicBenchError(f"Icarus could not build {TOP}: {error}{where}") from error
    try:
        simulator.test(test_module="test_logic", hdl_toplevel=TOP, build_dir=build_dir, test_dir=work_dir, seed=1,
                       extra_env={"LOGIC_CASES": str(cases_path), "LOGIC_RESULTS": str(results_path)},
                       log_file=log_file)
    except (Exception, SystemExit) as error:
        raise LogicBenchError(f"the simulation of {TOP} failed: {error}{where}") from error

    if not results_path.exists():
        raise LogicBenchError("the simulation ended without reporting any case")
    return check_reports(specs, json.loads(results_path.read_text()))


def check_reports(specs, results):
    """The results, when every case reported once, in order, with a verdict."""
    names = [spec["name"] for spec in specs]
    reported = [result.get("name") for result in results]
    missing = [name for name in names if name not in reported]
    if missing:
        raise LogicBenchError(f"cases did not report: {', '.join(missing)}")
    if reported != names:
        raise LogicBenchError(f"cases reported out of order or twice: {', '.join(map(str, reported))}")
    unjudged = [result["name"] for result in results if not isinstance(result.get("passed"), bool)]
    if unjudged:
        raise LogicBenchError(f"cases reported no verdict: {', '.join(unjudged)}")
    return results
