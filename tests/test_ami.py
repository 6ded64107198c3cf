import ctypes
import importlib.util
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ami.model import ami_params_string

from ikadem import channel
from ikadem.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIBRARY = ROOT / "build" / "ibis" / "ikadem_rx.so"
UI = 312.5e-12
STEP = UI / 32

spec = importlib.util.spec_from_file_location("ami_bench", ROOT / "benches" / "ami.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PARAMETERS = {
    "Track_Bandwidth": 10e9,
    "Track_Gain": 1.0,
    "Hold_Gain": 1.0,
    "Up_Fraction": 6e-4,
    "Down_Fraction": 6e-4,
    "Fine_Step_ppm": 700.0,
    "Fine_Start": 128,
    "Vote_Latency_Halves": 3,
    "Integral_Latency_Periods": 11,
    "Edge_Noise_mV": 0.0,
    "Seed": 1,
    "Ring_Offset_ppm": 0.0,
}


# MODEL THROUGH CTYPES
@pytest.fixture(scope="module")
def library():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is not built: run make ami")
    lib = ctypes.CDLL(str(LIBRARY))
    lib.AMI_Init.restype = ctypes.c_long
    lib.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                             ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                             ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    lib.AMI_GetWave.restype = ctypes.c_long
    lib.AMI_GetWave.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.POINTER(ctypes.c_double),
                                ctypes.POINTER(ctypes.c_char_p), ctypes.c_void_p]
    lib.AMI_Close.restype = ctypes.c_long
    lib.AMI_Close.argtypes = [ctypes.c_void_p]
    return lib


def parameter_text(values, root="ikadem_rx"):
    return f"({root} " + "".join(f"({name} {value!r})" for name, value in values.items()) + ")"


class Receiver:
    def __init__(self, lib, text, impulse=None, step=STEP, ui=UI):
        self.lib = lib
        impulse = np.zeros(64) if impulse is None else np.asarray(impulse, float)
        self.impulse = (ctypes.c_double * impulse.size)(*impulse)
        self.handle = ctypes.c_void_p()
        self.message = ctypes.c_char_p()
        self.out = ctypes.c_char_p()
        self.status = lib.AMI_Init(self.impulse, impulse.size, 0, step, ui, text.encode(), ctypes.byref(self.out),
                                   ctypes.byref(self.handle), ctypes.byref(self.message))
        self.step, self.ui = step, ui

    @property
    def text(self):
        return (self.message.value or b"").decode()

    @property
    def word(self):
        return int(re.search(r"\(Frequency_Word (\d+)\)", self.out.value.decode()).group(1))

    def get_wave(self, wave):
        wave = np.asarray(wave, float)
        buffer = (ctypes.c_double * wave.size)(*wave)
        bits = int(wave.size * self.step / self.ui + 1e-9)
        clocks = (ctypes.c_double * (bits + 8))(*([7.0] * (bits + 8)))
        status = self.lib.AMI_GetWave(buffer, wave.size, clocks, ctypes.byref(self.out), self.handle)
        return status, np.array(buffer[:]), list(clocks), bits

    def close(self):
        self.lib.AMI_Close(self.handle)


def receiver(lib, impulse=None, step=STEP, ui=UI, **changes):
    model = Receiver(lib, parameter_text({**PARAMETERS, **changes}), impulse, step, ui)
    assert model.status == 1, model.text
    return model


def clocks_of(clocks):
    assert -1.0 in clocks
    return np.array(clocks[:clocks.index(-1.0)])


# TRACK FILTER
@pytest.mark.parametrize("gains", [(1.0, 1.0), (1.0, 0.9), (0.5, 1.0)])
def test_step_reaches_63_percent_at_one_time_constant(library, gains):
    # A time constant of 100 samples, so the filter's ramp-invariant form sits within 0.2% of the continuous pole.
    step = 1e-12
    model = receiver(library, step=step, ui=32 * step, Track_Bandwidth=1 / (2 * math.pi * 100 * step),
                     Track_Gain=gains[0], Hold_Gain=gains[1])
    wave = np.concatenate([np.zeros(50), np.ones(1000)])
    status, held, _, _ = model.get_wave(wave)
    model.close()
    assert status == 1
    gain = gains[0] * gains[1]
    assert held[49] == pytest.approx(0.0, abs=1e-12)
    assert held[150] / gain == pytest.approx(1 - math.exp(-1), abs=0.004)
    assert held[-1] / gain == pytest.approx(1.0, abs=1e-4)


