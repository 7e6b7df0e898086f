import json
import os
import re
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import landing  # noqa: E402
from model.landing import SLOPE, TRIM_REFERENCE  # noqa: E402

TOPLEVEL = "rx_bench"
CASES = ["test_reset", "test_precharge", "test_registers", "test_hold_mode", "test_deserialiser_order",
         "test_checker_zero_stream", "test_threshold_range", "test_interpolation", "test_tilt_thresholds",
         "test_tilt_ctle_end_codes", "test_ctle_cases", "test_ctle_between_codes", "test_timeout_calibration",
         "test_timeout_ctle", "test_timeout_tap",
         "test_codes_kept_across_idle", "test_tracking", "test_detector_power_down",
         "test_tone_through_the_training_wake", "test_idle_during_training", "test_training", "test_tap_held_ctle",
         "test_fail_tone_end", "test_fail_no_signal", "test_idle_resume", "test_tap2_sign", "test_tap2_hysteresis",
         "test_target_modes", "test_tap2_off"]
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"


class BenchError(RuntimeError):
    pass


def thresholds(power, ratio, band, offset=0, slope=SLOPE, *, trim=TRIM_REFERENCE, corner=0, loss=0, nyquist=0):
    """thr_hi and thr_lo as det_cal sets them, from model.landing.thresholds.

    offset is the peak offset in 1/16 code at the chosen trim code, corner and loss the TILT terms and
    nyquist the Nyquist code N read at the start code.
    """
    return landing.thresholds(power, ratio, band, offset, trim, corner, loss, nyquist, slope)


