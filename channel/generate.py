import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from channel import fit, line

FORM = "fit"

SECTIONS_PER_WAVELENGTH = 10
HIGHEST_FREQUENCY = 2.4e9


def name(loss):
    return f"{loss:02d}db"


def sections_for(length):
    return int(np.ceil(SECTIONS_PER_WAVELENGTH * HIGHEST_FREQUENCY * line.delay(length)))


def ladder(subckt, length, sections):
    step = length / sections
    resistance0, inductance0, pairs = line.skin_branches()
    capacitance0, branches = line.dielectric_branches()
    lines = [f".subckt {subckt} in out"]
    for k in range(sections):
        start = "in" if k == 0 else f"a{k}"
        end = "out" if k == sections - 1 else f"a{k + 1}"
        lines.append(f"r{k} {start} b{k} {resistance0 * step:.6g}")
        node = f"c{k}_0"
        lines.append(f"l{k} b{k} {node} {(line.INDUCTANCE + inductance0) * step:.6g}")
        for j, (resistance, inductance) in enumerate(pairs):
            following = end if j == len(pairs) - 1 else f"c{k}_{j + 1}"
            lines.append(f"rs{k}_{j} {node} {following} {resistance * step:.6g}")
            lines.append(f"ls{k}_{j} {node} {following} {inductance * step:.6g}")
            node = following

    # symmetric pi, half a shunt at each end
    for k in range(sections + 1):
        node = "in" if k == 0 else "out" if k == sections else f"a{k}"
        weight = 0.5 if k in (0, sections) else 1.0
        lines.append(f"cg{k} {node} 0 {capacitance0 * step * weight:.6g}")
        for j, (resistance, capacitance) in enumerate(branches):
            lines.append(f"rd{k}_{j} {node} d{k}_{j} {resistance / (step * weight):.6g}")
            lines.append(f"cd{k}_{j} d{k}_{j} 0 {capacitance * step * weight:.6g}")
    lines.append(f".ends {subckt}")
    return lines


def fitted(subckt, length):
    delay, poles, residues, constant = fit.fit_line(length)
    lines = [f".subckt {subckt} in out", f"rin in 0 {line.IMPEDANCE:g}"]

    # one state node per real pole and two per pair, scaled by the pole magnitude
    output = []
    for k, (pole, residue) in enumerate(zip(poles, residues)):
        magnitude = abs(pole)
        capacitance = 1 / magnitude
        if pole.imag == 0:
            lines += [f"gx{k} 0 x{k} in 0 1", f"rx{k} x{k} 0 1", f"cx{k} x{k} 0 {capacitance:.9g}"]
            output.append((f"x{k}", residue.real / magnitude))
        else:
            damping = magnitude / -pole.real
            coupling = pole.imag / magnitude
            lines += [
                f"gx{k} 0 x{k} in 0 1",
                f"gxy{k} x{k} 0 y{k} 0 {coupling:.9g}",
                f"rx{k} x{k} 0 {damping:.9g}",
                f"cx{k} x{k} 0 {capacitance:.9g}",
                f"gyx{k} 0 y{k} x{k} 0 {coupling:.9g}",
                f"ry{k} y{k} 0 {damping:.9g}",
                f"cy{k} y{k} 0 {capacitance:.9g}",
            ]
            output += [(f"x{k}", 2 * residue.real / magnitude), (f"y{k}", -2 * residue.imag / magnitude)]

    # weighted sum into 1 ohm, then a matched 50 ohm driver
    lines.append(f"gsum0 0 sum in 0 {constant:.9g}")
    for k, (node, weight) in enumerate(output):
        lines.append(f"gsum{k + 1} 0 sum {node} 0 {weight:.9g}")
    lines += [
        "rsum sum 0 1",
        "edrive drive 0 sum 0 2",
        f"rdrive drive mid {line.IMPEDANCE:g}",
        f"tdelay mid 0 out 0 z0={line.IMPEDANCE:g} td={delay:.9g} rel=10",
        f".ends {subckt}",
    ]
    return lines


def channel(loss, form=FORM):
    length = line.length_for(loss)
    label = name(loss)
    line_name = f"line_{label}"
    if form == "ladder":
        body = ladder(line_name, length, sections_for(length))
    elif form == "fit":
        body = fitted(line_name, length)
    else:
        raise ValueError(f"unknown channel form {form}")
    pad = f"{line.PAD_CAPACITANCE:.6g}"
    coupling = f"{line.COUPLING_CAPACITANCE:.6g}"
    lines = [f"* channel {label}, {length:.4f} m a side, {form}"]
    lines += body
    lines += [
        f".subckt channel_{label} txp txn padp padn",
        f"ctxp txp 0 {pad}",
        f"ctxn txn 0 {pad}",
        f"xlinep txp farp {line_name}",
        f"xlinen txn farn {line_name}",
        f"cacp farp padp {coupling}",
        f"cacn farn padn {coupling}",
        f"cpadp padp 0 {pad}",
        f"cpadn padn 0 {pad}",
        f".ends channel_{label}",
    ]
    return "\n".join(lines) + "\n"


def write(folder, form=FORM):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for loss in line.LOSSES_DB:
        path = folder / f"ch{name(loss)}.sp"
        path.write_text(channel(loss, form))
        paths.append(path)
    return paths


def main(arguments):
    if len(arguments) != 1:
        print("usage: generate.py OUTDIR", file=sys.stderr)
        return 2
    for path in write(arguments[0]):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
