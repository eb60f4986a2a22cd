"""Series-path strap and via resistance of the drawn throw, from its GDS and the kit's typical sheet and
via resistances, since the extraction is capacitance only. Prints strap_ohm = ...

    $PYTHON_EXE tools/strap_resistance.py build/layout/trsw_throw.gds

The path runs from the ANT label through the ANT plate, the finger stripes and via 2 of each series
row, the plates between the rows, and out of the RF plate at the RF label. Contacts to diffusion
and the diffusion itself belong to the device model and are left out.
"""

import sys
from collections import defaultdict

import klayout.db as db

SHEET = {"m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.0285}
CUT = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}
LAYERS = {"m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "m4": (71, 20), "m5": (72, 20),
          "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
LABELS = {(72, 5), (72, 20), (72, 16)}
FINGER = 12.5  # um, the series fingers' width
STEPS = 400


def stripe_ohm(per_um, length, feed):
    """One stripe fed over feed = (y1, y2) and drained evenly along 0..length: sum of I(y)^2 r(y) dy / I^2."""
    step = length / STEPS
    current, total = 0.0, 0.0
    for n in range(STEPS):
        y = (n + 0.5) * step
        current += step / (feed[1] - feed[0]) if feed[0] <= y <= feed[1] else 0.0
        current -= step / length
        total += current * current * per_um(y) * step
    return total


def spread_ohm(sheet, width, height):
    """A plate fed at the middle of one long side and drained evenly along it: two halves, each a line
    drained evenly along its length."""
    return sheet * (width / 2) / height / 3 / 2


def main():
    layout = db.Layout()
    layout.read(sys.argv[1])
    top = layout.top_cell()
    dbu = layout.dbu

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in LABELS:
            for text in top.shapes(index).each():
                if text.is_text():
                    labels[text.text_string] = text.text_pos
    parallel = 1 / sum(1 / SHEET[name] for name in ("m3", "m4", "m5"))

    # series stripes: metal 1 along each source and drain, doubled in metal 2 under its own plate
    metal2, metal1 = region("m2"), region("m1")
    cuts = {name: region(name) for name in ("mcon", "via1", "via2", "via3", "via4")}
    stripes = [p.bbox() for p in metal1.each() if abs(p.bbox().height() * dbu - FINGER) < 0.01 and p.bbox().width() * dbu < 1]
    rows = defaultdict(list)
    for box in stripes:
        rows[box.center().y].append(box)
    ordered = sorted(rows, reverse=True)
    if len(ordered) != 4:
        sys.exit(f"found {len(ordered)} series rows, not 4")

    plates = [p.bbox() for p in region("m5").each()]
    ant = next(box for box in plates if box.contains(labels["ANT"]))
    rf = next(box for box in plates if box.contains(labels["RF"]))
    total, lines = 0.0, []

    ant_spread = spread_ohm(parallel, ant.width() * dbu, ant.height() * dbu)
    lines.append(("ANT plate, fed at its middle", ant_spread))
    for n, y in enumerate(ordered):
        side = {}
        for kind in ("drain", "source"):
            shares = []
            for box in rows[y]:
                on = db.Region(box)
                feed = cuts["via2"] & on
                if feed.is_empty() or (feed.bbox().center().y > y) != (kind == "drain"):
                    continue
                length = box.height() * dbu
                doubled = (metal2 & on).bbox()
                m1_ohm = SHEET["m1"] / (box.width() * dbu)
                both = 1 / (1 / m1_ohm + doubled.width() * dbu / SHEET["m2"])
                low, high = (doubled.bottom - box.bottom) * dbu, (doubled.top - box.bottom) * dbu

                def per_um(y, low=low, high=high, both=both, m1_ohm=m1_ohm):
                    return both if low <= y <= high else m1_ohm

                y1 = (feed.bbox().bottom - box.bottom) * dbu
                y2 = (feed.bbox().top - box.bottom) * dbu
                ohm = stripe_ohm(per_um, length, (y1, y2)) + CUT["via2"] / feed.count() + CUT["via1"] / (cuts["via1"] & on).count()
                ohm += CUT["mcon"] / max((cuts["mcon"] & on).count(), 1)
                # the channel sets the current, so an outer stripe carries one finger's and an inner one two
                fed = sum(1 for other in rows[y] if 0 < abs(other.center().x - box.center().x) * dbu < 1)
                shares.append((fed, ohm))
            fingers = sum(fed for fed, _ in shares)
            side[kind] = sum((fed / fingers) ** 2 * ohm for fed, ohm in shares)
        lines.append((f"row {n + 1} stripes and via 2, drain side", side["drain"]))
        lines.append((f"row {n + 1} stripes and via 2, source side", side["source"]))
        if n < 3:
            travel = (y - ordered[n + 1]) * dbu - 2 * FINGER / 4
            lines.append((f"plate from row {n + 1} to row {n + 2}", parallel * travel / (ant.width() * dbu)))
    rf_spread = spread_ohm(parallel, rf.width() * dbu, rf.height() * dbu)
    lines.append(("RF plate, drained at its middle", rf_spread))

    # via 3 and via 4 arrays carry the plate current between the three metals, in and out of each plate
    for name, box in (("ANT", ant), ("RF", rf)):
        on = db.Region(box)
        arrays = CUT["via3"] / (cuts["via3"] & on).count() + CUT["via4"] / (cuts["via4"] & on).count()
        lines.append((f"{name} plate via 3 and via 4", 2 * arrays))

    for name, ohm in lines:
        total += ohm
        print(f"{name:44s} {ohm * 1000:8.2f} mohm")
    print(f"strap_ohm = {total:.4g}")


if __name__ == "__main__":
    main()
