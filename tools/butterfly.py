# ----------------------------------------------------------------------------
# butterfly.py   Static noise margin from a butterfly plot
# ----------------------------------------------------------------------------
"""Largest square in each lobe of a butterfly plot (Seevinck's rotation).

Both curves are given in the (Q, QB) plane: `forward` as points (q, qb)
taken with Q forced, `backward` as points (q, qb) taken with QB forced. A
square's diagonal runs along (1, 1), so after rotating by 45 degrees the
diagonal is the vertical distance between the curves.
"""

import math

import numpy as np


class ButterflyError(ValueError):
    pass


def _rotated(points):
    data = np.asarray(points, dtype=float)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 3:
        raise ButterflyError("a curve needs at least three (q, qb) points")
    if not np.all(np.isfinite(data)):
        raise ButterflyError("a curve holds a value that is not finite")
    u = (data[:, 1] - data[:, 0]) / math.sqrt(2)
    v = (data[:, 0] + data[:, 1]) / math.sqrt(2)
    order = np.argsort(u)
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise ButterflyError("a curve is not monotonic along the rotated axis")
    return u, v


def lobes(forward, backward, points=2001):
    """Sides of the largest squares in the two lobes, in the curves' unit.

    The first is the lobe with Q low (upper left), the second Q high. A lobe
    that does not exist gives a side of about zero.
    """
    u_f, v_f = _rotated(forward)
    u_b, v_b = _rotated(backward)
    low, high = max(u_f[0], u_b[0]), min(u_f[-1], u_b[-1])
    if high <= low:
        raise ButterflyError("the curves do not overlap")
    grid = np.linspace(low, high, points)
    gap = np.interp(grid, u_b, v_b) - np.interp(grid, u_f, v_f)
    upper = grid > 0
    lower = grid < 0
    if not upper.any() or not lower.any():
        raise ButterflyError("the curves do not reach both lobes")
    # Q low lies at u > 0, where the forward curve is the outer one. Both
    # curves meet at the rail corners, so a missing lobe gives about zero.
    q_low = -gap[upper].min() / math.sqrt(2)
    q_high = gap[lower].max() / math.sqrt(2)
    return q_low, q_high


def snm(forward, backward):
    """The smaller lobe's square side."""
    return min(lobes(forward, backward))
