"""Fine DAC errors on a change of code, a one-off kick and the mean error of a code toggled every period."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ikadem.measure import MeasureError

from .ring_table import FINE_CODES

UI_S = 312.5e-12
PERIOD_UI = 16
UNIT_CODES = 32                          # one thermometer cell, bits 5 to 7
HEADER = "# boundary toggled_lsb kick_up_lsb_ns kick_down_lsb_ns"


@dataclass(frozen=True)
class Boundary:
    """One measured boundary, between code and code + 1. Positive values make the ring faster."""
    code: int
    toggled_lsb: float                   # mean error with the code toggled every ring period
    kick_up_lsb_s: float                 # excess charge of code -> code + 1 over an ideal step, in LSB times seconds
    kick_down_lsb_s: float               # and of code + 1 -> code


def is_unit_boundary(code):
    """A boundary where a thermometer cell switches (31/32, 63/64 and so on)."""
    return code % UNIT_CODES == UNIT_CODES - 1


def check_code(code, name):
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not 0 <= code < FINE_CODES:
        raise MeasureError(f"the {name} code must be a whole number from 0 to {FINE_CODES - 1}, got {code!r}")
    return int(code)


def check_fraction(lsb_fraction):
    if not (isinstance(lsb_fraction, (int, float, np.number)) and math.isfinite(lsb_fraction) and lsb_fraction > 0):
        raise MeasureError(f"the fine LSB must be a positive fraction of the ring frequency, got {lsb_fraction!r}")
    return float(lsb_fraction)


class FineDynamics:
    def __init__(self, boundaries):
        boundaries = list(boundaries)
        if not boundaries:
            raise MeasureError("the fine DAC dynamics need at least one boundary")
        for boundary in boundaries:
            if not isinstance(boundary, Boundary):
                raise MeasureError(f"a boundary must be a Boundary, not {type(boundary).__name__}")
            code = boundary.code
            if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) \
                    or not 0 <= code < FINE_CODES - 1:
                raise MeasureError(f"boundary {code!r} is not a whole number from 0 to {FINE_CODES - 2}")
            values = (boundary.toggled_lsb, boundary.kick_up_lsb_s, boundary.kick_down_lsb_s)
            if not all(isinstance(value, (int, float, np.number)) and math.isfinite(value) for value in values):
                raise MeasureError(f"boundary {code} holds a value that is not a finite number: {values}")
        codes = [boundary.code for boundary in boundaries]
        if len(set(codes)) != len(codes):
            raise MeasureError(f"boundaries must be distinct, got {sorted(codes)}")
        self.boundaries = sorted(boundaries, key=lambda boundary: boundary.code)
        self.codes = np.array([boundary.code for boundary in self.boundaries], dtype=float)
        self.toggled = np.array([boundary.toggled_lsb for boundary in self.boundaries], dtype=float)
        self.kicking = [boundary for boundary in self.boundaries if is_unit_boundary(boundary.code)]

    @classmethod
    def ideal(cls):
        return cls([Boundary(UNIT_CODES - 1, 0.0, 0.0, 0.0)])

    # ERRORS AT A BOUNDARY
    def toggled_lsb(self, code):
        """Toggled error at boundary code, linear between the measured boundaries and held beyond the ends."""
        if not 0 <= check_code(code, "boundary") < FINE_CODES - 1:
            raise MeasureError(f"boundary {code} is not between two fine codes")
        return float(np.interp(code, self.codes, self.toggled))

    def kick_lsb_s(self, code_from, code_to):
        """Excess charge of one change of code, from the nearest measured thermometer boundary (the lower on a tie)."""
        code_from, code_to = check_code(code_from, "starting"), check_code(code_to, "new")
        if code_from == code_to:
            return 0.0
        if abs(code_to - code_from) != 1:
            raise MeasureError(f"a kick is known only for a change of one code, not {code_from} to {code_to}")
        boundary = min(code_from, code_to)
        if not is_unit_boundary(boundary):
            return 0.0
        if not self.kicking:
            raise MeasureError(f"no thermometer boundary was measured, so the kick at {boundary}/{boundary + 1} "
                               "is unknown")
        nearest = min(self.kicking, key=lambda measured: (abs(measured.code - boundary), measured.code))
        return nearest.kick_up_lsb_s if code_to > code_from else nearest.kick_down_lsb_s

    # PHASE
    def change_ui(self, code_from, code_to, lsb_fraction, period_ui=PERIOD_UI):
        """Phase advance of one change of code, in UI, positive when the ring gains.

        The kick is taken whole, and the toggled error less the mean of the boundary's two kicks is shared
        out over the changes. A code toggled every period then gains exactly the toggled error's phase
        per pair of changes."""
        lsb_fraction = check_fraction(lsb_fraction)
        if not (isinstance(period_ui, (int, float, np.number)) and math.isfinite(period_ui) and period_ui > 0):
            raise MeasureError(f"the ring period must be a positive number of UI, got {period_ui!r}")
        kick = self.kick_lsb_s(code_from, code_to)
        if code_from == code_to:
            return 0.0
        boundary = min(code_from, code_to)
        kicks = self.kick_lsb_s(boundary, boundary + 1) + self.kick_lsb_s(boundary + 1, boundary)
        residual = self.toggled_lsb(boundary) - kicks / (2 * period_ui * UI_S)
        return kick * lsb_fraction / UI_S + residual * lsb_fraction * period_ui

    def move_ui(self, code_from, code_to, lsb_fraction, period_ui=PERIOD_UI):
        """Phase advance of a change by any number of codes, as the sum of its single-code changes.

        A first-order modulator can step two codes at once when its word crosses a whole code, which the
        DAC deck never measured, so each boundary crossed gives its own change."""
        code_from, code_to = check_code(code_from, "starting"), check_code(code_to, "new")
        check_fraction(lsb_fraction)
        direction = 1 if code_to > code_from else -1
        return float(sum(self.change_ui(code, code + direction, lsb_fraction, period_ui)
                         for code in range(code_from, code_to, direction)))

    # TABLE FILE
    @classmethod
    def read(cls, path):
        """A table under HEADER, kicks in LSB ns. A generated file may carry comment lines above the header."""
        path = Path(path)
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error.strerror}") from None

        # HEADER
        top = 0
        while top < len(lines) and lines[top].startswith("#"):
            top += 1
        if top == 0 or lines[top - 1].strip() != HEADER:
            raise MeasureError(f"{path}:{max(top, 1)}: the table must open with '{HEADER}'")
        if top > 1 and "generated" not in lines[0].lower():
            raise MeasureError(f"{path}:1: only a generated file may carry comment lines above the header")

        # ROWS
        boundaries, seen = [], {}
        for number, line in enumerate(lines[top:], top + 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 4:
                raise MeasureError(f"{path}:{number}: expected four fields, got {len(fields)}: {line[:60]!r}")
            try:
                code = int(fields[0])
                toggled, up_ns, down_ns = (float(field) for field in fields[1:])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a boundary and three numbers: {line[:60]!r}") from None
            if not 0 <= code < FINE_CODES - 1:
                raise MeasureError(f"{path}:{number}: boundary {code} is outside 0 to {FINE_CODES - 2}")
            if not all(math.isfinite(value) for value in (toggled, up_ns, down_ns)):
                raise MeasureError(f"{path}:{number}: a value is not finite: {line[:60]!r}")
            if code in seen:
                raise MeasureError(f"{path}:{number}: boundary {code} repeats line {seen[code]}")
            seen[code] = number
            boundaries.append(Boundary(code, toggled, up_ns * 1e-9, down_ns * 1e-9))
        if not boundaries:
            raise MeasureError(f"{path}: the table has no boundary")
        return cls(boundaries)

    def write(self, path, generated_by=None):
        lines = [f"# Generated by {generated_by}; do not edit."] if generated_by else []
        lines.append(HEADER)
        for boundary in self.boundaries:
            lines.append(f"{boundary.code:d} {boundary.toggled_lsb:.9g} {boundary.kick_up_lsb_s * 1e9:.9g} "
                         f"{boundary.kick_down_lsb_s * 1e9:.9g}")
        Path(path).write_text("\n".join(lines) + "\n")
