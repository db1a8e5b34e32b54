# ----------------------------------------------------------------------------
# failure_model.py   Half-select and write failure against shift and level
# ----------------------------------------------------------------------------

import csv
import math

import numpy as np
from scipy.stats import norm

HS_LIMIT_MV = 40.0
WM_LIMIT_MV = 50.0


class ModelError(ValueError):
    pass


def _finite(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is not numeric") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{what} is empty or holds a value that is not finite")
    return array


# ============================================================================
# Margin surface
# ============================================================================
class Surface:
    """margin(L, s) = sum over i <= level_order, j <= shift_order of
    c[i, j] * L^i * s^j, fitted by least squares."""

    def __init__(self, coefficients, level_order, shift_order):
        self.coefficients = np.asarray(coefficients, dtype=float)
        self.level_order = level_order
        self.shift_order = shift_order

    def basis(self, level, shift):
        level, shift = np.broadcast_arrays(np.asarray(level, float), np.asarray(shift, float))
        return np.stack([level ** i * shift ** j
                         for i in range(self.level_order + 1)
                         for j in range(self.shift_order + 1)], axis=-1)

    def __call__(self, level, shift):
        return self.basis(level, shift) @ self.coefficients

    def slope_level(self, level, shift, step=1e-4):
        return (self(level + step, shift) - self(level - step, shift)) / (2 * step)

    def slope_shift(self, level, shift, step=1e-4):
        return (self(level, shift + step) - self(level, shift - step)) / (2 * step)


def fit_surface(levels, shifts, margins, level_order=2, shift_order=1):
    levels = _finite(levels, "fit levels")
    shifts = _finite(shifts, "fit shifts")
    margins = _finite(margins, "fit margins")
    if not levels.shape == shifts.shape == margins.shape or levels.ndim != 1:
        raise ModelError("fit levels, shifts and margins must be 1-D and of equal length")
    surface = Surface(np.zeros((level_order + 1) * (shift_order + 1)), level_order, shift_order)
    matrix = surface.basis(levels, shifts)
    if len(np.unique(levels)) <= level_order or len(np.unique(shifts)) <= shift_order:
        raise ModelError(f"{len(np.unique(levels))} levels and {len(np.unique(shifts))} shifts "
                         f"cannot fix order {level_order} in level and {shift_order} in shift")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, margins, rcond=None)
    if rank < matrix.shape[1]:
        raise ModelError("fit points do not fix every coefficient")
    surface.coefficients = coefficients
    return surface


def fit_residual(surface, levels, shifts, margins):
    """Largest absolute misfit at the fit points."""
    return float(np.max(np.abs(surface(levels, shifts) - _finite(margins, "fit margins"))))


# ============================================================================
# Mismatch
# ============================================================================
def sensitivity(minus, plus, step):
    """Central difference of a margin over a threshold step of +/- step."""
    if not step > 0:
        raise ModelError("threshold step must be positive")
    return (_finite(plus, "margin with the threshold raised")
            - _finite(minus, "margin with the threshold lowered")) / (2 * step)


def sigma_rss(sensitivities, sigmas):
    """sigma = sqrt(sum (dM/dVth_i * sigma_i)^2), the draws independent."""
    sensitivities = _finite(sensitivities, "sensitivities")
    sigmas = _finite(sigmas, "threshold sigmas")
    if sensitivities.shape != sigmas.shape:
        raise ModelError("one threshold sigma is needed for each sensitivity")
    if np.any(sigmas < 0):
        raise ModelError("a threshold sigma is negative")
    return float(np.sqrt(np.sum((sensitivities * sigmas) ** 2)))


