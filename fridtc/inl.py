# ----------------------------------------------------------------------------
# inl.py : DTC integral nonlinearity against the best straight line
# ----------------------------------------------------------------------------
import numpy as np


class InlError(ValueError):
    pass


def _checked(codes, delays):
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape:
        raise InlError("codes and delays must be one-dimensional and of equal length")
    if codes.size < 3:
        raise InlError("at least three codes are needed for a line and a residue")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(delays))):
        raise InlError("codes or delays hold NaN or infinite values")
    if np.unique(codes).size != codes.size:
        raise InlError("a code appears twice")
    return codes, delays


def best_line(codes, delays):
    """Least-squares slope and intercept of delay against code."""
    codes, delays = _checked(codes, delays)
    slope, intercept = np.polyfit(codes, delays, 1)
    return float(slope), float(intercept)


def inl(codes, delays):
    """Residue of each delay from the best straight line, in the order given."""
    codes, delays = _checked(codes, delays)
    slope, intercept = np.polyfit(codes, delays, 1)
    return delays - (slope * codes + intercept)


def peak_inl(codes, delays):
    """Largest magnitude of the residue."""
    return float(np.abs(inl(codes, delays)).max())
