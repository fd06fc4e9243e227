"""Unit array of Ourson-Taps: reference stack, 32 tap groups and a ring of dummies, drawn with gdstk."""
import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PLACEMENT = ROOT / "layout" / "placement.txt"
COEFFICIENTS = ROOT / "data" / "coefficients.txt"

# LAYERS (sky130A GDS numbers)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}

# GRID
PITCH_X = 2.8                  # cascode W 2 and a gap that holds a poly contact
PITCH_Y = 11.06                # tap, source, L 8, internal node, L 1, drain
COLUMNS = 24                   # active columns -24 to 24
ROWS = 5                       # tap rows -5 to -1 and 1 to 5, reference row 0
SLOTS = 6                      # vertical wires over a column, two for each group
SIDE = ["ref", "vcas", "vbp", "vcas_taps", "vbp_taps"]   # met2 lines right of the array, inner first

# UNIT, cell coordinates
DRAIN = (0.135, 0.425)
CASCODE = (0.425, 1.425)
INNER = (1.425, 2.025)         # internal node, W 2 up to 1.725, then W 1
SOURCE_GATE = (2.025, 10.025)
SOURCE = (10.025, 10.315)
TAP_BAND = (10.585, 10.925)
WIDE = (0.4, 2.4)
NARROW = (0.9, 1.9)
DRAIN_CUT = 0.195              # bottom of the drain contacts
INNER_CUT = 1.64
SOURCE_CUT = 10.085
IMPLANT_SPLIT = 10.45          # psdm below, nsdm above
RAIL = (8.0, 10.9)             # vdd on met1
GATE_CUT_X = 2.635             # poly contacts at the row end, 0.235 from the diffusion
CASCODE_CUT = 0.84
SOURCE_GATE_CUT = 7.515
TRACKS = [2.4 + 0.4 * j for j in range(13)]   # met1 joins over the long gates

CUT = 0.17
VIA_SIZE = 0.15


def tap_counts():
    return [int(line) for line in COEFFICIENTS.read_text().split("\n") if line.strip() and not line.startswith("#")]


def read_placement(path=PLACEMENT):
    """{(column, row): tap} for the tap rows, from a table of rows 5 to 1 and -1 to -5."""
    rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip() and not line.startswith("#")]
    if len(rows) != 2 * ROWS or any(len(words) != 2 * COLUMNS + 1 for words in rows):
        raise ValueError(f"{path}: expected {2 * ROWS} rows of {2 * COLUMNS + 1} taps")
    order = [r for r in range(ROWS, -ROWS - 1, -1) if r]
    return {(c, r): int(word) for r, words in zip(order, rows) for c, word in zip(range(-COLUMNS, COLUMNS + 1), words)}


def centroids(placement):
    """{tap: (count, column sum, row sum)}."""
    found = {}
    for (c, r), tap in placement.items():
        count, columns, rows = found.get(tap, (0, 0, 0))
        found[tap] = (count + 1, columns + c, rows + r)
    return found


def check_placement(placement, counts):
    """Each tap owns its coefficient's units with its centroid at the centre. Taps 0 and 31 own one unit
    each, so they can only be each other's image through the centre."""
    found = centroids(placement)
    problems = [f"tap {k} has {found.get(k, (0,))[0]} units, not {n}" for k, n in enumerate(counts) if found.get(k, (0,))[0] != n]
    problems += [f"unknown tap {k}" for k in found if not 0 <= k < len(counts)]
    last = len(counts) - 1
    for k in range(1, last):
        if k in found and found[k][1:] != (0, 0):
            problems.append(f"tap {k} has its centroid at {found[k][1]}/{found[k][0]}, {found[k][2]}/{found[k][0]}")
    if {0, last} <= set(found) and (found[0][1] + found[last][1], found[0][2] + found[last][2]) != (0, 0):
        problems.append(f"taps 0 and {last} are not images through the centre")
    if problems:
        raise ValueError("; ".join(problems))


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x, y, x + size, y + size)


