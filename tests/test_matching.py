#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "matching.py"
PITCH = 5.2

PATTERNS = {
    "m1/m2": ("m1", "m2", "ABBAABBA"),
    "m7/m8": ("m7", "m8", "ABBAABBA"),
    "m5/m6": ("m5", "m6", "ABBAABBA"),
    "ml1/ml2": ("ml1", "ml2", "ABBA"),
}
SOURCES = {"S": "msb", "I": "mia", "F": "mfb", "P": "mfp", "T": "mtb"}


class Core:
    """A stand-in for the built core: the named units of both conveyors and of the resistor
    array, as small boxes on the layers the bench reads."""

    def __init__(self):
        self.patterns = dict(PATTERNS)
        self.sources = "SIFPIFTTFIPFIS"
        self.moved = {"conveyorp": {}, "conveyorn": {}}
        self.dropped = set()
        self.added = set()
        self.swapped_n = None
        self.plates = []
        self.names = {"conveyorp": "conveyorp", "conveyorn": "conveyorn", "resistors": "resistors"}

    # units of a conveyor: name -> (x, y), rows of groups at PITCH
    def conveyor_units(self, block):
        units = {}
        for row, (a, b, pattern) in enumerate(self.patterns.values()):
            counts = {a: 0, b: 0}
            for slot, letter in enumerate(pattern):
                device = a if letter == "A" else b
                counts[device] += 1
                units[f"{device}{counts[device]}"] = (20.0 + PITCH * slot, 10.0 * row)
        counts = {}
        for slot, letter in enumerate(self.sources):
            device = SOURCES[letter]
            counts[device] = counts.get(device, 0) + 1
            units[f"{device}{counts[device]}"] = (20.0 + PITCH * slot, 40.0)
        if block == "conveyorn" and self.swapped_n:
            first, second = self.swapped_n
            units[first], units[second] = units[second], units[first]
        for name, (dx, dy) in self.moved[block].items():
            x, y = units[name]
            units[name] = (x + dx, y + dy)
        for name in self.dropped:
            units.pop(name, None)
        for name in self.added:
            units[name] = (0.0, 60.0)
        return units

    # RX in a row at y 0; ladder P in two rows, unit k at x = k - 67.5, odd k above, even
    # k below; ladder N its mirror image
    @staticmethod
    def array_units():
        units = {f"rx{k}": (1.89 * (k - 3.5), 0.0) for k in range(1, 7)}
        for k in range(1, 135):
            y = 10.0 if k % 2 else -10.0
            units[f"ladderp{k}"] = (k - 67.5, y)
            units[f"laddern{k}"] = (67.5 - k, y)
        return units

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        diff = layout.layer(65, 20)
        poly = layout.layer(66, 20)
        capm = layout.layer(89, 44)
        mos = layout.create_cell("mos")
        mos.shapes(diff).insert(db.DBox(-2.0, -1.0, 2.0, 1.0))
        resistor = layout.create_cell("sky130_fd_pr__res_high_po_1p41_test")
        resistor.shapes(poly).insert(db.DBox(-0.7, -0.85, 0.7, 0.85))
        top = layout.create_cell("core")

        def place(parent, child, name, x, y, trans=db.DTrans.R0):
            instance = parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(trans, db.DVector(x, y))))
            instance.set_property(61, name)

        for block, x, trans in (("conveyorp", -200.0, db.DTrans.R0), ("conveyorn", 200.0, db.DTrans.M90)):
            cell = layout.create_cell(block)
            for name, (ux, uy) in self.conveyor_units(block).items():
                place(cell, mos, name, ux, uy)
            place(top, cell, self.names[block], x, 0.0, trans)
        array = layout.create_cell("array")
        for name, (ux, uy) in self.array_units().items():
            place(array, resistor, name, ux, uy)
        place(top, array, self.names["resistors"], 0.0, 0.0)
        for box in self.plates:
            top.shapes(capm).insert(box)
        layout.write(str(path))

    # the extracted netlist's unit resistors, one a unit of the array
    def write_netlist(self, path, units=None):
        count = len(self.array_units()) if units is None else units
        lines = ["* core, extracted by Magic", ".subckt core ZP ZN VSS"]
        lines += [f"X{k} a{k} b{k} VSS sky130_fd_pr__res_high_po_1p41 l=1.69" for k in range(count)]
        path.write_text("\n".join(lines + [".ends core", ""]))


