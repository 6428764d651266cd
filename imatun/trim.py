"""The trim lookup: which of the 16 codes brings the impulse nearest its target width."""

import math

from .errors import MeasureError

CODES = 16
# two widths this close to the target's distance, relative to the target, are a tie
TIE = 1e-9


def checked(widths):
    """The 16 widths of one corner and temperature, by code; each must be a positive number."""
    if not isinstance(widths, dict):
        raise MeasureError("the widths must be given by code")
    missing = [code for code in range(CODES) if code not in widths]
    if missing:
        raise MeasureError(f"no width for code {', '.join(map(str, missing))}")
    extra = [code for code in widths if code not in range(CODES)]
    if extra:
        raise MeasureError(f"{', '.join(map(repr, extra))} is not a code from 0 to {CODES - 1}")
    found = {}
    for code in range(CODES):
        width = widths[code]
        if isinstance(width, bool) or not isinstance(width, (int, float)):
            raise MeasureError(f"the width of code {code} is not a number: {width!r}")
        if not (math.isfinite(width) and width > 0):
            raise MeasureError(f"the width of code {code} is not a positive figure: {width!r}")
        found[code] = float(width)
    return found


def reach(widths):
    """The narrowest and widest of the 16 widths."""
    widths = checked(widths)
    return min(widths.values()), max(widths.values())


def nearest(widths, target):
    """The code whose width is nearest the target, the narrower one on a tie, wherever the target lies."""
    widths = checked(widths)
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not (math.isfinite(target) and target > 0):
        raise MeasureError(f"the target width {target!r} is not a positive figure")
    best = None
    for code, width in widths.items():
        distance = abs(width - target)
        if best is None:
            best = code
            continue
        closest = abs(widths[best] - target)
        if distance < closest - TIE * target:
            best = code
        elif abs(distance - closest) <= TIE * target and width < widths[best]:
            best = code
    return best


def lookup(widths, target):
    """The nearest code. A target outside the widths that the codes reach has no code."""
    code = nearest(widths, target)
    low, high = reach(widths)
    if not low <= target <= high:
        raise MeasureError(f"the target {target:.4g} lies outside the {low:.4g} to {high:.4g} that the codes reach")
    return code


def reaching(widths, target):
    """The nearest code, its width and how far the target lies beyond the widths that the codes
    reach, 0 inside them. Beyond the reach the code is the one at the nearer end, so that a trim
    bench still prints a width that its row can fail on."""
    code = nearest(widths, target)
    low, high = reach(widths)
    return code, widths[code], max(0.0, low - target, target - high)


def trimmed(widths, target, where=None):
    """The chosen code, its width and its error against the target; where names the corner in a
    target out of reach."""
    try:
        code = lookup(widths, target)
    except MeasureError as error:
        if where is None:
            raise
        raise MeasureError(f"at {where}: {error}") from None
    return code, widths[code], widths[code] - target
