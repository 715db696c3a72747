# ----------------------------------------------------------------------------
# extract_rc.py  wire resistance around the gain resistors
# ----------------------------------------------------------------------------
# Magic's extresist writes each net of the flat cell into CELL_flat.res.ext
# as rnode lines (a node's name and place) and resist lines (Ohm between two
# rnodes). Device bodies are not in it, so the resist lines of one net make
# up that net's network alone. A label becomes an rnode of its own name, and
# labels of one name become one node, as if the level above had joined them.
# Before the run every resistor head strap gets a label of its own, and a
# path is read by nodal analysis over its whole net, between the label nodes
# at its ends. The heads themselves (poly, contacts, li and mcon), alike in
# every unit, are left out.
#
# The two units of an RG half take equal currents, the half ends at the mean
# potential of its two CT heads, and the strap between the halves is shared
# equally. VCM is read with its pins held and the two load currents in
# opposite senses, as in differential operation.

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy

BODY         = (66, 13)
MET1         = (68, 20)
MET1_LABEL   = (68, 5)
MARKER       = 1000
UNIT_OHM     = 600.0
LIMIT_OHM    = 0.001 * UNIT_OHM

# pin names of each role, where a cell names them otherwise
NETS = {"amplifier_core": {"Z1": "OUTP", "Z2": "OUTN"}}

MAGIC_SCRIPT = """\
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract path {folder}
extract all
ext2sim labels on
ext2sim
extresist tolerance 0.00001
extresist simplify off
extresist all
quit -noprompt
"""

# ----------------------------------------------------------------------------
# Head labels
# ----------------------------------------------------------------------------


def distance(first, second):
    (ax0, ay0), (ax1, ay1) = first.bounding_box()
    (bx0, by0), (bx1, by1) = second.bounding_box()
    return math.hypot((ax0 + ax1 - bx0 - bx1) / 2, (ay0 + ay1 - by0 - by1) / 2)


def label_heads(gds, cell_name, out):
    # Markers over the straps of every resistor cell give their places in the
    # top cell, whatever the placement, and each place gets a label.
    library = gdstk.read_gds(gds)
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        sys.exit(f"{gds} has no cell {cell_name}")
    top = cells[cell_name]
    markers, spacings = [], set()
    for cell in library.cells:
        if not any((p.layer, p.datatype) == BODY for p in cell.polygons):
            continue
        straps = sorted((p for p in cell.polygons if (p.layer, p.datatype) == MET1),
                        key=lambda p: p.bounding_box()[0][1])
        if len(straps) != 2:
            continue
        for side, strap in enumerate(straps):
            marker = gdstk.rectangle(*strap.bounding_box(), layer=MARKER + side, datatype=0)
            cell.add(marker)
            markers.append((cell, marker))
        spacings.add(distance(*straps))
    if not markers:
        sys.exit(f"{cell_name} holds no resistor unit with two met1 straps")
    placed = [top.get_polygons(layer=MARKER + side, datatype=0) for side in (0, 1)]
    for cell, marker in markers:
        cell.remove(marker)

    heads = {}
    for index, pair in enumerate(zip(*placed)):
        if not any(abs(distance(*pair) - spacing) < 0.01 for spacing in spacings):
            sys.exit("the head straps of the resistor units could not be paired")
        for side, polygon in zip("ab", pair):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            name = f"rc_head_{index}_{side}"
            heads[name] = (index, ((x0 + x1) / 2, (y0 + y1) / 2))
            top.add(gdstk.Label(name, heads[name][1], layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))
    library.write_gds(out)
    return heads


# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------


