"""Flex-and-package trace: odd-mode RLGC line, its ladder netlist and its S21."""

import numpy as np
from scipy.optimize import brentq, nnls

LIGHT = 2.998e8

# TRACE
Z_ODD_OHM = 50.0
EPS_EFF = 3.4
LENGTH_M = 0.15
R_DC_OHM_PER_M = 8.0
TAN_DELTA = 0.01
COUPLING = 0.15            # mutual inductance factor between the two lines
LOAD_F_PER_SIDE = 200e-15  # pad plus ESD
LOSS_TARGET_DB = 5.0
LOSS_FREQ_HZ = 1.6e9
SECTIONS = 120

# FIT BANDS
SKIN_CORNERS_HZ = np.logspace(7.5, 10.5, 5)
DIELECTRIC_CORNERS_HZ = np.logspace(8, 11, 4)
FIT_HZ = np.logspace(7, 10.6, 200)


def per_metre(skin_ohm_per_m_rthz):
    velocity = LIGHT / np.sqrt(EPS_EFF)
    return {"l": Z_ODD_OHM / velocity, "c": 1 / (Z_ODD_OHM * velocity), "rs": skin_ohm_per_m_rthz}


def line_s21(freq_hz, skin, length_m=LENGTH_M, load_f=LOAD_F_PER_SIDE, port_ohm=Z_ODD_OHM):
    """Odd-mode S21 of the line from a 50 ohm source into 50 ohm with load_f in parallel."""
    omega = 2 * np.pi * np.asarray(freq_hz, float)
    line = per_metre(skin)
    series = R_DC_OHM_PER_M + skin * np.sqrt(omega / (2 * np.pi)) * (1 + 1j) + 1j * omega * line["l"]
    shunt = omega * line["c"] * TAN_DELTA + 1j * omega * line["c"]
    gamma, zc = np.sqrt(series * shunt), np.sqrt(series / shunt)
    a = np.cosh(gamma * length_m)
    b = zc * np.sinh(gamma * length_m)
    c = np.sinh(gamma * length_m) / zc
    load = 1j * omega * load_f
    return 2 / (a + b * load + b / port_ohm + (c + a * load) * port_ohm + a)


def ladder_s21(freq_hz, skin, sections=SECTIONS, load_f=LOAD_F_PER_SIDE, port_ohm=Z_ODD_OHM, load_ohm=None):
    """Odd-mode S21 of the lumped ladder itself, section by section, with the same ports as line_s21.

    With load_ohm the far end is that resistance instead of port_ohm, and the result is twice the load
    voltage over the source's open-circuit voltage."""
    omega = np.atleast_1d(2 * np.pi * np.asarray(freq_hz, float))
    line = per_metre(skin)
    step = LENGTH_M / sections
    series = R_DC_OHM_PER_M * step + 1j * omega * line["l"] * step
    for r, l in skin_branches(skin):
        series = series + (r * step) * (1j * omega * l * step) / (r * step + 1j * omega * l * step)
    dielectrics = dielectric_branches(line["c"])
    extra_c = sum(c for _, c in dielectrics)
    shunt = 1j * omega * (line["c"] - extra_c) * step
    for r, c in dielectrics:
        shunt = shunt + 1 / (r / step + 1 / (1j * omega * c * step))
    a, b, c, d = np.ones_like(omega, complex), np.zeros_like(omega, complex), np.zeros_like(omega, complex), np.ones_like(omega, complex)
    for _ in range(sections):
        b, d = a * series + b, c * series + d
        a, b, c, d = a + b * shunt, b, c + d * shunt, d
    load = 1j * omega * load_f
    a, c = a + b * load, c + d * load
    if load_ohm is None:
        return 2 / (a + b / port_ohm + c * port_ohm + d)
    return 2 / (a + b / load_ohm + c * port_ohm + d * port_ohm / load_ohm)