def peak_offset(lower, peak, upper):
    """Offset of the parabola's vertex from the peak code, in 1/16 code, rounded as det_cal does."""
    if peak < lower or peak < upper:
        raise ValueError(f"the middle reading {peak} is not the largest of {lower}, {peak}, {upper}")
    curvature = 2 * peak - lower - upper
    if curvature == 0:
        return 0
    quotient = min(8, (32 * abs(upper - lower) + 2 * curvature) // (4 * curvature))
    return quotient if upper >= lower else -quotient


def calibration_trim(readings):
    """Trim that det_cal chooses from the tone reading at each of the 16 codes, and its three readings around it.

    The even codes are read first, then the odd neighbours of the coarse peak, and a code never read counts as
    0. The trim is the centre of the codes that share the largest reading, and of two adjacent ones the code
    beside the larger outer neighbour.
    """
    if len(readings) != 16:
        raise ValueError(f"{len(readings)} tone readings, expected 16")
    read = [0] * 16
    first = last = best = None

    def take(code):
        nonlocal first, last, best
        read[code] = readings[code]
        if best is None or readings[code] > best:
            best, first, last = readings[code], code, code
        elif readings[code] == best:
            first, last = min(first, code), max(last, code)

    for code in range(0, 16, 2):
        take(code)
    coarse = ((first + last) >> 2) << 1
    for code in (coarse - 1, coarse + 1):
        if 0 <= code < 16:
            take(code)
    centre = (first + last) >> 1
    if last - first == 1 and last + 1 < 16 and first > 0 and read[last + 1] > read[first - 1]:
        centre = last
    around = [read[code] if 0 <= code < 16 else 0 for code in (centre - 1, centre, centre + 1)]
    return centre, around


def signed_tap2(magnitude, sign):
    """TAP2 in signed form from its magnitude and sign bit. A negative zero is refused, the logic never makes it."""
    if not 0 <= magnitude < 32 or sign not in (0, 1):
        raise ValueError(f"TAP2 magnitude {magnitude} with sign {sign} outside the register")
    if sign and magnitude == 0:
        raise ValueError("TAP2 holds a negative zero")
    return -magnitude if sign else magnitude


def logic_outputs(text=None):
    """Names of every output port of rx_logic, from its source unless text is given."""
    if text is None:
        text = (ROOT / "rtl" / "rx_logic.sv").read_text()
    header = re.search(r"module\s+rx_logic\b.*?\)\s*;", text, re.DOTALL)
    if header is None:
        raise BenchError("no rx_logic module header found")
    names = re.findall(r"\boutput\s+(?:logic|wire|reg)?\s*(?:\[[^\]]*\])?\s*(\w+)", header.group(0))
    if not names:
        raise BenchError("rx_logic declares no output port")
    return names


def bit_errors(word):
    """Bits that differ between the model's decisions and the bits sent in one model word."""
    return bin((word["d_e"] ^ word["sent_e"]) & 0xFF).count("1") + bin((word["d_o"] ^ word["sent_o"]) & 0xFF).count("1")


def resume_figures(errors, start, span=1000, clean_run=3):
    """Resume word, errors and bits compared after pd falls at word start.

    errors holds the bit errors of each model word. The resume word is the number of the first of
    clean_run clean words, the word at start being word 1 as in model.bench. The errors and bits are
    counted over span words from it. A resume that never finds its clean run, or a record too short for
    the span, fails.
    """
    if start < 0 or start >= len(errors):
        raise BenchError(f"resume start {start} outside the {len(errors)} recorded words")
    for first in range(start, len(errors) - clean_run + 1):
        if all(count == 0 for count in errors[first:first + clean_run]):
            break
    else:
        raise BenchError(f"no {clean_run} clean words after word {start}")
    if first + span > len(errors):
        raise BenchError(f"only {len(errors) - first} words recorded after the resume, {span} needed")
    return first - start + 1, sum(errors[first:first + span]), 16 * span


def unknown_count(text):
    """Bits of a simulator value string that are not 0 or 1."""
    return sum(1 for symbol in str(text).lower() if symbol not in "01")


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "logic" if folder else ROOT / "build" / "work" / "logic"


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not found:
        raise BenchError("no sources in rtl/")
    return found + [ROOT / "tb" / "rx_bench.sv"]


def build(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp not found")
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build", build_args=["-g2012"],
                 always=True, timescale=("1ps", "1ps"), log_file=folder / "build.log")
    return runner


def run(cases, env, folder):
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results"
    if results.exists():
        shutil.rmtree(results)
    results.mkdir()
    try:
        runner = build(folder)
    except RuntimeError as error:
        raise BenchError(f"the build failed ({error}), see {folder / 'build.log'}") from None
    xml = folder / "results.xml"
    if xml.exists():
        xml.unlink()
    settings = {"TRAIN_RESULTS": str(results), "PYTHONPATH": f"{ROOT}:{ROOT / 'tb'}", "OPENBLAS_NUM_THREADS": "1",
                "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1", **env}

    # the runner lets the calling environment override extra_env, so the settings go there too
    os.environ.update(settings)
    try:
        runner.test(test_module="test_train", hdl_toplevel=TOPLEVEL, testcase=cases, test_dir=ROOT / "tb",
                    build_dir=folder / "sim_build", results_xml=str(xml), extra_env=settings, seed=1,
                    log_file=folder / "sim.log")
    except RuntimeError as error:
        raise BenchError(f"the simulation failed ({error}), see {folder / 'sim.log'}") from None
    return outcomes(xml), results


def outcomes(xml):
    if not Path(xml).is_file():
        raise BenchError(f"no results file {xml}: the simulation did not finish")
    try:
        tree = ElementTree.parse(xml)
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {xml} is not readable: {error}") from None
    found = {}
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        name = case.get("name")
        found[name] = found.get(name, True) and not failed
    return found


def model_env(params):
    params = Path(params or os.environ.get("TRAIN_PARAMS") or DEFAULT_PARAMS)
    if not params.is_file():
        raise BenchError(f"model parameters {params} not found")
    if not (ROOT / "model" / "link.py").is_file():
        raise BenchError("the link model (model/link.py) is missing")
    return {"TRAIN_PARAMS": str(params.resolve())}


def check(cases):
    """Runs the named cases alone and exits non-zero when any fails, for the planted faults."""
    unknown = [case for case in cases if case not in CASES]
    if not cases or unknown:
        print(f"logic bench: unknown cases {', '.join(unknown) or '(none given)'}", file=sys.stderr)
        return 2
    try:
        found, _ = run(cases, {**model_env(None), "TRAIN_CHANNEL": "16"}, work_folder() / "check")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2
    for case in cases:
        print(f"# {case}: {'pass' if found.get(case) else 'FAIL'}")
    return 0 if all(found.get(case) for case in cases) else 1


def main(arguments):
    if arguments[:1] == ["--cases"]:
        return check(arguments[1:])
    if arguments:
        print("usage: logic_bench.py [--cases CASE ...]", file=sys.stderr)
        return 2
    folder = work_folder()
    try:
        found, results = run(CASES, {**model_env(None), "TRAIN_CHANNEL": "16"}, folder)
        missing = [case for case in CASES if case not in found]
        if missing:
            raise BenchError(f"cases did not report: {', '.join(missing)}")
        reset_file = results / "reset.json"
        if not reset_file.is_file():
            raise BenchError("the reset case wrote no count")
        reset_unknowns = json.loads(reset_file.read_text())["reset_unknowns"]
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2
    for case in CASES:
        print(f"# {case}: {'pass' if found[case] else 'FAIL'}")
    training = results / "training.json"
    if training.is_file():
        for channel, codes in sorted(json.loads(training.read_text()).items(), key=lambda item: int(item[0])):
            print(f"# training {channel} dB: ctle {codes['ctle']} (best {codes['best_ctle']}), tap {codes['tap']}"
                  f" (best {codes['best_tap']}), tap2 {codes['tap2']} (best {codes['best_tap2']}), words"
                  f" {codes['words']}, cpu {codes['cpu_s']} s")
    print(f"failures = {sum(1 for case in CASES if not found[case])}")
    print(f"passed = {sum(1 for case in CASES if found[case])}")
    print(f"reset_unknowns = {reset_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