def run_magic(gds, cell, folder):
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    script = folder / "extract_rc.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), cell=cell, folder=folder.resolve()))
    with open(folder / "magic.log", "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    network = folder / f"{cell}_flat.res.ext"
    if done.returncode != 0 or not network.exists():
        sys.exit(f"Magic failed, see {folder / 'magic.log'}")
    return network


def read_network(path):
    nodes, edges, devices = set(), [], []
    quoted = re.compile(r'"([^"]*)"')
    for line in path.read_text().splitlines():
        names = quoted.findall(line)
        if line.startswith("rnode "):
            nodes.add(names[0])
        elif line.startswith("resist "):
            edges.append((names[0], names[1], float(line.split()[-1])))
            nodes.update(names[:2])
        elif line.startswith("device ") and "res_high_po" in line:
            devices.append(tuple(names[2:4]))
    return nodes, edges, devices


def find_heads(heads, nodes, edges, devices):
    # Magic now and then folds a head label into a neighbour a few milliohms
    # away and drops its name. Such a head is found from the unit's other
    # head: its terminal, the device's other terminal, and the node that one
    # hangs on.
    neighbours = {}
    for first, second, _ in edges:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    mate = {}
    for first, second in devices:
        mate[first], mate[second] = second, first
    found = {name: name for name in heads if name in nodes}
    for name, (unit, _) in heads.items():
        if name in found:
            continue
        other = next(head for head, (number, _) in heads.items() if number == unit and head != name)
        ends = [node for node in neighbours.get(found.get(other), ()) if node in mate]
        hangs = [node for node in neighbours.get(mate[ends[0]], ()) if node not in mate] if len(ends) == 1 else []
        if len(hangs) != 1:
            continue
        found[name] = hangs[0]
    return found


# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------


class Network:
    def __init__(self, nodes, edges):
        parent = {node: node for node in nodes}

        def find(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for first, second, _ in edges:
            parent[find(first)] = find(second)
        self.net = {node: find(node) for node in nodes}
        self.edges = edges

    def same(self, *nodes):
        return len({self.net[node] for node in nodes}) == 1

    def potentials(self, currents, ground):
        # nodal analysis over the net of the ground node
        root = self.net[ground]
        members = sorted(node for node, net in self.net.items() if net == root)
        index = {node: number for number, node in enumerate(members)}
        matrix = numpy.zeros((len(members), len(members)))
        for first, second, ohm in self.edges:
            if self.net[first] != root:
                continue
            conductance = 1.0 / max(ohm, 1e-9)
            a, b = index[first], index[second]
            matrix[a, a] += conductance
            matrix[b, b] += conductance
            matrix[a, b] -= conductance
            matrix[b, a] -= conductance
        vector = numpy.zeros(len(members))
        for node, amps in currents.items():
            vector[index[node]] += amps
        keep = [number for number in range(len(members)) if number != index[ground]]
        solved = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], vector[keep])
        volts = dict.fromkeys(members, 0.0)
        for number, value in zip(keep, solved):
            volts[members[number]] = value
        return volts

    def between(self, sources, sinks):
        # 1 A shared equally by the sources and by the sinks, mean potentials
        currents = {}
        for node in sources:
            currents[node] = currents.get(node, 0.0) + 1.0 / len(sources)
        for node in sinks:
            currents[node] = currents.get(node, 0.0) - 1.0 / len(sinks)
        volts = self.potentials(currents, sinks[0])
        return sum(volts[n] for n in sources) / len(sources) - sum(volts[n] for n in sinks) / len(sinks)


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------


