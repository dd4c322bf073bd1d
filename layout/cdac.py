import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [str(ROOT), KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db

from bidbranch import weights
from comparator import save  # also loads the kit's SG13_dev library, each build in its own temporary folder

# LAYERS
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2), 7: (134, 2)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}   # cut above metal k
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2 = (METAL[k] for k in range(1, 8))

# CUTS AND THEIR LANDINGS (um), Via1 to Via4, TopVia1, TopVia2
CUT_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42, 6: 0.9}
LANDING = {1: 0.40, 2: 0.40, 3: 0.40, 4: 0.40, 5: 0.62, 6: 1.64, 7: 2.0}
TOPVIA2_LANDING = 1.9

# UNIT GRID
UNIT = weights.UNIT_SIDE
PLATE = 1.175           # Metal5 half width about the unit centre, MIM.c 0.6 around the MIM
PITCH_X = 3.42          # TopMetal1 strips of 1.64 um, with room for a 1.9 um TopVia2 landing beside a strip
PITCH_Y = 2.60          # plates 0.25 apart, the wide-metal space of Metal5
STRIP = 1.64            # TopMetal1 minimum width
ISLAND = 0.40
ROWS = 46
SMALL = 12              # capacitors of this many units or fewer sit in the two centre rows
TRACKS = 6
TRACK = 0.20
TRACK_PITCH = 0.41
DUMMY_GAP = 3.15        # centre to centre, leaves 1.64 um of TopMetal1 between a strip end and a dummy strip
BUS_PITCH = 1.0         # 0.41 coupled neighbouring buses by about 30 fF
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# PLACEMENT MAP
def side_of(net):
    return "p" if net == "vs_p" or net.startswith("p_") else "n"


