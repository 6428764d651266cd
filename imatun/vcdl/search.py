from dataclasses import dataclass, field

from ..errors import MeasureError

TOLERANCE = 0.002
STEPS = 20


class SearchError(MeasureError):
    pass


@dataclass
class Lock:
    vline: float
    delay: float
    result: object
    history: list = field(default_factory=list)


def lock(evaluate, low, high, target, tolerance=TOLERANCE, steps=STEPS):
    """The vline at which the last tap lies within tolerance of target after tap0.

    evaluate takes a list of vlines and returns, for each, (delay, result), with delay None where
    an edge is missing; a missing edge counts as too slow. A higher vline gives a shorter delay.
    Both ends are evaluated first, and the search stops when they do not bracket the target.
    """
    if not low < high:
        raise SearchError(f"vline bracket {low:g} V to {high:g} V is empty")
    history = []

    def slow(delay):
        return delay is None or delay > target

    def close(delay):
        return delay is not None and abs(delay - target) <= tolerance * target

    def shown(delay):
        return "a missing edge" if delay is None else f"{delay * 1e9:.4g} ns"

    ends = evaluate([low, high])
    for vline, (delay, result) in zip((low, high), ends):
        history.append((vline, delay))
    (at_low, low_result), (at_high, high_result) = ends
    if not slow(at_low) or slow(at_high):
        raise SearchError(f"{target * 1e9:g} ns is not bracketed: {shown(at_low)} at vline {low:g} V and "
                          f"{shown(at_high)} at {high:g} V")
    for vline, delay, result in ((low, at_low, low_result), (high, at_high, high_result)):
        if close(delay):
            return Lock(vline, delay, result, history)

    for _ in range(steps):
        middle = (low + high) / 2
        (delay, result), = evaluate([middle])
        history.append((middle, delay))
        if close(delay):
            return Lock(middle, delay, result, history)
        if slow(delay):
            low = middle
        else:
            high = middle
    raise SearchError(f"the last tap is not within {tolerance * 100:g} % of {target * 1e9:g} ns after {steps} "
                      f"steps; the bracket closed on {low:.6g} V to {high:.6g} V")
