#!/usr/bin/env python3
"""Lane bench: the ring table and rx_logic on the plant give the codes, then PRBS7 through source, trace and every block."""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ikadem import bench, channel, measure, prbs, spice  # noqa: E402
from model import agreement, clock_path, front_end, loop, ring_cells, tracking, training  # noqa: E402

UI_S = 312.5e-12
PERIOD_S = 16 * UI_S
EDGE_S = 30e-12
OPEN_VOLTS = 0.8           # far end, differential, open circuit
SETTLE_UI = 48
SEGMENT_WORDS = 8          # 128 bits a segment
SEGMENT_STARTS = [0, 42, 85]   # each segment's first bit in the PRBS7 sequence, a third of its period apart
CODE_OHM = 1e3
RESET_END_S = 1e-9
TRIM_CODE = 16
PRBS_SEED = 0x7F

# The bench reads a held voltage this long after its gate falls, once the switch is off.
HOLD_READ_S = 20e-12
WAVE_NAMES = [f"d{k}" for k in range(18)] + ["clk200", "ivdd", "up", "dn", "rxp", "rxn"] + \
    [f"{node}{k}" for k in range(16) for node in ("ck", "hp", "hn")]


OPTIONS = ".option rshunt=1e12"
STALL_OPTIONS = "xmu=0.45"
TIMESTEP_STALL = "Timestep too small"


def supply_lines():
    # The hold nodes float between samples, so the operating point at -40 C needs a path to ground.
    return [
        OPTIONS,
        "vdd vdd 0 {vdd}",
        "vcode vcode 0 {vdd}",
        "iiref 0 iref {iref}",
        f"vrstn rstn_drive 0 pwl(0 0 {RESET_END_S:.4g} 0 {RESET_END_S + 50e-12:.4g} {{vdd}})",
        f"rrstn rstn_drive rst_n {CODE_OHM:g}",
        f"rreq ring_req 0 {CODE_OHM:g}",
        "cflag mode_flag 0 5f",
    ]


DAC = "xlane.xclocks.xring.xdac"
def code_ties(coarse, fine, trims):
    lines = []
    for index in range(6):
        lines.append(f"rcoarse{index} coarse{index} {'vcode' if coarse >> index & 1 else '0'} {CODE_OHM:g}")
    for index in range(8):
        lines.append(f"rfine{index} fine{index} {'vcode' if fine >> index & 1 else '0'} {CODE_OHM:g}")
    for index, code in enumerate(trims):
        for bit in range(5):
            lines.append(f"rtrim{5 * index + bit} trim{5 * index + bit} {'vcode' if code >> bit & 1 else '0'} {CODE_OHM:g}")
    return lines


def cursor_delay():
    """Bit start at the far end to the peak of the pulse response at the pads, from the trace's own model."""
    skin = channel.fit_skin()
    freq = np.arange(1, 4001) * 10e6
    times, pulse = measure.pulse_from_s21(freq, channel.ladder_s21(freq, skin), UI_S, EDGE_S, OPEN_VOLTS / 2, 0.5e-12, 4e-9)
    return float(times[np.argmax(pulse)] - EDGE_S / 2)


