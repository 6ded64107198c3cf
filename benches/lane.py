#!/usr/bin/env python3
"""Lane bench: characterise the clock path, pick ring codes, then PRBS7 through source, trace and every block."""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ikadem import channel, measure, prbs, spice  # noqa: E402

UI_S = 312.5e-12
PERIOD_S = 16 * UI_S
EDGE_S = 30e-12
OPEN_VOLTS = 0.8           # far end, differential, open circuit
SETTLE_UI = 128
WORDS = 24                 # 384 bits, three PRBS7 periods
CODE_OHM = 1e3
RESET_END_S = 1e-9
TRIM_CODE = 16
PRBS_SEED = 0x7F

# CHARACTERISATION
CHAR_STOP_S = 40e-9
CHAR_FROM_S = 15e-9
VERIFY_RUNS = 3
START_CODES = [(32, 128), (44, 128), (32, 0)]



def supply_lines():
    # The hold nodes float between samples, so the operating point at -40 C needs a path to ground.
    return [
        ".option rshunt=1e12",
        "vdd vdd 0 {vdd}",
        "vcode vcode 0 {vdd}",
        "iiref 0 iref {iref}",
        f"vrst rst_drive 0 pwl(0 {{vdd}} {RESET_END_S:.4g} {{vdd}} {RESET_END_S + 50e-12:.4g} 0)",
        f"rrst rst_drive ring_rst {CODE_OHM:g}",
    ]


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


def write_char_deck(folder, coarse, fine):
    """Clock path alone: bias, idle pump, ring, both banks and the sampler switches they drive."""
    folder.mkdir(parents=True, exist_ok=True)
    ck = " ".join(f"ck{k}" for k in range(18))
    lines = [
        f"clock path at coarse {coarse} fine {fine}",
        *spice.header_lines(),
        f".include {ROOT}/spice/ring.sp",
        f".include {ROOT}/spice/clocks.sp",
        *supply_lines(),
        *code_ties(coarse, fine, []),
        "xbias iref " + " ".join(f"ich{k}" for k in range(18)) + " iring icp vdd 0 bias",
        *[f"vich{k} vdd ich{k} 0.6" for k in range(18)],
        "xcp 0 0 iprop icp vdd 0 cp",
        "xclocks " + " ".join([f"coarse{i}" for i in range(6)] + [f"fine{i}" for i in range(8)])
        + f" iprop iring ring_rst {ck} " + " ".join(f"cb{p}" for p in range(32)) + " clk200 vdd 0 clocks",
        "vcm cm 0 0.4",
        "xsampler cm cm " + ck + " " + " ".join(f"hp{k}" for k in range(18)) + " " + " ".join(f"hn{k}" for k in range(18)) + " 0 sampler_array",
        *[f"chp{k} hp{k} 0 15f" for k in range(18)],
        *[f"chn{k} hn{k} 0 15f" for k in range(18)],
        *[f"ccb{p} cb{p} 0 29f" for p in range(32)],   # StrongARM clock and retimer clock input
        ".control",
        "save " + " ".join(f"v(ck{k})" for k in range(18)),
        f"tran 2p {CHAR_STOP_S:.4g} 0 50p",
        "wrdata char.txt " + " ".join(f"v(ck{k})" for k in range(18)),
        ".endc",
        ".end",
    ]
    path = folder / "char.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_char(folder, vdd):
    wave = measure.read_wrdata(folder / "char.txt", [f"ck{k}" for k in range(18)])
    instants = []
    for k in range(18):
        falls = measure.crossings(wave["time"], wave[f"ck{k}"], vdd / 2, rising=False)
        falls = falls[falls > CHAR_FROM_S]
        if falls.size < 4:
            raise measure.MeasureError(f"{folder}: channel {k} gate has {falls.size} sampling edges after {CHAR_FROM_S * 1e9:g} ns")
        instants.append(falls)
    periods = np.concatenate([np.diff(falls) for falls in instants])
    period = float(np.mean(periods))
    if np.ptp(periods) > 0.05 * period:
        raise measure.MeasureError(f"{folder}: ring period varies by {np.ptp(periods) * 1e12:.0f} ps, so it has not settled")
    return period, instants


