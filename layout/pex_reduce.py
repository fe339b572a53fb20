import argparse
import collections
import re
import sys

import numpy as np

# kit models and the parameter that carries a merged device's count into the model
COUNTS = {
    "sky130_fd_pr__nfet_g5v0d10v5": "mult",
    "sky130_fd_pr__pfet_g5v0d10v5": "mult",
    "sky130_fd_pr__res_high_po_0p69": "mult",
    "sky130_fd_pr__res_high_po_1p41": "mult",
    "sky130_fd_pr__res_high_po_2p85": "mult",
    "sky130_fd_pr__cap_mim_m3_1": "mf",
}
PER_FINGER = ("ad", "as", "pd", "ps")
SMALLEST_SIEMENS = 1e-9


class ReduceError(Exception):
    pass


def net_of(node):
    return node.split("__")[0]


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ReduceError(f"no value in '{line[:80]}'") from None
    if not value == value or value in (float("inf"), float("-inf")):
        raise ReduceError(f"no value in '{line[:80]}'")
    return value


def read(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise ReduceError(f"cannot read {path}: {error.strerror}") from None
    head, body, tail, inside = [], [], [], None
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if inside is None:
            head.append(line)
            if word == ".subckt":
                inside = True
        elif inside:
            if word == ".ends":
                tail.append(line)
                inside = False
            elif word.startswith("+"):
                raise ReduceError(f"a continued line, which this netlist should not hold: '{line[:80]}'")
            elif word and not word.startswith("*"):
                body.append(line)
        else:
            tail.append(line)
    if inside is not False:
        raise ReduceError(f"{path} holds no whole .subckt")

    devices, resistors, capacitors, ties = [], [], [], []
    for line in body:
        words = line.split()
        letter = words[0][0].upper()
        if letter == "X":
            place = next((n for n, word in enumerate(words) if "=" in word), len(words))
            if place < 3:
                raise ReduceError(f"a device without nodes or model: '{line[:80]}'")
            model, params = words[place - 1], words[place:]
            if model not in COUNTS:
                raise ReduceError(f"a device of an unknown model, {model}")
            values = {}
            for param in params:
                key, _, value = param.partition("=")
                if not key or not value:
                    raise ReduceError(f"a garbled parameter in '{line[:80]}'")
                values[key.lower()] = value
            devices.append((words[1:place - 1], model, values))
        elif letter in "RC" and len(words) == 4:
            value = number(words[3], line)
            if words[0].startswith("Rw"):
                if net_of(words[1]) != net_of(words[2]):
                    raise ReduceError(f"a wire resistor between two nets: '{line[:80]}'")
                resistors.append((words[1], words[2], value))
            elif words[0].startswith("Cw"):
                capacitors.append((words[1], words[2], value))
            elif letter == "R":
                ties.append(words)
            else:
                raise ReduceError(f"an element of unknown kind: '{line[:80]}'")
        else:
            raise ReduceError(f"an element of unknown kind: '{line[:80]}'")
    if not devices:
        raise ReduceError(f"{path} holds no device")
    return head, devices, resistors, capacitors, ties, tail


def canonical(nodes, model):
    nodes = list(nodes)
    if "fet" in model and net_of(nodes[0]) > net_of(nodes[2]):
        nodes[0], nodes[2] = nodes[2], nodes[0]
    return nodes


def classes_of(devices, order):
    """Fingers that are the same device on the same nets, each terminal kept apart by its role. The classes come in
    the schematic's order where a schematic device matches, then in sorted order, so that a mismatch sample draws the
    same numbers in every extraction."""
    classes = {}
    for nodes, model, values in devices:
        nodes = canonical(nodes, model)
        shape = tuple(sorted((key, value) for key, value in values.items() if key not in PER_FINGER))
        key = (model, shape, tuple(map(net_of, nodes)))
        classes.setdefault(key, []).append((nodes, values))

    def rank(key):
        model, shape, nets = key
        sizes = {name: number(value, name) for name, value in shape if name in ("l", "w")}
        return (order.get((model, sizes.get("l"), sizes.get("w"), nets), len(order)), str(key))

    ordered = collections.OrderedDict((key, sorted(classes[key], key=lambda member: member[0])) for key in sorted(classes, key=rank))
    group = {}
    for key, members in ordered.items():
        for nodes, _ in members:
            for role, node in enumerate(nodes):
                group.setdefault(node, ("device", net_of(node), key, role))
    return ordered, group


def schematic_order(path):
    """{(model, l, w, nets): index} of the devices of the schematic's first subcircuit."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ReduceError(f"cannot read {path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    order, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "Xx":
            place = next((n for n, word in enumerate(words) if "=" in word), len(words))
            if place < 3:
                raise ReduceError(f"a schematic device without nodes or model: '{line[:80]}'")
            model = words[place - 1]
            values = dict(word.lower().split("=", 1) for word in words[place:] if "=" in word)
            sizes = [number(values[key], line) if key in values else None for key in ("l", "w")]
            nets = tuple(canonical(words[1:place - 1], model))
            order.setdefault((model, *sizes, nets), len(order))
    if not inside:
        raise ReduceError(f"{path} holds no .subckt")
    return order


def reduce(head, devices, resistors, capacitors, ties, tail, order=None):
    classes, group = classes_of(devices, order or {})
    for a, b, _ in capacitors:
        for node in (a, b):
            group.setdefault(node, ("node", node))
    for words in ties:
        for node in words[1:3]:
            group.setdefault(node, ("node", node))
    for a, b, _ in resistors:
        for node in (a, b):
            if node == net_of(node):
                group.setdefault(node, ("node", node))

    # a net's own name goes to the group that holds it, so that benches can probe it
    names, pieces = {}, collections.Counter()
    for node, place in group.items():
        if node == net_of(node) or place[0] == "node":
            names[place] = node
    taken = set(group)

    def name(place):
        while place not in names:
            pieces[place[1]] += 1
            word = f"{place[1]}__p{pieces[place[1]]}"
            if word not in taken:
                names[place] = word
        return names[place]

    wires = collections.defaultdict(list)
    for a, b, ohms in resistors:
        wires[net_of(a)].append((a, b, ohms))
    kept = []
    for net in sorted(wires):
        kept += network(net, wires[net], group, name)

    def node(word):
        return name(group[word]) if word in group else word

    lines = []
    for n, ((model, shape, _), members) in enumerate(classes.items()):
        count = len(members)
        totals = collections.defaultdict(float)
        for _, values in members:
            for key in PER_FINGER:
                if key in values:
                    totals[key] += number(values[key], f"{key}={values[key]}")
        words = [f"X{n}", *map(node, members[0][0]), model]
        words += [f"{key}={value}" for key, value in shape if key not in ("m", COUNTS[model])]
        words += [f"{key}={total / count:.6g}" for key, total in totals.items()]
        words += [f"{COUNTS[model]}={count}", f"m={count}"]
        lines.append(" ".join(words))
    lines += [f"Rw{n} {a} {b} {ohms:.6g}" for n, (a, b, ohms) in enumerate(kept)]
    farads = collections.defaultdict(float)
    for a, b, value in capacitors:
        a, b = node(a), node(b)
        if a != b:
            farads[tuple(sorted((a, b)))] += value
    lines += [f"Cw{n} {a} {b} {value:.6g}" for n, ((a, b), value) in enumerate(sorted(farads.items()))]
    lines += [" ".join([words[0], node(words[1]), node(words[2]), *words[3:]]) for words in ties]
    summary = {
        "devices": (len(devices), len(classes)),
        "resistors": (len(resistors), len(kept)),
        "capacitance_fF": (sum(value for a, b, value in capacitors if a != b) * 1e15, sum(farads.values()) * 1e15),
    }
    return head + lines + tail, summary


def network(net, wires, group, name):
    """The net's wiring seen from its groups: each group shorted, every other node eliminated."""
    nodes = sorted({node for a, b, _ in wires for node in (a, b)})
    places = sorted({group[node] for node in nodes if node in group}, key=str)
    inner = [node for node in nodes if node not in group]
    index = {place: n for n, place in enumerate(places)}
    index.update({("inner", node): len(places) + n for n, node in enumerate(inner)})

    def at(node):
        return index[group[node]] if node in group else index[("inner", node)]

    size, kept = len(index), len(places)
    conductance = np.zeros((size, size))
    for a, b, ohms in wires:
        i, j = at(a), at(b)
        if i != j:
            siemens = 1.0 / max(ohms, 1e-3)
            conductance[i, i] += siemens
            conductance[j, j] += siemens
            conductance[i, j] -= siemens
            conductance[j, i] -= siemens
    if not connected(conductance):
        raise ReduceError(f"the wiring of {net} falls into pieces")
    if size > kept:
        inside = conductance[kept:, kept:]
        conductance = conductance[:kept, :kept] - conductance[:kept, kept:] @ np.linalg.solve(inside, conductance[kept:, :kept])
    return [(name(places[i]), name(places[j]), 1.0 / -conductance[i, j])
            for i in range(kept) for j in range(i + 1, kept) if -conductance[i, j] > SMALLEST_SIEMENS]


def connected(conductance):
    size = len(conductance)
    seen, queue = {0}, [0]
    while queue:
        i = queue.pop()
        for j in np.nonzero(conductance[i])[0]:
            if int(j) not in seen:
                seen.add(int(j))
                queue.append(int(j))
    return len(seen) == size


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("reduced")
    parser.add_argument("--order", help="the schematic netlist whose device order the merged devices take")
    args = parser.parse_args()
    try:
        head, *parts = read(args.extracted)
        head = [re.sub(r"extracted by Magic", "extracted by Magic, reduced by layout/pex_reduce.py", line) for line in head]
        order = schematic_order(args.order) if args.order else {}
        lines, summary = reduce(head, *parts, order=order)
    except ReduceError as error:
        print(f"pex_reduce: {error}", file=sys.stderr)
        return 1
    with open(args.reduced, "w") as out:
        out.write("\n".join(lines) + "\n")
    for key, (before, after) in summary.items():
        print(f"{key}: {before:.6g} -> {after:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