def placement(counts):
    """{(row, column): bottom net}, the side of every column, and the number of columns.

    Columns go P, then pairs of N and P, mirrored about the centre, so both sides share the
    gradients, and every strip but the outer two has one neighbour of each side, so every unit sees
    the same coupling to both top plates. Each pair of units is point-symmetric about the array
    centre: large capacitors fill columns from the outside in, small ones the two centre rows.
    """
    sides = {side: [(net, units) for net, units in counts.items() if side_of(net) == side] for side in "pn"}
    centre = (ROWS // 2 - 1, ROWS // 2)

    def columns_needed(caps):
        large = sum(units for _, units in caps if units > SMALL)
        small = sum(units for _, units in caps if units <= SMALL)
        return max(math.ceil(large / 2 / (ROWS - 2)), math.ceil(small / 2 / 2))

    def left_sides(half):
        return ["p" if ((column + 1) // 2) % 2 == 0 else "n" for column in range(half)]

    half = 1
    while any(left_sides(half).count(side) < columns_needed(caps) for side, caps in sides.items()):
        half += 1
    columns = 2 * half
    column_side = left_sides(half) + left_sides(half)[::-1]
    grid = {}

    def image(row, column):
        return ROWS - 1 - row, columns - 1 - column

    for side, caps in sides.items():
        left = [column for column in range(half) if column_side[column] == side]
        pools = ([(row, column) for column in left for row in range(ROWS) if row not in centre],
                 [(row, column) for column in left for row in centre])
        singles = []
        for pool, chosen in zip(pools, ([cap for cap in caps if cap[1] > SMALL], [cap for cap in caps if cap[1] <= SMALL])):
            free = iter(pool)
            for net, units in chosen:
                for _ in range(units // 2):
                    spot = next(free)
                    grid[spot] = grid[image(*spot)] = net
                singles += [net] * (units % 2)
        # Odd units go in couples, one and its image
        free = iter([spot for spot in pools[1] if spot not in grid] + [spot for spot in pools[0] if spot not in grid])
        for first, second in zip(singles[::2], singles[1::2] + [None]):
            spot = next(free)
            grid[spot] = first
            if second:
                grid[image(*spot)] = second
    return grid, column_side, columns


def column_tracks(grid, columns):
    """Track place of each net in each column, in order of its first unit from the top."""
    tracks = {}
    for column in range(columns):
        nets = []
        for row in range(ROWS):
            net = grid.get((row, column))
            if net and net not in nets:
                nets.append(net)
        if len(nets) > TRACKS:
            raise SystemExit(f"column {column} holds {len(nets)} bottom nets, more than its {TRACKS} tracks: {' '.join(nets)}")
        # A column with fewer nets spreads them over the six places, to keep the tracks apart
        places = [round(k * (TRACKS - 1) / (len(nets) - 1)) if len(nets) > 1 else 0 for k in range(len(nets))]
        tracks[column] = dict(zip(nets, places))
    return tracks


# DRAWING
class Array:
    def __init__(self, counts, ports):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cdac")
        self.unit = self.layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
        self.pmos = self.layout.create_cell("pmos", "SG13_dev", {"w": "2u", "l": "0.13u", "ng": "1"})
        self.ntap = self.layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
        self.ptap = self.layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
        self.grid, self.column_side, self.columns = placement(counts)
        self.tracks = column_tracks(self.grid, self.columns)
        self.bottom_ports = [net for net in ports if net in counts]

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high):
        """Cuts and landings from metal `low` up to metal `high` at one point."""
        for level in range(low, high):
            self.square(CUT[level], x, y, CUT_SIZE[level])
            self.square(METAL[level], x, y, TOPVIA2_LANDING if level == 6 else LANDING[level])
            self.square(METAL[level + 1], x, y, LANDING[level + 1])

    def label(self, metal, net, x, y, size=0.4):
        self.square(PIN[metal], x, y, size)
        self.top.shapes(self.layout.layer(*PIN[metal])).insert(db.DText(net, db.DTrans(snap(x), snap(y))))

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def x(self, column):
        return column * PITCH_X

    def y(self, row):
        return (ROWS - 1 - row) * PITCH_Y

    def is_p(self, column):
        """Side of a column. The left ring column takes the side of its neighbour and the right one
        the other side, so each top plate has one outer edge of the array."""
        if column < 0:
            return self.column_side[0] == "p"
        if column >= self.columns:
            return self.column_side[-1] != "p"
        return self.column_side[column] == "p"

    def unit_at(self, x, y):
        self.place(self.unit, x - UNIT / 2, y - UNIT / 2)

    # UNITS AND THEIR BOTTOM-PLATE TRACKS
    def draw_units(self):
        self.track_spans = {}
        for (row, column), net in self.grid.items():
            xc, yc = self.x(column), self.y(row)
            self.unit_at(xc, yc)
            xt = xc + (self.tracks[column][net] - (TRACKS - 1) / 2) * TRACK_PITCH
            yv = yc - UNIT / 2 - 0.225
            self.square(CUT[4], xt, yv, CUT_SIZE[4])
            self.square(METAL4, xt, yv, ISLAND)
            self.square(CUT[3], xt, yv, CUT_SIZE[3])
            key = (column, net)
            self.track_spans[key] = (xt, max(self.track_spans.get(key, (xt, yv))[1], yv))

    # TOP PLATES
    def draw_strips(self):
        """A TopMetal1 strip over every column, P strips up to the top_p bus and N strips to TopVia2
        landings under the top_n bus. The ring columns beside the array are dummies with both plates
        on their own strip, so the edge strips have strips on both sides like the inner ones."""
        top_dummy = self.y(0) + DUMMY_GAP
        self.landing_y = top_dummy + PLATE + 0.7 + 1.0 + TOPVIA2_LANDING / 2
        self.bus_p_y = self.landing_y + TOPVIA2_LANDING / 2 + STRIP + 1.0
        for column in range(-1, self.columns + 1):
            xc = self.x(column)
            end = self.bus_p_y if self.is_p(column) else self.landing_y
            self.box(TOPMETAL1, xc - STRIP / 2, self.y(ROWS - 1) - 0.63, xc + STRIP / 2, end)
            if end == self.landing_y:
                self.square(TOPMETAL1, xc, end, TOPVIA2_LANDING)
                self.square(CUT[6], xc, end, CUT_SIZE[6])

            # Dummy above the column, both plates on its strip
            self.unit_at(xc, top_dummy)
            self.box(METAL5, xc - PLATE, top_dummy - PLATE, xc + PLATE, top_dummy + PLATE + 0.7)
            self.square(CUT[5], xc, top_dummy + PLATE + 0.7 - 0.31, CUT_SIZE[5])
            if column in (-1, self.columns):
                rows = [self.y(row) for row in range(ROWS)] + [top_dummy]
                for yc in rows[:-1]:
                    self.unit_at(xc, yc)
                self.box(METAL5, xc - PLATE, self.y(ROWS - 1) - PLATE, xc + PLATE, top_dummy)
                for lower, upper in zip(sorted(rows), sorted(rows)[1:]):
                    self.square(CUT[5], xc, (lower + upper) / 2, CUT_SIZE[5])

        # Neighbouring N columns share one landing, their own would sit too close
        for column in range(-1, self.columns):
            if not (self.is_p(column) or self.is_p(column + 1)):
                self.box(TOPMETAL1, self.x(column), self.landing_y - TOPVIA2_LANDING / 2,
                         self.x(column + 1), self.landing_y + TOPVIA2_LANDING / 2)
        self.bus_left = self.x(-1) - PLATE - 3.0 - 5.12 - 0.5
        right = self.x(self.columns) + TOPVIA2_LANDING / 2 + 0.25
        self.box(TOPMETAL2, self.bus_left, self.landing_y - 1.0, right, self.landing_y + 1.0)
        self.box(TOPMETAL1, self.bus_left, self.bus_p_y - 1.0, right, self.bus_p_y + 1.0)

    # BOTTOM DUMMY ROW ON VSS
    def draw_ring(self):
        bottom = self.y(ROWS - 1) - DUMMY_GAP
        x0, x1 = self.x(-1), self.x(self.columns)
        for column in range(-1, self.columns + 1):
            self.unit_at(self.x(column), bottom)
            if column < self.columns:
                self.square(CUT[5], self.x(column) + PITCH_X / 2, bottom, CUT_SIZE[5])
        self.box(METAL5, x0 - PLATE, bottom - PLATE, x1 + PLATE, bottom + PLATE)
        self.box(TOPMETAL1, x0 - STRIP / 2, bottom - STRIP / 2, x1 + STRIP / 2, bottom + STRIP / 2)
        self.ring_bottom = bottom - PLATE

        # Substrate tie and the vss port at the left end of the row
        xt = x0 - PLATE - 3.0
        self.place(self.ptap, xt - 0.5, bottom - 0.5)
        self.stack(xt, bottom, 1, 5)
        self.box(METAL5, xt - 0.31, bottom - 0.31, x0, bottom + 0.31)
        self.label(5, "vss", xt + 1.0, bottom)

    # BOTTOM-PLATE BUSES AND PORTS
    def draw_buses(self):
        first = self.ring_bottom - 0.6
        bus_y = {net: first - k * BUS_PITCH for k, net in enumerate(self.bottom_ports)}
        edge = first - len(self.bottom_ports) * BUS_PITCH - 1.0
        boundaries = [self.x(column) + PITCH_X / 2 for column in range(-1, self.columns)]
        offset = (len(boundaries) - len(self.bottom_ports)) // 2
        if offset < 0:
            raise SystemExit(f"{len(self.bottom_ports)} bottom ports do not fit between {self.columns} columns")
        extent = {net: [boundaries[offset + k]] for k, net in enumerate(self.bottom_ports)}
        for (column, net), (xt, y_top) in self.track_spans.items():
            self.box(METAL3, xt - TRACK / 2, bus_y[net] - 0.15, xt + TRACK / 2, y_top + 0.15)
            self.square(CUT[2], xt, bus_y[net], CUT_SIZE[2])
            extent[net].append(xt)
        for k, net in enumerate(self.bottom_ports):
            xs = extent[net]
            self.box(METAL2, min(xs) - 0.15, bus_y[net] - TRACK / 2, max(xs) + 0.15, bus_y[net] + TRACK / 2)
            xp = boundaries[offset + k]
            self.square(CUT[2], xp, bus_y[net], CUT_SIZE[2])
            self.box(METAL3, xp - TRACK / 2, edge, xp + TRACK / 2, bus_y[net] + 0.15)
            self.label(3, net, xp, edge + 0.2, TRACK)

    # TOP-PLATE RESET SWITCHES
    def draw_reset(self):
        """The two reset PMOS left of the array in one n-well on vref, their drains up to the top buses."""
        x0 = self.bus_left + 0.5
        y0 = self.y(0) - 3.0
        for index, (net, target, high) in enumerate((("top_p", self.bus_p_y, 6), ("top_n", self.landing_y, 7))):
            xd = x0 + 4.0 * index
            self.place(self.pmos, xd, y0)
            self.box(METAL1, xd + 0.005, y0 + 0.2, xd + 0.295, y0 + 0.8)
            self.stack(xd + 0.15, y0 + 0.5, 1, 2)
            self.box(METAL1, xd + 0.515, y0 + 1.2, xd + 0.805, y0 + 2.0)
            self.stack(xd + 0.66, y0 + 1.6, 1, 2)
            self.box(METAL2, xd + 0.66, y0 + 1.5, xd + 1.6, y0 + 1.7)
            self.box(METAL2, xd + 1.4, y0 + 1.5, xd + 1.6, target)
            self.stack(xd + 1.5, target, 2, high)

            # Gate contact over the finger
            self.box(GATPOLY, xd + 0.34, y0 + 2.0, xd + 0.47, y0 + 2.25)
            self.box(GATPOLY, xd + 0.235, y0 + 2.25, xd + 0.575, y0 + 2.55)
            self.box(METAL1, xd + 0.235, y0 + 2.25, xd + 0.575, y0 + 2.55)
            self.square(CONT, xd + 0.405, y0 + 2.4, 0.16)
            self.stack(xd + 0.405, y0 + 2.4, 1, 3)
        self.box(NWELL, x0 - 0.31, y0 - 2.5, x0 + 5.12, y0 + 2.31)
        self.place(self.ntap, x0 + 1.5, y0 - 2.0)
        self.stack(x0 + 2.0, y0 - 1.5, 1, 2)

        # Straps and ports
        edge = self.bus_p_y + 2.0
        self.box(METAL2, x0 - 1.6, y0 + 0.4, x0 + 4.25, y0 + 0.6)
        self.box(METAL2, x0 + 1.9, y0 - 1.5, x0 + 2.1, y0 + 0.6)
        self.box(METAL3, x0 - 0.6, y0 + 2.3, x0 + 4.5, y0 + 2.5)
        for net, metal, xp, y_from in (("vref", 2, x0 - 1.5, y0 + 0.5), ("sample_b", 3, x0 - 0.5, y0 + 2.4)):
            self.box(METAL[metal], xp - 0.1, y_from, xp + 0.1, edge)
            self.label(metal, net, xp, edge - 0.2, 0.2)
        self.label(6, "top_p", self.bus_left + 1.0, self.bus_p_y)
        self.label(7, "top_n", self.bus_left + 1.0, self.landing_y)

    def build(self):
        self.draw_units()
        self.draw_strips()
        self.draw_ring()
        self.draw_buses()
        self.draw_reset()
        return self.layout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--netlist", default=str(weights.NETLIST))
    parser.add_argument("--png")
    args = parser.parse_args()

    text = Path(args.netlist).read_text()
    ports = [port.lower() for port in weights.subcircuits(text)["cdac"][0]]
    save(Array(weights.unit_counts(text), ports).build(), args.gds, args.png)


if __name__ == "__main__":
    main()
