import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ikadem import measure, spice
from model.ring_table import FINE_CODES, FINE_MID, RingTable

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"

UI_S = 312.5e-12
PERIOD_S = 16 * UI_S
CODE_OHM = 1e3
DRIVER_OHM = 1e3
# The ring period carries a time-step error of about 260 ppm per unit of trtol in this deck (1650 ppm long at
# the default of 7, slow corner). 0.7 lies within 130 ppm of 0.2 at a third of its cost (212 against 629 CPU s
# a run). trtol leaves the operating point alone, which fails at reltol 1e-4.
TRTOL = 0.7
RESET_END_S = 1e-9
THERMO_TC = 1e-3             # per kelvin, bench thermometer only
THERMO_NOMINAL_C = 27.0      # ngspice tnom

# STOP RULE
SKIP_PERIODS = 2
WINDOW_PERIODS = 2
SETTLED_PPM = 20.0
MAX_PERIODS = 40
# A quick run (default trtol, no settling test) is good to about 0.2% and costs a fraction of a settled one.
QUICK_PERIODS = 4
POLL_S = 0.2

# TABLE
TABLE_COARSE = (0, 32, 63)
NOMINAL_FINE_PPM = 210.0     # first ring at typical, 5.38% over 256 codes

# CHANNEL TAPS
# Data channel k is clocked by second-bank tap 2k + 10 (mod 32), and E0 and E1 by taps 25 and 9,
# as in spice/lane.sp. The retimer takes taps 2, 18 and 26.
STRONGARM_TAPS = [10, 12, 14, 16, 18, 20, 22, 24, 26, 28, 30, 0, 2, 4, 6, 8, 25, 9]
RETIMER_TAPS = (2, 18, 26)
DATA_CHANNELS = 16
EDGE_POSITIONS_UI = (7.5, 15.5)


class ClockPathError(RuntimeError):
    """A clock-path run that failed, did not settle or gave no usable edges."""


# MEASUREMENT

def ring_edges_s(time_s, plus, minus):
    """Rising zero crossings of the differential tap ph0 - ph16, one a period."""
    return measure.crossings(time_s, np.asarray(plus, float) - np.asarray(minus, float), 0.0, rising=True)


def read_ring_edges(path):
    wave = measure.read_wrdata(path, ["ph0", "ph16"])
    return ring_edges_s(wave["time"], wave["ph0"], wave["ph16"])


def reset_release_s(time_s, ring_rst, vdd):
    """The last fall of the ring's reset through vdd/2, where the ring starts its single wavefront."""
    falls = measure.crossings(time_s, ring_rst, vdd / 2, rising=False)
    if falls.size == 0:
        raise ClockPathError("the ring's reset never fell through vdd/2")
    return float(falls[-1])


def thermometer_c(volts):
    """Temperature read from the bench thermometer (1 mA into 1 kohm with a linear coefficient)."""
    return THERMO_NOMINAL_C + (volts - 1) / THERMO_TC


def settled_period(periods_s, window=WINDOW_PERIODS, tolerance_ppm=SETTLED_PPM, skip=SKIP_PERIODS):
    """Mean period of the first window that agrees with the window before it within tolerance_ppm.

    Returns (period, periods used), or None while no two successive windows agree.
    """
    periods = np.asarray(periods_s, float)
    if periods.ndim != 1 or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ClockPathError("ring periods must be positive and finite")
    periods = periods[skip:]
    count = periods.size // window
    means = periods[:count * window].reshape(count, window).mean(axis=1)
    for index in range(1, count):
        if abs(means[index] / means[index - 1] - 1) * 1e6 <= tolerance_ppm:
            return float(means[index]), skip + (index + 1) * window
    return None


def quick_period(periods_s, count=QUICK_PERIODS, skip=SKIP_PERIODS):
    """Mean of the last count periods once skip + count have been seen, with no settling test; else None."""
    periods = np.asarray(periods_s, float)
    if periods.size < skip + count:
        return None
    return float(np.mean(periods[-count:])), periods.size


