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


def _gap(forward, backward, points):
    """The rotated axis over the curves' overlap, and the backward curve's
    height above the forward one along it."""
    u_f, v_f = _rotated(forward)
    u_b, v_b = _rotated(backward)
    low, high = max(u_f[0], u_b[0]), min(u_f[-1], u_b[-1])
    if high <= low:
        raise ButterflyError("the curves do not overlap")
    grid = np.linspace(low, high, points)
    return grid, np.interp(grid, u_b, v_b) - np.interp(grid, u_f, v_f)


def lobes(forward, backward, points=2001):
    """Sides of the largest squares in the two lobes, in the curves' unit.

    The first is the lobe with Q low (upper left), the second Q high. A lobe
    that does not exist gives a side of about zero.
    """
    grid, gap = _gap(forward, backward, points)
    upper = grid > 0
    lower = grid < 0
    if not upper.any() or not lower.any():
        raise ButterflyError("the curves do not reach both lobes")
    # Q low lies at u > 0, where the forward curve is the outer one. Both
    # curves meet at the rail corners, so a missing lobe gives about zero.
    q_low = -gap[upper].min() / math.sqrt(2)
    q_high = gap[lower].max() / math.sqrt(2)
    return q_low, q_high


def bounded_lobes(forward, backward, points=2001, tolerance=1e-6):
    """As `lobes`, with each lobe bounded by the curves' own crossings, so
    that the middle crossing need not lie on the diagonal, as under unequal
    bitlines.

    Along the rotated axis the Q-high lobe, where the backward curve lies
    outside the forward one, starts at its stable point (a crossing with
    Q above QB) or at the curves' first common point, and the Q-low lobe
    ends at its stable point (QB above Q) or at their last. Beyond a stable
    point the curves can part again where a disturb lifts both nodes; those
    tails are no lobe. A state that does not exist has a side of 0.
    """
    grid, gap = _gap(forward, backward, points)
    sign = np.where(gap > tolerance, 1, np.where(gap < -tolerance, -1, 0))

    # runs of one sign, zero stretches dropped
    runs = []
    for index in np.nonzero(sign)[0]:
        if runs and runs[-1][0] == sign[index] and runs[-1][2] == index - 1:
            runs[-1][2] = index
        else:
            runs.append([sign[index], index, index])

    q_high = q_low = 0.0
    for k, (kind, first, last) in enumerate(runs):
        if kind > 0:
            before = runs[k - 1] if k else None
            # a rising crossing at Q > QB is the Q-high stable point
            if before is None or grid[(before[2] + first) // 2] < 0:
                q_high = max(q_high, gap[first:last + 1].max())
        else:
            after = runs[k + 1] if k + 1 < len(runs) else None
            if after is None or grid[(last + after[1]) // 2] > 0:
                q_low = max(q_low, -gap[first:last + 1].min())
    return q_low / math.sqrt(2), q_high / math.sqrt(2)


def snm(forward, backward):
    """The smaller lobe's square side."""
    return min(lobes(forward, backward))
