"""Steering of the error amplifier's input pair."""

from .waves import MeasureError


def larger_share(first, second):
    """The larger of two branch currents as a fraction of their sum."""
    total = first + second
    if first < 0 or second < 0 or total <= 0:
        raise MeasureError(f"branch currents {first:.4g} A and {second:.4g} A do not form a tail")
    return max(first, second) / total


def worst_share(first, second):
    """The largest share over a sweep, and the index of its point."""
    if len(first) != len(second) or not first:
        raise MeasureError(f"{len(first)} and {len(second)} branch currents")
    shares = [larger_share(a, b) for a, b in zip(first, second)]
    worst = max(range(len(shares)), key=shares.__getitem__)
    return shares[worst], worst
