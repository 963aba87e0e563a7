"""Matching of the drawn core, read from its GDS: python3 benches/matching.py CORE.gds [NETLIST]

Units are found by their instance names, which the layout scripts give each unit as they
place it and which Magic writes into the GDS (property 61). A name says which device and
which unit it is, or for the resistor array which ladder and which place along the ladder,
so the reader needs no copy of the scripts' coordinates.

The extracted netlist (NETLIST, or $SIGNOFF_NETLIST under signoff) must hold as many unit
resistors as the array in the GDS, so that the layout measured is the one simulated.
"""
import math
import os
import re
import sys

import klayout.db as db

NAME = 61
DIFF = (65, 20)
POLY = (66, 20)
CAPM = (89, 44)

# matched groups of each conveyor: devices and units of each
DEVICE_GROUPS = [
    ("m1/m2", {"m1": 4, "m2": 4}),
    ("m7/m8", {"m7": 4, "m8": 4}),
    ("m5/m6", {"m5": 4, "m6": 4}),
    ("ml1/ml2", {"ml1": 2, "ml2": 2}),
    ("pmos sources", {"msb": 2, "mia": 4, "mfb": 4, "mfp": 2, "mtb": 2}),
]
CONVEYORS = ("conveyorp", "conveyorn")

# the resistor array: RX, and each ladder from its Z end; at gain code 16 the base (103
# units) and segment 16 carry the current and segments 8 to 1 are shorted
UNIT = "sky130_fd_pr__res_high_po_1p41"
RX_UNITS = 6
LADDER_UNITS = 134
CODE16_UNITS = 119


class LayoutError(Exception):
    pass


def unit_number(name, device):
    match = re.fullmatch(re.escape(device) + r"([1-9][0-9]*)", name)
    return int(match.group(1)) if match else None


class Reader:
    def __init__(self, path):
        if not os.path.isfile(path):
            raise LayoutError(f"no layout at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise LayoutError(f"cannot read {path}: {error}")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells where one was expected")
        self.top = tops[0]
        self.children = self.named(self.top)
        plates = self.layer(CAPM)
        self.plates = db.Region(self.top.begin_shapes_rec(plates)) if plates is not None else db.Region()
        self.plates.merge()

    def resistor_units(self):
        _, children = self.block("resistors")
        return sum(1 for instance in children.values() if instance.cell.name.startswith(UNIT))

    def layer(self, spec):
        return self.layout.find_layer(*spec)

    def named(self, cell):
        found = {}
        for instance in cell.each_inst():
            name = instance.property(NAME)
            if name is None:
                continue
            if instance.is_regular_array():
                raise LayoutError(f"instance {name} in {cell.name} is an array")
            if name in found:
                raise LayoutError(f"two instances named {name} in {cell.name}")
            found[str(name)] = instance
        return found

    def block(self, name):
        if name not in self.children:
            raise LayoutError(f"no instance {name} in {self.top.name}")
        instance = self.children[name]
        return instance.dcplx_trans, self.named(instance.cell)

    # the units of one device in a block: unit number -> (centre, coverage)
    def units(self, block, device, count, active):
        transform, children = self.block(block)
        units = {}
        for name, instance in children.items():
            number = unit_number(name, device)
            if number is not None:
                units[number] = self.place(transform * instance.dcplx_trans, instance.cell, active)
        if sorted(units) != list(range(1, count + 1)):
            raise LayoutError(f"{block} holds units {sorted(units)} of {device} where 1 to {count} were expected")
        return units

    def place(self, transform, cell, active):
        box = transform * cell.dbbox()
        layer = self.layer(active)
        area = db.Region(cell.begin_shapes_rec(layer)) if layer is not None else db.Region()
        if area.is_empty():
            raise LayoutError(f"cell {cell.name} has no layer {active[0]}/{active[1]}")
        area.transform(transform.to_itrans(self.layout.dbu))
        covered = (area & self.plates).area() / area.area()
        return box.center(), covered


def centroid(points):
    return db.DPoint(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))


def distance(a, b):
    return math.hypot(a.x - b.x, a.y - b.y)