def fit_skin(target_db=LOSS_TARGET_DB):
    """Skin coefficient (ohm/m/sqrt(Hz)) that gives the ladder the target loss at 1.6 GHz."""
    def miss(skin):
        return -20 * np.log10(abs(ladder_s21(LOSS_FREQ_HZ, skin)[0])) - target_db
    return brentq(miss, 1e-4, 0.05)


def skin_branches(skin):
    """Parallel RL branches in series whose sum follows skin*sqrt(f)*(1+j); returns (R, L) per metre."""
    omega = 2 * np.pi * FIT_HZ
    tau = 1 / (2 * np.pi * SKIN_CORNERS_HZ)
    shape = (1j * omega[:, None] * tau) / (1 + 1j * omega[:, None] * tau)
    target = skin * np.sqrt(FIT_HZ) * (1 + 1j)
    weight = 1 / np.abs(target)
    matrix = np.vstack([(shape.real * weight[:, None]), (shape.imag * weight[:, None])])
    resistance, _ = nnls(matrix, np.concatenate([target.real * weight, target.imag * weight]))
    return [(r, r * t) for r, t in zip(resistance, tau) if r > 0]


def dielectric_branches(capacitance):
    """Series RC branches to ground whose conductance follows omega*C*tan(delta); returns (R, C) per metre."""
    omega = 2 * np.pi * FIT_HZ
    tau = 1 / (2 * np.pi * DIELECTRIC_CORNERS_HZ)
    shape = (omega[:, None] * tau) ** 2 / (1 + (omega[:, None] * tau) ** 2)
    target = omega * capacitance * TAN_DELTA
    conductance, _ = nnls(shape / target[:, None], np.ones_like(target))
    return [(1 / g, g * t) for g, t in zip(conductance, tau) if g > 0]


def ladder_netlist(skin, sections=SECTIONS):
    """The coupled ladder as one .subckt, for the file that the channel bench includes."""
    line = per_metre(skin)
    step = LENGTH_M / sections
    self_l = line["l"] / (1 - COUPLING)
    ground_c = line["c"] * (1 - COUPLING) / (1 + COUPLING)
    mutual_c = line["c"] * COUPLING / (1 + COUPLING)
    skins = skin_branches(skin)
    dielectrics = dielectric_branches(line["c"])
    extra_c = sum(c for _, c in dielectrics)
    lines = [".subckt flex_channel inp inn outp outn vss"]
    for index in range(sections):
        for side in "pn":
            head = f"in{side}" if index == 0 else f"{side}{index}"
            tail = f"out{side}" if index == sections - 1 else f"{side}{index + 1}"
            lines.append(f"r{side}{index} {head} {side}{index}a {R_DC_OHM_PER_M * step:.6g}")
            node = f"{side}{index}a"
            for branch, (r, l) in enumerate(skins):
                nxt = f"{side}{index}s{branch}"
                lines.append(f"rs{side}{index}_{branch} {node} {nxt} {r * step:.6g}")
                lines.append(f"ls{side}{index}_{branch} {node} {nxt} {l * step:.6g}")
                node = nxt
            lines.append(f"l{side}{index} {node} {tail} {self_l * step:.6g}")
            lines.append(f"c{side}{index} {tail} vss {max(ground_c - extra_c, 0) * step:.6g}")
            for branch, (r, c) in enumerate(dielectrics):
                lines.append(f"rd{side}{index}_{branch} {tail} {side}{index}d{branch} {r / step:.6g}")
                lines.append(f"cd{side}{index}_{branch} {side}{index}d{branch} vss {c * step:.6g}")
        lines.append(f"k{index} lp{index} ln{index} {COUPLING}")
        lines.append(f"cm{index} {'outp' if index == sections - 1 else f'p{index + 1}'} "
                     f"{'outn' if index == sections - 1 else f'n{index + 1}'} {mutual_c * step:.6g}")
    lines.append(".ends flex_channel")
    return "\n".join(lines) + "\n"
