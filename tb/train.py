import argparse
import json
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic_bench import BenchError, model_env, run, work_folder


def main():
    parser = argparse.ArgumentParser(description="train the logic on the link model and write the codes")
    parser.add_argument("--params", required=True, type=Path)
    parser.add_argument("--channel", type=int, default=16)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--ratio", type=int)
    parser.add_argument("--band", type=int)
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
    if args.out.exists():
        args.out.unlink()
    try:
        run(["test_training"], env, work_folder() / f"train_{args.channel}db")
    except BenchError as error:
        print(f"train: {error}", file=sys.stderr)
        return 2
    if not args.out.is_file():
        print(f"train: no codes written to {args.out}", file=sys.stderr)
        return 2
    codes = json.loads(args.out.read_text())
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ctle = {codes['ctle']}")
    print(f"tap = {codes['tap']}")
    print(f"words = {codes['words']}")
    print(f"# cpu {cpu.ru_utime + cpu.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
