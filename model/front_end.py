"""Pulse response from the far end to a hold node, with the whole front end attached."""

from pathlib import Path

import numpy as np

from ikadem import measure, spice

ROOT = Path(__file__).resolve().parents[1]

UI_S = 312.5e-12
EDGE_S = 30e-12
ONE_LEVEL_V = 0.2              # per side, open circuit: a one is +0.4 V differential behind 2 x 50 ohm
PULSE_AT_S = 0.1e-9
STOP_S = 5.4e-9
MAX_STEP_S = 2e-12
DRIVE_OHM = 50
CODE_OHM = 1e3
TRIM_MID = 16
TRACKING = (0, 1, 2)           # at most three channels load the pads at once
PROBE = 0


def source_pwl(amplitude):
    corners = [(0, 0), (PULSE_AT_S, 0), (PULSE_AT_S + EDGE_S, amplitude),
               (PULSE_AT_S + UI_S, amplitude), (PULSE_AT_S + UI_S + EDGE_S, 0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in corners) + ")"


def write_deck(folder, temp_c):
    """D0, D1 and D2 track continuously (gates held on through the driver resistance), the other 15 hold."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ck = " ".join(f"ck{k}" for k in range(18))
    hp = " ".join(f"hp{k}" for k in range(18))
    hn = " ".join(f"hn{k}" for k in range(18))
    lines = [
        f"pulse response to the hold node at {temp_c:g} C",
        *spice.header_lines(),
        f".temp {temp_c:g}",
        f".include {ROOT}/benches/flex_channel.sp",
        f".include {ROOT}/spice/channel.sp",
        ".option rshunt=1e12",
        "",
        "* SUPPLY AND REFERENCE",
        "vdd vdd 0 {vdd}",
        "vcode vcode 0 {vdd}",
        "iiref 0 iref {iref}",
        "xbias iref " + " ".join(f"ich{k}" for k in range(18)) + " vdd vdd vdd 0 bias",
        "btemp temp_probe 0 v=temper",
        "",
        "* FAR END",
        f"vsrcp srcp 0 {source_pwl(ONE_LEVEL_V)}",
        f"vsrcn srcn 0 {source_pwl(-ONE_LEVEL_V)}",
        "rsrcp srcp acp 50",
        "rsrcn srcn acn 50",
        "cacp acp chp 100n",
        "cacn acn chn 100n",
        "xtrace chp chn rxp rxn 0 flex_channel",
        "",
        "* PADS, TERMINATION AND SAMPLERS",
        "xpadp rxp inp vdd 0 pad_esd",
        "xpadn rxn inn vdd 0 pad_esd",
        "xterm inp inn vdd 0 term",
        "cwbusp inp 0 30f   ; 150 um of Metal3, pads along the sampler row",
        "cwbusn inn 0 30f",
        f"xsampler inp inn {ck} {hp} {hn} 0 sampler_array",
        *[f"cwhp{k} hp{k} 0 2f" for k in range(18)],
        *[f"cwhn{k} hn{k} 0 2f" for k in range(18)],
        "",
        "* GATES",
        *[f"rck{k} {'vdd' if k in TRACKING else '0'} ck{k} {DRIVE_OHM}" for k in range(18)],
        "",
        "* CHANNELS",
        "* Only the tracking channels carry their amplifier and latch, because an open switch isolates the others from the pads.",
    ]
    for k in TRACKING:
        trims = []
        for bit in range(5):
            lines.append(f"rtrim{k}_{bit} {'vcode' if TRIM_MID >> bit & 1 else '0'} trim{k}_{bit} {CODE_OHM:g}")
            trims.append(f"trim{k}_{bit}")
        lines.append(f"rclk{k} 0 clk{k} {CODE_OHM:g}")
        lines.append(f"xch{k} hp{k} hn{k} {' '.join(trims)} clk{k} q{k} qb{k} ich{k} vdd 0 channel")
        lines.append(f"cq{k} q{k} 0 5f")
        lines.append(f"cqb{k} qb{k} 0 5f")
    lines += [
        "",
        ".control",
        "op",
        "print v(temp_probe)",
        f"save v(hp{PROBE}) v(hn{PROBE}) v(rxp) v(rxn)",
        f"tran 1p {STOP_S:.4g} 0 {MAX_STEP_S:.3g}",
        f"wrdata pulse.txt v(hp{PROBE})-v(hn{PROBE}) v(rxp)-v(rxn)",
        "rusage all",
        ".endc",
        ".end",
    ]
    path = folder / "pulse.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_temperature(log_text, temp_c):
    """The deck prints the simulator's temperature; a header that overrode ours must fail here."""
    for line in log_text.splitlines():
        if line.strip().startswith("v(temp_probe)"):
            found = float(line.split("=")[1])
            if abs(found - temp_c) > 0.01:
                raise measure.MeasureError(f"the deck ran at {found:g} C, not at the {temp_c:g} C asked for")
            return found
    raise measure.MeasureError("the deck did not print its temperature")


def read_pulse(path):
    """Differential pulse at the hold node and at the pads, baseline taken before the pulse leaves the source."""
    wave = measure.read_wrdata(path, ["hold", "pads"])
    time = wave["time"]
    before = time <= PULSE_AT_S
    if before.sum() < 2 or time[-1] < STOP_S * 0.99:
        raise measure.MeasureError(f"{path}: the run stops at {time[-1] * 1e9:.3g} ns, short of {STOP_S * 1e9:.3g} ns")
    grid = np.arange(0, time[-1], 0.25e-12)
    hold = np.interp(grid, time, wave["hold"] - np.mean(wave["hold"][before]))
    pads = np.interp(grid, time, wave["pads"] - np.mean(wave["pads"][before]))
    if np.max(hold) < 0.02:
        raise measure.MeasureError(f"{path}: the hold node's pulse peaks at {np.max(hold) * 1e3:.2f} mV, so no signal arrived")
    return grid - PULSE_AT_S, hold, pads


def pulse_response(folder, temp_c):
    """Run the deck at temp_c in its own folder; returns (time from the bit's start in s, hold volts, pad volts)."""
    deck = write_deck(folder, temp_c)
    text = spice.run(deck)
    read_temperature(text, temp_c)
    return read_pulse(Path(folder) / "pulse.txt")