def via(cell, x, y):
    """met1 to met2 at the centre (x, y), with 0.085 of met1 left and right and of met2 above and below."""
    half = VIA_SIZE / 2
    box(cell, VIA, x - half, y - half, x + half, y + half)
    box(cell, MET1, x - half - 0.085, y - half - 0.055, x + half + 0.085, y + half + 0.055)
    box(cell, MET2, x - half - 0.055, y - half - 0.085, x + half + 0.055, y + half + 0.085)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (round(x, 3), round(y, 3)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


class Array:
    def __init__(self, placement):
        self.placement = placement
        self.cell = gdstk.Cell("unit_array")
        self.left = -(COLUMNS + 1) * PITCH_X - 0.5 * PITCH_X
        self.bottom = -(ROWS + 1) * PITCH_Y - 0.5 * PITCH_Y
        self.right = -self.left
        self.top = -self.bottom
        self.floor = self.bottom - 1.0                      # pins end here

    def x(self, c):
        return self.left + (c + COLUMNS + 1) * PITCH_X

    def y(self, r):
        return self.bottom + (r + ROWS + 1) * PITCH_Y

    def slot_x(self, c, slot, count):
        """Wires spread evenly over the column, which keeps them apart where a column holds few."""
        step = 2.0 / (count - 1) if count > 1 else 0
        return self.x(c) + 0.2 + round(step * slot / 0.005) * 0.005 + (1.2 if count == 1 else 0)

    # DEVICES
    def unit(self, c, r, dummy):
        cell, x, y = self.cell, self.x(c), self.y(r)
        cell.add(gdstk.Polygon([(x + WIDE[0], y + DRAIN[0]), (x + WIDE[1], y + DRAIN[0]), (x + WIDE[1], y + INNER[0] + 0.3),
                                (x + NARROW[1], y + INNER[0] + 0.3), (x + NARROW[1], y + SOURCE[1]), (x + NARROW[0], y + SOURCE[1]),
                                (x + NARROW[0], y + INNER[0] + 0.3), (x + WIDE[0], y + INNER[0] + 0.3)],
                               layer=DIFF[0], datatype=DIFF[1]))
        for k in range(4):
            square(cell, LICON, x + 0.805 + 0.34 * k, y + DRAIN_CUT, CUT)
        for k in range(2):
            square(cell, LICON, x + 1.145 + 0.34 * k, y + INNER_CUT, CUT)
            square(cell, LICON, x + 1.145 + 0.34 * k, y + SOURCE_CUT, CUT)
        box(cell, LI, x + 0.725, y + DRAIN_CUT, x + 2.075, y + DRAIN_CUT + CUT)
        box(cell, LI, x + 1.065, y + INNER_CUT, x + 1.735, y + INNER_CUT + CUT)
        if dummy:
            # Drain, internal node and gates all go to vdd, so both devices are shorted dummies.
            box(cell, LI, x + 1.315, y + DRAIN_CUT, x + 1.485, y + SOURCE_CUT + CUT)
        else:
            square(cell, MCON, x + 1.315, y + DRAIN_CUT, CUT)
            square(cell, MCON, x + 1.315, y + INNER_CUT, CUT)

    def gate_contact(self, x, y, to_center=None):
        """Poly contact with its cut's lower left at (x, y); li1 reaches to_center when given."""
        cell = self.cell
        square(cell, LICON, x, y, CUT)
        box(cell, NPC, x - 0.1, y - 0.1, x + CUT + 0.1, y + CUT + 0.1)
        if to_center is None:
            box(cell, LI, x - 0.08, y, x + CUT + 0.08, y + CUT)
            square(cell, MCON, x, y, CUT)
        else:
            box(cell, LI, min(x - 0.08, to_center), y, max(x + CUT + 0.08, to_center), y + CUT)

    def strips(self, r, first, last, contact, tie=None):
        """Long and cascode poly strips over columns first to last, contacted beyond the end that contact names."""
        cell, y = self.cell, self.y(r)
        x0, x1 = self.x(first), self.x(last)
        cut = x1 + GATE_CUT_X if contact == "right" else x0 + PITCH_X - GATE_CUT_X - CUT
        pad = (cut - 0.05, cut + CUT + 0.05)
        box(cell, POLY, min(x0 + WIDE[0] - 0.13, pad[0]), y + CASCODE[0], max(x1 + WIDE[1] + 0.13, pad[1]), y + CASCODE[1])
        box(cell, POLY, min(x0 + NARROW[0] - 0.13, pad[0]), y + SOURCE_GATE[0], max(x1 + NARROW[1] + 0.13, pad[1]), y + SOURCE_GATE[1])
        for level in (CASCODE_CUT, SOURCE_GATE_CUT):
            self.gate_contact(cut, y + level, tie)
        return cut

    def row(self, r):
        cell, y = self.cell, self.y(r)
        dummy_row = abs(r) > ROWS
        for c in range(-COLUMNS - 1, COLUMNS + 2):
            self.unit(c, r, dummy_row or abs(c) > COLUMNS)

        # wells, taps and vdd
        x0, x1 = self.x(-COLUMNS - 1), self.x(COLUMNS + 2)
        box(cell, PSDM, x0 - 0.2, y, x1 + 0.2, y + IMPLANT_SPLIT)
        box(cell, NSDM, x0 - 0.2, y + IMPLANT_SPLIT, x1 + 0.2, y + PITCH_Y)
        box(cell, TAP, x0 + 0.2, y + TAP_BAND[0], x1 - 0.2, y + TAP_BAND[1])
        box(cell, LI, x0 + 0.1, y + SOURCE_CUT, x1 - 0.1, y + TAP_BAND[1] - 0.085)
        step = 0.7
        for k in range(int((x1 - x0 - 0.6) / step)):
            square(cell, LICON, x0 + 0.4 + step * k, y + TAP_BAND[0] + 0.085, CUT)
            square(cell, MCON, x0 + 0.4 + step * k, y + TAP_BAND[0] + 0.015, CUT)
        box(cell, MET1, self.buses()[0], y + RAIL[0], self.buses()[1] + 2.0, y + RAIL[1])

        # gates
        left_tie, right_tie = self.x(-COLUMNS - 1) + 1.485, self.x(COLUMNS + 1) + 1.315
        if dummy_row:
            self.strips(r, -COLUMNS - 1, COLUMNS + 1, "right", right_tie)
            return None
        self.strips(r, -COLUMNS - 1, -COLUMNS - 1, "left", left_tie)
        self.strips(r, COLUMNS + 1, COLUMNS + 1, "right", right_tie)
        return self.strips(r, -COLUMNS, COLUMNS, "right")

    # WIRING
    def side_line(self, index):
        return self.right + 0.6 + 0.6 * index

    def buses(self):
        """Left edges of the two vdd buses, 2 um wide."""
        return self.left - 3.0, self.side_line(len(SIDE)) - 0.15

    def gate_stub(self, cut, y, line):
        x = self.side_line(line)
        box(self.cell, MET1, cut - 0.06, y - 0.045, x + 0.16, y + CUT + 0.045)
        via(self.cell, x, y + CUT / 2)

    def build(self):
        cell = self.cell
        for r in range(-ROWS - 1, ROWS + 2):
            cut = self.row(r)
            if cut is None:
                continue
            y = self.y(r)
            gates = ("vcas", "vbp") if r == 0 else ("vcas_taps", "vbp_taps")
            self.gate_stub(cut, y + CASCODE_CUT, SIDE.index(gates[0]))
            self.gate_stub(cut, y + SOURCE_GATE_CUT, SIDE.index(gates[1]))

        # reference row: straps for ref and sref
        y = self.y(0)
        box(cell, MET1, self.x(-COLUMNS) + 1.255, y + DRAIN_CUT - 0.045, self.side_line(SIDE.index("ref")) + 0.16, y + DRAIN_CUT + CUT + 0.045)
        via(cell, self.side_line(SIDE.index("ref")), y + DRAIN_CUT + CUT / 2)
        box(cell, MET1, self.x(-COLUMNS) + 1.255, y + INNER_CUT - 0.045, self.x(COLUMNS) + 1.545, y + INNER_CUT + CUT + 0.045)
        label(cell, MET1, "sref", self.x(0) + 1.4, y + INNER_CUT + CUT / 2)

        # tap groups
        lines = self.column_lines()
        self.joins(lines)

        # side lines and supplies
        for index, name in enumerate(SIDE):
            x = self.side_line(index)
            box(cell, MET2, x - 0.15, self.floor, x + 0.15, self.y(ROWS + 1))
            label(cell, MET2, name, x, self.floor + 0.2)
        for x in self.buses():
            box(cell, MET2, x, self.floor, x + 2.0, self.top)
            for r in range(-ROWS - 1, ROWS + 2):
                for i in range(5):
                    for j in range(8):
                        square(cell, VIA, x + 0.2 + 0.32 * i, self.y(r) + RAIL[0] + 0.2 + 0.32 * j, VIA_SIZE)
        label(cell, MET2, "vdd", self.buses()[1] + 1.0, self.floor + 0.2)
        box(cell, NWELL, self.x(-COLUMNS - 1) - 0.3, self.y(-ROWS - 1) - 0.3, self.x(COLUMNS + 2) + 0.3, self.y(ROWS + 2) + 0.3)
        return cell

    def column_lines(self):
        """met2 wires over each column, one for the tail and one for the internal node of each group there.
        Returns {(tap, 'tail' or 's'): [(x, bottom, top) of each wire]}."""
        cell, lines = self.cell, {}
        sizes = centroids(self.placement)
        for c in range(-COLUMNS, COLUMNS + 1):
            here = {}
            for r in range(-ROWS, ROWS + 1):
                if r:
                    here.setdefault(self.placement[(c, r)], []).append(r)
            # Tails sit beside tails and internal nodes beside internal nodes, and the order turns over from one
            # column to the next. Every tail follows vlow alike, so the coupling that matters, tail to internal
            # node, is left at one place in each column.
            kinds = (("tail", DRAIN_CUT), ("s", INNER_CUT))
            wires = [(tap, kind, level) for kind, level in (kinds if c % 2 else kinds[::-1])
                     for tap in sorted(here) if kind == "tail" or sizes[tap][0] > 1]
            if len(wires) > SLOTS:
                raise ValueError(f"column {c} needs {len(wires)} wires, more than {SLOTS}")
            for slot, (tap, kind, level) in enumerate(wires):
                x, rows = self.slot_x(c, slot, len(wires)), here[tap]
                for r in rows:
                    y = self.y(r) + level + CUT / 2
                    box(cell, MET1, self.x(c) + 1.255 if x > self.x(c) + 1.4 else x - 0.16, y - 0.13,
                        x + 0.16 if x > self.x(c) + 1.4 else self.x(c) + 1.545, y + 0.13)
                    via(cell, x, y)
                low, high = self.y(min(rows)) + level + CUT / 2, self.y(max(rows)) + level + CUT / 2
                box(cell, MET2, x - 0.07, low, x + 0.07, high)
                lines.setdefault((tap, kind), []).append((x, low, high))
            for tap in here:
                if sizes[tap][0] == 1:
                    # A lone unit's internal node needs no wire, only its name.
                    y = self.y(here[tap][0]) + INNER_CUT
                    box(cell, MET1, self.x(c) + 1.2, y - 0.045, self.x(c) + 1.6, y + CUT + 0.045)
                    label(cell, MET1, f"s{tap}", self.x(c) + 1.4, y + CUT / 2)
        return lines

    def joins(self, lines):
        """Each group's wires join on a met1 track over the long gates of the row nearest to all of them. One tail
        wire goes on down to the floor as the pin."""
        cell = self.cell
        # Tail tracks take the lower half of each row's long-gate span and internal-node tracks the upper half,
        # so a tail track never runs beside an internal-node track.
        free = {(kind, r): list(TRACKS[:6] if kind == "tail" else TRACKS[7:]) for kind in ("tail", "s") for r in range(-ROWS - 1, ROWS + 2)}
        for (tap, kind), wires in sorted(lines.items(), key=lambda item: -len(item[1])):
            x, low, high = min(wires, key=lambda wire: wire[1])
            if kind == "tail":
                box(cell, MET2, x - 0.07, self.floor, x + 0.07, low)
                label(cell, MET2, f"tail{tap}", x, self.floor + 0.2)
            elif len(wires) == 1:
                label(cell, MET2, f"s{tap}", x, low)
            if len(wires) == 1:
                continue
            middle = sorted([wire[1] for wire in wires] + [wire[2] for wire in wires])[len(wires)]
            rows = sorted((r for k, r in free if k == kind and free[(k, r)]), key=lambda r: abs(self.y(r) + PITCH_Y / 2 - middle))
            if not rows:
                raise ValueError("no met1 track left for the joins")
            r = rows[0]
            level = min(free[(kind, r)], key=lambda level: abs(self.y(r) + level - middle))
            free[(kind, r)].remove(level)
            track = self.y(r) + level
            xs = [wire[0] for wire in wires]
            box(cell, MET1, min(xs) - 0.16, track - 0.13, max(xs) + 0.16, track + 0.13)
            for x, low, high in wires:
                via(cell, x, track)
                box(cell, MET2, x - 0.07, min(low, track), x + 0.07, max(high, track))
            if kind == "s":
                label(cell, MET2, f"s{tap}", xs[0], track)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "unit_array.gds"))
    args = parser.parse_args()
    placement = read_placement()
    check_placement(placement, tap_counts())
    library = gdstk.Library("unit_array", unit=1e-6, precision=1e-9)
    library.add(Array(placement).build())
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