def write_lane_deck(folder, coarse, fine, start_s, bits, stop_s, dac_volts):
    points = prbs.pwl_points(bits, UI_S, EDGE_S, -OPEN_VOLTS / 4, OPEN_VOLTS / 4, start_s, idle=0.0)
    positive = " ".join(f"{t:.5g} {v:.4g}" for t, v in points)
    negative = " ".join(f"{t:.5g} {-v:.4g}" for t, v in points)
    save = [f"v(d{k})" for k in range(18)] + ["v(clk200)", "i(vdd)", "v(xlane.up)", "v(xlane.dn)", "v(rxp)", "v(rxn)"]
    save += [f"v(xlane.{node}{k})" for k in range(16) for node in ("ck", "hp", "hn")]
    lines = [
        "lane: PRBS7 through the trace into the slice",
        *spice.header_lines(),
        f".include {ROOT}/benches/flex_channel.sp",
        f".include {ROOT}/spice/ring.sp",
        f".include {ROOT}/spice/clocks.sp",
        f".include {ROOT}/spice/channel.sp",
        f".include {ROOT}/spice/lane.sp",
        *supply_lines(),
        *code_ties(coarse, fine, [TRIM_CODE] * 18),
        f"vsrcp srcp 0 pwl({positive})",
        f"vsrcn srcn 0 pwl({negative})",
        "rsrcp srcp acp 50",
        "rsrcn srcn acn 50",
        "cacp acp chp 100n",
        "cacn acn chn 100n",
        "xtrace chp chn rxp rxn 0 flex_channel",
        "* From a zero start the pads' ESD diodes stop every operating-point method at ff and -40 C, so the",
        "* pads are held at the termination's common mode for the operating point and released at time zero.",
        "* A nodeset found points from which the transient crawled after rst_n rose (fast, or typical when narrowed).",
        ".ic v(rxp)=0.4 v(rxn)=0.4 v(chp)=0.4 v(chn)=0.4 v(xlane.inp)=0.4 v(xlane.inn)=0.4",
        "* The steered fine DAC's rails and output nodes are held at the DAC's own operating point at these codes",
        "* too, because at ss and 95 C every method failed from zero with them free (a nodeset fails there too).",
        "* One set of slow-corner values at every corner put the typical lane 1800 ppm off for the whole run.",
        ".ic " + " ".join(f"v({DAC}.{node})={volts:.5g}" for node, volts in dac_volts.items()),
        "xlane rxp rxn vdd 0 iref rst_n ring_req mode_flag " + " ".join(f"trim{i}" for i in range(90)) + " "
        + " ".join([f"coarse{i}" for i in range(6)] + [f"fine{i}" for i in range(8)]) + " "
        + " ".join(f"d{k}" for k in range(18)) + " clk200 lane",
        *[f"cd{k} d{k} 0 5f" for k in range(18)],
        "cclk200 clk200 0 20f",
        ".control",
        "save " + " ".join(save),
        f"tran 2p {stop_s:.5g} 0 50p",
        "wrdata lane.txt " + " ".join(save),
        ".endc",
        ".end",
    ]
    path = folder / "lane.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_decks(decks):
    """One ngspice process a deck, all at once; raises if any failed. Returns the decks run a second time.

    A segment whose transient stops on a collapsed time step is run once more with the trapezoidal rule
    damped a little (xmu 0.45), which carried the typical segment that stopped at 46 ns on the pads' ESD
    diode past that point."""
    def launch(batch):
        runs = [(deck, subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=open(deck.with_suffix(".log"), "w"),
                                        stderr=subprocess.STDOUT)) for deck in batch]
        for _, process in runs:
            process.wait()
        return [(deck, process.returncode, deck.with_suffix(".log").read_text()) for deck, process in runs]

    results = launch(decks)
    stalled = [deck for deck, code, text in results if TIMESTEP_STALL in text]
    if stalled:
        for deck in stalled:
            deck.write_text(deck.read_text().replace(f"{OPTIONS}\n", f"{OPTIONS} {STALL_OPTIONS}\n", 1))
        results = [result for result in results if result[0] not in stalled] + launch(stalled)
    for deck, code, text in results:
        if code or spice.ERROR.search(text):
            raise spice.SimulationError(f"ngspice failed on {deck}; see {deck.with_suffix('.log')}")
    return stalled


def segment_plan(offset, period, delay, first_bit):
    """Source start, compare start, stop and bits of one segment that starts first_bit into the PRBS7 sequence.

    delay is the time from a bit's start at the source to the instant at which its data channel should sample it."""
    # D0 samples bit 0 of the segment after delay, in the first period that starts after the reset.
    first_sample = offset - np.floor((offset - delay - RESET_END_S) / period) * period
    # Half a period past the last word's read, so the retimer's next change after it is in the run.
    total_bits = SETTLE_UI + (SEGMENT_WORDS + 3) * 16 + 8
    sequence = prbs.prbs7(first_bit + total_bits + 64, PRBS_SEED)[first_bit:]
    return {
        "start": first_sample - delay,
        "compare_from": first_sample + SETTLE_UI * UI_S,
        "stop": first_sample + total_bits * UI_S,
        "bits": sequence,
    }


