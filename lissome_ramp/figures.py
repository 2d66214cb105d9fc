# ----------------------------------------------------------------------------
# figures.py    transfer-curve figures of the converter
# ----------------------------------------------------------------------------
import numpy as np


class FigureError(ValueError):
    pass


def _pairs(current, frequency):
    current = np.asarray(current, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if current.shape != frequency.shape or current.ndim != 1:
        raise FigureError("current and frequency must be equal-length lists")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(frequency))):
        raise FigureError("current and frequency must be finite")
    if np.any(current <= 0):
        raise FigureError("every input current must be positive")
    return current, frequency


def fit_residual_pct(current, frequency):
    """Least-squares line and the residual from it, in % of the full-scale frequency.

    Full scale is the measured frequency at the largest input. Returns
    (slope, offset, residual).
    """
    current, frequency = _pairs(current, frequency)
    if current.size < 3:
        raise FigureError("a best-fit line needs three points or more")
    slope, offset = np.polyfit(current, frequency, 1)
    full_scale = frequency[np.argmax(current)]
    if full_scale <= 0:
        raise FigureError("full-scale frequency must be positive")
    return slope, offset, 100.0 * (frequency - (slope * current + offset)) / full_scale


def nonlinearity_pct(current, frequency):
    """Worst deviation from the least-squares line, in % of the full-scale frequency."""
    return np.max(np.abs(fit_residual_pct(current, frequency)[2]))


def fi_deviation_pct(current, frequency, reference=20e-6, lowest=2e-6):
    """Worst deviation of f/I from its value at the reference input, in %.

    Points from lowest to reference are judged; the reference point must be
    present within 1% of its nominal current.
    """
    current, frequency = _pairs(current, frequency)
    match = np.nonzero(np.abs(current / reference - 1) < 0.01)[0]
    if match.size != 1:
        raise FigureError(f"need exactly one point at {reference * 1e6:g} uA")
    gain = frequency / current
    judged = (current >= lowest * 0.99) & (current <= reference * 1.01)
    if not np.any(current[judged] < reference * 0.99):
        raise FigureError("no point below the reference input")
    return 100.0 * np.max(np.abs(gain[judged] / gain[match[0]] - 1))


def dead_time_s(current, frequency, lowest=50e-6):
    """Dead time of the transfer curve: T = a / I + Td fitted over inputs
    from lowest up, so Td is the intercept of the period against 1 / I."""
    current, frequency = _pairs(current, frequency)
    if np.any(frequency <= 0):
        raise FigureError("every frequency must be positive")
    judged = current >= lowest * 0.99
    if np.count_nonzero(judged) < 3:
        raise FigureError(f"the dead time needs three points or more from {lowest * 1e6:g} uA up")
    _, dead = np.polyfit(1.0 / current[judged], 1.0 / frequency[judged], 1)
    return dead


def supply_shift_pct(supply, frequency, nominal=1.4):
    """Span of frequency over the supply points, in % of the frequency at nominal."""
    supply = np.asarray(supply, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if supply.shape != frequency.shape or supply.size < 2:
        raise FigureError("need two supply points or more")
    match = np.nonzero(np.abs(supply - nominal) < 1e-3)[0]
    if match.size != 1:
        raise FigureError(f"need exactly one point at {nominal:g} V")
    return 100.0 * (frequency.max() - frequency.min()) / frequency[match[0]]
