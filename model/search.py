import numpy as np

from model import eye as measure
from model.link import Link
from model.params import CTLE_CODES, DATA, TAP2_LIMIT, TAP_CODES, check_tap2

TAP2_VALUES = np.arange(-TAP2_LIMIT, TAP2_LIMIT + 1)
# columns of the second tap in the order that wins a tie: the smaller magnitude, then the positive sign
TAP2_ORDER = np.array(sorted(range(TAP2_VALUES.size), key=lambda column: (abs(TAP2_VALUES[column]),
                                                                          TAP2_VALUES[column] < 0)))


def eye_tables(link, state=DATA):
    """Height, data level and opening ratio for every CTLE code (rows) and tap code (columns)."""
    rows = [link.openings(ctle, state) for ctle in range(CTLE_CODES)]
    return {name: np.array([row[name] for row in rows]) for name in ("height_mv", "level_mv", "ratio")}


def eye_tables_two(link, state=DATA):
    """Height, data level and opening ratio for every CTLE code, first tap and second tap, the second tap's
    column being its code plus TAP2_LIMIT."""
    rows = [link.openings_two(ctle, state) for ctle in range(CTLE_CODES)]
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


def pick_two(table):
    """Codes (ctle, tap, tap2) of the largest value. On a tie the lowest CTLE code wins, then the smallest
    first tap, then the smallest second tap, the positive sign before the negative."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 3 or table.shape[0] == 0 or table.shape[1:] != (TAP_CODES, TAP2_VALUES.size):
        raise ValueError(f"pick_two: the table must hold CTLE codes by {TAP_CODES} first taps by "
                         f"{TAP2_VALUES.size} second taps")
    index = measure.best_index(table[:, :, TAP2_ORDER].ravel())
    ctle, rest = divmod(index, TAP_CODES * TAP2_VALUES.size)
    tap, column = divmod(rest, TAP2_VALUES.size)
    return int(ctle), int(tap), int(TAP2_VALUES[TAP2_ORDER[column]])


def best_taps(table):
    """Best tap at every CTLE code, the lowest tap on a tie."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] == 0:
        raise ValueError("best_taps: the table must hold CTLE codes by tap codes")
    return [measure.best_index(row) for row in table]


def best_codes(link):
    """The best model eye: the largest opening ratio over every CTLE code and tap, detector asleep."""
    return pick(eye_ratios(link, DATA))


def best_link(params, channel_db, seed=1, state=DATA, two_taps=True):
    """A link with its clock at the best model eye, which it holds as .best (ctle, tap, tap2) with every table
    as .tables.

    With two_taps the search covers both taps and the tables are three-dimensional (see eye_tables_two);
    without, the second tap stays at 0 and the tables hold CTLE codes by first taps. The search and the
    clock placement take the data state, where the eye is used. state is the detector state that the link
    then steps in.
    """
    link = Link(params, channel_db, seed=seed, state=state)
    if two_taps:
        check_tap2(params)
        link.tables = eye_tables_two(link, DATA)
        link.best = pick_two(link.tables["ratio"])
    else:
        link.tables = eye_tables(link, DATA)
        link.best = (*pick(link.tables["ratio"]), 0)
    ctle, tap, tap2 = link.best
    link.set_clock_phase(link.eye(ctle, tap, state=DATA, tap2=tap2)["phase_ps"], ctle, DATA)
    return link


def best(params, channel_db, two_taps=True):
    """Exhaustive best model eye over every CTLE code and tap, and the second tap with two_taps, as
    (ctle, tap, tap2)."""
    return best_link(params, channel_db, two_taps=two_taps).best