def instants_from_gates(time_s, gates, period_s, vdd, start_s):
    """Falling vdd/2 crossing of each switch gate (ck0 to ck17) in the period after start_s, against the data grid.

    The grid origin is placed so that data channel k sits at k UI on average over the 16 data channels,
    with the UI taken as a sixteenth of the ring's own period. Edge channels should read 7.5 and 15.5 UI.
    Also returns the origin itself, the time at which D0 samples in that period.
    """
    if len(gates) != 18:
        raise ClockPathError(f"expected 18 switch gates, got {len(gates)}")
    unit = period_s / 16
    falls = []
    for k, values in enumerate(gates):
        edges = measure.crossings(time_s, values, vdd / 2, rising=False)
        edges = edges[edges >= start_s]
        if edges.size == 0:
            raise ClockPathError(f"gate ck{k} has no sampling edge after {start_s * 1e9:.3f} ns")
        falls.append(edges[0])
    falls = np.array(falls)
    nominal = np.concatenate([np.arange(DATA_CHANNELS), EDGE_POSITIONS_UI]) * unit
    # Fold each edge into the period that starts at D0's edge before taking the grid origin.
    folded = falls[0] + np.mod(falls - falls[0] - nominal + period_s / 2, period_s) - period_s / 2 + nominal
    origin = np.mean(folded[:DATA_CHANNELS] - nominal[:DATA_CHANNELS])
    return folded - origin, float(origin)


# SAMPLING GRID

GRID_UI = np.concatenate([np.arange(DATA_CHANNELS), EDGE_POSITIONS_UI])
GATE_WAVES = ["thermo", "ring_rst"] + [f"ck{k}" for k in range(len(GRID_UI))]


def read_gate_waves(path):
    """The thermometer, the ring's reset and the 18 switch gates from a wrdata file, in that order."""
    return measure.read_wrdata(path, GATE_WAVES)


def gate_falls_s(time_s, gates, level, start_s, stop_s):
    """Falling crossings of each switch gate through level between start_s and stop_s, one array a channel."""
    if len(gates) != len(GRID_UI):
        raise ClockPathError(f"expected {len(GRID_UI)} switch gates, got {len(gates)}")
    falls = []
    for values in gates:
        edges = measure.crossings(time_s, values, level, rising=False)
        falls.append(edges[(edges >= start_s) & (edges <= stop_s)])
    return falls


def grid_errors_s(falls):
    """Each channel's error against the ideal grid in every period between two falls of D0's gate.

    Data channel k belongs at k UI after D0 and the edge channels at 7.5 and 15.5 UI, with the UI taken
    as a sixteenth of that period's own length. Each period gets its own offset, the mean of its 18
    errors. The local UI keeps the ring's settling drift out of the errors, because a ring that is
    still slowing down stretches the later taps of a period against a UI averaged over several.
    A channel's fall is the one nearest its place, so a gate that lands whole UI away reads as that error.
    Returns (errors in s with one row a period and one column a channel, the periods in s).
    """
    if len(falls) != len(GRID_UI):
        raise ClockPathError(f"expected {len(GRID_UI)} switch gates, got {len(falls)}")
    falls = [np.asarray(each, float) for each in falls]
    empty = [f"ck{k}" for k, each in enumerate(falls) if each.size == 0]
    if empty:
        raise ClockPathError(f"no sampling edge on {', '.join(empty)}")
    reference = falls[0]
    if reference.size < 2:
        raise ClockPathError("D0's gate falls fewer than twice, so no whole period was measured")
    periods = np.diff(reference)
    rows = []
    for start, period in zip(reference[:-1], periods):
        places = start + GRID_UI * period / 16
        row = np.array([each[np.argmin(np.abs(each - place))] - place for each, place in zip(falls, places)])
        lost = np.nonzero(np.abs(row) > period / 2)[0]
        if lost.size:
            raise ClockPathError(f"ck{lost[0]} has no sampling edge within half a period of its place "
                                 f"in the period from {start * 1e9:.3f} ns")
        rows.append(row - row.mean())
    return np.array(rows), periods


