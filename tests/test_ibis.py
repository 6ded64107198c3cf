import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ikadem import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "ibis_known"
CORNERS = ("typical", "slow", "fast")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("ibis_bench", ROOT / "benches" / "ibis.py")
make_ibis = load("make_ibis", ROOT / "ibis" / "make_ibis.py")
PROJECT = make_ibis.project_corners()

# KNOWN INPUT
# Exactly 50 ohm to 0.4 V and an exponential diode to each rail, each corner with its own saturation current.
SATURATION_A = {"typical": 1e-9, "slow": 2e-9, "fast": 0.5e-9}
SLOPE_V = 0.1
C_COMP_F = {"typical": 500e-15, "slow": 480e-15, "fast": 520e-15}
C_PAD_F = {"typical": 200e-15, "slow": 190e-15, "fast": 210e-15}
CASE_NOTE = "# Synthetic input written by tests/test_ibis.py: 50 ohm to 0.4 V and a diode to each rail"


def diode_to_vdd(corner, volts):
    vdd = PROJECT[corner][0]
    return SATURATION_A[corner] * (np.exp((volts - vdd) / SLOPE_V) - 1)


def diode_to_vss(corner, volts):
    return -SATURATION_A[corner] * (np.exp(-volts / SLOPE_V) - 1)


def known_volts(corner):
    vdd = PROJECT[corner][0]
    return np.round(-vdd + 0.03 * np.arange(int(round(3 * vdd / 0.03)) + 1), 9)


def known_texts(corner, folder):
    vdd, temp = PROJECT[corner]
    volts = known_volts(corner)
    to_vdd, to_vss = diode_to_vdd(corner, volts), diode_to_vss(corner, volts)
    total = (volts - 0.4) / 50 + to_vdd + to_vss
    sweep, capacitance = folder / f"sweep_{corner}.txt", folder / f"ccomp_{corner}.txt"
    bench.write_sweep(sweep, corner, vdd, temp, volts, total, to_vdd, to_vss)
    bench.write_capacitance(capacitance, corner, vdd, temp,
                            {"c_comp_f": C_COMP_F[corner], "r_ac_ohm": 50.0, "c_pad_f": C_PAD_F[corner], "freq_hz": 1.6e9})
    return {path.name: f"{CASE_NOTE}\n{path.read_text()}" for path in (sweep, capacitance)}


@pytest.fixture
def known(tmp_path):
    folder = tmp_path / "known"
    shutil.copytree(CASES, folder)
    return folder


def test_case_files_are_the_known_law(tmp_path):
    for corner in CORNERS:
        for name, text in known_texts(corner, tmp_path).items():
            assert (CASES / name).read_text() == text, name


# FOLDING
@pytest.mark.parametrize("corner", CORNERS)
def test_folded_tables_hold_the_split_and_add_back(known, corner):
    vdd = PROJECT[corner][0]
    sweep = make_ibis.read_sweep(known / f"sweep_{corner}.txt", corner, PROJECT)
    grid = make_ibis.table_grid([PROJECT[each][0] for each in CORNERS])
    gnd, power = make_ibis.fold(sweep, grid)

    # power: the diode to vdd and 150 ohm to vdd, against Vcc less the pin
    expected_power = diode_to_vdd(corner, vdd - grid) - grid / 150
    assert power == pytest.approx(expected_power, rel=1e-6, abs=1e-12)
    expected_gnd = (grid - 0.4) / 50 + diode_to_vss(corner, grid) - (grid - vdd) / 150
    assert gnd == pytest.approx(expected_gnd, rel=1e-6, abs=1e-12)

    # both tables at the same pin voltage give the swept current back, wherever both have a row
    both = (vdd - grid >= grid[0] - 1e-9) & (vdd - grid <= grid[-1] + 1e-9)
    assert np.count_nonzero(both) >= len(grid) - 2
    pins = grid[both]
    power_at_pin = power[np.searchsorted(grid, vdd - pins - 1e-9)]
    total = np.interp(pins, sweep.volts, sweep.total)
    assert gnd[both] + power_at_pin == pytest.approx(total, rel=1e-6, abs=1e-12)
    assert 1 / bench.slope_at(pins, gnd[both] + power_at_pin, 0.4, 0.13) == pytest.approx(50, rel=1e-4)
    assert 1 / bench.slope_at(grid, gnd, 0.4, 0.13) == pytest.approx(75, rel=1e-4)


