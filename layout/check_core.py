"""Gate centroids and end dummies of the comparator core's input pairs."""

import argparse
import pathlib
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20),
}
LABELS = {"poly": (66, 5), "li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
STACK = ["poly", "licon", "li", "mcon", "m1", "via", "m2", "via2", "m3", "via3", "m4"]

# cell, pair, and the labelled nets of its two gates
PAIRS = [
    ("fujim_cmp_hi", "preamp", "inp", "inn"),
    ("fujim_cmp_hi", "strongarm", "pp", "pn"),
    ("fujim_cmp_lo", "preamp", "inp", "inn"),
    ("fujim_cmp_lo", "strongarm", "pp", "pn"),
]
TOLERANCE = 0.05        # um, centroid difference in x and in y
DUMMY_REACH = 0.3       # um, from a row's diffusion edge to its dummy poly


class CheckError(Exception):
    pass


def centroid(region):
    """Area-weighted centre of a region in um, and its area in um2."""
    area = sx = sy = 0.0
    for polygon in region.each_merged():
        # the hull and the holes run in opposite senses, so a hole's area comes off by itself
        contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(h)) for h in range(polygon.holes())]
        for contour in contours:
            for a, b in zip(contour, contour[1:] + contour[:1]):
                cross = a.x * b.y - b.x * a.y
                area += cross
                sx += (a.x + b.x) * cross
                sy += (a.y + b.y) * cross
    if area == 0:
        raise CheckError("empty gate region")
    return sx / (3 * area) / 1000, sy / (3 * area) / 1000, abs(area) / 2e6


class Cell:
    """One comparator cell, flattened, with its nets traced from gate poly up through metal 4."""

    def __init__(self, layout, cell):
        for name, (layer, datatype) in LAYERS.items():
            if layout.find_layer(layer, datatype) is None and name not in ("polyres",):
                raise CheckError(f"layer {name} ({layer}/{datatype}) is not in the GDS")
        self.name = cell.name
        cell.flatten(-1, False)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        regions = {name: self.l2n.make_layer(layout.layer(*key), name) for name, key in LAYERS.items()}

        # a poly resistor's body must not join its two heads
        self.wire = regions["poly"] - regions["polyres"]
        self.l2n.register(self.wire, "poly_wire")
        self.poly = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
        self.diff = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
        stack = [self.wire] + [regions[name] for name in STACK[1:]]
        for region in stack:
            self.l2n.connect(region)
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)
        for name, key in LABELS.items():
            texts = self.l2n.make_text_layer(layout.layer(*key), name + "_label")
            self.l2n.connect(self.wire if name == "poly" else regions[name], texts)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)

    def net(self, name):
        found = [net for net in self.circuit.each_net() if name in (net.name or "").split(",")]
        if not found:
            raise CheckError(f"{self.name}: no net labelled {name}")
        if len(found) > 1:
            raise CheckError(f"{self.name}: {len(found)} nets labelled {name}")
        return found[0]

    def gates(self, net):
        poly = self.l2n.shapes_of_net(net, self.wire, True)
        return poly & self.diff


def pair_rows(cell, first, second):
    """Each net's gates on the diffusion rows that hold gates of both nets, and those rows."""
    net_a, net_b = cell.net(first), cell.net(second)
    if net_a.cluster_id == net_b.cluster_id:
        raise CheckError(f"{cell.name}: {first} and {second} are one net")
    gates_a, gates_b = cell.gates(net_a), cell.gates(net_b)
    rows = cell.diff.interacting(gates_a).interacting(gates_b)
    if rows.is_empty():
        raise CheckError(f"{cell.name}: no diffusion row holds gates of both {first} and {second}")
    return gates_a & rows, gates_b & rows, rows


def missing_dummies(cell, rows):
    """Ends of the rows without field poly (a dummy) beside them over the row's whole height."""
    field_poly = cell.poly.not_interacting(cell.diff)
    missing = []
    for row in rows.each_merged():
        box = row.bbox()
        for end, reach in (("west", db.Box(box.left - int(DUMMY_REACH * 1000), box.bottom, box.left, box.top)),
                           ("east", db.Box(box.right, box.bottom, box.right + int(DUMMY_REACH * 1000), box.top))):
            near = field_poly.interacting(db.Region(reach))
            if not any(p.bbox().bottom <= box.bottom and p.bbox().top >= box.top for p in near.each()):
                missing.append(f"{end} end of the row at x {box.left / 1000:.3f} to {box.right / 1000:.3f}, "
                               f"y {box.bottom / 1000:.3f}")
    return missing


def check_pair(cell, pair, first, second):
    """Prints one pair's centroids and returns its failures."""
    gates_a, gates_b, rows = pair_rows(cell, first, second)
    xa, ya, area_a = centroid(gates_a)
    xb, yb, area_b = centroid(gates_b)
    dx, dy = xa - xb, ya - yb
    print(f"{cell.name} {pair}: {first} ({xa:.3f}, {ya:.3f}) um over {gates_a.count()} fingers, "
          f"{second} ({xb:.3f}, {yb:.3f}) um over {gates_b.count()} fingers, "
          f"difference ({dx:+.3f}, {dy:+.3f}) um, {rows.count()} rows")
    failures = []
    if abs(dx) > TOLERANCE or abs(dy) > TOLERANCE:
        failures.append(f"{cell.name} {pair}: centroids apart by ({dx:+.3f}, {dy:+.3f}) um, "
                        f"more than {TOLERANCE} um")
    if abs(area_a - area_b) > 1e-6 * max(area_a, area_b):
        failures.append(f"{cell.name} {pair}: gate areas differ ({area_a:.3f} and {area_b:.3f} um2)")
    for end in missing_dummies(cell, rows):
        failures.append(f"{cell.name} {pair}: no dummy at the {end}")
    return failures


def check(path, pairs=PAIRS):
    """All failures of the GDS at path; a file, cell, layer or net that can't be found is one."""
    if not pathlib.Path(path).is_file():
        return [f"no GDS at {path}"]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"{path} can't be read: {str(error).splitlines()[0]}"]
    failures, cells = [], {}
    for cell_name, pair, first, second in pairs:
        try:
            if cell_name not in cells:
                if not layout.has_cell(cell_name):
                    raise CheckError(f"no cell {cell_name} in {path}")
                cells[cell_name] = Cell(layout, layout.cell(cell_name))
            failures += check_pair(cells[cell_name], pair, first, second)
        except CheckError as error:
            failures.append(f"{cell_name} {pair}: {error}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/fujim_core.gds")
    args = parser.parse_args(argv)
    failures = check(args.gds)
    for failure in failures:
        print("FAIL " + failure)
    if failures:
        print(f"centroid check: FAIL ({len(failures)} failures)")
        return 1
    print(f"centroid check: PASS ({len(PAIRS)} pairs within {TOLERANCE} um, dummies at both ends of every row)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