def grid_figures_ui(errors_s, periods_s):
    """Worst error of any channel against the grid, and worst difference of an edge channel's error from a data channel's, in UI."""
    errors = np.asarray(errors_s, float)
    periods = np.asarray(periods_s, float)
    if errors.ndim != 2 or errors.shape[1] != len(GRID_UI) or errors.shape[0] == 0 or periods.shape != errors.shape[:1] \
            or not np.all(np.isfinite(errors)) or not np.all(periods > 0):
        raise ClockPathError(f"grid errors need one row of {len(GRID_UI)} finite values for each positive period, "
                             f"got shapes {errors.shape} and {periods.shape}")
    errors = errors / (periods[:, None] / 16)
    edge = errors[:, DATA_CHANNELS:, None]
    data = errors[:, None, :DATA_CHANNELS]
    return float(np.max(np.abs(errors))), float(np.max(np.abs(edge - data)))


# RUNS

OP_FAILED = "initial timepoint"


def reset_nodeset(vdd):
    """The ring's taps and reset as ring_guard holds them, outp low and outn high in every stage.

    Without it gmin stepping fails at every corner and source stepping at ss and -40 C in some decks
    (with mismatch, or with the pads left out); with it the operating point converges in about 500 iterations.
    """
    taps = [f"v(xclocks.ph{k})={0 if k < 16 else vdd:g}" for k in range(32)]
    return [f".nodeset v(ring_rst)={vdd:g} " + " ".join(taps)]


