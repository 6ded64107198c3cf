"""Ring stage noise and edge rate, the pump's vote currents and the ring DAC's fine transfer, from short decks."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ikadem import measure, spice
from ikadem.measure import MeasureError

CODE_OHM = 1e3
TAP_LOAD_F = 18e-15            # three CMOS clock inputs on every tap, as in the ring bench
PUMP_BIAS_A = 2e-6             # the bias block's icp
TEST_CURRENT_A = 100e-9        # into iprop, against one coarse step at the starving node
FINE_PROBE = 64                # fine codes above mid, about two thirds of a coarse step
NOISE_FROM_HZ = 1e6
NOISE_TO_HZ = 1e11
STAGES_PER_PERIOD = 32         # 16 differential stages, each switching twice a period
FINE_BITS = 8
FINE_CODES = 2 ** FINE_BITS
FIGURES = ("vm_v", "onoise_v", "slope_v_per_s", "ip_up_a", "ip_dn_a", "ip_idle_a")


@dataclass
class RingCells:
    crossing_v: float
    noise_v_rms: float
    slope_v_per_s: float
    pump_up_a: float
    pump_dn_a: float
    pump_idle_a: float

    @property
    def stage_jitter_s(self):
        return stage_jitter_s(self.noise_v_rms, self.slope_v_per_s)


def fine_lsb(supply_a):
    """Fine DAC output at every code in LSBs of its own average step, 0 at code 0 and 255 at code 255."""
    supply = np.asarray(supply_a, float)
    if supply.shape != (FINE_CODES,) or not np.all(np.isfinite(supply)):
        raise MeasureError(f"the fine DAC needs {FINE_CODES} finite currents")
    span = supply[-1] - supply[0]
    if not span > 0:
        raise MeasureError("the fine DAC's current does not rise from code 0 to code 255")
    return (supply - supply[0]) / span * (FINE_CODES - 1)


def fine_dnl_lsb(units):
    """Step between neighbouring fine codes less one LSB, the largest in size: -1 or below is not monotonic."""
    steps = np.diff(np.asarray(units, float)) - 1
    return float(steps[np.argmax(np.abs(steps))])


def stage_jitter_s(noise_v_rms, slope_v_per_s):
    """Timing noise of one stage transition: output noise at the crossing over the edge's slope."""
    if not (noise_v_rms > 0 and slope_v_per_s > 0):
        raise MeasureError(f"stage jitter needs positive noise and slope, got {noise_v_rms:g} V and {slope_v_per_s:g} V/s")
    return noise_v_rms / slope_v_per_s


def period_jitter_s(stage_s, stages=STAGES_PER_PERIOD):
    """Uncorrelated stage noise adds in power over the transitions of one period."""
    return stage_s * np.sqrt(stages)


def tracking_periods(period_jitter_ui, step_ui, vote_delay_periods):
    """Periods over which ring jitter accumulates before the loop answers it.

    The loop corrects at most one step a period and needs vote_delay_periods before it starts, so
    jitter builds up over (sigma/step)^2 periods or over the delay, whichever is longer."""
    if not (step_ui > 0 and vote_delay_periods > 0 and period_jitter_ui >= 0):
        raise MeasureError("tracking periods need a positive step and delay")
    return max(vote_delay_periods, (period_jitter_ui / step_ui) ** 2)


def jitter_rms_ui(period_jitter_ui, periods):
    """Accumulated ring jitter, a random walk over the loop's tracking time."""
    return float(period_jitter_ui * np.sqrt(periods))


def code_ties(coarse, fine=None):
    """Codes driven through driver resistors; with no fine code the fine bits follow the swept node count."""
    lines = []
    for index in range(6):
        lines.append(f"vcoarse{index} coarsesrc{index} 0 {'{vdd}' if coarse >> index & 1 else '0'}")
        lines.append(f"rcoarse{index} coarsesrc{index} coarse{index} {CODE_OHM:g}")
    for index in range(FINE_BITS):
        if fine is None:
            bit = f"(floor((v(count)+0.5)/{1 << index}) - 2*floor((v(count)+0.5)/{2 << index}))"
            lines.append(f"bfine{index} finesrc{index} 0 v = vdd*{bit}")
        else:
            lines.append(f"vfine{index} finesrc{index} 0 {'{vdd}' if fine >> index & 1 else '0'}")
        lines.append(f"rfine{index} finesrc{index} fine{index} {CODE_OHM:g}")
    return lines


