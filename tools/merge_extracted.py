"""Project extraction of a drawn stack: Magic's netlist with each transistor's fingers merged into
one instance, and without the linear well capacitance that the junction leaves (trsw_pwell and
trsw_dnwell) already carry.

    $PYTHON_EXE tools/merge_extracted.py MAGIC.spice LAYOUT.gds OUT.spice

The layout script writes LAYOUT.wells beside the GDS, a line for each p-well opening (deep n-well
net, p-well net, box in um). Magic gives every p-well and every n-region of a deep n-well 0.12
fF/um2 (defaultoverlap and defaultareacap of its tech file) with no perimeter term, so exactly
that much is taken off the capacitor between each p-well and its deep n-well, and between each
deep n-well and the substrate.
"""

import math
import sys
from collections import defaultdict

import klayout.db as db

WELL_CAP = 0.12e-15  # F/um2, the tech file's value for both junctions
SUBSTRATE = "VSS"
MAX_WIDTH = 1000.0  # um
DNWELL, NWELL = (64, 18), (64, 20)


def wells(gds):
    """{deep n-well net: (n-region area, perimeter, {p-well net: (area, perimeter)})}, in um."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    scale = layout.dbu

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    deep, nwell = region(DNWELL), region(NWELL)
    openings = defaultdict(dict)
    for line in open(gds.rsplit(".", 1)[0] + ".wells"):
        deep_net, net, *box = line.split()
        x1, y1, x2, y2 = (round(float(value) / scale) for value in box)
        openings[deep_net][net] = db.Box(x1, y1, x2, y2)
    found = {}
    for deep_net, inner in openings.items():
        anchor = db.Region(next(iter(inner.values())))
        wells = deep.interacting(anchor)
        if wells.count() != 1:
            sys.exit(f"{gds}: the p-wells of {deep_net} lie in {wells.count()} deep n-wells")
        outline = (wells + nwell.interacting(wells)).merged()
        pwells = (wells - nwell).merged()
        mine = {}
        for net, box in inner.items():
            piece = pwells.interacting(db.Region(box.enlarged(-10, -10)))
            if piece.count() != 1:
                sys.exit(f"{gds}: the p-well of {net} is {piece.count()} pieces")
            mine[net] = (piece.area() * scale**2, piece.perimeter() * scale)
        if pwells.count() != len(mine):
            sys.exit(f"{gds}: {deep_net} holds {pwells.count()} p-wells, {len(mine)} listed")
        found[deep_net] = (outline.area() * scale**2, outline.perimeter() * scale, mine)
    return found


def read(path):
    lines = open(path).read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def values(words):
    return {key.lower(): float(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}


def merge_devices(lines):
    """Parallel fingers of one transistor become one instance with w summed and nf counted."""
    groups, order, rest = defaultdict(list), [], []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and "fet" in words[5]:
            drain, gate, source, body, model = words[1:6]
            found = values(words[6:])
            key = (model, found["l"], gate, body, frozenset((drain, source)))
            if key not in groups:
                order.append(key)
            groups[key].append((drain, source, found))
        else:
            rest.append(line)
    devices = []
    for key in order:
        model, length, gate, body, _ = key
        every = groups[key]
        # the kit's bins end near 1 mm, so a wider device stays in equal parts, as in the schematic
        parts = math.ceil(sum(found["w"] for *_, found in every) / MAX_WIDTH)
        size = math.ceil(len(every) / parts)
        for start in range(0, len(every), size):
            devices.append(merged(len(devices), every[start:start + size], gate, body, model, length))
    return devices, rest, sum(len(each) for each in groups.values())


def merged(n, fingers, gate, body, model, length):
    drain, source = fingers[0][0], fingers[0][1]
    total = defaultdict(float)
    for finger_drain, _, found in fingers:
        same = finger_drain == drain
        total["w"] += found["w"]
        total["ad"] += found.get("ad" if same else "as", 0)
        total["as"] += found.get("as" if same else "ad", 0)
        total["pd"] += found.get("pd" if same else "ps", 0)
        total["ps"] += found.get("ps" if same else "pd", 0)
    return (f"XM{n} {drain} {gate} {source} {body} {model} w={total['w']:.6g} l={length:.6g} nf={len(fingers)} "
            f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")


def main():
    source, gds, target = sys.argv[1:]
    lines = read(source)
    devices, rest, fingers = merge_devices(lines)

    capacitors = {}
    for n, line in enumerate(rest):
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4:
            capacitors[frozenset(words[1:3])] = (n, float(words[3]))

    def cap(a, b):
        if frozenset((a, b)) not in capacitors:
            sys.exit(f"no capacitor between {a} and {b} in {source}")
        return capacitors[frozenset((a, b))][1]

    removals = {}
    for deep, (area, perimeter, inner) in wells(gds).items():
        removals[frozenset((deep, SUBSTRATE))] = area * WELL_CAP
        cap(deep, SUBSTRATE)
        print(f"{deep}: n-region {area:.1f} um2, perimeter {perimeter:.1f} um")
        for net, (pwell_area, pwell_perimeter) in inner.items():
            cap(net, deep)
            removals[frozenset((net, deep))] = pwell_area * WELL_CAP
            print(f"{net}: p-well {pwell_area:.1f} um2, perimeter {pwell_perimeter:.1f} um")

    before = sum(value for _, value in capacitors.values())
    for pair, farads in removals.items():
        n, value = capacitors[pair]
        left = value - farads
        if left < -0.01 * value:
            sys.exit(f"{' '.join(pair)}: Magic has {value:.4g} F, less than its wells' {farads:.4g} F")
        words = rest[n].split()
        rest[n] = f"{words[0]} {words[1]} {words[2]} {max(left, 0):.6g}"
    after = before - sum(removals.values())

    cell = next(line.split()[1] for line in rest if line.lower().startswith(".subckt"))
    body = [line for line in rest if not line.startswith("*")]
    at = next(i for i, line in enumerate(body) if line.lower().startswith(".subckt")) + 1
    with open(target, "w") as out:
        out.write(f"* {cell}, extracted by Magic, fingers merged and well junctions left to the leaves\n")
        out.write("\n".join(body[:at] + devices + body[at:]) + "\n")
    print(f"{fingers} fingers as {len(devices)} devices; capacitance {before * 1e15:.1f} fF, {after * 1e15:.1f} fF kept")


if __name__ == "__main__":
    main()