def worst_pair(centres):
    names = sorted(centres)
    worst = 0.0
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            worst = max(worst, distance(centres[a], centres[b]))
    return worst


def netlist_units(path):
    if not path or not os.path.isfile(path):
        raise LayoutError(f"no extracted netlist at {path or '(none given)'}")
    with open(path) as netlist:
        text = netlist.read()
    if not re.search(r"^\s*\.subckt\s+core\s", text, re.IGNORECASE | re.MULTILINE):
        raise LayoutError(f"{path} defines no subckt core")
    return len(re.findall(r"^x\S*\s.*\s" + UNIT + r"(\s|$)", text, re.IGNORECASE | re.MULTILINE))


def measure(path, netlist, out=print):
    reader = Reader(path)
    drawn = reader.resistor_units()
    extracted = netlist_units(netlist)
    if drawn != extracted:
        raise LayoutError(f"the layout has {drawn} unit resistors and the netlist {netlist} {extracted}")
    centroid_worst = 0.0
    code16_worst = 0.0
    mirror_worst = 0.0
    spread_worst = 0.0
    positions = {}

    for group, devices in DEVICE_GROUPS:
        for block in CONVEYORS:
            centres = {}
            coverages = []
            for device, count in devices.items():
                units = reader.units(block, device, count, DIFF)
                centres[device] = centroid([centre for centre, _ in units.values()])
                coverages += [covered for _, covered in units.values()]
                for number, (centre, _) in units.items():
                    positions.setdefault(f"{device}{number}", {})[block] = centre
            offset = worst_pair(centres)
            spread = 100 * (max(coverages) - min(coverages))
            out(f"{block[-1]} {group}: centroid offset {offset:.3f} um, "
                f"under mim {100 * min(coverages):.0f} to {100 * max(coverages):.0f}%")
            centroid_worst = max(centroid_worst, offset)
            spread_worst = max(spread_worst, spread)

    rx = reader.units("resistors", "rx", RX_UNITS, POLY)
    ladders = {side: reader.units("resistors", f"ladder{side}", LADDER_UNITS, POLY) for side in "pn"}
    sets = {"rx": [c for c, _ in rx.values()]}
    for side, units in ladders.items():
        sets[f"ladder {side}"] = [units[k][0] for k in sorted(units)]
        sets[f"ladder {side} at code 16"] = [units[k][0] for k in sorted(units) if k <= CODE16_UNITS]
    pairs = [("rx", "ladder p"), ("rx", "ladder n"), ("ladder p", "ladder n")]
    for suffix in ("", " at code 16"):
        for a, b in pairs:
            a_name = a if a == "rx" else a + suffix
            b_name = b + suffix
            offset = distance(centroid(sets[a_name]), centroid(sets[b_name]))
            out(f"{a_name} against {b_name}: centroid offset {offset:.3f} um")
            if suffix:
                code16_worst = max(code16_worst, offset)
            else:
                centroid_worst = max(centroid_worst, offset)
    coverages = [covered for units in [rx, *ladders.values()] for _, covered in units.values()]
    spread_worst = max(spread_worst, 100 * (max(coverages) - min(coverages)))

    # mirror images about the array's axis, the vertical through RX's centroid
    axis = centroid(sets["rx"]).x
    for name, places in positions.items():
        p, n = places["conveyorp"], places["conveyorn"]
        mirror_worst = max(mirror_worst, math.hypot(p.x + n.x - 2 * axis, p.y - n.y))
    for k in range(1, LADDER_UNITS + 1):
        p, n = ladders["p"][k][0], ladders["n"][k][0]
        mirror_worst = max(mirror_worst, math.hypot(p.x + n.x - 2 * axis, p.y - n.y))

    figures = {
        "centroid_um": centroid_worst,
        "code16_um": code16_worst,
        "mirror_um": mirror_worst,
        "mim_spread_pct": spread_worst,
    }
    for name, value in figures.items():
        out(f"{name} = {value:.3f}")
    return figures


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: matching.py CORE.gds [NETLIST]", file=sys.stderr)
        return 2
    netlist = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_NETLIST")
    try:
        measure(argv[1], netlist)
    except LayoutError as error:
        print(f"matching: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