def test_grid_spans_the_lowest_supply_in_any_order():
    grids = [make_ibis.table_grid(order) for order in ([1.2, 1.14, 1.26], [1.26, 1.2, 1.14], [1.14, 1.26, 1.2])]
    for grid in grids:
        assert grid == pytest.approx(grids[0])
    assert grids[0][0] == pytest.approx(-1.14) and grids[0][-1] == pytest.approx(2.28)
    assert len(grids[0]) == 58


def test_grid_refuses_a_supply_off_its_step():
    with pytest.raises(make_ibis.IbisError, match="table steps"):
        make_ibis.table_grid([1.2, 1.15, 1.26])


def test_vdiff_is_the_budgets_threshold_at_27c():
    assert make_ibis.threshold_v() == pytest.approx(10.5e-3)


# BENCH MEASUREMENTS
def test_slope_of_a_known_line():
    volts = np.linspace(-1.2, 2.4, 301)
    amps = (volts - 0.4) / 47 + 1e-3
    assert bench.slope_at(volts, amps, 0.4) == pytest.approx(1 / 47, rel=1e-9)
    assert bench.resistance_at(volts, amps, 0.4) == pytest.approx(47, rel=1e-9)
    assert bench.resistance_at(volts, 2 * amps, 0.4) == pytest.approx(23.5, rel=1e-9)


def test_slope_refuses_a_falling_current_or_too_few_points():
    volts = np.linspace(-1.2, 2.4, 301)
    with pytest.raises(measure.MeasureError, match="does not rise"):
        bench.resistance_at(volts, -(volts - 0.4) / 50, 0.4)
    with pytest.raises(measure.MeasureError, match="fewer than three"):
        bench.slope_at(volts[::20], volts[::20] / 50, 0.4)


def test_c_comp_from_a_known_admittance():
    omega = 2 * np.pi * 1.6e9
    capacitance, resistance = bench.capacitance_and_resistance(1.6e9, 1 / 50 + 1j * omega * 500e-15)
    assert capacitance == pytest.approx(500e-15, rel=1e-9)
    assert resistance == pytest.approx(50, rel=1e-9)
    capacitance, _ = bench.capacitance_and_resistance(1.6e9, 1 / 50 - 1j * omega * 500e-15)
    assert capacitance == pytest.approx(-500e-15, rel=1e-9)


def test_admittance_without_a_real_part_or_frequency_fails():
    with pytest.raises(measure.MeasureError, match="no positive real part"):
        bench.capacitance_and_resistance(1.6e9, -0.02 + 0.005j)
    with pytest.raises(measure.MeasureError, match="positive frequency"):
        bench.capacitance_and_resistance(0, 0.02 + 0.005j)


def test_bench_refuses_a_cut_sweep(tmp_path):
    volts = np.linspace(-1.2, 2.4, 301)[:200]
    rows = [" ".join(f"{v:.6e} {value:.6e}" for value in (v / 50, 0.0, 0.0, 0.4)) for v in volts]
    path = tmp_path / "dc.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError, match="the sweep ran"):
        bench.read_sweep(path, 1.2)


def test_bench_refuses_a_garbled_admittance(tmp_path):
    path = tmp_path / "ac_pin.txt"
    path.write_text("1.6e9 0.02 oops\n")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        bench.read_admittance(path)


# BAD INPUT
def test_missing_file_is_named(known):
    (known / "sweep_slow.txt").unlink()
    with pytest.raises(make_ibis.IbisError, match="sweep_slow.txt.*slow corner"):
        make_ibis.build(known)


