# ---------------------------------------------------------------------------
# distortion.py    harmonics of the filter from its model
# ---------------------------------------------------------------------------
import os

import numpy as np
from scipy.interpolate import CubicSpline

from .records import RecordError, read_table

POINTS = 2048
HARMONICS = 11
SECTION_HARMONICS = 64


class Follower:
    """DC transfer of a conveyor wired as a follower, from a DC sweep."""

    def __init__(self, level, output, name="follower"):
        level = np.asarray(level, dtype=float)
        output = np.asarray(output, dtype=float)
        if level.size < 16 or level.shape != output.shape:
            raise RecordError(f"{name}: too few points or unequal columns")
        if np.any(np.diff(level) <= 0):
            raise RecordError(f"{name}: the sweep does not increase")
        self.level = level
        self.output = output
        self.name = name

    def __call__(self, value):
        value = np.asarray(value, dtype=float)
        if value.min() < self.level[0] or value.max() > self.level[-1]:
            raise RecordError(f"{self.name}: {value.min():.3f} V to {value.max():.3f} V lies "
                              f"outside the sweep of {self.level[0]:.3f} V to {self.level[-1]:.3f} V")
        return np.interp(value, self.level, self.output)


def follower_from_run(folder, key):
    level, record = read_table(os.path.join(folder, f"follower_r{key}.dat"), ["v(x)"],
                               scale="v-sweep")
    return Follower(level, record["v(x)"], f"follower r{key}")


class Distortion:
    """Harmonics of a tone, from two mechanisms taken apart.

    The static part runs the tone through the followers' DC transfer, CCII1
    before the section and CCII3 after it. The dynamic part is quasi-static:
    the quadrature part of the small-signal response, Im H(f; v), is taken at
    the instantaneous level v of the tone, with Im H interpolated between the
    levels at which the model was built (a parabola through three, a cubic
    spline through more). It holds for tones well below the cutoff and
    below slewing.
    """

    def __init__(self, filters, follower, centre):
        if len(filters) < 3:
            raise RecordError("the dynamic part needs the model at three levels or more")
        self.levels = np.array(sorted(filters))
        self.filters = [filters[level] for level in self.levels]
        self.follower = follower
        self.centre = centre
        self.middle = self.filters[1]
        first, _, _, inner = self.middle.roles()
        self.x1 = self.middle.pins[first]["X"]
        self.n2 = inner["Y"]

    def quadrature(self, frequency, level):
        """Im H(f) at each level v."""
        values = np.array([np.imag(model.transfer(frequency)[0]) for model in self.filters])
        level = np.asarray(level, dtype=float)
        if level.min() < self.levels[0] - 1e-9 or level.max() > self.levels[-1] + 1e-9:
            raise RecordError(f"the tone leaves the modelled levels {self.levels[0]:.2f} V "
                              f"to {self.levels[-1]:.2f} V")
        if self.levels.size == 3:
            return np.polyval(np.polyfit(self.levels, values, 2), level)
        return CubicSpline(self.levels, values)(level)

    def waveforms(self, amplitude, frequency, points=POINTS):
        phase = 2 * np.pi * np.arange(points) / points
        tone = amplitude * np.sin(phase)
        level = self.centre + tone

        # Static: CCII1, the section's linear path to n2, CCII3. Harmonics
        # above the 64th are dropped, which also keeps them inside the grid
        # of the block runs.
        section = np.zeros(points // 2 + 1, dtype=complex)
        section[0] = 1.0
        grid = np.arange(1, SECTION_HARMONICS + 1) * frequency
        section[1:SECTION_HARMONICS + 1] = (self.middle.node_transfer(grid, self.n2)
                                            / self.middle.node_transfer(grid, self.x1))
        n2 = np.fft.irfft(np.fft.rfft(self.follower(level)) * section, points)
        static = self.follower(n2)

        # dynamic: the quadrature part at the instantaneous level
        dynamic = amplitude * self.quadrature(frequency, level) * np.cos(phase)
        return static, dynamic

    def thd_db(self, amplitude, frequency, harmonics=HARMONICS):
        """THD of the sum, and of the static and dynamic parts alone."""
        static, dynamic = self.waveforms(amplitude, frequency)
        results = {}
        fundamental = np.abs(np.fft.rfft(static + dynamic))[1]
        for name, wave in (("total", static + dynamic), ("static", static),
                           ("dynamic", dynamic)):
            spectrum = np.abs(np.fft.rfft(wave))
            power = np.sum(spectrum[2:harmonics + 1] ** 2)
            results[name] = 10 * np.log10(max(power, 1e-300) / fundamental ** 2)
        return results
