#!/usr/bin/env python3
import ctypes
import logging
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ikadem import bench, channel, measure, prbs, spice  # noqa: E402
from ikadem.measure import MeasureError  # noqa: E402
from model import front_end, loop, peak_distortion, tracking  # noqa: E402

UI_S = 312.5e-12
SAMPLES_PER_UI = 32
STEP_S = UI_S / SAMPLES_PER_UI
SWING_V = 0.2                  # per bit, differential, into the matched load
EDGE_S = 30e-12
IMPULSE_UI = 64
RING_HZ = 1 / (16 * UI_S)
CORNER = "typical"

IBIS_PATH = ROOT / "build/ibis/ikadem.ibs"
IBIS_MODEL = "ikadem_rx_in"
AMI_SOURCES = ROOT / "ami"
AMI_PARAMETERS = ROOT / "ibis/ikadem_rx.ami"

START_PHASES_UI = (0.0, 0.25, 0.5, 0.75)
COMPARED_BITS = 8192
TAIL_BITS = 16
LOCK_WINDOW_UI = 0.1
SCAN_STEP_UI = 1 / 256
STALE_FRACTION = 0.05          # the .ami's track pole and gains against this run's
PULL_IN_PHASES = 64
JITTER_HZ = (1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8)
JITTER_LIMIT_UI = 64           # peak to peak; the search stops here


class AmiError(RuntimeError):
    """The IBIS file, the .ami file or the model itself failed."""


# IBIS AND AMI FILES
def read_ibis(path, model_name=IBIS_MODEL):
    """C_comp (typ), the input impedance, and the executable and .ami that the model's [Algorithmic Model] names."""
    from pyibisami.ibis.file import IBISModel

    path = Path(path)
    if not path.is_file():
        raise AmiError(f"no IBIS file at {path}: run make ibis")
    logging.getLogger("pyibisami").setLevel(logging.ERROR)
    try:
        ibis = IBISModel(str(path))
    except Exception as error:
        raise AmiError(f"pyibisami cannot read {path}: {error}") from None
    try:
        model = ibis.get_model(model_name)
    except KeyError:
        raise AmiError(f"{path} has no [Model] {model_name}") from None
    if model.mtype.lower() != "input":
        raise AmiError(f"[Model] {model_name} is of Model_type {model.mtype}, not Input")
    ccomp = model.ccomp
    if not ccomp or ccomp[0] is None or not 10e-15 < float(ccomp[0]) < 10e-12:
        raise AmiError(f"[Model] {model_name} gives no usable C_comp (typ): {ccomp}")
    zin = model.zin
    if zin is None or not 1 < float(zin) < 1e4:
        raise AmiError(f"[Model] {model_name} gives no usable input impedance from its clamp tables: {zin}")
    if not model.dll_file or not model.ami_file:
        raise AmiError(f"[Model] {model_name} names no Linux 64-bit executable in its [Algorithmic Model]")
    dll, ami = ibis.resolve_file(model.dll_file), ibis.resolve_file(model.ami_file)
    for each in (dll, ami):
        if not each.is_file():
            raise AmiError(f"{path} names {each.name}, which is not beside it: run make ami")
    return float(ccomp[0]), float(zin), dll, ami


def read_ami(path):
    """The .ami through pyibisami's configurator; any error or warning fails."""
    from pyibisami.ami.configurator import AMIParamConfigurator

    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AmiError(f"cannot read {path}: {error.strerror}") from None
    try:
        configurator = AMIParamConfigurator(text)
    except Exception as error:
        raise AmiError(f"pyibisami cannot read {path}: {error}") from None
    if configurator.ami_parsing_errors:
        raise AmiError(f"{path}: " + "; ".join(configurator.ami_parsing_errors))
    return configurator


def ami_value(configurator, *branch):
    value = configurator.fetch_param_val(list(branch))
    if value is None:
        raise AmiError(f"the .ami has no {'.'.join(branch)}")
    return value