class Run:
    """One clock-path deck in its own folder, driven through ngspice's pipe mode until the ring has settled."""

    def __init__(self, folder, deck, vdd, temp_c, quick=False):
        self.quick = quick
        self.folder = Path(folder)
        self.deck = Path(deck)
        self.vdd = vdd
        self.temp_c = temp_c
        self.period_s = None
        self.periods_s = None
        self.instants_s = None
        self.origin_s = None
        self.release_s = None
        self.cpu_s = 0.0

    def _send(self, process, *commands):
        process.stdin.write("".join(command + "\n" for command in commands))
        process.stdin.flush()

    def _alive(self, process):
        # Ask without reaping, so that os.wait4 can still collect the run's CPU time.
        return os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is None

    def _wait_for(self, process, marker):
        while not marker.exists():
            if not self._alive(process):
                raise ClockPathError(f"ngspice stopped early on {self.deck}; see {self.folder / 'run.log'}")
            time.sleep(POLL_S)


    def execute(self):
        """Run the deck; a run whose operating point fails is run once more from the ring's reset state."""
        try:
            return self._execute()
        except (ClockPathError, measure.MeasureError):
            if OP_FAILED not in (self.folder / "run.log").read_text():
                raise
        failed_cpu_s = self.cpu_s
        text = self.deck.read_text()
        self.deck.write_text(text.replace("\n.end\n", "\n" + "\n".join(reset_nodeset(self.vdd)) + "\n.end\n", 1))
        try:
            return self._execute()
        finally:
            self.cpu_s += failed_cpu_s

    def _execute(self):
        for stale in self.folder.glob("*.done"):
            stale.unlink()
        log = open(self.folder / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                   stdout=log, stderr=subprocess.STDOUT, text=True)
        try:
            self._follow(process)
        finally:
            if self._alive(process):
                try:
                    self._send(process, "quit")
                except BrokenPipeError:
                    pass
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            self.cpu_s = usage.ru_utime + usage.ru_stime
            log.close()
        text = (self.folder / "run.log").read_text()
        found = spice.ERROR.search(text)
        if process.returncode != 0 or found:
            reason = found.group(0) if found else f"exit code {process.returncode}"
            raise ClockPathError(f"ngspice failed on {self.deck}: {reason}; see {self.folder / 'run.log'}")
        return self

    def _follow(self, process):
        limit_s = RESET_END_S + (MAX_PERIODS + 2) * PERIOD_S * 2
        stop_s = RESET_END_S + (SKIP_PERIODS + 2 * WINDOW_PERIODS + 1) * PERIOD_S
        self._send(process, f"stop when time > {stop_s:.6g}", f"tran 2p {limit_s:.6g} 0 50p")
        counted = 0
        for chunk in range(MAX_PERIODS):
            marker = self.folder / f"chunk{chunk}.done"
            self._send(process, "wrdata ring.txt v(xclocks.ph0) v(xclocks.ph16)", f"shell touch {marker.name}")
            self._wait_for(process, marker)
            edges = read_ring_edges(self.folder / "ring.txt")
            periods = np.diff(edges)
            if periods.size < 2:
                raise ClockPathError(f"the ring gave {edges.size} edges by {stop_s * 1e9:.1f} ns in {self.deck}")
            found = quick_period(periods) if self.quick else settled_period(periods)
            if found:
                break
            if periods.size <= counted:
                raise ClockPathError(f"the ring stopped after {edges[-1] * 1e9:.1f} ns in {self.deck}")
            counted = periods.size
            if periods.size >= MAX_PERIODS:
                raise ClockPathError(f"ring period not settled to {SETTLED_PPM:g} ppm within {MAX_PERIODS} periods "
                                     f"(last windows {self._window_report(periods)}) in {self.deck}")
            # The next breakpoint is a window of the ring's own periods ahead, so a slow ring gets its full count.
            stop_s = edges[-1] + (WINDOW_PERIODS + 0.5) * float(np.median(periods[-WINDOW_PERIODS:]))
            self._send(process, "delete all", f"stop when time > {stop_s:.6g}", "resume")
        self.period_s, used = found
        self.periods_s = periods[:used]
        start_s = edges[used - WINDOW_PERIODS]
        gates = " ".join(f"v(ck{k})" for k in range(18))
        marker = self.folder / "gates.done"
        self._send(process, f"wrdata gates.txt v(thermo) v(ring_rst) {gates}", f"shell touch {marker.name}")
        self._wait_for(process, marker)
        self._send(process, "quit")
        wave = measure.read_wrdata(self.folder / "gates.txt", ["thermo", "ring_rst"] + [f"ck{k}" for k in range(18)])
        self._check_temperature(wave["thermo"][0])
        self.release_s = reset_release_s(wave["time"], wave["ring_rst"], self.vdd)
        self.instants_s, self.origin_s = instants_from_gates(wave["time"], [wave[f"ck{k}"] for k in range(18)], self.period_s,
                                              self.vdd, start_s)

    def _window_report(self, periods):
        tail = periods[-2 * WINDOW_PERIODS:]
        return ", ".join(f"{np.mean(part) * 1e12:.3f} ps" for part in (tail[:WINDOW_PERIODS], tail[WINDOW_PERIODS:]))

    def _check_temperature(self, thermo_volts):
        reading = thermometer_c(thermo_volts)
        if abs(reading - self.temp_c) > 0.5:
            raise ClockPathError(f"{self.deck} ran at {reading:.1f} C, not the {self.temp_c:g} C asked")


# DECK

def _ties(names, bits, rail="vcode"):
    return [f"r{name} {name} {rail if bit else '0'} {CODE_OHM:g}" for name, bit in zip(names, bits)]


