"""Ring frequency against coarse and fine code at one corner and one temperature."""

import numpy as np

COARSE_CODES = 64
FINE_CODES = 256
FINE_MID = 128


class RingTableError(ValueError):
    """A ring table that cannot be built or read."""


class RingTable:
    """Frequency at fine mid code for each coarse code, and a fine step that is a fixed fraction of it.

    The fine DAC adds a fixed share of the summed ring current per LSB, so one fine step moves the
    frequency by the same fraction at every coarse code.
    """

    def __init__(self, coarse_codes, frequencies_hz, fine_step_ppm):
        coarse_codes = np.asarray(coarse_codes, dtype=float)
        frequencies_hz = np.asarray(frequencies_hz, dtype=float)
        if coarse_codes.ndim != 1 or coarse_codes.shape != frequencies_hz.shape or coarse_codes.size < 2:
            raise RingTableError("a ring table needs at least two coarse codes, each with one frequency")
        if not np.all(np.isfinite(frequencies_hz)) or np.any(frequencies_hz <= 0):
            raise RingTableError(f"ring frequencies must be positive and finite, got {frequencies_hz}")
        if np.any(np.diff(coarse_codes) <= 0):
            raise RingTableError("coarse codes must rise")
        if not np.all(np.diff(frequencies_hz) > 0):
            raise RingTableError("ring frequency does not rise with coarse code")
        if not fine_step_ppm > 0:
            raise RingTableError(f"the fine step must be positive, got {fine_step_ppm} ppm")
        self.coarse_codes = coarse_codes
        self.frequencies_hz = frequencies_hz
        self.fine_step_ppm = float(fine_step_ppm)

    @classmethod
    def from_points(cls, points, fine_step_ppm):
        """points: {coarse: frequency_hz} at fine mid code."""
        codes = sorted(points)
        return cls(codes, [points[code] for code in codes], fine_step_ppm)

    def scaled(self, factor):
        """The same table with every frequency times factor (a process or temperature spread)."""
        return RingTable(self.coarse_codes, self.frequencies_hz * factor, self.fine_step_ppm)

    def frequency_hz(self, coarse, fine):
        """Ring frequency at a coarse code and a fine code, which may be fractional (a dithered code's mean)."""
        if not (0 <= coarse < COARSE_CODES and 0 <= fine < FINE_CODES):
            raise RingTableError(f"code out of range: coarse {coarse}, fine {fine}")
        base = np.interp(coarse, self.coarse_codes, self.frequencies_hz)
        return float(base * (1 + self.fine_step_ppm * 1e-6 * (fine - FINE_MID)))

    def codes_for(self, target_hz):
        """Coarse and fine codes whose frequency is nearest target_hz, coarse chosen to keep fine nearest mid."""
        best = None
        for coarse in range(COARSE_CODES):
            base = np.interp(coarse, self.coarse_codes, self.frequencies_hz)
            fine = int(round(FINE_MID + (target_hz / base - 1) / (self.fine_step_ppm * 1e-6)))
            fine = min(max(fine, 0), FINE_CODES - 1)
            error = abs(self.frequency_hz(coarse, fine) / target_hz - 1)
            key = (error * 1e6 > self.fine_step_ppm / 2, abs(fine - FINE_MID), error)
            if best is None or key < best[0]:
                best = (key, coarse, fine)
        return best[1], best[2]


# First transistor ring, schematic, typical corner (ring bench, coarse 0, 32 and 63 at fine 128; fine range 5.38%)
FIRST_RING_TYPICAL = RingTable.from_points({0: 155.9e6, 32: 199.2e6, 63: 230.8e6}, 5.38e4 / 256)