def test_init_returns_the_filter_impulse_times_the_gains(library):
    tau = 50 * STEP
    impulse = np.zeros(1024)
    impulse[0] = 1 / STEP
    model = receiver(library, impulse, Track_Bandwidth=1 / (2 * math.pi * tau), Track_Gain=0.9, Hold_Gain=0.95)
    returned = np.array(model.impulse[:])
    model.close()
    time = np.arange(impulse.size) * STEP
    expected = 0.9 * 0.95 / tau * np.exp(-time / tau)
    assert returned[5:400] == pytest.approx(expected[5:400], rel=0.015)
    assert returned.sum() * STEP == pytest.approx(0.9 * 0.95, rel=0.002)


# PARAMETER STRING
@pytest.mark.parametrize("text, says", [
    (parameter_text({**PARAMETERS, "Colour": 3}), "unknown parameter Colour"),
    (parameter_text(PARAMETERS)[:-1], "ends where"),
    (parameter_text(PARAMETERS).replace("(Hold_Gain 1.0)", "(Hold_Gain abc)"), "Hold_Gain = abc is not a number"),
    (parameter_text(PARAMETERS).replace("(Fine_Start 128)", "(Fine_Start 300)"), "Fine_Start = 300 lies outside"),
    (parameter_text(PARAMETERS).replace("(Fine_Start 128)", "(Fine_Start 12.5)"), "not a whole number"),
    (parameter_text(PARAMETERS).replace("(Seed 1)", ""), "parameter Seed is missing"),
    (parameter_text(PARAMETERS).replace("(Seed 1)", "(Seed 1 2)"), "more than one value"),
    (parameter_text(PARAMETERS).replace("(Seed 1)", "(Seed (Value 1))"), "needs one value"),
    ("ikadem_rx (Seed 1)", "must start with"),
])
def test_bad_parameters_make_init_return_zero(library, text, says):
    model = Receiver(library, text)
    assert model.status == 0
    assert says in model.text
    status, _, _, _ = model.get_wave(np.zeros(320))
    assert status == 0
    model.close()


# CLOCK TIMES
def test_clock_times_end_in_minus_one_and_never_pass_the_bits_plus_one(library):
    # A ring 5% fast wants more instants than bits, so the extra ones wait for later calls.
    model = receiver(library, Ring_Offset_ppm=50000.0)
    found, counts = [], []
    for _ in range(6):
        status, _, clocks, bits = model.get_wave(np.full(100 * 32, 0.1))
        assert status == 1
        times = clocks_of(clocks)
        counts.append(times.size)
        found.extend(times)
    model.close()
    assert counts == [bits + 1] * 6
    assert np.diff(found) == pytest.approx(UI / 1.05, rel=1e-9)


def test_an_instant_past_the_call_comes_in_the_next(library):
    model = receiver(library)
    _, _, first, _ = model.get_wave(np.full(16, 0.1))
    _, _, second, _ = model.get_wave(np.full(16, 0.1))
    model.close()
    assert clocks_of(first).size == 0
    assert clocks_of(second) == pytest.approx([0.0])


@pytest.mark.parametrize("offset_ppm", [0.0, 1000.0, -2000.0])
def test_clock_spacing_without_transitions(library, offset_ppm):
    model = receiver(library, Ring_Offset_ppm=offset_ppm)
    status, _, clocks, bits = model.get_wave(np.full(200 * 32, -0.1))
    model.close()
    times = clocks_of(clocks)
    ratio = 1 + offset_ppm * 1e-6
    assert status == 1 and bits - 2 <= times.size <= bits + 1
    assert times[0] == pytest.approx(UI / 2 / ratio - UI / 2, abs=1e-18)
    assert np.diff(times) == pytest.approx(UI / ratio, rel=1e-9)