def _reset_lines():
    """rst_n and ring_req through driver resistances into ring_guard once the bench lists it, else the lane's direct reset."""
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
    except OSError as error:
        raise ClockPathError(f"cannot read the bench's netlist: {error}") from None
    if ".subckt ring_guard" in netlist:
        return [
            f"vrstn rstn_drive 0 pwl(0 0 {RESET_END_S:.4g} 0 {RESET_END_S + 50e-12:.4g} {{vdd}})",
            f"rrstn rstn_drive rst_n {DRIVER_OHM:g}",
            f"rreq ring_req 0 {DRIVER_OHM:g}",
            "xguard cb0 cb6 cb12 rst_n ring_req ring_rst mode_flag vdd 0 ring_guard",
            "xflag mode_flag 0 cap_cmim w=2u l=2u   ; 6 fF, the logic's input",
        ]
    return [
        f"vrst rst_drive 0 pwl(0 {{vdd}} {RESET_END_S:.4g} {{vdd}} {RESET_END_S + 50e-12:.4g} 0)",
        f"rrst rst_drive ring_rst {DRIVER_OHM:g}",
    ]


def write_deck(folder, coarse, fine, temp_c=None, quick=False, pads=True, control=None, extra=()):
    """The lane's clock path with the lane's own clock loads, at one code and optionally its own temperature.

    extra lines (a nodeset, say) go after the netlist, and control, a list of lines, is run as the deck's
    .control section for a batch run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ck = " ".join(f"ck{k}" for k in range(18))
    cb = " ".join(f"cb{p}" for p in range(32))
    codes = " ".join([f"coarse{i}" for i in range(6)] + [f"fine{i}" for i in range(8)])
    lines = [
        f"clock path at coarse {coarse} fine {fine}",
        *spice.header_lines(),
        *([f".temp {temp_c:g}"] if temp_c is not None else []),
        f".include {SPICE}/ring.sp",
        f".include {SPICE}/clocks.sp",
        "",
        "* SUPPLIES AND CODES",
        "* The hold nodes float between samples, so the operating point at -40 C needs a path to ground.",
        ".option rshunt=1e12" + ("" if quick else f" trtol={TRTOL:g}"),
        "vdd vdd 0 {vdd}",
        "vcode vcode 0 {vdd}",
        "iiref 0 iref {iref}",
        *_ties([f"coarse{i}" for i in range(6)], [coarse >> i & 1 for i in range(6)]),
        *_ties([f"fine{i}" for i in range(8)], [fine >> i & 1 for i in range(8)]),
        *_reset_lines(),
        "",
        "* THERMOMETER",
        "* A bare resistor reads the simulator's temperature, to prove that the .temp above took effect.",
        "ithermo 0 thermo 1m",
        f"rthermo thermo 0 1k tc1={THERMO_TC:g}",
        "",
        "* BIAS AND IDLE PUMP",
        "xbias iref " + " ".join(f"ich{k}" for k in range(18)) + " iring icp vdd 0 bias",
        *[f"xamp{k} ich{k} ich{k} vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8   ; the amplifier's bias diode" for k in range(18)],
        "xcp 0 0 iprop icp vdd 0 cp",
        "",
        "* CLOCKS",
        f"xclocks {codes} iprop iring ring_rst {ck} {cb} clk200 vdd 0 clocks",
        "xclk200 clk200 0 cap_cmim w=3.65u l=3.65u   ; 20 fF, the logic's clock input and wire",
        "",
        "* SAMPLERS",
        *([] if not pads else ["xpadp rxp inp vdd 0 pad_esd", "xpadn rxn inn vdd 0 pad_esd"]),
        "xterm inp inn vdd 0 term",
        "xsampler inp inn " + ck + " " + " ".join(f"hp{k}" for k in range(18)) + " " + " ".join(f"hn{k}" for k in range(18)) + " 0 sampler_array",
        *[f"xhp{k} hp{k} 0 cap_cmim w=3.3u l=3.3u   ; 16 fF, amplifier input and wire" for k in range(18)],
        *[f"xhn{k} hn{k} 0 cap_cmim w=3.3u l=3.3u" for k in range(18)],
        "",
        "* STRONGARM CLOCK INPUTS",
        *[line for k, tap in enumerate(STRONGARM_TAPS) for line in _strongarm_clock(k, tap)],
        "",
        "* RETIMER CLOCK INPUTS",
        *[line for index, tap in enumerate(RETIMER_TAPS) for line in _retimer_clock(index, tap)],
        "",
        "* SECOND BANK PADDING",
        *_padding_lines(),
        "",
        ".save v(xclocks.ph0) v(xclocks.ph16) v(thermo) v(ring_rst) " + " ".join(f"v(ck{k})" for k in range(18)),
        *extra,
        *([".control", *control, ".endc"] if control else []),
        ".end",
    ]
    path = folder / "clock.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def _strongarm_clock(k, tap):
    """The StrongARM's clock inverter with the gates that clkb drives, sized as in spice/strongarm.sp."""
    return [
        f"xsackp{k} clkb{k} cb{tap} vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1",
        f"xsackn{k} clkb{k} cb{tap} 0 0 sg13_lv_nmos w=15u l=0.13u ng=6",
        f"xsatail{k} vdd clkb{k} vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6   ; tail switch",
        f"xsarf{k} 0 clkb{k} 0 0 sg13_lv_nmos w=0.45u l=0.13u ng=1 m=2     ; resets of fn and fp",
        f"xsaro{k} 0 clkb{k} 0 0 sg13_lv_nmos w=0.36u l=0.13u ng=1 m=2     ; resets of on and op",
        f"xsacn{k} clkb{k} 0 cap_cmim w=1.15u l=1.15u m=2                   ; kickback capacitors to the inputs",
    ]