def held_comparison(wave, plan, vdd, delay, pulse, stop, aperture):
    """Smallest held voltage on the right side over the compared bits, from the model and from the transistors, in mV.

    The model takes every bit at the instant that the transistors sampled it: the gate's vdd/2 fall
    moved by the switch's aperture, which the hold deck measures."""
    pulse_time, pulse_hold = pulse
    model_worst, lane_worst = np.inf, np.inf
    for k in range(16):
        instants, held = measure.held_samples(wave["time"], wave[f"ck{k}"], wave[f"hp{k}"] - wave[f"hn{k}"], vdd / 2,
                                              plan["compare_from"], stop, HOLD_READ_S)
        bit = np.round((instants - plan["start"] - delay) / UI_S).astype(int)
        if bit.max() >= plan["bits"].size:
            raise measure.MeasureError(f"channel {k} sampled past the bits sent")
        sent = plan["bits"][bit]
        # The pulse response's time runs from the start of its rising edge, and the source's edges are centred on the bit boundary.
        phases = instants + aperture - (plan["start"] + bit * UI_S - EDGE_S / 2)
        predicted = agreement.held_at_instants_mv(pulse_time, pulse_hold, plan["bits"], bit, phases)
        lane_worst = min(lane_worst, agreement.smallest_held_from_lane_mv(held * 1e3, sent))
        model_worst = min(model_worst, float(np.min(predicted * (2.0 * sent - 1))))
    return model_worst, lane_worst


def measure_segment(folder, plan, period, vdd):
    """Errors, bits, energy, phase, votes and held voltages of one segment's compared words."""
    wave = measure.read_wrdata(folder / "lane.txt", WAVE_NAMES)
    clk_rise = measure.crossings(wave["time"], wave["clk200"], vdd / 2, rising=True)
    # A word is read on each clk200 rising edge, as rx_logic reads it; its bits were sampled before
    # compare_from + 2 periods at the latest.
    reads = clk_rise[clk_rise > plan["compare_from"] + 2.5 * period]
    reads = reads[:SEGMENT_WORDS]
    if reads.size < SEGMENT_WORDS or reads[-1] > wave["time"][-1]:
        raise measure.MeasureError(f"{folder}: only {reads.size} words of {SEGMENT_WORDS} were read before the run ended")
    words = np.array([measure.sample(wave["time"], wave[f"d{k}"], reads, vdd / 2) for k in range(16)]).T
    changes = np.concatenate([measure.crossings(wave["time"], wave[f"d{k}"], vdd / 2, rising=rising)
                              for k in range(18) for rising in (True, False)])
    setup, hold = measure.setup_hold_s(reads, changes)
    received = words.reshape(-1)
    lag, errors = prbs.align(received, plan["bits"])

    window = (reads[0] - 2.5 * period, reads[0] - 2.5 * period + SEGMENT_WORDS * period)
    energy = measure.supply_energy(wave["time"], -wave["ivdd"], vdd, *window)
    edges = clk_rise[(clk_rise > window[0]) & (clk_rise < window[1] + 2 * period)]
    excursion, _ = measure.phase_excursion_ui(edges, PERIOD_S, UI_S)
    return {
        "wave": wave, "edges": edges, "lag": lag, "errors": errors, "bits": received.size,
        "energy": energy, "window_s": window[1] - window[0], "excursion": excursion,
        "clk200_ppm": measure.frequency_error_ppm(edges, PERIOD_S),
        "up_share": measure.high_fraction(wave["time"], wave["up"], vdd / 2, *window),
        "dn_share": measure.high_fraction(wave["time"], wave["dn"], vdd / 2, *window),
        "window": window, "setup_s": setup, "hold_s": hold,
    }


def train_codes(folder, temp_c):
    """The corner's ring table from the clock path, then the codes that rx_logic finds on the plant with it.

    Also returns the table's settled anchor run, whose sampling edges place the source. The anchor is
    repeated at the trained codes only when the logic left the three coarse codes that the table measured.
    The fine DAC's runs are returned by coarse code, so the pump's weight reuses the one at the trained code."""
    dacs = {}

    def fine_per_coarse(code):
        dacs[code] = ring_cells.fine_dac(folder / "table_dac", code)
        return dacs[code].fine_per_coarse

    table, anchor, centre = clock_path.local_table(folder / "table", temp_c, fine_per_coarse)
    trained = training.train(table, folder / "training")
    # The lane runs on the nominal run's codes, so only that run must pass every check; the others are
    # counted in training_failed_runs.
    if not np.isfinite(trained.lock_time_us) or "nominal" in trained.failed:
        raise measure.MeasureError(f"rx_logic did not lock on the plant (runs failed: {trained.failed or 'none'})")
    if abs(trained.coarse - centre) > 1:
        anchor = clock_path.settled_run(folder / "codes", trained.coarse, trained.fine)
    return table, anchor, trained, dacs


