from model import eye as measure
from model.link import Link
from model.params import validate

IDLE_US = 100.0
RESUME_WORDS = 1000
LEAD_WORDS = 64
RELOCK_WORDS = 3
WORD_NS = 10.0


def word_errors(out):
    return bin(out["d_e"] ^ out["sent_e"]).count("1") + bin(out["d_o"] ^ out["sent_o"]).count("1")


def worst(values):
    """Key and value of the largest entry of a dict, the first key on a tie."""
    if not values:
        raise ValueError("worst: no channels")
    keys = list(values)
    index = measure.best_index([values[key] for key in keys])
    return keys[index], values[keys[index]]


def fewest(values):
    if not values:
        raise ValueError("fewest: no channels")
    keys = list(values)
    index = measure.best_index([-values[key] for key in keys])
    return keys[index], values[keys[index]]


def idle_case(params, channel_db, codes, far_end="prbs", idle_us=IDLE_US, resume_words=RESUME_WORDS, seed=1,
              phase_ps=None, search_words=200):
    """Data, then idle with the far end on prbs, zero or ones, then data again with the stored codes.

    Returns the words after pd falls until the first of RELOCK_WORDS clean words, the bit errors in the
    resume_words that follow and the bits compared there, all counted against the bits sent.
    """
    link = Link(params, channel_db, seed=seed, phase_ps=phase_ps)
    settings = dict(ctle=int(codes["ctle"]), tap=int(codes["tap"]), dlev=int(codes.get("dlev", 20)))
    for _ in range(LEAD_WORDS):
        link.step(**settings)
    link.set_source(far_end)
    for _ in range(int(round(idle_us * 1e3 / WORD_NS))):
        link.step(pd=1, **settings)
    link.set_source("prbs")

    history = []
    resumed = None
    limit = int(params["wake_ns"] / WORD_NS) + search_words
    while resumed is None and len(history) < limit:
        history.append(word_errors(link.step(**settings)))
        if len(history) >= RELOCK_WORDS and not any(history[-RELOCK_WORDS:]):
            resumed = len(history) - RELOCK_WORDS + 1
    if resumed is None:
        # never clean within the search, so the next words count from its end
        resumed = len(history) + 1
    errors = sum(history[resumed - 1:])
    compared = len(history) - resumed + 1
    while compared < resume_words:
        errors += word_errors(link.step(**settings))
        compared += 1
    return {"resume_words": resumed, "resume_errors": errors, "resume_bits": 16 * compared}


def model_rows(params, trained):
    """Figures of the model rows from params and the codes the logic trained on each channel.

    The idle case runs with the far end on balanced data (the locked rows) and at zero differential
    (suffix _zero), the two line states allowed in idle.
    """
    validate(params)
    if not trained:
        raise ValueError("model_rows: no trained channels")
    ctle_error, tap_error, words = {}, {}, {}
    idle = {far_end: ({}, {}, {}) for far_end in ("prbs", "zero")}
    for db, codes in trained.items():
        for key in ("ctle", "tap", "words"):
            if key not in codes:
                raise ValueError(f"model_rows: channel {db} has no {key}")
        link = Link(params, int(db))
        best_ctle, best_tap = link.best
        ctle_error[db] = abs(int(codes["ctle"]) - best_ctle)
        tap_error[db] = abs(int(codes["tap"]) - best_tap)
        words[db] = int(codes["words"])
        phase = link.clock_phase_ps(int(codes["ctle"]), int(codes["tap"]))
        for far_end, (resume, errors, compared) in idle.items():
            case = idle_case(params, int(db), codes, far_end, phase_ps=phase)
            resume[db] = case["resume_words"]
            errors[db] = case["resume_errors"]
            compared[db] = case["resume_bits"]
    figures = {
        "ctle_code_error": worst(ctle_error)[1],
        "tap_code_error": worst(tap_error)[1],
        "adapt_words": worst(words)[1],
    }
    for far_end, suffix in (("prbs", ""), ("zero", "_zero")):
        resume, errors, compared = idle[far_end]
        figures[f"resume_words{suffix}"] = worst(resume)[1]
        figures[f"resume_errors{suffix}"] = worst(errors)[1]
        figures[f"resume_bits{suffix}"] = fewest(compared)[1]
    return figures


def idle_variants(params, channel_db, codes):
    """The idle case with the far end on balanced data, at zero differential and at a constant one."""
    phase = Link(params, channel_db).clock_phase_ps(int(codes["ctle"]), int(codes["tap"]))
    return {far_end: idle_case(params, channel_db, codes, far_end, phase_ps=phase, search_words=5000)
            for far_end in ("prbs", "zero", "ones")}
