# ------------------------------------------------------------------------
# reduce_wires.py   Wire network of a merged extraction reduced
# ------------------------------------------------------------------------
# The merged netlist (merge_fingers.py) still holds Magic's wire network:
# on the mixer 2416 resistors and 1199 capacitors between 686 nodes, in
# dense meshes that signoff's own reduction leaves, and KLU's
# factorisation of them took a third of a whole-receiver transient. This
# removes every wire node that is no device terminal, no port and no
# net's bare-named piece (the one a bench probes), by node elimination
# as in TICER, and then thins the meshes that elimination leaves:
#
# 1 A node n is eliminated when its time constant, its capacitance over
#   its conductance, is under --tau (0.5 ps; the RF period is 458 ps and
#   the step 11.46 ps). Its resistors become a mesh between its
#   neighbours, g_ij = g_i g_j / sum(g) (the star-mesh transform), which
#   is exact at DC: a dangling stub goes, a series chain adds up, and the
#   resistance between the nodes that stay does not change. Its
#   capacitors, grounded and coupling, go to its neighbours: to each
#   neighbour whose conductance to n is at least --share of the largest,
#   split in proportion to that conductance. --share 0 is TICER's split;
#   the default 1 hands it all to the nearest neighbour, because TICER's
#   split raised the mixer's capacitors from 1199 to 8635 and made a
#   30 ns chain_gain run twice as long (KLU's factorisation 5 times),
#   while S11 at tt stayed within 0.03 dB of the merged netlist either
#   way (0.01 dB with the nearest neighbour). No capacitance is lost:
#   Magic's capacitors join different nets, and the neighbours of n are
#   all on n's net.
# 2 Elimination makes the kept nodes of a net a dense mesh. A resistor
#   is then dropped, in the order of its share of the current between
#   its ends, only if no resistance between two nodes of the net rises
#   above (1 + --tolerance) times its exact value plus --ohms (1% and
#   5 mohm). Each trial is exact: the net's resistances come from the
#   pseudo-inverse of its conductance matrix, updated by Sherman-Morrison.
#
# With --bodies, nodes that hold only MOS bodies and kit resistors'
# substrate terminals, which carry no DC current, are eliminated too and
# their terminals move to the nearest neighbour: on the mixer 71 such
# nodes, which left 14 of the 73 kept nodes of vss. It is for the mixer
# only: in the LNA the input device's body moved S11 by 0.2 dB at 2.8 nH.
#
# Wires are never shorted. Ports, device terminals (bodies apart with
# --bodies) and bare-named nodes keep their names, a net whose bare-named
# piece merge_fingers.py joined away gets it back on its piece with the
# most device terminals, and the nets of the output are checked to join
# the same terminals as those of the input. The order of work is fixed,
# so the output is the same from run to run.
#
# Usage: $PYTHON_EXE layout/reduce_wires.py [--bodies] [--tau PS] [--share F]
#            [--tolerance F] [--ohms OHMS] MERGED.spice REDUCED.spice

import argparse
import itertools
import re
import sys
from collections import defaultdict

import numpy

TOOL = "reduce_wires.py"