def read_mismatch_table(path):
    """(kind, W, L) -> threshold sigma in volts, from the sizing table."""
    table = {}
    try:
        with open(path, newline="") as f:
            for row in csv.DictReader(f):
                key = (row["device"], float(row["w_um"]), float(row["l_um"]))
                table[key] = float(row["vth_sigma_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path}: unreadable mismatch row ({error})") from None
    if not table or not all(math.isfinite(v) and v > 0 for v in table.values()):
        raise ModelError(f"{path}: no usable threshold sigma")
    return table


def sigma_vth(table, kind, width, length):
    """The table's sigma for this size. A size it lacks is scaled by
    Pelgrom's 1/sqrt(W L) from the row of that kind whose length is nearest,
    since the kit's short devices draw more than their area alone says."""
    for (k, w, l), sigma in table.items():
        if k == kind and math.isclose(w, width) and math.isclose(l, length):
            return sigma
    rows = [(abs(math.log(l / length)), abs(math.log(w / width)), w, l, sigma)
            for (k, w, l), sigma in table.items() if k == kind]
    if not rows:
        raise ModelError(f"the mismatch table has no {kind}")
    _, _, w, l, sigma = min(rows)
    return sigma * math.sqrt(w * l / (width * length))


# ============================================================================
# Replica pick
# ============================================================================
# Nodes of the Gauss-Hermite sum over the replica driver's level error
HERMITE_POINTS = 40


def pick_probabilities(levels, level_sigmas, trip, trip_sigma, cells):
    """P(pick = code) of a replica row of `cells` cells. The search steps
    down from code 7 and stops at the first code at which no cell trips, or
    at code 0. A cell trips where the level exceeds its own trip level,
    Gaussian about `trip`, and the driver's level error is common to the row:

        P(clear at c) = E_e[ Q((trip - L_c - e) / sigma_T)^cells ],  e ~ N(0, sigma_L,c)

    with Q the upper tail. With no trip below the sweep's top (`trip` None)
    the row always clears at code 7."""
    levels = _finite(levels, "code levels")
    level_sigmas = _finite(level_sigmas, "level sigmas")
    if levels.shape != level_sigmas.shape or levels.ndim != 1 or levels.size < 2:
        raise ModelError("one level and one level sigma are needed for each code")
    if np.any(np.diff(levels) <= 0):
        raise ModelError("code levels must rise with the code")
    if np.any(level_sigmas < 0):
        raise ModelError("a level sigma is negative")
    if cells < 1 or int(cells) != cells:
        raise ModelError("the replica row needs a whole number of cells")
    top = levels.size - 1
    if trip is None:
        return np.eye(levels.size)[top]
    if not (math.isfinite(trip) and math.isfinite(trip_sigma)) or trip_sigma <= 0:
        raise ModelError("the trip level must be finite and its sigma positive")

    nodes, weights = np.polynomial.hermite_e.hermegauss(HERMITE_POINTS)
    weights = weights / weights.sum()
    clear = np.array([np.sum(weights * np.exp(cells * norm.logcdf(
        (trip - level - sigma * nodes) / trip_sigma))) for level, sigma in zip(levels, level_sigmas)])

    # A row clear at one code is clear at every lower one.
    if np.any(np.diff(clear) > 1e-6):
        raise ModelError("the chance to clear rises with the level")
    clear = np.minimum.accumulate(clear)
    clear[0] = 1.0
    return np.append(clear[:-1] - clear[1:], clear[-1])


def guarded_probabilities(pick, guard):
    """P(code) once the controller takes `guard` steps off the pick,
    floored at code 0."""
    pick = _finite(pick, "pick probabilities")
    if guard < 0 or int(guard) != guard:
        raise ModelError("the guard must be a whole number of steps")
    code = np.zeros_like(pick)
    for index, p in enumerate(pick):
        code[max(index - int(guard), 0)] += p
    return code


def mixture(means, sigmas, weights):
    """Mean and sigma of a margin whose Gaussian parts are taken with the
    given weights (the codes a search may end at)."""
    means = _finite(means, "part means")
    sigmas = _finite(sigmas, "part sigmas")
    weights = _finite(weights, "part weights")
    if not means.shape == sigmas.shape == weights.shape:
        raise ModelError("one mean, sigma and weight are needed for each part")
    if np.any(weights < 0) or not math.isclose(weights.sum(), 1.0, abs_tol=1e-9):
        raise ModelError("part weights must be positive and add up to 1")
    mean = float(np.sum(weights * means))
    second = float(np.sum(weights * (sigmas ** 2 + means ** 2)))
    return mean, math.sqrt(max(second - mean ** 2, 0.0))


def mixture_fail_probability(means, sigmas, weights, limit):
    """P(margin < limit) over the parts."""
    return float(sum(w * fail_probability(m, s, limit)
                     for m, s, w in zip(means, sigmas, weights) if w > 0))


# ============================================================================
# Failure and yield
# ============================================================================
def fail_probability(mean, sigma, limit):
    """P(margin < limit) for a Gaussian margin."""
    if not (math.isfinite(mean) and math.isfinite(sigma) and math.isfinite(limit)):
        raise ModelError("margin mean, sigma and limit must be finite")
    if sigma <= 0:
        raise ModelError(f"margin sigma must be positive, got {sigma}")
    return float(norm.cdf((limit - mean) / sigma))


def quantile(mean, sigma, fraction):
    if not 0 < fraction < 1:
        raise ModelError("quantile fraction must lie between 0 and 1")
    return float(mean + sigma * norm.ppf(fraction))


def bit_failure(p_half_select, p_write):
    """A bit fails when it loses a half-select or misses a write."""
    for p in (p_half_select, p_write):
        if not 0 <= p <= 1:
            raise ModelError(f"probability {p} outside 0 to 1")
    return 1 - (1 - p_half_select) * (1 - p_write)


def yield_bits(p_bit, bits):
    """(1 - p_bit)^N, through log1p so that a tiny p_bit is not lost."""
    if not 0 <= p_bit <= 1:
        raise ModelError(f"probability {p_bit} outside 0 to 1")
    bits = yield_bits_count(bits)
    if p_bit == 1:
        return 0.0
    return float(math.exp(bits * math.log1p(-p_bit)))


def yield_slack(p_bit, bits, target):
    """How far, in sigmas of a Gaussian bit, a bit failure sits inside the
    budget that gives N bits the target yield; negative where it misses. A
    bit too good to resolve counts as 40 sigmas."""
    if not 0 < target < 1:
        raise ModelError("target yield must lie between 0 and 1")
    budget = -math.expm1(math.log(target) / yield_bits_count(bits))
    return float(min(norm.isf(p_bit), 40.0) - norm.isf(budget))


def yield_bits_count(bits):
    if bits < 1 or int(bits) != bits:
        raise ModelError("bit count must be a positive whole number")
    return int(bits)


def vmin(supplies, slacks):
    """Lowest supply whose slack is at least zero, with every higher fit point
    passing too, by linear interpolation between fit points."""
    supplies = _finite(supplies, "supplies")
    slacks = _finite(slacks, "slacks")
    if supplies.shape != slacks.shape or supplies.size < 2:
        raise ModelError("vmin needs at least two supplies, each with its slack")
    order = np.argsort(supplies)
    supplies, slacks = supplies[order], slacks[order]
    if np.any(np.diff(supplies) <= 0):
        raise ModelError("supplies repeat")
    if slacks[-1] < 0:
        raise ModelError(f"the criteria fail at the highest fit supply, {supplies[-1]:.3f} V")
    if slacks[0] >= 0:
        raise ModelError(f"the criteria still pass at the lowest fit supply, {supplies[0]:.3f} V")
    k = len(slacks) - 1
    while slacks[k - 1] >= 0:
        k -= 1
    low, high = supplies[k - 1], supplies[k]
    return float(low + (high - low) * (0 - slacks[k - 1]) / (slacks[k] - slacks[k - 1]))


# ============================================================================
# BTI aging rate
# ============================================================================
# Low-Voltage Aging-Tolerant SRAM Designs, section 3.2.1, equation 3.1:
# dVth(t) = K_DC * t^n under static stress. The thesis gives neither K_DC
# nor n for this process. n = 1/6 is the reaction-diffusion exponent, and
# K_DC is set so that the shift reaches the specification's 50 mV after ten
# years of static stress.
BTI_EXPONENT = 1 / 6
LIFE_SHIFT_V = 0.05
LIFE_S = 10 * 365.25 * 24 * 3600
YEAR_S = 365.25 * 24 * 3600

def bti_shift(time_s, k_dc, exponent):
    if time_s < 0 or k_dc <= 0 or not 0 < exponent < 1:
        raise ModelError("time, K_DC and the exponent are out of range")
    return k_dc * time_s ** exponent


def bti_k(shift_v, time_s, exponent):
    """K_DC that gives `shift_v` after `time_s` of stress."""
    if shift_v <= 0 or time_s <= 0 or not 0 < exponent < 1:
        raise ModelError("shift, time and the exponent are out of range")
    return shift_v / time_s ** exponent


def bti_time(shift_v, k_dc, exponent):
    """Stress time at which the shift reaches `shift_v`."""
    if shift_v < 0 or k_dc <= 0 or not 0 < exponent < 1:
        raise ModelError("shift, K_DC and the exponent are out of range")
    return (shift_v / k_dc) ** (1 / exponent)


def bti_interval(shift_v, growth_v, k_dc, exponent):
    """Time for the shift to grow from `shift_v` by `growth_v`."""
    if growth_v <= 0:
        raise ModelError("growth must be positive")
    return bti_time(shift_v + growth_v, k_dc, exponent) - bti_time(shift_v, k_dc, exponent)


def step_shift(step_margin, margin_per_shift):
    """Shift that takes away one code step of margin."""
    if step_margin <= 0 or margin_per_shift >= 0:
        raise ModelError("a code step must add margin and the shift must take it away")
    return step_margin / -margin_per_shift


def search_interval(growth_v, shift_v=0.0):
    """Time for the shift to grow by `growth_v` from `shift_v`, under the
    assumed power law. It is shortest from a fresh cell."""
    k_dc = bti_k(LIFE_SHIFT_V, LIFE_S, BTI_EXPONENT)
    return bti_interval(shift_v, growth_v, k_dc, BTI_EXPONENT)
