"""Ideal transfer of the converter"""

import numpy as np

FULL_SCALE = 2.4
LSB8 = FULL_SCALE / 256
TOP_CODE = 254

# Values closer than this to a band edge, in LSB8, count as on the edge, so
# that a float input given as an exact edge lands in the upper band.
EDGE_GUARD = 1e-9


def _volts(vdiff):
    values = np.asarray(vdiff, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("input voltages must be finite")
    return values


def ideal_code(vdiff):
    """Ideal code of a differential input in volts, clamp(floor(u + 127.5), 0, 254)."""
    position = _volts(vdiff) / LSB8 + 127.5
    code = np.floor(np.round(position / EDGE_GUARD) * EDGE_GUARD)
    code = np.clip(code, 0, TOP_CODE).astype(int)
    return code if code.ndim else int(code)


def check_codes(codes):
    values = np.asarray(codes)
    if values.size == 0:
        raise ValueError("no codes")
    if not np.issubdtype(values.dtype, np.number):
        raise ValueError("codes must be numbers")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise ValueError("codes must be whole numbers")
    if np.any(values < 0) or np.any(values > 255):
        raise ValueError("codes must lie within 0 to 255")
    return values.astype(int)


def code_error(codes, vdiff, offset=0.0):
    """Signed error of each code against the ideal code of its input less the offset."""
    codes = check_codes(codes)
    volts = _volts(vdiff)
    if codes.shape != volts.shape:
        raise ValueError("codes and inputs differ in number")
    return codes - ideal_code(volts - float(offset))


def worst_error(errors):
    """The error of largest magnitude, with its sign."""
    values = np.asarray(errors, dtype=int).ravel()
    if values.size == 0:
        raise ValueError("no errors to judge")
    return int(values[np.argmax(np.abs(values))])