@dataclass
class FineDac:
    lsb: np.ndarray            # output at every fine code in LSBs of its own average step
    coarse_per_a: float        # coarse steps that one amp into iprop is worth at the starving node
    fine_per_coarse: float     # one fine LSB about mid code, in coarse steps at the starving node


def fine_alters(code):
    """The alter lines that put a fine code on the bench's bit sources, at the supply kept in vdd_keep."""
    return [f"alter vfine{index} dc = {'$vdd_keep' if code >> index & 1 else '0'}" for index in range(FINE_BITS)]


def write_dac_deck(folder, coarse):
    """The ring DAC alone: its fine code set to every value in turn, then a test current into iprop against
    the step to the next coarse code, read at the DAC's own supply and at the starving node."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = " ".join([f"coarse{i}" for i in range(6)] + [f"fine{i}" for i in range(FINE_BITS)])
    step_up = [f"alter vcoarse{index} dc = {'$vdd_keep' if (coarse + 1) >> index & 1 else '0'}" for index in range(6)]
    step_back = [f"alter vcoarse{index} dc = {'$vdd_keep' if coarse >> index & 1 else '0'}" for index in range(6)]
    bits = [f"let bit{index} = floor(code / {1 << index}) - 2 * floor(code / {2 << index})" for index in range(FINE_BITS)]
    lines = [
        f"ring dac fine sweep and pump weight at coarse {coarse}",
        *spice.header_lines(),
        "vdd vdd 0 {vdd}",
        "iiref vdd iref {0.4*iref}",
        *code_ties(coarse, 0),
        "vdacm vdd vdd_dac 0",
        f"xdac {codes} iprop iref istarve vdd_dac 0 ring_dac",
        "itest 0 iprop 0",
        "cprop iprop 0 20f   ; pump output drains, idle",
        # One fine step is about a thousandth of the supply current. At the default reltol of 1e-3
        # a seeded sweep once stopped with the fine reference 4 mV off, a 6 LSB step.
        # A dc sweep over the code failed direct, gmin and source stepping at every code on the steered
        # DAC and fell back to the transient operating point (156 CPU s at typical); an operating point
        # at each code from gmin stepping alone, the direct attempt skipped, takes about a third of it.
        ".option reltol=1e-5 noopiter",
        ".control",
        "set appendwrite",
        "let code = 0",
        "op",
        "let vdd_level = v(vdd)",
        "set vdd_keep = $&vdd_level",
        f"while code < {FINE_CODES}",
        *bits,
        *[f"alter vfine{index} dc = $vdd_keep * bit{index}" for index in range(FINE_BITS)],
        "op",
        "let supply = i(vdacm)",
        "wrdata dac.txt code supply",
        "let code = code + 1",
        "end",
        *fine_alters(FINE_CODES // 2),
        "op",
        "let v_base = v(istarve)",
        "set base_keep = $&v_base",
        f"alter itest dc = {TEST_CURRENT_A:g}",
        "op",
        "let v_test = v(istarve)",
        "set test_keep = $&v_test",
        "alter itest dc = 0",
        *step_up,
        "op",
        "let v_coarse = v(istarve)",
        "set coarse_keep = $&v_coarse",
        "let coarse_fraction = ($test_keep - $base_keep) / ($coarse_keep - $base_keep)",
        "echo coarse_fraction = $&coarse_fraction",
        *step_back,
        *fine_alters(FINE_CODES // 2 + FINE_PROBE),
        "op",
        f"let fine_fraction = (v(istarve) - $base_keep) / ($coarse_keep - $base_keep) / {FINE_PROBE}",
        "echo fine_fraction = $&fine_fraction",
        ".endc",
        ".end",
    ]
    path = folder / "dac.sp"
    path.write_text("\n".join(lines) + "\n")
    (folder / "dac.txt").unlink(missing_ok=True)    # the deck appends a row a code
    return path


DAC_START_NODES = ("vh", "vl", "vbo", "pa", "pb", "fsum", "dump")


def dac_operating_point(folder, coarse, fine):
    """The steered fine DAC's rails and output nodes at its own operating point, alone at the codes and the
    corner, as {node: volts}: the lane starts them there, because from zero its operating point fails at ss."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = " ".join([f"coarse{i}" for i in range(6)] + [f"fine{i}" for i in range(FINE_BITS)])
    lines = [f"ring dac operating point at coarse {coarse} fine {fine}", *spice.header_lines(), "vdd vdd 0 {vdd}",
             "iiref vdd iref {0.4*iref}   ; the bias block hands the ring 20 uA of the bench's 50 uA",
             *code_ties(coarse, fine), f"xdac {codes} iprop iref istarve vdd 0 ring_dac",
             "cprop iprop 0 20f   ; pump output drains, idle", ".control", "op",
             *[f"print v(xdac.{node})" for node in DAC_START_NODES], ".endc", ".end"]
    deck = folder / "dac_start.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = spice.run(deck)
    return {node: measure.read_printed(text, f"v(xdac.{node})", "DAC operating-point deck", 0.0, 1.5)
            for node in DAC_START_NODES}