# Terminals that carry no DC current: a MOS body, a kit resistor's substrate
QUIET = {(model, 4): 3 for model in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")}
QUIET.update({(model, 3): 2 for model in ("rppd", "rhigh", "rsil")})

# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------


def fail(message):
    raise SystemExit(f"{TOOL}: {message}")


def number(text, where):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        fail(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


class Netlist:
    """One flat .subckt: its wire resistors (Rw) and capacitors apart, the rest as written."""

    def __init__(self, path):
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            fail(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
        self.head, self.body, self.tail = [], [], []
        self.ports, self.kept, self.quiet = [], {"0", "gnd"}, set()
        self.wires, self.caps = [], []
        state = "head"
        for count, line in enumerate(lines, 1):
            where = f"{path} line {count}"
            words = line.split()
            if not words or words[0].startswith("*"):
                {"head": self.head, "body": self.body, "tail": self.tail}[state].append(line)
                continue
            card = words[0].lower()
            if card == ".subckt":
                if state != "head" or len(words) < 3:
                    fail(f"{where}: a second or empty .subckt; one flat cell is expected")
                self.ports = words[2:]
                self.head.append(line)
                state = "body"
            elif card.startswith(".ends"):
                if state != "body":
                    fail(f"{where}: .ends without .subckt")
                self.tail.append(line)
                state = "tail"
            elif state != "body":
                if not card.startswith("."):
                    fail(f"{where}: an element outside the .subckt")
                (self.head if state == "head" else self.tail).append(line)
            elif card.startswith("+"):
                fail(f"{where}: continuation lines are not read; write each element on one line")
            elif card.startswith("rw"):
                if len(words) != 4:
                    fail(f"{where}: a wire resistor is 'RwNAME A B OHMS'")
                ohms = number(words[3], where)
                if ohms <= 0:
                    fail(f"{where}: a wire of {words[3]} ohm")
                self.wires.append((words[1], words[2], 1.0 / ohms))
            elif card[0] == "c" and not any("=" in word for word in words):
                if len(words) != 4:
                    fail(f"{where}: a capacitor is 'CNAME A B FARADS'")
                self.caps.append((words[1], words[2], number(words[3], where)))
            else:
                # Devices, and resistors that are no wire (Rfloat), as
                # written; their nodes are kept
                nodes = [word for word in words[1:] if "=" not in word]
                if card[0] == "x" and len(nodes) >= 2:
                    nodes, model = nodes[:-1], nodes[-1].lower()
                    quiet = QUIET.get((model, len(nodes)))
                    if quiet is not None:
                        self.quiet.add(nodes[quiet])
                        nodes = nodes[:quiet] + nodes[quiet + 1:]
                elif card[0] in "rlcvie" and len(nodes) >= 3:
                    nodes = nodes[:2]
                else:
                    fail(f"{where}: cannot read the element '{line.strip()[:60]}'")
                self.kept.update(nodes)
                self.body.append(line)
        if state != "tail":
            fail(f"{path}: no .subckt ... .ends; is it the netlist of one extracted cell?")
        if not self.wires:
            fail(f"{path}: no wire resistor (Rw...); is it an extraction with resistance?")
        self.kept.update(self.ports)
        self.quiet -= self.kept

    def terminals(self):
        """Each device's nodes, in the order written."""
        for line in self.body:
            words = line.split()
            if words and not words[0].startswith("*"):
                nodes = [word for word in words[1:] if "=" not in word]
                yield nodes[:-1] if words[0][0] in "Xx" else nodes[:2]


def net_of(node):
    return node.split("__")[0]


# ------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------


def eliminate(links, caps, kept, quiet, tau, share):
    """Star-mesh elimination of the quick wire nodes. Returns {node: neighbour} for the quiet terminals moved."""
    moved, holders, slowest = {}, set(), 0.0
    changed = True
    while changed:
        changed = False
        for node in sorted(links, key=lambda node: (len(links[node]), node)):
            around = links.get(node)
            if node in kept or not around:
                continue
            total = sum(around.values())
            own = sum(caps[node].values()) / total
            if own > tau:
                continue
            slowest = max(slowest, own)
            for a, b in itertools.combinations(sorted(around), 2):
                links[a][b] = links[b][a] = links[a].get(b, 0.0) + around[a] * around[b] / total
            for other in around:
                del links[other][node]
            del links[node]
            strongest = max(around.values())
            nearest = min(other for other, siemens in around.items() if siemens == strongest)
            if node in quiet or node in holders:
                moved[node] = nearest
                holders.add(nearest)
            near = {other: siemens for other, siemens in around.items() if siemens >= share * strongest}
            part = sum(near.values())
            for other, farads in sorted(caps.pop(node, {}).items()):
                del caps[other][node]
                for one, siemens in sorted(near.items()):
                    if one != other:  # never, as the capacitors join different nets
                        caps[one][other] = caps[other][one] = caps[one].get(other, 0.0) + farads * siemens / part
            changed = True
    return moved, slowest


def thin(links, tolerance, ohms):
    """Drop the resistors that carry least, while no resistance between two nodes of a net rises past tolerance and ohms.

    Dropping g between a and b changes the pseudo-inverse P of the net's
    conductance matrix by g (P_a - P_b)(P_a - P_b)' / (1 - g R_ab), so
    every resistance R_cd = P_cc + P_dd - 2 P_cd of the net after the
    drop is known before it is made. A resistor that is the net's only
    path (g R_ab = 1) is never dropped.
    """
    dropped, seen = 0, set()
    for start in sorted(links):
        if start in seen:
            continue
        net, queue = [], [start]
        seen.add(start)
        while queue:
            node = queue.pop()
            net.append(node)
            for other in links[node]:
                if other not in seen:
                    seen.add(other)
                    queue.append(other)
        if len(net) < 3:
            continue
        net.sort()
        index = {node: n for n, node in enumerate(net)}
        edges = [(index[a], index[b], siemens) for a in net for b, siemens in sorted(links[a].items()) if a < b]
        matrix = numpy.zeros((len(net), len(net)))
        for a, b, siemens in edges:
            matrix[a, a] += siemens
            matrix[b, b] += siemens
            matrix[a, b] -= siemens
            matrix[b, a] -= siemens
        inverse = numpy.linalg.pinv(matrix, hermitian=True)

        def resistances():
            diagonal = inverse.diagonal()
            return diagonal[:, None] + diagonal[None, :] - 2 * inverse

        current = resistances()
        limit = current * (1 + tolerance) + ohms
        for pick in sorted(range(len(edges)), key=lambda n: (edges[n][2] * current[edges[n][0], edges[n][1]], n)):
            a, b, siemens = edges[pick]
            carried = siemens * current[a, b]
            if carried > 1 - 1e-6:
                continue
            column = inverse[:, a] - inverse[:, b]
            if numpy.any(current + siemens / (1 - carried) * (column[:, None] - column[None, :]) ** 2 > limit):
                continue
            inverse += siemens / (1 - carried) * numpy.outer(column, column)
            current = resistances()
            del links[net[a]][net[b]], links[net[b]][net[a]]
            dropped += 1
    return dropped


def bare_names(nodes, terminals):
    """{piece: net} for the nets that have no bare-named piece: the piece with the most device terminals takes it."""
    count = defaultdict(int)
    for nodes_of_one in terminals:
        for node in nodes_of_one:
            count[node] += 1
    taken = {node for node in nodes if "__" not in node}
    pieces = defaultdict(list)
    for node in sorted(nodes):
        if "__" in node:
            pieces[net_of(node)].append(node)
    return {max(found, key=lambda node: count[node]): net for net, found in sorted(pieces.items()) if net not in taken}


def groups(wires):
    """A function from a node to one name for its net: nodes joined by resistors."""
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            parent[node] = parent.get(parent[node], parent[node])
            node = parent[node]
        return node

    for a, b in wires:
        a, b = find(a), find(b)
        if a != b:
            parent[max(a, b)] = min(a, b)
    return find


def check(before, after, terminals):
    """The output's nets join the same device terminals and ports as the input's."""
    old, new = groups(before), groups(after)
    pairs = {}
    for nodes_before, nodes_after in terminals:
        for a, b in zip(nodes_before, nodes_after):
            pairs.setdefault(old(a), set()).add(new(b))
    back = defaultdict(set)
    for a, found in pairs.items():
        for b in found:
            back[b].add(a)
    split = [a for a, found in pairs.items() if len(found) > 1]
    joined = [b for b, found in back.items() if len(found) > 1]
    if split or joined:
        fail(f"the reduction split {len(split)} nets and joined {len(joined)} ({', '.join(sorted(split + joined)[:3])})")


def main():
    parser = argparse.ArgumentParser(prog=TOOL, description="Reduce the wire network of a merged extraction")
    parser.add_argument("--tau", type=float, default=0.5, help="largest time constant of a node eliminated, in ps (default 0.5)")
    parser.add_argument("--share", type=float, default=1.0,
                        help="a neighbour gets part of a node's capacitance if its conductance is this share of the largest (default 1; 0 is TICER's split)")
    parser.add_argument("--tolerance", type=float, default=0.01, help="relative rise of a net's resistances allowed by dropping resistors (default 0.01)")
    parser.add_argument("--ohms", type=float, default=0.005, help="and absolute rise (default 0.005)")
    parser.add_argument("--bodies", action="store_true", help="move MOS bodies and resistor substrates to the nearest node")
    parser.add_argument("source")
    parser.add_argument("target")
    options = parser.parse_args()
    netlist = Netlist(options.source)

    links = defaultdict(dict)
    for a, b, siemens in netlist.wires:
        if a != b:
            links[a][b] = links[b][a] = links[a].get(b, 0.0) + siemens
    caps = defaultdict(dict)
    for a, b, farads in netlist.caps:
        if a != b:
            caps[a][b] = caps[b][a] = caps[a].get(b, 0.0) + farads
    nodes_before = set(links) | set(caps)
    kept = netlist.kept | {node for node in links if "__" not in node} | (set() if options.bodies else netlist.quiet)
    moved, slowest = eliminate(links, caps, kept, netlist.quiet, options.tau * 1e-12, options.share)
    slow = sum(1 for node in links if node not in kept)
    dropped = thin(links, options.tolerance, options.ohms)
    wires = sorted((a, b, 1.0 / siemens) for a, around in links.items() for b, siemens in around.items() if a < b)
    capacitors = sorted((a, b, farads) for a, around in caps.items() for b, farads in around.items() if a < b and farads > 0)

    def placed(node):
        while node in moved:
            node = moved[node]
        return node

    terminals = list(netlist.terminals())
    present = {node for a, b, _ in wires for node in (a, b)} | {node for a, b, _ in capacitors for node in (a, b)}
    present |= {placed(node) for nodes in terminals for node in nodes} | set(netlist.ports)
    rename = bare_names(present, [[placed(node) for node in nodes] for nodes in terminals])

    def name(node):
        node = placed(node)
        return rename.get(node, node)

    # Floating metal (Rfloat) and ports count as terminals for the check
    ports = [[port] for port in netlist.ports]
    check([(a, b) for a, b, _ in netlist.wires], [(name(a), name(b)) for a, b, _ in wires],
          [(nodes, [name(node) for node in nodes]) for nodes in terminals + ports])

    body = [line if not line.split() or line.startswith("*") else " ".join(name(word) for word in line.split()) for line in netlist.body]
    body += [f"Rw{n} {name(a)} {name(b)} {ohms:.6g}" for n, (a, b, ohms) in enumerate(wires)]
    body += [f"Cw{n} {name(a)} {name(b)} {farads:.6g}" for n, (a, b, farads) in enumerate(capacitors)]
    before, after = sum(farads for *_, farads in netlist.caps), sum(farads for *_, farads in capacitors)
    figures = (f"{len(netlist.wires)} resistors, {len(netlist.caps)} capacitors and {len(nodes_before)} wire nodes "
               f"into {len(wires)}, {len(capacitors)} and {len(set(links) | set(caps))}")
    note = (f"* wires reduced by {TOOL} (tau {options.tau:g} ps, share {options.share:g}, tolerance {options.tolerance:g} "
            f"and {options.ohms:g} ohm{', bodies moved' if options.bodies else ''}): {figures}")
    with open(options.target, "w") as handle:
        handle.write("\n".join([*netlist.head, note, *body, *netlist.tail]) + "\n")
    print(f"{TOOL}: {figures}; {after * 1e15:.1f} of {before * 1e15:.1f} fF kept, {slow} slow nodes kept "
          f"(tau of those eliminated up to {slowest * 1e12:.2g} ps), {dropped} resistors dropped from the meshes, "
          f"{len(moved)} body nodes moved, {len(rename)} bare names given back")


if __name__ == "__main__":
    sys.exit(main())