def check_built(library, sources=AMI_SOURCES, parameters=AMI_PARAMETERS, copy=None):
    """The library must be newer than every source, and the .ami beside it equal to the project's."""
    library = Path(library)
    newer = [path.name for path in sorted(Path(sources).glob("*.[ch]pp")) if path.stat().st_mtime > library.stat().st_mtime]
    if newer:
        raise AmiError(f"{library} is older than {', '.join(newer)}: run make ami")
    copy = Path(copy or library.with_name(Path(parameters).name))
    if not copy.is_file() or copy.read_text() != Path(parameters).read_text():
        raise AmiError(f"{copy} differs from {parameters}: run make ami")


# CHANNEL AND STIMULUS
def channel_impulse(ccomp_f, zin_ohm, samples=IMPULSE_UI * SAMPLES_PER_UI, step_s=STEP_S):
    """Impulse response of the trace from 50 ohm into C_comp and zin, in V/s per volt into a matched load."""
    skin = channel.fit_skin()
    freq = np.fft.rfftfreq(samples, step_s)
    freq[0] = 1e3
    response = channel.ladder_s21(freq, skin, load_f=ccomp_f, load_ohm=zin_ohm)
    response[0] = response[0].real
    impulse = np.fft.irfft(response, samples) / step_s
    tail = np.abs(impulse[-SAMPLES_PER_UI:]).max()
    if tail > 1e-3 * np.abs(impulse).max():
        raise AmiError(f"the channel's impulse response has not decayed in {samples * step_s * 1e9:.1f} ns")
    return impulse


def nrz_wave(bits, start_s, samples, step_s=STEP_S, shift_s=None):
    """+-SWING_V per bit with linear edges of EDGE_S that begin at each bit's start; 0 V before the first bit.

    shift_s, when given, moves each bit's start by its own amount (jitter)."""
    bits = np.asarray(bits)
    level = np.where(bits > 0, SWING_V, -SWING_V)
    shift = np.zeros(bits.size) if shift_s is None else np.asarray(shift_s, float)
    if shift.shape != bits.shape or start_s + shift[0] < 0:
        raise MeasureError("each bit needs one shift, and the first bit cannot start before the wave")
    times, values = [0.0], [0.0]
    previous = 0.0
    for index, value in enumerate(level):
        if value != previous:
            edge = start_s + index * UI_S + shift[index]
            times += [edge, edge + EDGE_S]
            values += [previous, value]
            previous = value
    time = np.arange(samples) * step_s
    return np.interp(time, times, values)


def received_wave(bits, start_s, impulse, samples, step_s=STEP_S, shift_s=None):
    wave = nrz_wave(bits, start_s, samples, step_s, shift_s)
    spectrum = np.fft.rfft(wave, 2 * samples) * np.fft.rfft(impulse * step_s, 2 * samples)
    return np.fft.irfft(spectrum, 2 * samples)[:samples]


def pulse_of(impulse, step_s=STEP_S):
    """One bit of +SWING_V through an impulse response in V/s; time from the bit's start."""
    time = np.arange(impulse.size) * step_s
    bit = np.interp(time, [0, EDGE_S, UI_S, UI_S + EDGE_S], [0, SWING_V, SWING_V, 0])
    return time, np.convolve(bit, impulse * step_s)[:impulse.size]


# AMI RUN
def checked(function, name, calls):
    """ctypes binding that records what the model returns, because pyibisami drops it."""
    function.restype = ctypes.c_long

    def call(*args):
        value = function(*args)
        calls.append((name, value))
        return value
    return call