def read_dac(path):
    """Fine DAC output in LSBs at every code, from the supply current at each code's operating point
    (a row a code: the code and the current, each after its plot's scale)."""
    table = measure.read_wrdata(path, ["code", "supply"])
    if table["code"].size != FINE_CODES or not np.array_equal(table["code"], np.arange(FINE_CODES)):
        raise MeasureError(f"{path}: the sweep does not hold the {FINE_CODES} fine codes")
    return fine_lsb(table["supply"])


def read_fraction(text, name="coarse_fraction"):
    """A share of one coarse step at the starving node, printed by the DAC deck: the test current's or one fine LSB's."""
    return measure.read_printed(text, name, "DAC deck", 0.0, 1.0)


def read_coarse_fraction(text):
    """Share of one coarse step that the test current gives at the starving node."""
    return read_fraction(text, "coarse_fraction")


def fine_dac(folder, coarse):
    """Fine transfer at a coarse code below 63, and the pump's weight against the step to the next code."""
    if not 0 <= coarse < 63:
        raise MeasureError(f"the DAC deck needs a coarse code with one above it, not {coarse}")
    deck = write_dac_deck(folder, coarse)
    text = spice.run(deck)
    return FineDac(read_dac(Path(folder) / "dac.txt"), read_coarse_fraction(text) / TEST_CURRENT_A,
                   read_fraction(text, "fine_fraction"))