def characterise(folder, points, vdd):
    """Run the clock deck at each (coarse, fine) in parallel, one ngspice each; returns {code: (period, instants)}."""
    runs = {}
    for coarse, fine in points:
        place = folder / f"char_c{coarse}_f{fine}"
        deck = write_char_deck(place, coarse, fine)
        runs[(coarse, fine)] = (place, subprocess.Popen(["ngspice", "-b", deck.name], cwd=place, stdout=open(place / "char.log", "w"), stderr=subprocess.STDOUT))
    results = {}
    for code, (place, process) in runs.items():
        process.wait()
        text = (place / "char.log").read_text()
        if process.returncode or spice.ERROR.search(text):
            raise spice.SimulationError(f"ngspice failed on {place / 'char.sp'}; see {place / 'char.log'}")
        results[code] = read_char(place, vdd)
    return results


def choose_codes(folder, vdd, log):
    found = characterise(folder, START_CODES, vdd)
    frequency = {code: 1 / period for code, (period, _) in found.items()}
    base = frequency[START_CODES[0]]
    per_coarse = (frequency[START_CODES[1]] - base) / (START_CODES[1][0] - START_CODES[0][0])
    per_fine = (base - frequency[START_CODES[2]]) / (START_CODES[0][1] - START_CODES[2][1])
    if per_coarse <= 0 or per_fine <= 0:
        raise measure.MeasureError(f"ring frequency does not rise with code ({per_coarse:.4g} Hz per coarse, {per_fine:.4g} Hz per fine step)")
    target = 1 / PERIOD_S
    coarse = int(np.clip(round(START_CODES[0][0] + (target - base) / per_coarse), 0, 63))
    fine = int(np.clip(round(128 + (target - base - per_coarse * (coarse - START_CODES[0][0])) / per_fine), 0, 255))
    log.update(per_coarse_mhz=per_coarse / 1e6, per_fine_khz=per_fine / 1e3, base_mhz=base / 1e6)
    for attempt in range(VERIFY_RUNS):
        period, instants = characterise(folder, [(coarse, fine)], vdd)[(coarse, fine)]
        step = int(round((target - 1 / period) / per_fine))
        if step == 0 or not 0 <= fine + step <= 255 or attempt == VERIFY_RUNS - 1:
            return coarse, fine, period, instants
        fine += step


def grid_offset(period, instants):
    """Time of the data grid that the data channels sample on: D_k at offset + k UI + n period."""
    first = min(falls[0] for falls in instants[:16])
    offsets = []
    for k in range(16):
        falls = instants[k]
        count = np.round((falls - first - k * UI_S) / period)
        offsets.append(np.mean(falls - count * period - k * UI_S))
    return float(np.mean(offsets)), [float(o) for o in offsets]


def cursor_delay():
    """Bit start at the far end to the peak of the pulse response at the pads, from the trace's own model."""
    skin = channel.fit_skin()
    freq = np.arange(1, 4001) * 10e6
    times, pulse = measure.pulse_from_s21(freq, channel.ladder_s21(freq, skin), UI_S, EDGE_S, OPEN_VOLTS / 2, 0.5e-12, 4e-9)
    return float(times[np.argmax(pulse)] - EDGE_S / 2)