def run_ami(dll, configurator, impulse, wave, bits):
    """AMI_Init on the impulse response, then one AMI_GetWave over the whole wave.

    Returns Init's impulse response (V/s), the held wave and the clock times."""
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    if wave.size != bits * SAMPLES_PER_UI:
        raise AmiError(f"the wave holds {wave.size} samples, not {SAMPLES_PER_UI} for each of {bits} bits")
    model = AMIModel(str(dll))
    calls = []
    model._amiInit = checked(model._amiInit, "AMI_Init", calls)
    model._amiGetWave = checked(model._amiGetWave, "AMI_GetWave", calls)

    initializer = AMIModelInitializer(configurator.input_ami_params, info_params=configurator.info_ami_params,
                                      bit_time=ctypes.c_double(UI_S), row_size=impulse.size)
    initializer.sample_interval = STEP_S
    initializer.channel_response = list(impulse)
    model.initialize(initializer)
    if calls != [("AMI_Init", 1)]:
        raise AmiError(f"AMI_Init returned {calls[-1][1] if calls else 'nothing'}: {model.msg}")

    held, clocks, _ = model.getWave(np.asarray(wave, float), bits_per_call=bits)
    if calls[1:] != [("AMI_GetWave", 1)]:
        raise AmiError(f"AMI_GetWave was called {len(calls) - 1} times, returning {[value for _, value in calls[1:]]}")
    return np.array(model.initOut), np.asarray(held), clock_list(clocks, bits)


def clock_list(clocks, bits):
    """Clock times up to the -1 that ends them; pyibisami cuts the list at the call's bits, so a full list has none."""
    clocks = np.asarray(clocks, float)
    ends = np.nonzero(clocks == -1)[0]
    if ends.size:
        clocks = clocks[:ends[0]]
    elif clocks.size < bits:
        raise AmiError(f"the model's {clocks.size} clock times for {bits} bits are not ended by -1")
    if clocks.size < 2 or np.any(clocks < 0) or np.any(np.diff(clocks) <= 0):
        raise AmiError("the clock times are not positive and rising")
    return clocks


# MEASUREMENTS
def wrap_ui(value):
    return (np.asarray(value, float) + 0.5) % 1.0 - 0.5


def assign_bits(instants_s, start_s, reference_ui):
    """Bit index of each sampling instant and its phase from that bit's start at the far end, in UI.

    Each instant goes to the bit whose start lies nearest reference_ui before it."""
    position = (np.asarray(instants_s, float) - start_s) / UI_S
    index = np.round(position - reference_ui).astype(int)
    return index, position - index


def levels_at(time_s, wave, instants_s):
    time_s = np.asarray(time_s, float)
    instants_s = np.asarray(instants_s, float)
    if instants_s.size and (instants_s.min() < time_s[0] or instants_s.max() > time_s[-1]):
        raise MeasureError("a sampling instant lies outside the wave")
    return np.interp(instants_s, time_s, wave)


def eye_height_mv(levels, bits):
    """Least one less greatest zero, in mV."""
    levels, bits = np.asarray(levels, float), np.asarray(bits)
    if levels.shape != bits.shape or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("the levels and bits must match, with bits of 0 and 1")
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise MeasureError("an eye needs both ones and zeros")
    return 1e3 * float(levels[bits == 1].min() - levels[bits == 0].max())


def eye_width_ui(time_s, wave, instants_s, bits, step_ui=SCAN_STEP_UI):
    """Width of the eye at the zero threshold, moving every sampling instant together either way; 0 when shut."""
    bits = np.asarray(bits)

    def margin(shift_ui):
        levels = levels_at(time_s, wave, np.asarray(instants_s) + shift_ui * UI_S)
        return min(levels[bits == 1].min(), -levels[bits == 0].max())

    if not np.any(bits == 1) or not np.any(bits == 0):
        raise MeasureError("an eye needs both ones and zeros")
    first = margin(0.0)
    if first <= 0:
        return 0.0
    edges = []
    for sign in (-1, 1):
        last, shift = first, 0.0
        while True:
            shift += step_ui
            if shift > 1.0:
                raise MeasureError("the eye does not close within one UI of the clock times")
            now = margin(sign * shift)
            if now <= 0:
                edges.append(sign * (shift - step_ui + step_ui * last / (last - now)))
                break
            last = now
    return edges[1] - edges[0]


