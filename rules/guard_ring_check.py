#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

DEFAULT_DISTANCE = 5.0

# sky130 GDS layer and datatype, as Magic writes them
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "hvi": (75, 20),
}

# The disk is inscribed in its radius, so a gate point passes only when it
# lies within the distance; the error is below 0.03% of the distance.
DISK_VERTICES = 128


class CheckError(Exception):
    pass


def read_top(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    # KLayout also reads OASIS, DXF and Magic text, so the stream header is
    # checked before reading.
    with open(path, "rb") as handle:
        if handle.read(4) != b"\x00\x06\x00\x02":
            raise CheckError(f"{path}: not a GDSII stream file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout: {error}".replace("\n", " "))
    if top_name is not None:
        if not layout.has_cell(top_name):
            raise CheckError(f"{path}: no cell named {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), name one with --top")
    return layout, tops[0]


def flat_regions(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def disk(radius):
    points = []
    for k in range(DISK_VERTICES):
        angle = 2 * math.pi * k / DISK_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def holes_of(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(n)))) for n in range(polygon.holes())]


def encloses(ring, gate):
    return any(not (gate - hole) for hole in holes_of(ring))


def within(ring, gate, distance):
    return not (gate - db.Region(ring).minkowski_sum(disk(distance)))


# farthest point of the gate from the ring, in database units
def farthest(ring, gate):
    low, high = 0, 1
    while not within(ring, gate, high):
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        if within(ring, gate, middle):
            high = middle
        else:
            low = middle
    return high


class Checker:
    def __init__(self, regions, distance, dbu):
        self.regions = regions
        self.dbu = dbu
        self.distance = distance
        self.reach = int(round(distance / dbu))
        contacted = {implant: (regions["tap"] & regions[implant]).merged().interacting(regions["licon"])
                     for implant in ("psdm", "nsdm")}
        self.ptap = list(contacted["psdm"].each())
        self.ntap = list(contacted["nsdm"].each())
        self.nwells = list(regions["nwell"].each())
        self.dnwells = list(regions["dnwell"].each())

    def container(self, polygons, gate):
        for polygon in polygons:
            if not (gate - db.Region(polygon)):
                return polygon
        return None

    # closest enclosing ring among the candidates, as (ring, distance)
    def nearest_ring(self, candidates, gate):
        best = None
        for ring in candidates:
            if not encloses(ring, gate):
                continue
            if within(ring, gate, self.reach):
                return ring, None
            span = farthest(ring, gate) * self.dbu
            if best is None or span < best[1]:
                best = (ring, span)
        return best

    def tap_ring(self, kind, candidates, gate, others):
        found = self.nearest_ring(candidates, gate)
        if found is None:
            wrong = "n+" if kind == "p+" else "p+"
            if any(encloses(ring, gate) for ring in others):
                return f"no closed {kind} tap ring around it (the closed ring is {wrong})"
            return f"no closed {kind} tap ring around it"
        if found[1] is not None:
            return (f"closed {kind} tap ring around it reaches its farthest point at "
                    f"{found[1]:.2f} um, more than {self.distance:g} um")
        return None

    def gate_reasons(self, gate):
        regions = self.regions
        n_type = bool(gate & regions["nsdm"])
        p_type = bool(gate & regions["psdm"])
        in_nwell = bool(gate & regions["nwell"])
        if n_type == p_type:
            return "unknown", ["gate is not under nsdm or psdm alone"]

        if p_type:
            well = self.container(self.nwells, gate)
            if well is None:
                return "pmos", ["pmos gate is not inside an n-well"]
            well_region = db.Region(well)
            candidates = [ring for ring in self.ntap if not (db.Region(ring) - well_region)]
            others = [ring for ring in self.ptap if db.Region(ring) & well_region]
            reason = self.tap_ring("n+", candidates, gate, others)
            return "pmos in n-well", [reason] if reason else []

        if in_nwell:
            return "nmos", ["nmos gate overlaps an n-well"]
        deep = self.container(self.dnwells, gate)
        if deep is None and gate & regions["dnwell"]:
            return "nmos", ["nmos gate overlaps a deep n-well edge"]
        nwell = regions["nwell"]
        if deep is None:
            candidates = [ring for ring in self.ptap
                          if not (db.Region(ring) & nwell) and not (db.Region(ring) & regions["dnwell"])]
            others = [ring for ring in self.ntap if not (db.Region(ring) & nwell)]
            reason = self.tap_ring("p+", candidates, gate, others)
            return "nmos on substrate", [reason] if reason else []

        deep_region = db.Region(deep)
        candidates = [ring for ring in self.ptap
                      if not (db.Region(ring) & nwell) and not (db.Region(ring) - deep_region)]
        others = [ring for ring in self.ntap
                  if not (db.Region(ring) & nwell) and not (db.Region(ring) - deep_region)]
        reasons = []
        reason = self.tap_ring("p+", candidates, gate, others)
        if reason:
            reasons.append(reason)
        reason = self.deep_ring(deep, gate)
        if reason:
            reasons.append(reason)
        return "nmos in isolated p-well", reasons

    def deep_ring(self, deep, gate):
        edges = db.Region(deep).edges()
        rings = [well for well in self.nwells if encloses(well, gate)]
        if not rings:
            return "no closed n-well ring around its isolated p-well"
        covering = [well for well in rings if not edges.outside_part(db.Region(well))]
        if not covering:
            return "the n-well ring around it does not cover the deep n-well edge"
        for well in covering:
            well_region = db.Region(well)
            if any(encloses(ring, gate) for ring in self.ntap if not (db.Region(ring) - well_region)):
                return None
        return "no closed n+ tap ring on the deep n-well edge ring"


def describe(gate, dbu):
    box = gate.bbox()
    return (f"gate at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um, "
            f"box ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})")


def check(path, top_name, distance):
    layout, top = read_top(path, top_name)
    dbu = layout.dbu
    regions = flat_regions(layout, top)
    gates = (regions["poly"] & regions["diff"]).merged()
    if gates.is_empty():
        raise CheckError(f"{path}: cell {top.name} has no MOS gate (poly over diff), nothing to check")

    checker = Checker(regions, distance, dbu)
    counts = {}
    failed = 0
    thick = 0
    for polygon in gates.each():
        gate = db.Region(polygon)
        if gate & regions["hvi"]:
            thick += 1
        kind, reasons = checker.gate_reasons(gate)
        counts[kind] = counts.get(kind, 0) + 1
        if reasons:
            failed += 1
            print(f"VIOLATION {describe(polygon, dbu)}, {kind}: {' and '.join(reasons)}")

    kinds = ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items()))
    print(f"guard_ring_check {top.name}: {gates.count()} gates checked ({kinds}, {thick} under hvi), "
          f"{failed} failed, distance {distance:g} um")
    return failed


def main():
    parser = argparse.ArgumentParser(description="guard-ring rule check of a sky130 GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    parser.add_argument("--distance", type=float, default=DEFAULT_DISTANCE,
                        help=f"largest gate to ring distance in um (default {DEFAULT_DISTANCE:g})")
    arguments = parser.parse_args()
    if not math.isfinite(arguments.distance) or arguments.distance <= 0:
        print(f"guard_ring_check: --distance must be a positive number of um, got {arguments.distance}",
              file=sys.stderr)
        return 2
    try:
        failed = check(arguments.gds, arguments.top, arguments.distance)
    except CheckError as error:
        print(f"guard_ring_check: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
