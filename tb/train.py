import argparse
import json
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic_bench import BenchError, model_env, run, work_folder

REQUIRED = ("ctle", "tap", "tap2", "tap2_off", "dlev", "trim", "thr_hi", "thr_lo", "pd", "det_pd", "words", "fail_cal",
            "fail_signal", "timeout_ctle", "timeout_tap", "ctle_trace", "tap_trace", "tap2_trace", "dlev_trace",
            "clock_moves", "best_ctle", "best_tap", "best_tap2")


def main():
    parser = argparse.ArgumentParser(description="train rx_logic on the link model, run its idle cases and write the codes")
    parser.add_argument("--params", required=True, type=Path)
    parser.add_argument("--channel", type=int, default=16)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--ratio", type=int, help="target ratio r in 1/32 written to TARGET")
    parser.add_argument("--band", type=int, help="dead band d in 1/64 written to TARGET")
    parser.add_argument("--corner", type=int, help="corner term in 1/512 of r per trim code written to TILT")
    parser.add_argument("--loss", type=int, help="loss term in 1/512 written to TILT")
    parser.add_argument("--tap2-off", action="store_true", help="train in the one-tap mode, with tap2_off set")
    args = parser.parse_args()

    try:
        env = {**model_env(args.params), "TRAIN_CHANNEL": str(args.channel), "TRAIN_OUT": str(args.out.resolve())}
    except BenchError as error:
        print(f"train: {error}", file=sys.stderr)
        return 2
    if args.ratio is not None:
        env["TRAIN_RATIO"] = str(args.ratio)
    if args.band is not None:
        env["TRAIN_BAND"] = str(args.band)
    if args.corner is not None:
        env["TRAIN_CORNER"] = str(args.corner)
    if args.loss is not None:
        env["TRAIN_LOSS"] = str(args.loss)
    env["TRAIN_TAP2_OFF"] = "1" if args.tap2_off else "0"
    if args.out.exists():
        args.out.unlink()
    try:
        run(["test_train_channel"], env, work_folder() / f"train_{args.channel}db{'_one_tap' if args.tap2_off else ''}")
    except BenchError as error:
        print(f"train: {error}", file=sys.stderr)
        return 2
    if not args.out.is_file():
        print(f"train: no codes written to {args.out}", file=sys.stderr)
        return 2
    codes = json.loads(args.out.read_text())
    missing = [key for key in REQUIRED if key not in codes]
    if missing:
        print(f"train: {args.out} has no {', '.join(missing)}", file=sys.stderr)
        return 2
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ctle = {codes['ctle']}")
    print(f"tap = {codes['tap']}")
    print(f"tap2 = {codes['tap2']}")
    print(f"words = {codes['words']}")
    for source, figures in sorted(codes.get("idle", {}).items()):
        print(f"# idle on {source}: resume {figures['resume_words']} words, {figures['resume_errors']} errors in"
              f" {figures['resume_bits']} bits, checker {figures['checker_errors']}")
    print(f"# cpu {cpu.ru_utime + cpu.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