def write_lane_deck(folder, coarse, fine, start_s, bits, stop_s):
    points = prbs.pwl_points(bits, UI_S, EDGE_S, -OPEN_VOLTS / 4, OPEN_VOLTS / 4, start_s, idle=0.0)
    positive = " ".join(f"{t:.5g} {v:.4g}" for t, v in points)
    negative = " ".join(f"{t:.5g} {-v:.4g}" for t, v in points)
    save = [f"v(d{k})" for k in range(16)] + ["v(clk200)", "i(vdd)", "v(xlane.up)", "v(xlane.dn)", "v(rxp)", "v(rxn)"]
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
        "xlane rxp rxn vdd 0 iref ring_rst " + " ".join(f"trim{i}" for i in range(90)) + " "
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise measure.MeasureError("SIGNOFF_VDD is not set: run this bench through signoff")
    log = {}

    coarse, fine, period, instants = choose_codes(folder, vdd, log)
    offset, _ = grid_offset(period, instants)
    delay = cursor_delay()

    # Source timing: bit 0 peaks at the pads when D0 samples, in the first period that starts after the reset.
    first_sample = offset - np.floor((offset - delay - RESET_END_S) / period) * period
    start = first_sample - delay
    compare_from = first_sample + SETTLE_UI * UI_S
    total_bits = SETTLE_UI + (WORDS + 3) * 16
    stop = first_sample + total_bits * UI_S
    bits = prbs.prbs7(total_bits + 64, PRBS_SEED)
    deck = write_lane_deck(folder, coarse, fine, start, bits, stop)
    children = time.time()
    spice.run(deck, folder / "lane.log")
    usage = os.times()

    names = [f"d{k}" for k in range(16)] + ["clk200", "ivdd", "up", "dn", "rxp", "rxn"]
    wave = measure.read_wrdata(folder / "lane.txt", names)
    clk_rise = measure.crossings(wave["time"], wave["clk200"], vdd / 2, rising=True)
    # A word is read half a period after each clk200 rising edge; its bits were sampled before compare_from + 2 periods at the latest.
    reads = clk_rise[clk_rise > compare_from + 2 * period] + period / 2
    reads = reads[:WORDS]
    if reads.size < WORDS or reads[-1] > wave["time"][-1]:
        raise measure.MeasureError(f"only {reads.size} words of {WORDS} were read before the run ended")
    words = np.array([measure.sample(wave["time"], wave[f"d{k}"], reads, vdd / 2) for k in range(16)]).T
    received = words.reshape(-1)
    lag, errors = prbs.align(received, bits)

    window = (reads[0] - 2 * period - period / 2, reads[0] - 2 * period - period / 2 + WORDS * period)
    energy = measure.supply_energy(wave["time"], -wave["ivdd"], vdd, *window)
    edges = clk_rise[(clk_rise > window[0]) & (clk_rise < window[1] + 2 * period)]
    excursion, _ = measure.phase_excursion_ui(edges, PERIOD_S, UI_S)
    lane_error = measure.frequency_error_ppm(edges, PERIOD_S)
    votes_up = int(measure.crossings(wave["time"], wave["up"], vdd / 2).size)
    votes_dn = int(measure.crossings(wave["time"], wave["dn"], vdd / 2).size)

    print(f"coarse = {coarse}")
    print(f"fine = {fine}")
    print(f"ring_mhz = {1 / period / 1e6:.4f}")
    print(f"ring_error_ppm = {(1 / period * PERIOD_S - 1) * 1e6:.1f}")
    print(f"cursor_delay_ps = {delay * 1e12:.2f}")
    print(f"source_start_ns = {start * 1e9:.4f}")
    print(f"lag = {lag}")
    print(f"errors = {errors}")
    print(f"bits = {received.size}")
    print(f"energy_pj_per_bit = {energy / received.size * 1e12:.4f}")
    print(f"power_mw = {energy / (window[1] - window[0]) * 1e3:.4f}")
    print(f"phase_excursion_ui = {excursion:.4f}")
    print(f"clk200_error_ppm = {lane_error:.1f}")
    print(f"up_edges = {votes_up}")
    print(f"dn_edges = {votes_dn}")
    print(f"sim_cpu_s = {usage.children_user + usage.children_system:.0f}")
    print(f"sim_wall_s = {time.time() - children:.0f}")
    plot(folder / "lane.png", wave, start, compare_from, edges)
    (folder / "lane.json").write_text(json.dumps(log | {"coarse": coarse, "fine": fine, "period_s": period}, indent=1))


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
