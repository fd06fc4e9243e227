"""Common-centroid placement of the 32 tap groups over the tap rows of the unit array."""
import argparse
from pathlib import Path

import numpy as np
from scipy.optimize import Bounds, LinearConstraint, milp
from scipy.sparse import coo_matrix

ROOT = Path(__file__).resolve().parent.parent
COEFFICIENTS = ROOT / "data" / "coefficients.txt"
PLACEMENT = ROOT / "layout" / "placement.txt"

COLUMN_PAIRS = range(1, 25)                # column c and its image -c
ROWS = (5, 4, 3, 2, 1, -1, -2, -3, -4, -5)
MOST_GROUPS = 3                            # groups over one column, two wires each
NODES = 3000                               # the search stops here

# CENTRE COLUMN
# Taps 0 and 31 own one unit each and take the two cells next to the reference row. Tap 6
# owns a pair and a triple there, (0, 2), (0, 3), (0, -5), and tap 25 the image of the triple.
CENTRE = {1: 0, -1: 31, 4: 6, -4: 6, 2: 6, 3: 6, -5: 6, -2: 25, -3: 25, 5: 25}

# Rows (r1, r2) of a triple's two cells at column -a, tried in turn; its third cell is at
# (2a, -(r1 + r2)), so the three cells sum to the centre.
TRIPLE_ROWS = [(1, 2), (-1, -2), (1, 3), (-1, -3), (2, 3), (-2, -3), (1, 4), (-1, -4)]


def counts():
    return [int(line) for line in COEFFICIENTS.read_text().split("\n") if line.strip() and not line.startswith("#")]


def pairs_needed(units):
    """Whole image pairs that each of taps 1 to 30 needs outside the centre column. An odd tap gives three units to a triple."""
    needed = {}
    for tap in range(1, 31):
        whole = units[tap] // 2 - (1 if units[tap] % 2 else 0)
        needed[tap] = whole - sum(1 for row, owner in CENTRE.items() if owner == tap and row > 0 and CENTRE[-row] == tap)
    return needed


def solve(units):
    """Each column pair holds ten image pairs: whole pairs of one tap, or the cells of a triple, two at columns
    -a and a and one at columns 2a and -2a. Finds the pairs and triples with the fewest groups over the columns."""
    needed = pairs_needed(units)
    triples = [tap for tap in range(1, 16) if units[tap] % 2 and tap not in CENTRE.values()]
    taps = range(1, 31)
    columns = [c for pair in COLUMN_PAIRS for c in (pair, -pair)]
    index = {}
    for tap in taps:
        for pair in COLUMN_PAIRS:
            index[("whole", tap, pair)] = len(index)
            index[("uses", tap, pair)] = len(index)
    for tap in triples:
        for a in range(1, 13):
            index[("triple", tap, a)] = len(index)
    for tap in range(32):
        for c in columns:
            index[("over", tap, c)] = len(index)

    rows, cols, values, low, high = [], [], [], [], []

    def constrain(terms, lower, upper):
        for key, value in terms:
            rows.append(len(low))
            cols.append(index[key])
            values.append(value)
        low.append(lower)
        high.append(upper)

    for tap in taps:
        constrain([(("whole", tap, pair), 1) for pair in COLUMN_PAIRS], needed[tap], needed[tap])
        for pair in COLUMN_PAIRS:
            constrain([(("uses", tap, pair), 10), (("whole", tap, pair), -1)], 0, np.inf)
            for c in (pair, -pair):
                constrain([(("over", tap, c), 1), (("uses", tap, pair), -1)], 0, np.inf)
    for tap in triples:
        constrain([(("triple", tap, a), 1) for a in range(1, 13)], 1, 1)
        for a in range(1, 13):
            for owner, c in ((31 - tap, a), (tap, -a), (tap, 2 * a), (31 - tap, -2 * a)):
                constrain([(("over", owner, c), 1), (("triple", tap, a), -1)], 0, np.inf)
    for pair in COLUMN_PAIRS:
        terms = [(("whole", tap, pair), 1) for tap in taps]
        terms += [(("triple", tap, pair), 2) for tap in triples if pair <= 12]
        terms += [(("triple", tap, pair // 2), 1) for tap in triples if pair % 2 == 0]
        constrain(terms, 10, 10)
        for c in (pair, -pair):
            constrain([(("over", tap, c), 1) for tap in range(32)], 0, MOST_GROUPS)

    size = len(index)
    upper = np.ones(size)
    cost = np.zeros(size)
    for key, at in index.items():
        if key[0] == "whole":
            upper[at] = 10
        if key[0] == "over":
            cost[at] = 1
            if key[1] in (0, 31):
                upper[at] = 0
    matrix = coo_matrix((values, (rows, cols)), shape=(len(low), size)).tocsr()
    result = milp(cost, constraints=LinearConstraint(matrix, low, high), integrality=np.ones(size),
                  bounds=Bounds(np.zeros(size), upper), options={"node_limit": NODES, "mip_rel_gap": 0.08})
    if result.x is None:
        raise RuntimeError(f"no placement found: {result.message}")
    chosen = np.round(result.x).astype(int)
    whole = {(tap, pair): chosen[index[("whole", tap, pair)]] for tap in taps for pair in COLUMN_PAIRS}
    where = {tap: next(a for a in range(1, 13) if chosen[index[("triple", tap, a)]]) for tap in triples}
    return whole, where


def lay_out(whole, where):
    """{(column, row): tap}: the triples first, then each column pair's whole pairs from the top row down."""
    grid = {(0, row): tap for row, tap in CENTRE.items()}
    taken = {pair: set() for pair in COLUMN_PAIRS}
    for tap, a in sorted(where.items()):
        for r1, r2 in TRIPLE_ROWS:
            r0 = -(r1 + r2)
            if {-r1, -r2} & taken[a] or r0 in taken[2 * a]:
                continue
            taken[a] |= {-r1, -r2}
            taken[2 * a].add(r0)
            for r in (r1, r2):
                grid[(-a, r)], grid[(a, -r)] = tap, 31 - tap
            grid[(2 * a, r0)], grid[(-2 * a, -r0)] = tap, 31 - tap
            break
        else:
            raise RuntimeError(f"no free rows for the triple of tap {tap}")
    for pair in COLUMN_PAIRS:
        free = [r for r in ROWS if r not in taken[pair]]
        for tap in sorted((tap for tap in range(1, 31) if whole[(tap, pair)]), key=lambda tap: -whole[(tap, pair)]):
            for _ in range(whole[(tap, pair)]):
                r = free.pop(0)
                grid[(pair, r)], grid[(-pair, -r)] = tap, tap
    return grid


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(PLACEMENT))
    args = parser.parse_args()
    grid = lay_out(*solve(counts()))
    lines = ["# Generated by layout/placement.py; do not edit.",
             "# Tap of each unit in the rows above (5 to 1) and below (-1 to -5) the reference row,",
             "# columns -24 to 24 from left to right."]
    lines += [" ".join(f"{grid[(c, r)]:2d}" for c in range(-24, 25)) for r in ROWS]
    Path(args.out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