def _retimer_clock(index, tap):
    """One retimer clock input: its two inverters, sized as in spice/retimer.sp, into the flip-flops' clock gates."""
    return [
        f"xrtkp{index} rtkb{index} cb{tap} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
        f"xrtkn{index} rtkb{index} cb{tap} 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1",
        f"xrtdp{index} rtck{index} rtkb{index} vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2",
        f"xrtdn{index} rtck{index} rtkb{index} 0 0 sg13_lv_nmos w=2u l=0.13u ng=1",
        f"xrtff{index} rtck{index} 0 cap_cmim w=4.8u l=4.8u   ; 35 fF, the most flip-flops on one clock",
    ]


def _padding_lines():
    """The lane's own padding, copied from spice/lane.sp so that the two cannot drift apart."""
    lines = []
    for line in (SPICE / "lane.sp").read_text().splitlines():
        if line.startswith(("xpsa", "xprt")):
            lines.append(line.replace(" vss ", " 0 "))
    if not lines:
        raise ClockPathError("spice/lane.sp has no second bank padding (xpsa, xprt lines)")
    return lines


def run_decks(jobs, parallel):
    """Run each (folder, deck, vdd, temp_c) as its own ngspice process, up to parallel at once."""
    if parallel < 1:
        raise ClockPathError(f"parallel must be at least 1, got {parallel}")
    runs = [Run(*job) for job in jobs]
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        failures = []
        for run, future in [(run, pool.submit(run.execute)) for run in runs]:
            try:
                future.result()
            except (ClockPathError, measure.MeasureError) as error:
                failures.append(str(error))
    if failures:
        raise ClockPathError("; ".join(failures))
    return runs


# TABLE