def lock_bits(phases_ui, window_ui=LOCK_WINDOW_UI):
    """First bit after which the sampling phase stays within window_ui of its mean over the second half."""
    phases = np.asarray(phases_ui, float)
    if phases.size < 4 or not np.all(np.isfinite(phases)):
        raise MeasureError("too few or non-finite sampling phases for a lock time")
    final = circular_mean_ui(phases[phases.size // 2:])
    outside = np.nonzero(np.abs(wrap_ui(phases - final)) > window_ui)[0]
    return int(outside[-1] + 1) if outside.size else 0


def circular_mean_ui(phases_ui, about_ui=0.0):
    """Mean of phases taken modulo one UI, given within half a UI of about_ui."""
    angle = 2 * np.pi * np.asarray(phases_ui, float)
    mean = float(np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi))
    return about_ui + float(wrap_ui(mean - about_ui))


def worst(values, key=None):
    """The largest by key (the value itself by default)."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick the worst of")
    return max(values, key=key)


def run_at_phase(dll, configurator, impulse, start_ui, ignore_bits, reference_ui):
    """One stimulus started start_ui into the run: figures after ignore_bits, at the AMI's own clock times."""
    bits_count = ignore_bits + COMPARED_BITS + TAIL_BITS
    sent = prbs.prbs7(bits_count)
    start_s = start_ui * UI_S
    samples = bits_count * SAMPLES_PER_UI
    wave = received_wave(sent, start_s, impulse, samples)
    init_out, held, clocks = run_ami(dll, configurator, impulse, wave, bits_count)
    time = np.arange(held.size) * STEP_S

    instants = clocks + UI_S / 2
    index, phases = assign_bits(instants, start_s, reference_ui)
    lock = lock_bits(phases)
    # The width scan moves each instant up to a UI either way, so both ends keep a UI of wave.
    keep = (np.arange(instants.size) >= ignore_bits) & (index >= 0) & (index < bits_count) \
        & (instants > UI_S) & (instants < time[-1] - UI_S)
    if np.count_nonzero(keep) < COMPARED_BITS:
        raise AmiError(f"only {np.count_nonzero(keep)} bits after Ignore_Bits at start phase {start_ui} UI")
    levels = levels_at(time, held, instants[keep])
    expected = sent[index[keep]]
    decided = (levels > 0).astype(int)
    return {
        "start_ui": start_ui,
        "errors": int(np.count_nonzero(decided != expected)),
        "bits": int(expected.size),
        "eye_height_mv": eye_height_mv(levels, expected),
        "eye_width_ui": eye_width_ui(time, held, instants[keep], expected),
        "lock_bits": lock,
        "phase_ui": circular_mean_ui(phases[keep], reference_ui),
        "init": init_out,
    }


# PULL-IN AND JITTER TOLERANCE
def sinusoidal_shift_s(count, start_s, amplitude_ui, frequency_hz):
    """Each bit's start moved by a sine of amplitude_ui peak to peak."""
    return amplitude_ui / 2 * UI_S * np.sin(2 * np.pi * frequency_hz * (start_s + np.arange(count) * UI_S))


def jitter_errors(dll, configurator, impulse, ignore_bits, reference_ui, amplitude_ui, frequency_hz):
    """Errors after ignore_bits with sinusoidal jitter on the stimulus, over at least two jitter periods."""
    bits_count = ignore_bits + max(COMPARED_BITS, int(np.ceil(2 / (frequency_hz * UI_S)))) + TAIL_BITS
    sent = prbs.prbs7(bits_count)
    shift = sinusoidal_shift_s(bits_count, 0.0, amplitude_ui, frequency_hz)
    wave = received_wave(sent, 0.0, impulse, bits_count * SAMPLES_PER_UI, shift_s=shift)
    _, held, clocks = run_ami(dll, configurator, impulse, wave, bits_count)
    time = np.arange(held.size) * STEP_S
    instants = clocks + UI_S / 2

    # The decisions must follow the bits in order: a bit sampled twice or skipped counts as errors from
    # there on. The bits' order against the instants is the one that most instants see.
    first, _ = assign_bits(instants, 0.0, reference_ui)
    moved = np.interp(first, np.arange(bits_count), shift)
    nearest, _ = assign_bits(instants - moved, 0.0, reference_ui)
    order = np.arange(instants.size)
    lags, counts = np.unique((nearest - order)[ignore_bits:], return_counts=True)
    index = order + lags[np.argmax(counts)]
    keep = (order >= ignore_bits) & (index >= 0) & (index < bits_count)
    decided = (levels_at(time, held, instants[keep]) > 0).astype(int)
    return int(np.count_nonzero(decided != sent[index[keep]]))


def tolerance(frequencies_hz=JITTER_HZ, phases=PULL_IN_PHASES, steps=6):
    """Pull-in from many starting phases, then the largest sinusoidal jitter with no error at each frequency."""
    ccomp, zin, dll, ami = read_ibis(IBIS_PATH)
    check_built(dll, copy=ami)
    configurator = read_ami(ami)
    ignore_bits = int(ami_value(configurator, "Reserved_Parameters", "Ignore_Bits"))
    impulse = channel_impulse(ccomp, zin)
    init_out, _, _ = run_ami(dll, configurator, impulse, np.zeros(4 * SAMPLES_PER_UI), 4)
    init_time, init_pulse = pulse_of(init_out)
    reference_ui = peak_distortion.best_phase_s(init_time, init_pulse) / UI_S

    runs = [run_at_phase(dll, configurator, impulse, start, ignore_bits, reference_ui)
            for start in np.arange(phases) / phases]
    slowest = worst(runs, key=lambda run: run["lock_bits"])
    print(f"note: pull-in from {phases} starting phases, the slowest from {slowest['start_ui']:.4f} UI; "
          f"Ignore_Bits is {ignore_bits}")
    print(f"pull_in_bits = {slowest['lock_bits']}")
    print(f"pull_in_errors = {sum(run['errors'] for run in runs)}")
    reference_ui = circular_mean_ui([run["phase_ui"] for run in runs], reference_ui)

    for frequency in frequencies_hz:
        passed, failed = 0.0, 0.5
        while jitter_errors(dll, configurator, impulse, ignore_bits, reference_ui, failed, frequency) == 0:
            passed, failed = failed, 2 * failed
            if failed > JITTER_LIMIT_UI:
                break
        for _ in range(steps if failed <= JITTER_LIMIT_UI else 0):
            middle = (passed + failed) / 2
            if jitter_errors(dll, configurator, impulse, ignore_bits, reference_ui, middle, frequency) == 0:
                passed = middle
            else:
                failed = middle
        print(f"jtol_{frequency / 1e6:g}mhz_ui = {passed:.4g}")


# TRANSISTOR DECKS
def write_track_deck(folder, temp_c):
    """The sampler_ac wiring: source, AC coupling, pads, termination and the array with channels 8 to 10 tracking."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gates = " ".join("ckon" if k in (8, 9, 10) else "0" for k in range(18))
    hp = " ".join(f"hp{k}" for k in range(18))
    hn = " ".join(f"hn{k}" for k in range(18))
    lines = [
        f"track response of the hold node against the pads at {temp_c:g} C",
        *spice.header_lines(),
        f".temp {temp_c:g}",
        ".option rshunt=1e12",
        "",
        "* SUPPLY AND SOURCE",
        "vdd vdd 0 {vdd}",
        "vsp src_p 0 dc 0 ac 0.5",
        "vsn src_n 0 dc 0 ac -0.5",
        "rsp src_p srcr_p 50",
        "rsn src_n srcr_n 50",
        "cblkp srcr_p padp 100n",
        "cblkn srcr_n padn 100n",
        "",
        "* PADS, TERMINATION AND ARRAY",
        "xpadp padp inp vdd 0 pad_esd",
        "xpadn padn inn vdd 0 pad_esd",
        "xterm inp inn vdd 0 term",
        "vckon ckon 0 {vdd}",
        f"xsampler inp inn {gates} {hp} {hn} 0 sampler_array",
        *[f"camp{side}{k} h{side}{k} 0 15f" for k in range(18) for side in "pn"],
        "",
        ".control",
        "ac dec 200 1e7 1e11",
        "let ratio = abs((v(hp9) - v(hn9)) / (v(padp) - v(padn)))",
        "let gain = ratio / ratio[0]",
        "let bw = -1",
        "meas ac bw when gain=0.7071 fall=1",
        "let dc = ratio[0]",
        "echo track_bw_hz = $&bw",
        "echo track_gain = $&dc",
        ".endc",
        ".end",
    ]
    path = folder / "track.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def track_response(folder, temp_c):
    """-3 dB bandwidth (Hz) of the hold node against the pads, and its gain at 10 MHz."""
    text = spice.run(write_track_deck(folder, temp_c))
    return (measure.read_printed(text, "track_bw_hz", "track deck", 1e8, 1e11),
            measure.read_printed(text, "track_gain", "track deck", 0.1, 2.0))


def transistor_runs(folder, temp_c):
    """Pulse response and hold gain at once, then the track deck: at most two ngspice runs together."""
    jobs = {
        "pulse": lambda: front_end.pulse_response(folder / "pulse", temp_c),
        "hold": lambda: front_end.hold_gain(folder / "hold", temp_c),
        "track": lambda: track_response(folder / "track", temp_c),
    }
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def model_lock_s(configurator, time_s, pulse_v):
    """The model's data sampling phase on a pulse, with the .ami's loop and a ring table about Fine_Start at 200 MHz."""
    specific = ("Model_Specific",)
    parameters = loop.LoopParameters(
        float(ami_value(configurator, *specific, "Up_Fraction")),
        float(ami_value(configurator, *specific, "Down_Fraction")),
        vote_latency_halves=int(ami_value(configurator, *specific, "Vote_Latency_Halves")),
        integral_latency_periods=int(ami_value(configurator, *specific, "Integral_Latency_Periods")),
        noise_mv=float(ami_value(configurator, *specific, "Edge_Noise_mV")),
        seed=int(ami_value(configurator, *specific, "Seed")))
    step = float(ami_value(configurator, *specific, "Fine_Step_ppm")) * 1e-6
    start = int(ami_value(configurator, *specific, "Fine_Start"))

    def ring_hz(code):
        return RING_HZ * (1 + step * (code - start))

    edge, locked = tracking.lock_point_s(parameters, ring_hz, start, time_s, pulse_v, prbs.prbs7(prbs.PERIOD))
    if not locked:
        raise AmiError("the model's loop does not hold lock on the pulse")
    return edge - UI_S / 2


def model_eye(configurator, time_s, held_v):
    """The model's lock point on the held pulse, and its peak-distortion eye there at the zero threshold."""
    sampling = model_lock_s(configurator, time_s, held_v)
    height = peak_distortion.eye_height_mv(time_s, held_v, sampling)
    left, right = peak_distortion.eye_edges_s(time_s, held_v, sampling, 0.0)
    return sampling, height, (right - left) / UI_S


def error_pct(value, reference):
    return 100 * abs(value - reference) / abs(reference)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP and SIGNOFF_CORNER must be set: run this bench through signoff") from None
    if corner != CORNER:
        raise AmiError(f"the AMI carries the {CORNER} corner's parameters, so this bench runs at {CORNER} only, not {corner}")

    # FILES
    ccomp, zin, dll, ami = read_ibis(IBIS_PATH)
    check_built(dll, copy=ami)
    configurator = read_ami(ami)
    ignore_bits = int(ami_value(configurator, "Reserved_Parameters", "Ignore_Bits"))
    carried = {name: float(ami_value(configurator, "Model_Specific", name))
               for name in ("Track_Bandwidth", "Track_Gain", "Hold_Gain")}

    # TRANSISTORS
    found = transistor_runs(folder, temp)
    impulse = channel_impulse(ccomp, zin)
    pulse_time, pulse_hold, _ = found["pulse"]
    held = pulse_hold * found["hold"]
    sampling, model_height, model_width = model_eye(configurator, pulse_time, held)
    model_phase_ui = sampling / UI_S
    track_hz, track_gain = found["track"]
    measured = {"Track_Bandwidth": track_hz, "Track_Gain": track_gain, "Hold_Gain": found["hold"]}
    print(f"note: this run at {temp:g} C: track pole {track_hz / 1e9:.3f} GHz, track gain {track_gain:.4f}, "
          f"hold gain {found['hold']:.4f}")
    for name, value in measured.items():
        if abs(carried[name] / value - 1) > STALE_FRACTION:
            raise AmiError(f"the .ami's {name} of {carried[name]:.4g} is more than {STALE_FRACTION:.0%} "
                           f"from this run's {value:.4g}: update it")

    # AMI
    runs = [run_at_phase(dll, configurator, impulse, start, ignore_bits, model_phase_ui) for start in START_PHASES_UI]
    init_time, init_pulse = pulse_of(runs[0]["init"])
    init_height = peak_distortion.eye_height_mv(init_time, init_pulse, sampling)
    init_phase_ui = model_lock_s(configurator, init_time, init_pulse) / UI_S

    # FIGURES
    height_run = worst(runs, key=lambda run: error_pct(run["eye_height_mv"], model_height))
    width_run = worst(runs, key=lambda run: error_pct(run["eye_width_ui"], model_width))
    phase_run = worst(runs, key=lambda run: abs(wrap_ui(run["phase_ui"] - model_phase_ui)))
    loop_run = worst(runs, key=lambda run: abs(wrap_ui(run["phase_ui"] - init_phase_ui)))
    figures = {
        "eye_height_mv": min(run["eye_height_mv"] for run in runs),
        "model_eye_height_mv": model_height,
        "eye_height_error_pct": error_pct(height_run["eye_height_mv"], model_height),
        "eye_width_ui": min(run["eye_width_ui"] for run in runs),
        "model_eye_width_ui": model_width,
        "eye_width_error_pct": error_pct(width_run["eye_width_ui"], model_width),
        "init_eye_height_mv": init_height,
        "phase_error_ui": float(wrap_ui(phase_run["phase_ui"] - model_phase_ui)),
        "loop_phase_error_ui": float(wrap_ui(loop_run["phase_ui"] - init_phase_ui)),
        "errors": sum(run["errors"] for run in runs),
        "bits": min(run["bits"] for run in runs),
        "lock_bits": worst(run["lock_bits"] for run in runs),
        "ignore_bits": ignore_bits,
        "track_bw_ghz": track_hz / 1e9,
        "track_gain": track_gain,
        "hold_gain": found["hold"],
        "cpu_s": bench.cpu_s(),
    }

    print(f"note: IBIS {os.path.relpath(IBIS_PATH, ROOT)}, [Model] {IBIS_MODEL}: C_comp {ccomp * 1e15:.1f} fF, "
          f"input {zin:.2f} ohm, {dll.name} and {ami.name}")
    print(f"note: channel: the trace's ladder from 50 ohm into C_comp and the input, PRBS7 at +-{SWING_V:g} V with "
          f"{EDGE_S * 1e12:g} ps edges, {SAMPLES_PER_UI} samples a UI, one GetWave call a run")
    print(f"note: the .ami's track pole {carried['Track_Bandwidth'] / 1e9:.3f} GHz, track gain {carried['Track_Gain']:.4f} "
          f"and hold gain {carried['Hold_Gain']:.4f}; model on the "
          f"transistors' pulse at {temp:g} C, lock point {sampling * 1e12:.1f} ps after the bit's start, "
          f"and {init_phase_ui * UI_S * 1e12:.1f} ps on the pulse of AMI_Init's impulse response")
    for run in runs:
        print(f"note: start {run['start_ui']:.2f} UI: eye {run['eye_height_mv']:.2f} mV, {run['eye_width_ui']:.4f} UI, "
              f"phase {run['phase_ui']:.4f} UI, lock after {run['lock_bits']} bits, "
              f"{run['errors']} errors in {run['bits']} bits")
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--tolerance"]:
            tolerance()
        elif sys.argv[1:]:
            raise AmiError(f"unknown arguments {' '.join(sys.argv[1:])}: the only one is --tolerance")
        else:
            main()
    except (spice.SimulationError, MeasureError, AmiError, OSError, ValueError) as error:
        sys.exit(f"ami: {error}")
