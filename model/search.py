import numpy as np

from model import eye as measure
from model.params import CTLE_CODES


def eye_heights(link):
    """Model eye height for every CTLE code (rows) and tap code (columns)."""
    return np.array([link.heights(ctle) for ctle in range(CTLE_CODES)])


def eye_ratios(link):
    """Opening over data level for every CTLE code (rows) and tap code (columns)."""
    return np.array([link.openings(ctle)["ratio"] for ctle in range(CTLE_CODES)])


def pick(heights):
    """Codes of the largest value, the lowest CTLE code then the lowest tap on a tie."""
    heights = np.asarray(heights, dtype=float)
    if heights.ndim != 2:
        raise ValueError("pick: heights must be a table of CTLE codes by tap codes")
    index = measure.best_index(heights.ravel())
    return divmod(index, heights.shape[1])


def best_codes(link):
    """The best model eye: the largest opening ratio over every CTLE code and tap."""
    return pick(eye_ratios(link))


def best(params, channel_db):
    """Exhaustive best model eye over every CTLE code and tap, as (ctle, tap)."""
    from model.link import Link
    link = Link(params, channel_db, phase_ps=0.0)
    ctle, tap = best_codes(link)
    return int(ctle), int(tap)
