import re
from pathlib import Path


def joined(text):
    return re.sub(r"\n\+", " ", text)


def subckt_ports(path, cell):
    for line in joined(Path(path).read_text()).splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise AssertionError(f"no subcircuit {cell} in {path}")


def instances(deck, cell):
    found = []
    for line in joined(deck).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == cell:
            found.append(words[1:-1])
    return found