def test_garbled_line_is_named(known):
    path = known / "sweep_fast.txt"
    lines = path.read_text().splitlines()
    lines[40] = "0.12 1.0e-3 garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(make_ibis.IbisError, match="sweep_fast.txt:41: not four numbers"):
        make_ibis.build(known)


def test_short_table_is_refused(known):
    path = known / "sweep_typical.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:80]) + "\n")
    with pytest.raises(make_ibis.IbisError, match="short of -Vcc to 2 Vcc"):
        make_ibis.build(known)


def test_swapped_corner_files_are_refused(known):
    slow, fast = known / "sweep_slow.txt", known / "sweep_fast.txt"
    text = slow.read_text()
    slow.write_text(fast.read_text())
    fast.write_text(text)
    with pytest.raises(make_ibis.IbisError, match="was run at fast"):
        make_ibis.build(known)


def test_unknown_corner_is_refused(known):
    with pytest.raises(make_ibis.IbisError, match="unknown corner 'nominal'"):
        make_ibis.read_sweep(known / "sweep_typical.txt", "nominal", PROJECT)


def test_capacitance_file_without_c_comp_fails(known):
    path = known / "ccomp_typical.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "c_comp_f" not in line))
    with pytest.raises(make_ibis.IbisError, match="no c_comp_f"):
        make_ibis.build(known)


def test_failed_build_keeps_the_file_already_written(known):
    target = make_ibis.build(known)
    before = target.read_bytes()
    (known / "ccomp_fast.txt").write_text("# corner = fast\n")
    with pytest.raises(make_ibis.IbisError):
        make_ibis.build(known)
    assert target.read_bytes() == before


def test_command_exits_non_zero_on_a_missing_folder(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "ibis" / "make_ibis.py"), str(tmp_path / "none")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "make_ibis: cannot read" in done.stderr


# GENERATED FILE
def test_generated_file_loads_in_pyibisami(known):
    from pyibisami.ibis.file import IBISModel

    target = make_ibis.build(known)
    ibis = IBISModel(str(target))
    model = ibis.model
    assert model.mtype == "Input"
    assert model.spec_warnings == []
    assert model.zin == pytest.approx(50, rel=2e-3)
    assert model.ccomp == pytest.approx([C_COMP_F[corner] for corner in CORNERS], rel=1e-3)
    assert model.vrange == pytest.approx([1.20, 1.14, 1.26])
    assert model.trange == pytest.approx([27, 95, -40])
    assert (model.dll_file, model.ami_file) == ("ikadem_rx.so", "ikadem_rx.ami")
    assert ibis.pins == ["rxp(rxp)", "rxn(rxn)"]

    # the min column is the slow corner's own diode
    gnd = model.iv_data.curves["gnd_clamp"]
    at = np.argmin(abs(gnd.v + 0.9))
    for column, corner in zip(("typ", "min", "max"), CORNERS):
        expected = (-0.9 - 0.4) / 50 + diode_to_vss(corner, -0.9) - (-0.9 - PROJECT[corner][0]) / 150
        assert gnd.current(column)[at] == pytest.approx(expected, rel=1e-4)


def test_generated_file_is_the_same_every_time(known, tmp_path):
    first = make_ibis.build(known).read_bytes()
    again = tmp_path / "again"
    shutil.copytree(CASES, again)
    assert make_ibis.build(again).read_bytes() == first
    text = first.decode()
    assert text.startswith("| ikadem.ibs is generated by ibis/make_ibis.py")
    assert "[Date]" not in text


def test_tables_have_every_column_on_every_row(known):
    text = make_ibis.build(known).read_text()
    for keyword in ("[GND Clamp]", "[POWER Clamp]"):
        block = text.split(f"\n{keyword}\n")[1].split("\n[")[0]
        rows = [line.split() for line in block.splitlines() if line.strip() and not line.startswith("|")]
        assert 20 <= len(rows) <= 100
        assert all(len(row) == 4 for row in rows)
        assert float(rows[0][0]) == pytest.approx(-1.14) and float(rows[-1][0]) == pytest.approx(2.28)