def run(path, netlist):
    result = subprocess.run([sys.executable, str(BENCH), str(path), str(netlist)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


class Matching(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "core.gds"
        self.netlist = Path(self.folder.name) / "core.spice"

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, core):
        core.write(self.path)
        core.write_netlist(self.netlist)
        result, figures = run(self.path, self.netlist)
        self.assertEqual(result.returncode, 0, result.stderr)
        return result.stdout, figures

    def refuses(self, says):
        result, figures = run(self.path, self.netlist)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures, {})
        self.assertIn(says, result.stderr)

    def test_common_centroid_gives_zero(self):
        _, figures = self.measure(Core())
        self.assertAlmostEqual(figures["centroid_um"], 0.0, places=3)
        self.assertAlmostEqual(figures["mirror_um"], 0.0, places=3)
        self.assertAlmostEqual(figures["mim_spread_pct"], 0.0, places=3)

    def test_code16_known_offset(self):
        # units 1 to 119: x mean -7.5, y 10 / 119; ladder N the mirror image
        output, figures = self.measure(Core())
        self.assertAlmostEqual(figures["code16_um"], 15.0, places=2)
        self.assertIn("rx against ladder p at code 16: centroid offset 7.500 um", output)

    def test_aaaabbbb_gives_four_pitches(self):
        core = Core()
        core.patterns["m1/m2"] = ("m1", "m2", "AAAABBBB")
        output, figures = self.measure(core)
        self.assertAlmostEqual(figures["centroid_um"], 4 * PITCH, places=3)
        self.assertAlmostEqual(figures["mirror_um"], 0.0, places=3)
        self.assertIn("p m1/m2: centroid offset 20.800 um", output)
        self.assertIn("p m7/m8: centroid offset 0.000 um", output)

    def test_worst_group_in_both_orders(self):
        for first, second in (("AAAABBBB", "AABBAABB"), ("AABBAABB", "AAAABBBB")):
            core = Core()
            core.patterns["m1/m2"] = ("m1", "m2", first)
            core.patterns["m7/m8"] = ("m7", "m8", second)
            _, figures = self.measure(core)
            self.assertAlmostEqual(figures["centroid_um"], 4 * PITCH, places=3)

    def test_sources_offset(self):
        core = Core()
        core.sources = "SSIFPIFTTFIPFI"
        output, figures = self.measure(core)
        # msb at slots 0 and 1 against 7.5 for every other source
        self.assertAlmostEqual(figures["centroid_um"], 7 * PITCH, places=3)
        self.assertIn("p pmos sources: centroid offset 36.400 um", output)

    def test_swapped_pair_in_one_conveyor(self):
        core = Core()
        core.swapped_n = ("m11", "m21")
        output, figures = self.measure(core)
        self.assertAlmostEqual(figures["mirror_um"], PITCH, places=3)
        self.assertAlmostEqual(figures["centroid_um"], PITCH / 2, places=3)
        self.assertIn("p m1/m2: centroid offset 0.000 um", output)
        self.assertIn("n m1/m2: centroid offset 2.600 um", output)

    def test_worst_mirror_error_in_both_orders(self):
        for first, second in ((1.0, 3.0), (3.0, 1.0)):
            core = Core()
            core.moved["conveyorn"] = {"m71": (0.0, first), "ml12": (0.0, second)}
            _, figures = self.measure(core)
            self.assertAlmostEqual(figures["mirror_um"], 3.0, places=3)

    def test_mirror_error_of_a_moved_conveyor(self):
        core = Core()
        core.moved["conveyorp"] = {name: (0.5, 0.0) for name in core.conveyor_units("conveyorp")}
        _, figures = self.measure(core)
        self.assertAlmostEqual(figures["mirror_um"], 0.5, places=3)
        self.assertAlmostEqual(figures["centroid_um"], 0.0, places=3)

    def test_unit_half_under_a_plate(self):
        core = Core()
        x, y = core.conveyor_units("conveyorp")["m11"]
        core.plates.append(db.DBox(-200.0 + x - 3.0, y - 3.0, -200.0 + x, y + 3.0))
        output, figures = self.measure(core)
        self.assertAlmostEqual(figures["mim_spread_pct"], 50.0, places=3)
        self.assertIn("p m1/m2: centroid offset 0.000 um, under mim 0 to 50%", output)
        self.assertIn("n m1/m2: centroid offset 0.000 um, under mim 0 to 0%", output)

    def test_missing_unit(self):
        core = Core()
        core.dropped = {"m24"}
        core.write(self.path)
        core.write_netlist(self.netlist)
        self.refuses("units [1, 2, 3] of m2")

    def test_extra_unit(self):
        core = Core()
        core.added = {"m75"}
        core.write(self.path)
        core.write_netlist(self.netlist)
        self.refuses("units [1, 2, 3, 4, 5] of m7")

    def test_missing_conveyor(self):
        core = Core()
        core.names["conveyorn"] = "conveyor2"
        core.write(self.path)
        core.write_netlist(self.netlist)
        self.refuses("no instance conveyorn")

    def test_missing_layout(self):
        Core().write_netlist(self.netlist)
        self.refuses("no layout at")

    def test_garbled_layout(self):
        self.path.write_bytes(bytes(range(256)) * 8)
        Core().write_netlist(self.netlist)
        self.refuses("cannot read")

    def test_truncated_layout(self):
        core = Core()
        core.write(self.path)
        core.write_netlist(self.netlist)
        self.path.write_bytes(self.path.read_bytes()[:2000])
        self.refuses("cannot read")

    def test_netlist_of_another_layout(self):
        core = Core()
        core.write(self.path)
        core.write_netlist(self.netlist, units=273)
        self.refuses("the layout has 274 unit resistors")

    def test_missing_netlist(self):
        Core().write(self.path)
        self.refuses("no extracted netlist")

    def test_netlist_without_core(self):
        core = Core()
        core.write(self.path)
        core.write_netlist(self.netlist)
        self.netlist.write_text(self.netlist.read_text().replace(".subckt core", ".subckt other"))
        self.refuses("defines no subckt core")


if __name__ == "__main__":
    unittest.main()
