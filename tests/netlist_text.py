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