def paths(network, heads, node, nets):
    units = {}
    for name, (unit, _) in heads.items():
        units.setdefault(unit, []).append(name)

    def on(net):
        if net not in network.net:
            sys.exit(f"no node {net} in Magic's network: no such label, or the net was not extracted")
        return [name for name in heads if name in node and network.same(node[name], net)]

    def other(head):
        return next(name for name in units[heads[head][0]] if name != head)

    def between(sources, sinks):
        return network.between([node.get(name, name) for name in sources], [node.get(name, name) for name in sinks])

    rows = []
    for half, mate in (("X1", "X2"), ("X2", "X1")):
        near = on(nets[half])
        far = [other(head) for head in near]
        mate_far = [other(head) for head in on(nets[mate])]
        if len(near) != 2 or not network.same(*(node[name] for name in far + mate_far)):
            sys.exit(f"{nets[half]} does not reach two units that meet the other half at CT")
        title = f"RG{half[1]}"
        pin = between([nets[half]], near)
        strap = between(far, mate_far) / 2
        rows.append((title, f"{nets[half]} pin to heads", pin, True))
        rows.append((title, f"between units, {nets[half]} side", between(near[:1], near[1:]), False))
        rows.append((title, "between units, CT side", between(far[:1], far[1:]), False))
        rows.append((title, "to CT (half the strap between the halves)", strap, True))
        rows.append((title, "total", pin + strap, None))

    vcm = nets["VCM"]
    ends = {}
    for load in ("Z1", "Z2"):
        near = on(nets[load])
        if len(near) != 1:
            sys.exit(f"{nets[load]} does not reach exactly one unit")
        link = [head for head in on(node[other(near[0])]) if head != other(near[0])]
        if len(link) != 1 or not network.same(node[other(link[0])], vcm):
            sys.exit(f"the load from {nets[load]} is not two units in series to {vcm}")
        ends[load] = (near[0], other(near[0]), link[0], other(link[0]))

    # VCM carries the load currents in opposite senses, with its pin held
    volts = network.potentials({node[ends["Z1"][3]]: 1.0, node[ends["Z2"][3]]: -1.0}, vcm)
    for load, sense in (("Z1", 1.0), ("Z2", -1.0)):
        pin_head, link_near, link_far, vcm_head = ends[load]
        title = f"RL{load[1]}"
        first = between([nets[load]], [pin_head])
        middle = between([link_near], [link_far])
        last = sense * volts[node[vcm_head]]
        rows.append((title, f"{nets[load]} pin to head", first, True))
        rows.append((title, "midpoint link", middle, True))
        rows.append((title, f"to {vcm} pin, differential", last, True))
        rows.append((title, "total", first + middle + last, None))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Wire resistance in series with the gain resistors, by Magic.")
    parser.add_argument("--gds", type=Path, default=Path("build/gds/amplifier_core.gds"))
    parser.add_argument("--cell", default="amplifier_core")
    parser.add_argument("--net", action="append", default=[], metavar="ROLE=NAME",
                        help="pin name of X1, X2, Z1, Z2 or VCM in this cell")
    parser.add_argument("--work", type=Path, help="folder for Magic's files, by default build/extract_rc/CELL")
    arguments = parser.parse_args()

    nets = {role: role for role in ("X1", "X2", "Z1", "Z2", "VCM")}
    nets.update(NETS.get(arguments.cell, {}))
    for item in arguments.net:
        role, _, name = item.partition("=")
        if role not in nets or not name:
            sys.exit(f"--net {item}: the role must be one of {', '.join(nets)}")
        nets[role] = name

    if not arguments.gds.exists():
        sys.exit(f"{arguments.gds} not found: make layout draws it")
    folder = arguments.work or Path("build/extract_rc") / arguments.cell
    folder.mkdir(parents=True, exist_ok=True)
    probe = folder / f"{arguments.cell}_heads.gds"
    heads = label_heads(arguments.gds, arguments.cell, probe)
    nodes, edges, devices = read_network(run_magic(probe, arguments.cell, folder))
    found = find_heads(heads, nodes, edges, devices)

    # Where labels crowd, Magic keeps one of them as a node, so a pin label
    # of the top cell can go missing. The gain network's own pin label on
    # the same net then stands in for it.
    own = {node.rsplit(".", 1)[0] for node in nodes
           if "." in node and node.rsplit(".", 1)[1] in ("X1", "X2", "Z1", "Z2")}
    for role, name in nets.items():
        if name not in nodes and len(own) == 1 and f"{min(own)}.{role}" in nodes:
            nets[role] = f"{min(own)}.{role}"
    network = Network(nodes, edges)
    rows = paths(network, heads, found, nets)

    if any(math.isnan(row[2]) for row in rows):
        sys.exit("a path could not be solved")

    print(f"{arguments.cell} in {arguments.gds}, Magic extresist on the flat cell, from the head straps")
    print(f"limit {LIMIT_OHM:.3f} Ohm for each RG half and each RL (0.1 % of the {UNIT_OHM:.0f} Ohm unit)")
    print()
    print(f"{'':5} {'path':44} {'Ohm':>7}")
    over = False
    for title, name, ohm, kind in rows:
        if kind is None:
            note = "ok" if ohm < LIMIT_OHM else "over"
            over |= note == "over"
        else:
            note = "" if kind else "not in series"
        print(f"{title:5} {name:44} {ohm:7.3f}  {note}".rstrip())
        if kind is None:
            print()
    sys.exit(1 if over else 0)


if __name__ == "__main__":
    main()