# LOOP SIGN
def square_wave(shift_ui, bits=256):
    """1010 at +-0.1 V whose transitions sit shift_ui after the ring's edge samples at whole UI."""
    time = np.arange(bits * 32) * STEP / UI
    return np.where(np.floor(time - shift_ui).astype(int) % 2 == 0, 0.1, -0.1)


@pytest.mark.parametrize("shift_ui, faster", [(-0.2, True), (0.2, False)])
def test_late_edges_raise_the_ring_frequency(library, shift_ui, faster):
    # Edges ahead of the edge samples are sampled late, so the ring must speed up, and the other way round.
    model = receiver(library, Track_Bandwidth=1e12)
    start = model.word
    status, _, clocks, _ = model.get_wave(square_wave(shift_ui))
    end = model.word
    model.close()
    assert status == 1
    spacing = np.mean(np.diff(clocks_of(clocks)[40:120]))
    if faster:
        assert end > start and spacing < UI * (1 - 1e-4)
    else:
        assert end < start and spacing > UI * (1 + 1e-4)


@pytest.mark.parametrize("shift_ui, fraction", [(-0.2, 6e-4), (0.2, -4e-4)])
def test_one_vote_holds_the_pump_for_two_halves_after_its_latency(library, shift_ui, fraction):
    # One transition near the edge sample that opens half period 5; with the integral path held off for
    # 1024 periods, halves 8 and 9 alone run faster (late) or slower (early).
    model = receiver(library, Track_Bandwidth=1e12, Up_Fraction=6e-4, Down_Fraction=4e-4, Integral_Latency_Periods=1024)
    time = np.arange(160 * 32) * STEP / UI
    status, _, clocks, _ = model.get_wave(np.where(time < 40 + shift_ui, -0.1, 0.1))
    model.close()
    times = clocks_of(clocks)
    assert status == 1
    assert times[:64] == pytest.approx(np.arange(64) * UI, abs=1e-18)
    assert times[80:150] - np.arange(80, 150) * UI == pytest.approx(16 * UI * (1 / (1 + fraction) - 1), rel=1e-6)
    assert np.diff(times[64:80]) == pytest.approx(UI / (1 + fraction), rel=1e-9)


# BENCH MEASUREMENTS
def test_eye_height_is_least_one_less_greatest_zero():
    levels = np.array([0.10, 0.12, -0.08, -0.10])
    assert bench.eye_height_mv(levels, np.array([1, 1, 0, 0])) == pytest.approx(180.0)
    assert bench.eye_height_mv(levels[::-1], np.array([0, 0, 1, 1])) == pytest.approx(180.0)
    assert bench.eye_height_mv(levels, np.array([0, 0, 1, 1])) == pytest.approx(-220.0)
    with pytest.raises(MeasureError):
        bench.eye_height_mv(levels, np.array([1, 1, 1, 1]))
    with pytest.raises(MeasureError):
        bench.eye_height_mv(levels, np.array([1, 0, 1]))


def shaped_wave(bits, narrow=None):
    """Each one is positive from 6/32 to 29/32 of its UI (each zero the mirror); bit narrow from 10/32 to 26/32.

    The crossings sit on samples, so the linear interpolation between samples keeps them exact."""
    fractions = np.arange(32) / 32
    wide = np.interp(fractions, [0, 6 / 32, 0.5, 29 / 32, 1.0], [-1, 0, 1, 0, -0.25])
    thin = np.interp(fractions, [0, 10 / 32, 0.5, 26 / 32, 1.0], [-1, 0, 1, 0, -0.5])
    wave = np.concatenate([(thin if index == narrow else wide) * (1 if bit else -1) * 0.1
                           for index, bit in enumerate(bits)])
    return np.arange(wave.size) * STEP, wave


