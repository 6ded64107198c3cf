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
HOLD_STEP_V = 0.1              # differential input either way for the hold gain
HOLD_READ_S = 20e-12           # after the gate's vdd/2 fall, as the lane bench reads a held value
SOURCE_OHM = 25                # each side of a terminated 50 ohm line seen from the pads
TAP_EDGE_S = 90e-12            # ring tap rise into the gate-pulse driver


def source_pwl(amplitude):
    corners = [(0, 0), (PULSE_AT_S, 0), (PULSE_AT_S + EDGE_S, amplitude),
               (PULSE_AT_S + UI_S, amplitude), (PULSE_AT_S + UI_S + EDGE_S, 0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in corners) + ")"


def supply_lines():
    """Supply, code level, reference current and the bias block that feeds all 18 channels."""
    return [
        "vdd vdd 0 {vdd}",
        "vcode vcode 0 {vdd}",
        "iiref 0 iref {iref}",
        "xbias iref " + " ".join(f"ich{k}" for k in range(18)) + " vdd vdd vdd 0 bias",
    ]


def channel_lines(k):
    """Channel k's amplifier and latch on its hold pair, trim at mid code and clock held low, outputs loaded."""
    lines = [f"rtrim{k}_{bit} {'vcode' if TRIM_MID >> bit & 1 else '0'} trim{k}_{bit} {CODE_OHM:g}" for bit in range(5)]
    trims = " ".join(f"trim{k}_{bit}" for bit in range(5))
    return lines + [
        f"rclk{k} 0 clk{k} {CODE_OHM:g}",
        f"xch{k} hp{k} hn{k} {trims} clk{k} q{k} qb{k} ich{k} vdd 0 channel",
        f"cq{k} q{k} 0 5f",
        f"cqb{k} qb{k} 0 5f",
    ]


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
        *supply_lines(),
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
        f"xsampler inp inn {ck} {hp} {hn} 0 sampler_array",
        *[f"cwhp{k} hp{k} 0 2f   ; 10 um of Metal2, array's hold port to amplifier" for k in range(18)],
        *[f"cwhn{k} hn{k} 0 2f" for k in range(18)],
        "",
        "* GATES",
        *[f"rck{k} {'vdd' if k in TRACKING else '0'} ck{k} {DRIVE_OHM}" for k in range(18)],
        "",
        "* CHANNELS",
        "* Only the tracking channels carry their amplifier and latch, because an open switch isolates the others from the pads.",
        *[line for k in TRACKING for line in channel_lines(k)],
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


def hold_netlist(title, temp_c, source_p, source_n, late_rise_s=0.8e-9, gate=None):
    """One channel opened by a real gate-pulse driver: ck0 falls on the rise of late, which starts at late_rise_s.
    With gate (a source's value, such as a pwl), ck0 is driven by it instead and the driver is left out."""
    ck = " ".join(["ck0"] + [f"ckoff{k}" for k in range(1, 18)])
    hp = " ".join(f"hp{k}" for k in range(18))
    hn = " ".join(f"hn{k}" for k in range(18))
    return [
        title,
        *spice.header_lines(),
        f".temp {temp_c:g}",
        f".include {ROOT}/spice/channel.sp",
        ".option rshunt=1e12",
        "",
        "* SUPPLY, REFERENCE AND INPUT",
        *supply_lines(),
        f"vinp srcp 0 {source_p}",
        f"vinn srcn 0 {source_n}",
        f"rinp srcp inp {SOURCE_OHM}",
        f"rinn srcn inn {SOURCE_OHM}",
        "",
        "* GATE PULSE",
        "* The switch tracks once early has fallen and samples on the rise of late, as in the clock bank.",
        f"vearly early 0 pwl(0 {{vdd}} 0.2n {{vdd}} {0.2e-9 + TAP_EDGE_S:.4g} 0)",
        f"vlate late 0 pwl(0 0 {late_rise_s:.4g} 0 {late_rise_s + TAP_EDGE_S:.4g} {{vdd}})",
        f"vgate ck0 0 {gate}" if gate else "xgp early late ck0 vdd 0 gatepulse",
        *[f"rckoff{k} ckoff{k} 0 {CODE_OHM:g}" for k in range(1, 18)],
        f"xsampler inp inn {ck} {hp} {hn} 0 sampler_array",
        "cwhp0 hp0 0 2f   ; 10 um of Metal2, array's hold port to amplifier",
        "cwhn0 hn0 0 2f",
        "",
        "* CHANNEL",
        *channel_lines(0),
        "",
    ]


def write_hold_deck(folder, temp_c):
    """One channel opened by a real gate-pulse driver on a DC differential input, at both signs of the input.

    The switch's channel charge depends on the input, so the held difference is a little smaller than
    the tracked one; the pulse deck tracks continuously and cannot show it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [
        *hold_netlist(f"hold gain of one channel at {temp_c:g} C", temp_c, f"{0.4 + HOLD_STEP_V / 2:g}",
                      f"{0.4 - HOLD_STEP_V / 2:g}"),
        ".control",
        "save v(ck0) v(hp0) v(hn0) v(inp) v(inn) v(vdd)",
        "op",
        "let level = v(vdd) / 2",
        "set level_keep = $&level",
        "tran 1p 1.2n 0 2p",
        "meas tran fall_plus when v(ck0)=$level_keep fall=1",
        f"let read = fall_plus + {HOLD_READ_S:g}",
        "set read_keep = $&read",
        "let held = v(hp0) - v(hn0)",
        "meas tran held_plus find held at=$read_keep",
        "set held_keep = $&held_plus",
        f"alter vinp dc = {0.4 - HOLD_STEP_V / 2:g}",
        f"alter vinn dc = {0.4 + HOLD_STEP_V / 2:g}",
        "tran 1p 1.2n 0 2p",
        "meas tran fall_minus when v(ck0)=$level_keep fall=1",
        f"let read = fall_minus + {HOLD_READ_S:g}",
        "set read_keep = $&read",
        "let held = v(hp0) - v(hn0)",
        "meas tran held_minus find held at=$read_keep",
        f"let hold_gain = ($held_keep - held_minus) / {2 * HOLD_STEP_V:g}",
        "echo hold_gain = $&hold_gain",
        ".endc",
        ".end",
    ]
    path = folder / "hold.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_hold_gain(log_text):
    """The held difference over the input difference; a figure outside 0.5 to 1.1 means the deck is broken."""
    return measure.read_printed(log_text, "hold_gain", "hold deck", 0.5, 1.1)


def hold_gain(folder, temp_c):
    """Held over tracked differential input of one channel at temp_c, with the real gate-pulse edge."""
    return read_hold_gain(spice.run(write_hold_deck(folder, temp_c)))


# APERTURE
# The switch stops following its input before the gate reaches vdd/2. The hold deck is run twice more
# with the input ramped through zero across the fall, once opening and once left tracking, and the
# instant at which the tracked node equals the held value (over the hold gain) is the switch's
# effective sampling instant. The ramp has the slope of the held pulse at the fast lane's smallest
# sample, past the pulse's peak.
APERTURE_SLOPE_V_PER_S = 1.2e9
APERTURE_SPAN_V = 0.8            # differential, -400 to +400 mV: a ramp that starts 333 ps before the fall
# leaves the figure where it stays; spans of 0.1, 0.2, 0.3, 0.5 and 0.8 V gave -8.0, -9.5, -10.4, -11.2 and
# -11.4 ps at fast and -40 C with the hold deck's own driver, the shorter ramps' start still settling
# through the pads at the fall.
GATE_FALL_AT_S = 0.95e-9         # where a lane's gate fall is put in the aperture deck, as the driver's falls
GATE_BEFORE_S = 250e-12          # of a lane's gate fall copied before its vdd/2 crossing
GATE_AFTER_S = 150e-12           # and after it


def gate_fall(time_s, gate_v, fall_s, at_s=GATE_FALL_AT_S):
    """One gate fall of a lane run as (time, volts) for the aperture deck: GATE_BEFORE_S before its vdd/2
    crossing to GATE_AFTER_S after it, moved to at_s, held at its first value from time zero."""
    time_s, gate_v = np.asarray(time_s, float), np.asarray(gate_v, float)
    if not (time_s[0] <= fall_s - GATE_BEFORE_S and fall_s + GATE_AFTER_S <= time_s[-1]):
        raise measure.MeasureError(f"the gate fall at {fall_s:g} s lies too near the end of the run to be copied")
    inside = (time_s > fall_s - GATE_BEFORE_S) & (time_s < fall_s + GATE_AFTER_S)
    times = np.concatenate([[fall_s - GATE_BEFORE_S], time_s[inside], [fall_s + GATE_AFTER_S]])
    volts = np.interp(times, time_s, gate_v)
    times = times - fall_s + at_s
    return np.concatenate([[0.0], times]), np.concatenate([[volts[0]], volts])


def ramp_pwl(sign, centre_s):
    """One side's source: the differential input ramps from -sign to +sign times half the span, through zero at centre_s."""
    half_s = APERTURE_SPAN_V / 2 / APERTURE_SLOPE_V_PER_S
    low, high = 0.4 - sign * APERTURE_SPAN_V / 4, 0.4 + sign * APERTURE_SPAN_V / 4
    return f"pwl(0 {low:g} {centre_s - half_s:.6g} {low:g} {centre_s + half_s:.6g} {high:g})"


def write_aperture_deck(folder, temp_c, centre_s, opens, gate):
    """The hold deck with the ramp, its switch driven by gate, the (time, volts) of a gate fall taken from
    a lane run: the opening run follows it, and the tracking run (opens false) holds its first value."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = "ramp" if opens else "track"
    times, volts = gate
    drive = ("pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, volts)) + ")") if opens else f"{volts[0]:.6g}"
    lines = [
        *hold_netlist(f"aperture of one channel at {temp_c:g} C, {name}", temp_c, ramp_pwl(1, centre_s),
                      ramp_pwl(-1, centre_s), gate=drive),
        ".control",
        "save v(ck0) v(hp0) v(hn0)",
        "tran 0.2p 1.2n 0 0.25p",      # 1 ps steps moved the figure 1.7 ps at fast
        f"wrdata {name}.txt v(hp0)-v(hn0) v(ck0)",
        ".endc",
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_aperture_s(ramp, track, vdd, gain):
    """Effective sampling instant less the gate's vdd/2 fall, in s (negative: the switch samples before it).

    ramp and track are (time, differential, ck0) of the opening and the tracking run."""
    if not 0.5 <= gain <= 1.1:
        raise measure.MeasureError(f"a hold gain of {gain!r} is not a gain that the hold deck gives")
    time, held_v, ck = (np.asarray(column, float) for column in ramp)
    falls = measure.crossings(time, ck, vdd / 2, rising=False)
    if falls.size != 1:
        raise measure.MeasureError(f"the ramp run's gate crosses vdd/2 downwards {falls.size} times, not once")
    fall = float(falls[0])
    held = float(np.interp(fall + HOLD_READ_S, time, held_v)) / gain
    track_time, tracked, _ = (np.asarray(column, float) for column in track)
    # The middle half of the ramp, clear of its start where the tracked node still settles.
    quarter_s = APERTURE_SPAN_V / 4 / APERTURE_SLOPE_V_PER_S
    inside = (track_time > fall - quarter_s) & (track_time < fall + quarter_s)
    if inside.sum() < 10 or np.any(np.diff(tracked[inside]) <= 0):
        raise measure.MeasureError("the tracking run does not rise steadily across the gate's fall")
    if not tracked[inside][0] < held < tracked[inside][-1]:
        raise measure.MeasureError(f"the held {held * 1e3:.2f} mV lies outside the tracked ramp around the fall")
    return float(np.interp(held, tracked[inside], track_time[inside])) - fall


def aperture_s(folder, temp_c, vdd, gain, fall_s, gate):
    """Run the opening and the tracking ramp about the gate's fall, and read the aperture."""
    runs = []
    for opens in (True, False):
        deck = write_aperture_deck(folder, temp_c, fall_s, opens, gate)
        spice.run(deck)
        wave = measure.read_wrdata(deck.with_suffix(".txt"), ["held", "ck"])
        runs.append((wave["time"], wave["held"], wave["ck"]))
    return read_aperture_s(runs[0], runs[1], vdd, gain)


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
