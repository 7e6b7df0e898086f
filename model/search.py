import numpy as np

from model import eye as measure
from model.link import Link
from model.params import CTLE_CODES, DATA


def eye_tables(link, state=DATA):
    """Height, data level and opening ratio for every CTLE code (rows) and tap code (columns)."""
    rows = [link.openings(ctle, state) for ctle in range(CTLE_CODES)]
    return {name: np.array([row[name] for row in rows]) for name in ("height_mv", "level_mv", "ratio")}


def eye_heights(link, state=DATA):
    """Model eye height for every CTLE code (rows) and tap code (columns)."""
    return np.array([link.heights(ctle, state) for ctle in range(CTLE_CODES)])


def eye_ratios(link, state=DATA):
    """Opening over data level for every CTLE code (rows) and tap code (columns)."""
    return np.array([link.openings(ctle, state)["ratio"] for ctle in range(CTLE_CODES)])


def pick(table):
    """Codes of the largest value, the lowest CTLE code then the lowest tap on a tie."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2:
        raise ValueError("pick: the table must hold CTLE codes by tap codes")
    index = measure.best_index(table.ravel())
    ctle, tap = divmod(index, table.shape[1])
    return int(ctle), int(tap)


def best_taps(table):
    """Best tap at every CTLE code, the lowest tap on a tie."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] == 0:
        raise ValueError("best_taps: the table must hold CTLE codes by tap codes")
    return [measure.best_index(row) for row in table]


def best_codes(link):
    """The best model eye: the largest opening ratio over every CTLE code and tap, detector asleep."""
    return pick(eye_ratios(link, DATA))


def best_link(params, channel_db, seed=1, state=DATA):
    """A link with its clock at the best model eye, which it holds as .best with every table as .tables.

    The search and the clock placement take the data state, where the eye is used. state is the detector
    state that the link then steps in.
    """
    link = Link(params, channel_db, seed=seed, state=state)
    link.tables = eye_tables(link, DATA)
    link.best = pick(link.tables["ratio"])
    ctle, tap = link.best
    link.set_clock_phase(link.eye(ctle, tap, state=DATA)["phase_ps"], ctle, DATA)
    return link


def best(params, channel_db):
    """Exhaustive best model eye over every CTLE code and tap, as (ctle, tap)."""
    return best_link(params, channel_db).best