def test_eye_width_at_zero_threshold():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0] * 4)
    inside = np.arange(2, bits.size - 2)
    time, wave = shaped_wave(bits)
    instants = (inside + 0.5) * UI
    assert bench.eye_width_ui(time, wave, instants, bits[inside]) == pytest.approx(23 / 32, abs=1e-6)
    assert bench.eye_width_ui(time, wave, instants - 52 / 256 * UI, bits[inside]) == pytest.approx(23 / 32, abs=1e-6)
    for narrow in (inside[0], inside[-1]):
        time, wave = shaped_wave(bits, narrow)
        assert bench.eye_width_ui(time, wave, instants, bits[inside]) == pytest.approx(0.5, abs=1e-6)
    time, wave = shaped_wave(bits)
    assert bench.eye_width_ui(time, wave, instants + 0.45 * UI, bits[inside]) == 0.0


def test_lock_bits_and_phase():
    phases = np.concatenate([np.linspace(0.45, 0.05, 101), np.zeros(400)]) + 3.6
    assert bench.lock_bits(phases) == 88
    assert bench.lock_bits(np.full(300, 3.6)) == 0
    # A phase that sits at the wrap, half a UI from the bit's start, is one phase.
    assert bench.lock_bits(np.tile([0.49, -0.49], 200)) == 0
    assert bench.worst([120, 40]) == bench.worst([40, 120]) == 120
    assert bench.circular_mean_ui([3.45, 3.55], 3.6) == pytest.approx(3.5)
    assert bench.circular_mean_ui([0.49, -0.49], 0.5) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        bench.lock_bits([0.1, np.nan, 0.1, 0.1])


def test_bits_are_assigned_from_the_reference_phase():
    start = 0.3 * UI
    instants = start + (np.arange(5) + np.array([3.1, 3.6, 4.05, 3.5, 3.3])) * UI
    index, phase = bench.assign_bits(instants, start, 3.6)
    assert list(index) == [0, 1, 2, 3, 4]
    assert phase == pytest.approx([3.1, 3.6, 4.05, 3.5, 3.3])


def test_clock_list_needs_its_end_or_a_full_list():
    assert list(bench.clock_list([0.0, 1e-9, 2e-9, -1.0, 0.0], 8)) == [0.0, 1e-9, 2e-9]
    assert bench.clock_list(np.arange(8) * 1e-9, 8).size == 8
    with pytest.raises(bench.AmiError):
        bench.clock_list(np.arange(4) * 1e-9, 8)
    with pytest.raises(bench.AmiError):
        bench.clock_list([0.0, 2e-9, 1e-9, -1.0], 8)


def test_stimulus_and_pulse_levels():
    wave = bench.nrz_wave([1, 0, 0, 1], 0.5 * UI, 6 * 32)
    time = np.arange(wave.size) * STEP
    at = lambda t: np.interp(t, time, wave)  # noqa: E731
    assert at(0.4 * UI) == 0.0
    assert at(1.0 * UI) == pytest.approx(0.2)
    assert at(2.0 * UI) == pytest.approx(-0.2)
    assert at(1.5 * UI + 15e-12) == pytest.approx(0.0, abs=1e-12)
    assert at(4.0 * UI) == pytest.approx(0.2)
    delta = np.zeros(256)
    delta[0] = 1 / STEP
    pulse_time, pulse = bench.pulse_of(delta)
    assert pulse.max() == pytest.approx(0.2)
    assert np.interp([20e-12, UI + 40e-12], pulse_time, pulse) == pytest.approx([0.2 * 20 / 30, 0.0])


def test_channel_impulse_against_the_ladder():
    impulse = bench.channel_impulse(250e-15, 50.0)
    dc = abs(channel.ladder_s21([1e3], channel.fit_skin(), load_f=250e-15)[0])
    assert impulse.sum() * bench.STEP_S == pytest.approx(dc, rel=1e-3)
    delay = np.argmax(impulse) * bench.STEP_S
    assert 0.9e-9 < delay < 1.0e-9
    lighter = bench.channel_impulse(250e-15, 100.0)
    assert lighter.sum() / impulse.sum() == pytest.approx(2 * 100 / 151.2 / (2 * 50 / 101.2), rel=2e-3)


