import resource
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from channel import generate, line, source

BITS = 220
STEP = 2e-12


def deck(loss, bits=BITS, step=STEP):
    label = generate.name(loss)
    stop = bits / source.BIT_RATE
    lines = [f"* channel {label} alone, {bits} bits of PRBS7", f".include ch{label}.sp"]
    lines += source.source_lines(source.prbs7(bits))
    lines += [
        f"xchannel txp txn padp padn channel_{label}",
        "rloadp padp 0 50",
        "rloadn padn 0 50",
        ".control",
        "set num_threads=1",
        f"tran 10p {stop:g} 0 {step:g}",
        "rusage totaltime traniter tranpoints",
        "wrdata prbs.txt v(padp)-v(padn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, form=generate.FORM, loss=16):
    """CPU seconds of ngspice for the channel alone in the PRBS7 transient."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"ch{generate.name(loss)}.sp").write_text(generate.channel(loss, form))
    (folder / "prbs.sp").write_text(deck(loss))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "prbs.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "prbs.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed with {result.returncode}; see {folder / 'prbs.log'}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: timing.py OUTDIR [ladder|fit]", file=sys.stderr)
        return 2
    form = arguments[1] if len(arguments) == 2 else generate.FORM
    seconds = run(arguments[0], form)
    print(f"form = {form}, bits = {BITS}, max step = {STEP:g} s, cpu = {seconds:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
