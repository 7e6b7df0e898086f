import re
from pathlib import Path

GEOMETRY = ("w", "l", "nf")
DIFFUSION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def fet_line(words):
    """Nodes, model and parameters of a transistor instance line, or None for any other line."""
    if not words or words[0][0] not in "xX":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or "fet" not in nodes[4]:
        return None
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            try:
                params[key.lower()] = float(value)
            except ValueError:
                raise NetlistError(f"unreadable parameter {word} in: {' '.join(words)}") from None
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"transistor without {key}: {' '.join(words)}")
    return nodes[:4], nodes[4], params


def merged(group):
    """One instance for fingers in parallel: m counts them, and the diffusion per finger is the group's mean
    on each node, so the junction totals stay exact."""
    name, (drain, gate, source, bulk), model, params, _ = group[0]
    count = sum(member[3].get("m", 1.0) for member in group)
    diffusion = dict.fromkeys(DIFFUSION, 0.0)
    for _, nodes, _, member, _ in group:
        m = member.get("m", 1.0)
        same = nodes[0] == drain
        diffusion["ad"] += m * member.get("ad" if same else "as", 0.0)
        diffusion["as"] += m * member.get("as" if same else "ad", 0.0)
        diffusion["pd"] += m * member.get("pd" if same else "ps", 0.0)
        diffusion["ps"] += m * member.get("ps" if same else "pd", 0.0)
    words = [name, drain, gate, source, bulk, model]
    words += [f"{key}={params[key]:.6g}" for key in GEOMETRY if key in params]
    given = {key for member in group for key in member[3]}
    words += [f"{key}={diffusion[key] / count:.6g}" for key in DIFFUSION if key in given]
    words.append(f"m={count:.6g}")
    return " ".join(words)


def reduce_parallel(text):
    """The netlist with the transistors of each subcircuit that share gate, bulk, both channel nodes, model and
    geometry merged into one instance; every other line is kept as it is."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out, groups, order = [], {}, []
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = True
        if keyword == ".ends":
            out += [merged(groups[key]) if len(groups[key]) > 1 else groups[key][0][4] for key in order]
            groups, order, inside = {}, [], False
        found = fet_line(words) if inside else None
        if found is None:
            out.append(line)
            continue
        nodes, model, params = found
        drain, gate, source, bulk = nodes
        shape = tuple((key, params[key]) for key in sorted(params) if key not in DIFFUSION + ("m",))
        key = (model, gate, bulk, frozenset((drain, source)), shape)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((words[0], nodes, model, params, line))
    if inside or groups:
        raise NetlistError("the netlist ends inside a subcircuit")
    return "\n".join(out) + "\n"


def write_reduced(source, target):
    text = Path(source).read_text()
    reduced = reduce_parallel(text)
    Path(target).write_text(reduced)
    return count_fets(text), count_fets(reduced)


def count_fets(text):
    total = 0
    for line in re.sub(r"\n\+", " ", text).splitlines():
        found = fet_line(line.split())
        if found is not None:
            total += 1
    return total