def fit_coarse(codes, frequencies_hz):
    """Power law f = a (c + c0)^p through the runs at fine mid code, least squares in log f.

    Frequency grows about as a power of the ring current, which is linear in the coarse code.
    Returns (a, c0, p).
    """
    codes = np.asarray(codes, float)
    frequencies_hz = np.asarray(frequencies_hz, float)
    if codes.size < 3 or codes.shape != frequencies_hz.shape:
        raise ClockPathError("the coarse fit needs at least three codes, each with one frequency")
    if np.any(frequencies_hz <= 0) or np.any(np.diff(frequencies_hz[np.argsort(codes)]) <= 0):
        raise ClockPathError(f"ring frequency does not rise with coarse code: {frequencies_hz}")

    def residual(x):
        return x[0] + x[2] * np.log(codes + np.exp(x[1])) - np.log(frequencies_hz)

    start = np.array([np.log(frequencies_hz.mean()) - 0.6 * np.log(codes.mean() + 64), np.log(64.0), 0.6])
    fit = least_squares(residual, start, x_scale=[1, 1, 0.1], xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not fit.success:
        raise ClockPathError(f"the coarse fit did not converge: {fit.message}")
    return float(np.exp(fit.x[0])), float(np.exp(fit.x[1])), float(fit.x[2])


def coarse_frequencies_hz(codes, frequencies_hz):
    """Frequency at fine mid code for every coarse code, from the power-law fit."""
    a, c0, power = fit_coarse(codes, frequencies_hz)
    return a * (np.arange(64) + c0) ** power


# INTERFACE

_spent = {"cpu_s": 0.0}


def cpu_seconds():
    """CPU seconds of every clock-path run made by this process."""
    return _spent["cpu_s"]


def _corner():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise ClockPathError("SIGNOFF_VDD and SIGNOFF_TEMP must be set: run this through signoff") from None


def _run_points(folder, points, parallel, quick=False, pads=True):
    """points: [(temp_c, coarse, fine)]; returns {point: Run}."""
    vdd, _ = _corner()
    jobs = []
    for temp_c, coarse, fine in points:
        place = Path(folder) / f"clock_t{temp_c:g}_c{coarse}_f{fine}{'_quick' if quick else ''}"
        jobs.append((place, write_deck(place, coarse, fine, temp_c, quick, pads), vdd, temp_c, quick))
    runs = run_decks(jobs, parallel)
    _spent["cpu_s"] += sum(run.cpu_s for run in runs)
    return dict(zip(points, runs))


def quick_coarse_hz(folder, temp_c, codes=TABLE_COARSE, parallel=4, pads=True):
    """Frequency at fine mid for all 64 coarse codes, from the power-law fit through quick runs at the given codes."""
    codes = sorted({int(code) for code in codes})
    if len(codes) < 3 or codes[0] < 0 or codes[-1] > 63:
        raise ClockPathError(f"the table needs at least three coarse codes from 0 to 63, got {codes}")
    temp_c = float(temp_c)
    shape = _run_points(folder, [(temp_c, code, FINE_MID) for code in codes], parallel, quick=True, pads=pads)
    return coarse_frequencies_hz(codes, [1 / shape[(temp_c, code, FINE_MID)].period_s for code in codes])


def local_table(folder, temp_c, fine_per_coarse, codes=TABLE_COARSE, parallel=4):
    """A RingTable exact about the code nearest 200 MHz, its settled anchor run there, and that coarse code.

    fine_per_coarse is a function of the coarse code that gives one fine LSB in coarse steps (the DAC deck).
    Quick runs at coarse 0, 32 and 63 give the shape and pick the code nearest 200 MHz. Quick runs at that
    code and either side of it give the local coarse steps as ratios, whose time-step error cancels, and a
    settled run at it fixes the scale. The fine step is the local coarse step times the DAC's share. A
    power law through 0, 32 and 63 alone missed the step next to the anchor by 1000 ppm at typical.
    """
    every = quick_coarse_hz(Path(folder) / "shape", temp_c, codes, parallel)
    centre = int(min(max(np.argmin(np.abs(every - 1 / PERIOD_S)), 1), 62))
    temp_c = float(temp_c)
    local = [(temp_c, code, FINE_MID) for code in (centre - 1, centre, centre + 1)]
    with ThreadPoolExecutor(2) as pool:
        quick_job = pool.submit(_run_points, folder, local, parallel, True)
        anchor = _run_points(folder, [(temp_c, centre, FINE_MID)], 1)[(temp_c, centre, FINE_MID)]
        quick = quick_job.result()
    periods = [quick[(temp_c, code, FINE_MID)].period_s for code in (centre - 1, centre, centre + 1)]
    table = table_about(every, centre, anchor.period_s, periods, fine_per_coarse(centre))
    return table, anchor, centre


def table_about(every_hz, centre, anchor_period_s, quick_periods_s, fine_per_coarse):
    """RingTable from the fitted shape, rescaled to a settled period at centre, with centre - 1 and centre + 1
    set by the quick runs' period ratios and the fine step from the local coarse step and the DAC's share."""
    every = np.asarray(every_hz, float)
    quick = np.asarray(quick_periods_s, float)
    if every.shape != (64,) or not 1 <= centre <= 62:
        raise ClockPathError(f"a local table needs 64 fitted codes and a centre from 1 to 62, got {every.shape} and {centre}")
    if quick.shape != (3,) or not np.all(np.isfinite(quick)) or np.any(quick <= 0) or not anchor_period_s > 0:
        raise ClockPathError("a local table needs a positive settled period and three positive quick periods")
    if not 0 < fine_per_coarse < 1:
        raise ClockPathError(f"one fine LSB must be a share of a coarse step, got {fine_per_coarse}")
    every = every / every[centre] / anchor_period_s
    every[centre - 1:centre + 2] = quick[1] / quick / anchor_period_s
    if not np.all(np.diff(every) > 0):
        raise ClockPathError(f"the ring table does not rise with code about coarse {centre}: {every[centre - 2:centre + 3]}")
    step_ppm = float(np.log(every[centre + 1] / every[centre]) * fine_per_coarse * 1e6)
    return RingTable(np.arange(64), every, step_ppm)


def sampling_instants_s(folder, coarse, fine, temp_c=None, parallel=1, quick=False, pads=True):
    """The 18 sampling instants of one period at the given codes, in seconds from the data grid.

    An instant is the falling vdd/2 crossing of a channel's switch gate. Data channel k sits near k UI
    and the edge channels near 7.5 and 15.5 UI. Also returns the period. Without pads the deck finds
    its operating point at ss and -40 C, where the pads' ESD diodes stop it; they carry no clock load.
    """
    _, own_c = _corner()
    point = (own_c if temp_c is None else float(temp_c), int(coarse), int(fine))
    run = _run_points(folder, [point], parallel, quick, pads)[point]
    return run.instants_s, run.period_s


def settled_run(folder, coarse, fine, temp_c=None):
    """One settled run at the given codes: its period, 18 instants against the grid and the grid's origin in time."""
    _, own_c = _corner()
    point = (own_c if temp_c is None else float(temp_c), int(coarse), int(fine))
    return _run_points(folder, [point], 1)[point]


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m model.clock_path", description="ring table and sampling instants from the lane's clock path")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--temp", type=float, help="temperature in C (default: the corner's own)")
    parser.add_argument("--codes", type=int, nargs="+", default=list(TABLE_COARSE), help="coarse codes run at fine mid")
    parser.add_argument("--at", type=int, nargs=2, metavar=("COARSE", "FINE"), help="also a settled run at these codes")
    parser.add_argument("--parallel", type=int, default=4)
    args = parser.parse_args(argv)
    _, own_c = _corner()
    temp_c = own_c if args.temp is None else args.temp
    every = quick_coarse_hz(args.folder, temp_c, args.codes, args.parallel)
    for code in args.codes:
        print(f"ring_mhz_c{code} = {every[code] / 1e6:.4f}")
    if args.at:
        run = settled_run(args.folder, *args.at, temp_c)
        print(f"ring_mhz_at = {1 / run.period_s / 1e6:.5f}")
        for k, instant in enumerate(run.instants_s):
            print(f"instant_ui_{k} = {instant / (run.period_s / 16):.4f}")
    print(f"clock_path_cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    import sys
    try:
        main()
    except (ClockPathError, measure.MeasureError, spice.SimulationError) as error:
        sys.exit(f"clock_path: {error}")
