import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["det_cal.sv", "ctle_loop.sv", "tap_loop.sv", "train_top.sv"]
CASES = ["test_reset", "test_threshold_range", "test_ctle_cases", "test_training", "test_tap_held_ctle", "test_fail_tone_end",
         "test_fail_no_signal"]
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"


class BenchError(RuntimeError):
    pass


def thresholds(power, ratio, band):
    """thr_hi and thr_lo as det_cal sets them: P*r*(1 +- d), r in 1/32, d in 1/16, rounded and clamped."""
    high = min(255, (power * ratio * (16 + band) + 256) >> 9)
    low = min(255, (power * ratio * (16 - band) + 256) >> 9)
    return high, low


def unknown_count(text):
    """Bits of a simulator value string that are not 0 or 1."""
    return sum(1 for symbol in str(text).lower() if symbol not in "01")


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "logic" if folder else ROOT / "build" / "work" / "logic"


def build(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp not found")
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel="train_top",
                 build_dir=folder / "sim_build", build_args=["-g2012"], always=True, timescale=("1ns", "1ps"),
                 log_file=folder / "build.log")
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
    settings = {"TRAIN_RESULTS": str(results), "PYTHONPATH": f"{ROOT}:{ROOT / 'tb'}", **env}

    # the runner lets the calling environment override extra_env, so the settings go there too
    os.environ.update(settings)
    try:
        runner.test(test_module="test_train", hdl_toplevel="train_top", testcase=cases, test_dir=ROOT / "tb",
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
        found[case.get("name")] = not failed
    return found


def model_env(params):
    params = Path(params or os.environ.get("TRAIN_PARAMS") or DEFAULT_PARAMS)
    if not params.is_file():
        raise BenchError(f"model parameters {params} not found")
    if not (ROOT / "model" / "link.py").is_file():
        raise BenchError("the link model (model/link.py) is missing")
    return {"TRAIN_PARAMS": str(params.resolve())}


def main():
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
        codes = json.loads(training.read_text())
        print(f"# training: words {codes['words']}, steps {codes['step_words']}, cpu {codes['cpu_s']} s")
    print(f"failures = {sum(1 for case in CASES if not found[case])}")
    print(f"passed = {sum(1 for case in CASES if found[case])}")
    print(f"reset_unknowns = {reset_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
