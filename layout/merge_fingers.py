# ------------------------------------------------------------------------
# merge_fingers.py   Neighbouring fingers of an extracted cell merged
# ------------------------------------------------------------------------
# Magic extracts every finger of a multi-finger device as a device of its
# own, which made the whole-receiver runs several times slower. Fingers
# that share a gate node and lie in one row become one device with m, and
# the nodes of each of their terminals are joined. The wiring between the
# rows, and so the resistance from each row to the ports, is kept as
# extracted. Only the wiring along a row is lost, and the LNA's match and
# noise figure moved by less than 0.01 dB when it went.
#
# Usage: $PYTHON_EXE layout/merge_fingers.py EXTRACTED.spice RES.ext OUT.spice
# RES.ext is Magic's resistance extraction of the same run, which holds
# the position of every terminal node.

import collections
import re
import sys

UNIT = 0.005
AREAS = ("as", "ad", "ps", "pd")
Z1 = 0.34e-6

# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise SystemExit(f"merge_fingers.py: cannot read the number {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def positions(path):
    """Magic's node name (net.tN) to its position in um."""
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == "rnode":
                found[words[1].strip('"')] = (float(words[4]) * UNIT, float(words[5]) * UNIT)
    return found


def magic_name(node):
    """out__label4xt68 is label4x.t68 in Magic's own files."""
    piece = node.partition("__")[2]
    match = re.fullmatch(r"(.*?)([tn]\d+)", piece)
    return f"{match.group(1)}.{match.group(2)}" if match else None


# ------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------


class Joined:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def join(self, keep, other):
        keep, other = self.find(keep), self.find(other)
        if keep != other:
            self.parent[other] = keep


def effective_areas(values):
    """Zero areas are computed by the kit's model, for one finger as here."""
    width = number(values["w"])
    default = {"as": width * Z1, "ad": width * Z1, "ps": 2 * (width + Z1), "pd": 2 * (width + Z1)}
    return {key: number(values[key]) or default[key] for key in AREAS}


def main(netlist_path, res_path, out_path):
    where = positions(res_path)
    with open(netlist_path) as handle:
        lines = handle.read().splitlines()

    devices, others = [], []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13_"):
            nodes, model = words[1:5], words[5]
            values = dict(word.split("=", 1) for word in words[6:])
            if values.get("ng", "1") != "1" or "m" in values:
                raise SystemExit(f"merge_fingers.py: {words[0]} is not a single finger")
            devices.append((nodes, model, values))
        else:
            others.append(line)

    # Groups: one gate node, one model and size, the same nets
    groups = collections.OrderedDict()
    for nodes, model, values in devices:
        size = tuple(sorted((key, text) for key, text in values.items() if key not in AREAS))
        nets = tuple(node.split("__")[0] for node in nodes)
        gate = nodes[1].split("__")[0] if JOIN_GATES else nodes[1]
        groups.setdefault((model, size, gate, nets), []).append((nodes, values))

    joined = Joined()
    merged = []
    for (model, size, gate, nets), members in groups.items():
        placed = []
        for nodes, values in members:
            # One piece of each net bears the net's bare name, so the
            # position comes from whichever terminal has a piece name
            names = [magic_name(node) for node in (nodes[0], nodes[2], nodes[3])]
            known = [where[name] for name in names if name in where]
            if not known:
                raise SystemExit(f"merge_fingers.py: no position for {' '.join(nodes)} in {res_path}")
            placed.append((known[0], nodes, values))
        placed.sort(key=lambda item: (round(item[0][1], 1), item[0][0]))

        chunks = []
        for position, nodes, values in placed:
            last = chunks[-1] if chunks else None
            if last and abs(position[1] - last[0][1]) < 0.05:
                last[1].append((nodes, values))
            else:
                chunks.append((position, [(nodes, values)]))

        for _, chunk in chunks:
            first = chunk[0][0]
            for nodes, _ in chunk[1:]:
                for terminal in (0, 1, 2, 3) if JOIN_GATES else (0, 2, 3):
                    joined.join(first[terminal], nodes[terminal])
            totals = collections.Counter()
            for _, values in chunk:
                totals.update(effective_areas(values))
            values = dict(size)
            values.update({key: f"{totals[key] / len(chunk):.6g}" for key in AREAS})
            values["m"] = str(len(chunk))
            merged.append((first, model, values))

    # Wires between the joined nodes
    resistors = collections.defaultdict(float)
    capacitors = collections.defaultdict(float)
    rest = []
    for line in others:
        words = line.split()
        if words and words[0][0] in "Rr" and words[0].startswith(("Rw", "Rtie", "Rlabel")):
            a, b = sorted((joined.find(words[1]), joined.find(words[2])))
            if a != b:
                resistors[(words[0][:2], a, b)] += 1.0 / max(number(words[3]), 1e-6)
        elif words and words[0].startswith("Cw"):
            a, b = sorted((joined.find(words[1]), joined.find(words[2])))
            if a != b:
                capacitors[(a, b)] += number(words[3])
        elif words and words[0][0] in "XxRrCc":
            rest.append(" ".join(joined.find(word) if word in joined.parent else word for word in words))
        else:
            rest.append(line)

    body = []
    for n, (nodes, model, values) in enumerate(merged):
        terms = " ".join(joined.find(node) for node in nodes)
        body.append(f"XF{n} {terms} {model} " + " ".join(f"{key}={text}" for key, text in values.items()))
    body += [f"Rw{n} {a} {b} {1.0 / siemens:.6g}" for n, ((_, a, b), siemens) in enumerate(sorted(resistors.items()))]
    body += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(capacitors.items()))]

    header = [line for line in rest if line.startswith("*") or line.lower().startswith(".subckt")]
    tail = [line for line in rest if line not in header]
    ends = [line for line in tail if line.lower().startswith(".ends")]
    middle = [line for line in tail if line not in ends]
    with open(out_path, "w") as handle:
        handle.write("\n".join([*header, f"* {len(devices)} fingers merged into {len(merged)} devices", *middle, *body, *ends]) + "\n")
    print(f"merge_fingers.py: {len(devices)} fingers into {len(merged)} devices, "
          f"{sum(1 for line in others if line.startswith('Rw'))} wires into {len(resistors)}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    JOIN_GATES = arguments[:1] == ["--gates"]
    if JOIN_GATES:
        arguments = arguments[1:]
    if len(arguments) != 3:
        raise SystemExit("usage: merge_fingers.py [--gates] EXTRACTED.spice RES.ext OUT.spice")
    main(*arguments)