def write_deck(folder, coarse, fine):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = " ".join([f"coarse{i}" for i in range(6)] + [f"fine{i}" for i in range(8)])
    lines = [
        f"ring stage noise and pump currents at coarse {coarse} fine {fine}",
        *spice.header_lines(),
        "",
        "* SUPPLY, REFERENCE AND CODES",
        "vdd vdd 0 {vdd}",
        "iiref vdd iref {0.4*iref}   ; the bias block hands the ring 20 uA of the bench's 50 uA",
        *code_ties(coarse, fine),
        f"xdac {codes} iprop iref istarve vdd 0 ring_dac",
        "",
        "* PUMP",
        "vup upsrc 0 0",
        "vdn dnsrc 0 0",
        "rup upsrc up 100",
        "rdn dnsrc dn 100",
        f"ipbias 0 pbias {PUMP_BIAS_A:g}",
        "xcp up dn pump pbias vdd 0 cp",
        "vpump pump iprop 0",
        "",
        "* CROSSING BIAS",
        "* A stage with its inputs on its own outputs sits where a ring's outputs cross.",
        "xref mid_n mid_p mid_p mid_n istarve 0 vdd 0 ring_stage",
        "",
        "* STAGE UNDER TEST",
        "vinp inp 0 0.6 ac 1",
        "vinn inn 0 0.6",
        "xdut inp inn outp outn istarve 0 vdd 0 ring_stage",
        "xnext outp outn nextp nextn istarve 0 vdd 0 ring_stage",
        f"ctapp outp 0 {TAP_LOAD_F:g}",
        f"ctapn outn 0 {TAP_LOAD_F:g}",
        f"cnextp nextp 0 {TAP_LOAD_F:g}",
        f"cnextn nextn 0 {TAP_LOAD_F:g}",
        "",
        "* EDGE CHAIN",
        "* Two stages shape the driven edge before the third, whose output slope is read.",
        "vedge edgesrc 0 pulse(0 {vdd} 0.5n 100p 100p 2.5n 5n)",
        "vedgeb edgesrcb 0 pulse({vdd} 0 0.5n 100p 100p 2.5n 5n)",
        "redge edgesrc c0p 100",
        "redgeb edgesrcb c0n 100",
        "xc1 c0p c0n c1p c1n istarve 0 vdd 0 ring_stage",
        "xc2 c1p c1n c2p c2n istarve 0 vdd 0 ring_stage",
        "xc3 c2p c2n c3p c3n istarve 0 vdd 0 ring_stage",
        "xc4 c3p c3n c4p c4n istarve 0 vdd 0 ring_stage",
        *[f"cc{k}{side} c{k}{side} 0 {TAP_LOAD_F:g}" for k in range(1, 5) for side in "pn"],
        "",
        ".control",
        "op",
        "let vm_v = v(mid_p)",
        "let vdd_level = v(vdd)",
        "set vm_keep = $&vm_v",
        "set vdd_keep = $&vdd_level",
        "echo vm_v = $vm_keep",
        "alter vinp dc = $vm_keep",
        "alter vinn dc = $vm_keep",
        "alter vup dc = $vdd_keep",
        "op",
        "let ip_up_a = i(vpump)",
        "echo ip_up_a = $&ip_up_a",
        "alter vup dc = 0",
        "alter vdn dc = $vdd_keep",
        "op",
        "let ip_dn_a = -i(vpump)",
        "echo ip_dn_a = $&ip_dn_a",
        "alter vdn dc = 0",
        "op",
        "let ip_idle_a = i(vpump)",
        "echo ip_idle_a = $&ip_idle_a",
        f"noise v(outp,outn) vinp dec 20 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}",
        "print onoise_total",
        "let onoise_v = onoise_total",
        "echo onoise_v = $&onoise_v",
        "tran 1p 8n 0 5p",
        "let vd = v(c3p) - v(c3n)",
        "let slope = abs(deriv(vd))",
        "meas tran tcross when vd=0 rise=2",
        "meas tran slope_v_per_s find slope at=tcross",
        "echo slope_v_per_s = $&slope_v_per_s",
        "rusage all",
        ".endc",
        ".end",
    ]
    path = folder / "ring_cells.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_figures(text):
    found = {name: measure.read_printed(text, name, "ring-cell deck") for name in FIGURES}
    cells = RingCells(found["vm_v"], found["onoise_v"], found["slope_v_per_s"],
                      found["ip_up_a"], found["ip_dn_a"], found["ip_idle_a"])
    if not (0.1 < cells.crossing_v < 1.2):
        raise MeasureError(f"the stage's crossing sits at {cells.crossing_v:g} V")
    if not (1e-9 < cells.pump_up_a < 1e-6 and 1e-9 < cells.pump_dn_a < 1e-6):
        raise MeasureError(f"pump vote currents of {cells.pump_up_a:g} and {cells.pump_dn_a:g} A are not nanoamps")
    stage_jitter_s(cells.noise_v_rms, cells.slope_v_per_s)
    return cells


def ring_cells(folder, coarse, fine):
    deck = write_deck(folder, coarse, fine)
    return read_figures(spice.run(deck))


def fine_step_ppm(coarse_hz, coarse, fine_per_coarse):
    """Ring frequency step of one fine LSB: the coarse step from coarse to coarse + 1 times the LSB's share of it."""
    low, high = float(coarse_hz[coarse]), float(coarse_hz[coarse + 1])
    if not high > low > 0:
        raise MeasureError(f"the ring frequency falls from coarse {coarse} to {coarse + 1}")
    return float(np.log(high / low) * fine_per_coarse * 1e6)


def ring_gain_per_a(table, coarse, coarse_per_a):
    """d(ln f)/dI at iprop: the table's step from coarse to coarse + 1, times the share of it one amp gives."""
    low, high = table.frequency_hz(coarse, 128), table.frequency_hz(coarse + 1, 128)
    if not high > low > 0:
        raise MeasureError(f"the ring table falls from coarse {coarse} to {coarse + 1}")
    return float(np.log(high / low) * coarse_per_a)
