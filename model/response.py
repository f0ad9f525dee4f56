# ---------------------------------------------------------------------------
# response.py    complex frequency responses sampled on a grid
# ---------------------------------------------------------------------------
import numpy as np
from scipy.interpolate import CubicSpline

from .records import RecordError


class Response:
    """A complex response, interpolated in log frequency between its samples."""

    def __init__(self, frequency, value, name="response"):
        frequency = np.asarray(frequency, dtype=float)
        value = np.asarray(value, dtype=complex)
        if frequency.ndim != 1 or frequency.shape != value.shape:
            raise RecordError(f"{name}: frequency and value differ in shape")
        if frequency.size < 4:
            raise RecordError(f"{name}: {frequency.size} samples, at least 4 needed")
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise RecordError(f"{name}: frequency must be positive and increasing")
        if not np.all(np.isfinite(value)):
            raise RecordError(f"{name}: holds nan or inf")
        self.name = name
        self.frequency = frequency
        self.value = value
        self._real = CubicSpline(np.log10(frequency), value.real)
        self._imag = CubicSpline(np.log10(frequency), value.imag)

    @classmethod
    def constant(cls, value, low=1.0, high=1e12, name="constant"):
        frequency = np.logspace(np.log10(low), np.log10(high), 8)
        return cls(frequency, np.full(frequency.size, value, dtype=complex), name)

    @classmethod
    def from_function(cls, function, low=1.0, high=1e12, points=400, name="function"):
        frequency = np.logspace(np.log10(low), np.log10(high), points)
        return cls(frequency, function(2j * np.pi * frequency), name)

    def covers(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        margin = 1e-9
        return bool(np.all(frequency >= self.frequency[0] * (1 - margin))
                    and np.all(frequency <= self.frequency[-1] * (1 + margin)))

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if not self.covers(frequency):
            raise RecordError(f"{self.name}: asked outside {self.frequency[0]:.3g} Hz "
                              f"to {self.frequency[-1]:.3g} Hz")
        position = np.log10(frequency)
        return self._real(position) + 1j * self._imag(position)

    def __repr__(self):
        return f"Response({self.name}, {self.frequency.size} points)"