def lock_delay_s(pulse, table, coarse, fine, gain_up_ppm, gain_dn_ppm):
    """Bit boundary at the source to the data sample at the model's lock point: the mean edge phase of the loop
    settled on the corner's held pulse, less half a UI. The pulse's axis starts half an edge before the boundary."""
    pulse_time, pulse_hold = pulse
    parameters = loop.LoopParameters(gain_up_ppm * 1e-6, gain_dn_ppm * 1e-6)
    edge, locked = tracking.lock_point_s(parameters, lambda code: table.frequency_hz(coarse, code), fine, pulse_time,
                                         pulse_hold, prbs.prbs7(prbs.PERIOD))
    if not locked:
        raise measure.MeasureError("the model's loop does not hold lock on the corner's pulse, so no lock point can be printed")
    return edge - UI_S / 2 - EDGE_S / 2


def pump_gain_ppm(folder, table, coarse, fine, dacs):
    """Ring frequency change, in ppm, with the pump's up and its down vote held on."""
    cells = ring_cells.ring_cells(folder / "ring_cells", coarse, fine)
    dac = dacs.get(min(coarse, 62)) or ring_cells.fine_dac(folder / "fine_dac", min(coarse, 62))
    gain = ring_cells.ring_gain_per_a(table, min(coarse, 62), dac.coarse_per_a)
    return cells.pump_up_a * gain * 1e6, cells.pump_dn_a * gain * 1e6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_VDD and SIGNOFF_TEMP are not set: run this bench through signoff") from None

    # CODES FROM THE LOGIC ON THE MODEL
    table, anchor, trained, dacs = train_codes(folder, temp)
    # The fine code is held static at the settled word's nearest code, so the ring runs up to half an
    # LSB (about 210 to 540 ppm) off the word's mean, which the proportional path holds. The modulator's
    # dither is left out because it would add DAC switch edges every period to a bench paid by the UI.
    coarse, fine = trained.coarse, trained.fine
    # The anchor's timeline is stretched about the ring's reset release to the period that the table gives at the
    # trained codes, so the source meets the lane's first samples when the anchor ran a coarse step away.
    scale = 1 / (table.frequency_hz(coarse, fine) * anchor.period_s)
    period = anchor.period_s * scale
    offset = anchor.release_s + (anchor.origin_s - anchor.release_s) * scale
    predicted_ppm = (table.frequency_hz(coarse, fine) * PERIOD_S - 1) * 1e6
    delay = cursor_delay()

    # TRANSISTOR LANE IN SEGMENTS
    # D0 samples each segment's bit 0 at the peak of the trace's pulse at the pads. The model's loop locks
    # 60 to 70 ps earlier, and a source placed there left the transistors pulling the other way and the
    # model's held voltages 40% off at typical (doc/failures.rst, Lane), so the lock point is printed only.
    plans, decks = [], []
    dac_volts = ring_cells.dac_operating_point(folder / "dac_start", coarse, fine)
    for index, first_bit in enumerate(SEGMENT_STARTS):
        plan = segment_plan(offset, period, delay, first_bit)
        place = folder / f"segment{index}"
        place.mkdir(exist_ok=True)
        decks.append(write_lane_deck(place, coarse, fine, plan["start"], plan["bits"], plan["stop"], dac_volts))
        plans.append(plan)
    children = time.time()
    with ThreadPoolExecutor(3) as pool:
        pulse_job = pool.submit(front_end.pulse_response, folder / "pulse", temp)
        hold_job = pool.submit(front_end.hold_gain, folder / "hold", temp)
        gain_job = pool.submit(pump_gain_ppm, folder, table, coarse, fine, dacs)
        stalled = run_decks(decks)
        pulse_time, pulse_hold, _ = pulse_job.result()
        gain = hold_job.result()
        pulse_hold = pulse_hold * gain
        gain_up_ppm, gain_dn_ppm = gain_job.result()
    lock_delay = lock_delay_s((pulse_time, pulse_hold), table, coarse, fine, gain_up_ppm, gain_dn_ppm)
    # clk200 follows the data, so the words are read on the data's own period.
    results = [measure_segment(deck.parent, plan, PERIOD_S, vdd) for deck, plan in zip(decks, plans)]
    # The model reads the pulse at the switch's effective sampling instant, which the hold deck's channel
    # gives with the lane's own gate fall (the median one of the first segment) driving its switch.
    wave = results[0]["wave"]
    channel, fall = measure.median_slope_fall(wave["time"], [wave[f"ck{k}"] for k in range(16)], vdd / 2,
                                              plans[0]["compare_from"], results[0]["window"][1])
    gate = front_end.gate_fall(wave["time"], wave[f"ck{channel}"], fall)
    aperture = front_end.aperture_s(folder / "aperture", temp, vdd, gain, front_end.GATE_FALL_AT_S, gate)
    for result, plan in zip(results, plans):
        result["model_held_mv"], result["lane_held_mv"] = held_comparison(
            result["wave"], plan, vdd, delay, (pulse_time, pulse_hold), result["window"][1], aperture)

    # FIGURES
    bits = sum(result["bits"] for result in results)
    energy = sum(result["energy"] for result in results)
    window = sum(result["window_s"] for result in results)
    clk200_ppm = sum(result["clk200_ppm"] * result["window_s"] for result in results) / window
    up_share = sum(result["up_share"] * result["window_s"] for result in results) / window
    dn_share = sum(result["dn_share"] * result["window_s"] for result in results) / window
    free_ppm = clk200_ppm - (up_share * gain_up_ppm - dn_share * gain_dn_ppm)
    model_mv = min(result["model_held_mv"] for result in results)
    lane_mv = min(result["lane_held_mv"] for result in results)
    print(f"coarse = {coarse}")
    print(f"fine = {fine}")
    print(f"fine_word = {trained.word / 256:.4f}")
    print(f"trained_lock_us = {trained.lock_time_us:.3f}")
    print(f"training_failed_runs = {len(trained.failed)}")
    print(f"ring_mhz = {table.frequency_hz(coarse, fine) / 1e6:.4f}")
    print(f"anchor_mhz = {1 / anchor.period_s / 1e6:.4f}")
    print(f"table_ppm = {predicted_ppm:.1f}")
    print(f"cursor_delay_ps = {delay * 1e12:.2f}")
    print(f"lock_delay_ps = {lock_delay * 1e12:.2f}")
    for index, result in enumerate(results):
        print(f"segment{index}_lag = {result['lag']}")
        print(f"segment{index}_errors = {result['errors']}")
        print(f"segment{index}_clk200_error_ppm = {result['clk200_ppm']:.1f}")
    print(f"segments_run_twice = {len(stalled)}")
    print(f"errors = {sum(result['errors'] for result in results)}")
    print(f"bits = {bits}")
    print(f"energy_pj_per_bit = {energy / bits * 1e12:.4f}")
    print(f"power_mw = {energy / window * 1e3:.4f}")
    print(f"phase_excursion_ui = {max(result['excursion'] for result in results):.4f}")
    print(f"clk200_error_ppm = {clk200_ppm:.1f}")
    print(f"d200_setup_ps = {min(result['setup_s'] for result in results) * 1e12:.1f}")
    print(f"d200_hold_ps = {min(result['hold_s'] for result in results) * 1e12:.1f}")
    print(f"up_share = {up_share:.4f}")
    print(f"dn_share = {dn_share:.4f}")
    print(f"pump_up_ppm = {gain_up_ppm:.1f}")
    print(f"pump_dn_ppm = {gain_dn_ppm:.1f}")
    print(f"free_running_ppm = {free_ppm:.1f}")
    print(f"table_error_ppm = {abs(free_ppm - predicted_ppm):.1f}")
    print(f"aperture_channel = {channel}")
    print(f"aperture_ps = {aperture * 1e12:.2f}")
    print(f"model_held_mv = {model_mv:.2f}")
    print(f"lane_held_mv = {lane_mv:.2f}")
    print(f"margin_error_pct = {agreement.margin_error_pct(model_mv, lane_mv):.2f}")
    print(f"cpu_s = {bench.cpu_s():.0f}")
    print(f"segments_wall_s = {time.time() - children:.0f}")
    plot(folder / "lane.png", results[0]["wave"], plans[0]["start"], plans[0]["compare_from"], results[0]["edges"])


def plot(path, wave, start, compare_from, edges):
    """Eye at the pads over the compared window, and the recovered clock's phase against the data grid."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (eye, phase) = plt.subplots(1, 2, figsize=(8, 3), dpi=90)
    time = wave["time"]
    keep = time > compare_from
    folded = ((time[keep] - start) % (2 * UI_S)) / UI_S
    order = np.argsort(time[keep])
    eye.plot(folded[order], (wave["rxp"] - wave["rxn"])[keep][order] * 1e3, ",", alpha=0.4)
    eye.set(xlabel="UI", ylabel="mV differential", title="eye at the pads")
    eye.grid(alpha=0.3)
    phase.plot((edges - edges[0]) * 1e9, measure.edge_phase_ui(edges, PERIOD_S, UI_S), "o-", ms=3)
    phase.set(xlabel="time from first compared word (ns)", ylabel="clk200 phase (UI)", title="proportional path")
    phase.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        sys.exit(f"lane: {error}")