def test_the_load_resistance_keeps_the_ladder_as_it_was():
    freq = np.array([1e8, 1.6e9])
    skin = channel.fit_skin()
    assert channel.ladder_s21(freq, skin, load_ohm=50.0) == pytest.approx(channel.ladder_s21(freq, skin), rel=1e-12)


def test_jitter_moves_each_bit_and_the_errors_follow_it(library):
    shift = bench.sinusoidal_shift_s(1000, 0.0, 2.0, 1 / (400 * UI))
    assert shift.max() == pytest.approx(UI) and shift.min() == pytest.approx(-UI)
    assert shift[100] == pytest.approx(UI, rel=1e-9)
    wave = bench.nrz_wave([1, 0, 1, 0], 0.0, 4 * 32, shift_s=np.array([0.0, 0.25, 0.0, 0.0]) * UI)
    assert wave[int(1.2 * 32)] == pytest.approx(0.2)
    assert wave[int(1.4 * 32)] == pytest.approx(-0.2)
    with pytest.raises(MeasureError):
        bench.nrz_wave([1, 0], 0.0, 64, shift_s=[-1e-12, 0.0])

    configurator = bench.read_ami(ROOT / "ibis" / "ikadem_rx.ami")
    impulse = bench.channel_impulse(500e-15, 50.0)
    reference = bench.run_at_phase(LIBRARY, configurator, impulse, 0.0, 2048, 3.6)["phase_ui"]
    assert bench.jitter_errors(LIBRARY, configurator, impulse, 2048, reference, 0.0, 1e8) == 0
    assert bench.jitter_errors(LIBRARY, configurator, impulse, 2048, reference, 1.6, 1e8) > 100


def test_a_stale_library_or_parameter_file_fails(tmp_path):
    sources = tmp_path / "ami"
    sources.mkdir()
    (sources / "model.cpp").write_text("int x;\n")
    parameters = tmp_path / "model.ami"
    parameters.write_text("(model)\n")
    library = tmp_path / "build" / "model.so"
    library.parent.mkdir()
    library.write_text("")
    copy = library.with_name("model.ami")
    copy.write_text("(model)\n")
    bench.check_built(library, sources, parameters)
    copy.write_text("(other)\n")
    with pytest.raises(bench.AmiError, match="differs"):
        bench.check_built(library, sources, parameters)
    copy.write_text("(model)\n")
    later = library.stat().st_mtime + 10
    os.utime(sources / "model.cpp", (later, later))
    with pytest.raises(bench.AmiError, match="older than model.cpp"):
        bench.check_built(library, sources, parameters)


# MISSING AND GARBLED INPUT
def test_missing_and_garbled_files_fail():
    with pytest.raises(bench.AmiError, match="no IBIS file"):
        bench.read_ibis(CASES / "ami_absent.ibs")
    with pytest.raises(bench.AmiError, match="cannot read"):
        bench.read_ibis(CASES / "ami_garbled.ibs")
    with pytest.raises(bench.AmiError, match="not beside it"):
        bench.read_ibis(CASES / "ami_no_library.ibs")
    with pytest.raises(bench.AmiError, match="no \\[Model\\] ikadem_rx_other"):
        bench.read_ibis(CASES / "ami_no_library.ibs", "ikadem_rx_other")
    with pytest.raises(bench.AmiError, match="cannot read"):
        bench.read_ami(CASES / "ami_garbled.ami")
    with pytest.raises(bench.AmiError, match="GetWave_Exists"):
        bench.read_ami(CASES / "ami_no_getwave.ami")
    with pytest.raises(bench.AmiError, match="cannot read"):
        bench.read_ami(CASES / "ami_absent.ami")


def test_the_project_parameters_load_and_reach_the_model(library):
    configurator = bench.read_ami(ROOT / "ibis" / "ikadem_rx.ami")
    assert int(bench.ami_value(configurator, "Reserved_Parameters", "Ignore_Bits")) > 0
    model = Receiver(library, ami_params_string(configurator.input_ami_params))
    assert model.status == 1, model.text
    model.close()
