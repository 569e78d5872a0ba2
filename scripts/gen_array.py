#!/usr/bin/env python3
# ----------------------------------------------------------------------
# gen_array.py
# Writes the copsteer_array unit grid schematic
# ----------------------------------------------------------------------
"""Write xschem/copsteer_array.sch.

The 255 units sit on a 16 x 16 grid inside one ring of dummies (18 x 18).
Each unary cell gets four units in every quadrant, mirrored about both
centre lines, so its centroid is the grid centre. The binary cells fill
the central 4 x 4 block together with one spare dummy.
"""

import argparse
import os
import statistics

# Grid
ACTIVE = 16
SIZE = ACTIVE + 2
UNARY_CELLS = 15
BINARY_UNITS = {15: 1, 16: 2, 17: 4, 18: 8}
TAILS = UNARY_CELLS + len(BINARY_UNITS)

# Wire estimate
PITCH_UM = 12.0
SWITCH_GAP_UM = 10.0
TAIL_FF_PER_UM = 0.15
CROSSING_FF = 0.1
BIAS_FF_PER_UM = 0.10

# Schematic placement
X0, Y0 = 400, 400
STEP = 200


def radius_squared(row, col):
    centre = (ACTIVE - 1) / 2
    return (row - centre) ** 2 + (col - centre) ** 2


def quadrant_positions():
    """Active positions of the upper left quadrant outside the centre block,
    ordered by distance from the grid centre."""
    positions = [(row, col) for row in range(ACTIVE // 2) for col in range(ACTIVE // 2)
                 if not (row >= ACTIVE // 2 - 2 and col >= ACTIVE // 2 - 2)]
    return sorted(positions, key=lambda p: (radius_squared(*p), p))


def build_pattern():
    """Return {(row, col): tail or None} over the active 16 x 16 grid."""
    pattern = {}

    # unary cells, outermost position first to the cell with the least
    # squared radius so far, which evens out a quadratic gradient
    positions = quadrant_positions()
    assert len(positions) == 4 * UNARY_CELLS
    load = [0.0] * UNARY_CELLS
    count = [0] * UNARY_CELLS
    for row, col in reversed(positions):
        cell = min((k for k in range(UNARY_CELLS) if count[k] < 4), key=lambda k: (load[k], k))
        load[cell] += radius_squared(row, col)
        count[cell] += 1
        for r, c in ((row, col), (row, ACTIVE - 1 - col),
                     (ACTIVE - 1 - row, col), (ACTIVE - 1 - row, ACTIVE - 1 - col)):
            pattern[(r, c)] = cell

    # binary cells in the centre block
    low, high = ACTIVE // 2 - 2, ACTIVE // 2 + 1
    mid_a, mid_b = low + 1, low + 2
    centre_block = {
        (low, mid_a): 18, (low, mid_b): 18, (high, mid_a): 18, (high, mid_b): 18,
        (mid_a, low): 18, (mid_b, low): 18, (mid_a, high): 18, (mid_b, high): 18,
        (low, low): 17, (low, high): 17, (high, low): 17, (high, high): 17,
        (mid_a, mid_a): 16, (mid_b, mid_b): 16,
        (mid_a, mid_b): 15,
        (mid_b, mid_a): None,  # spare dummy
    }
    pattern.update(centre_block)
    return pattern


def check_pattern(pattern):
    counts = {tail: 0 for tail in range(TAILS)}
    for tail in pattern.values():
        if tail is not None:
            counts[tail] += 1
    for tail in range(UNARY_CELLS):
        assert counts[tail] == 16, (tail, counts[tail])
    for tail, units in BINARY_UNITS.items():
        assert counts[tail] == units, (tail, counts[tail])
    assert sum(counts.values()) == 255
    assert len(pattern) == ACTIVE * ACTIVE


def tail_length_um(pattern, tail):
    """Estimated length of one tail wire to the switch row below the array.

    A vertical spine runs in the median column from the top unit row down
    to the array edge, and each row holding units gets a strap from its
    outermost unit to the spine."""
    units = [(row + 1, col + 1) for (row, col), t in pattern.items() if t == tail]
    spine = round(statistics.median(col for _, col in units))
    top = min(row for row, _ in units)
    strap = 0
    for row in sorted({row for row, _ in units}):
        cols = [col for r, col in units if r == row] + [spine]
        strap += max(cols) - min(cols)
    spine_length = SIZE - top - 0.5
    return (strap + spine_length) * PITCH_UM + SWITCH_GAP_UM


def bias_length_um():
    """One gate strap per active row across the grid, plus a trunk on one side."""
    return (ACTIVE * (SIZE - 1) + SIZE) * PITCH_UM


def tail_label(tail):
    return "b%d" % BINARY_UNITS[tail] if tail in BINARY_UNITS else str(tail)


def pattern_map(pattern):
    lines = []
    for row in range(SIZE):
        tokens = []
        for col in range(SIZE):
            active = 1 <= row <= ACTIVE and 1 <= col <= ACTIVE
            tail = pattern.get((row - 1, col - 1)) if active else None
            tokens.append("%3s" % ("." if tail is None else tail_label(tail)))
        lines.append(" ".join(tokens))
    return "\n".join(lines)


def instance(name, x, y, nets):
    out = ["C {copsteer_unit.sym} %d %d 0 0 {name=%s}" % (x, y, name)]
    for (dx, dy), net in zip(((0, -60), (-60, -10), (-60, 10), (0, 60)), nets):
        out.append("C {lab_pin.sym} %d %d 0 0 {name=l_%s_%d_%d lab=%s}"
                   % (x + dx, y + dy, name, dx, dy, net))
    return out


def cap(name, x, y, net, femto, title, note, bottom="VSS"):
    return [
        "C {sg13g2_pr/cap_cpara.sym} %d %d 0 0 {name=%s\nmodel=cparasitic\nC=%.1ff\nspiceprefix=X\n}"
        % (x, y, name, femto),
        "C {lab_pin.sym} %d %d 0 0 {name=l_%s_top lab=%s}" % (x, y - 30, name, net),
        "C {lab_pin.sym} %d %d 0 0 {name=l_%s_bottom lab=%s}" % (x, y + 30, name, bottom),
        "T {%s} %d %d 0 0 0.2 0.2 {}" % (title, x + 30, y - 30),
        "T {%s} %d %d 0 0 0.15 0.15 {}" % (note, x + 30, y - 8),
    ]


def schematic(pattern):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

    # banner
    rule = "-" * 60
    lines.append("T {%s\ncopsteer_array.sch\nGenerated by scripts/gen_array.py, never edit by hand\n%s} 0 -600 0 0 0.3 0.3 {}"
                 % (rule, rule))

    # ports
    ports = [("iopin", "T%d" % tail) for tail in range(TAILS)]
    ports += [("ipin", "VBN"), ("ipin", "VBC"), ("iopin", "VSS")]
    for index, (kind, net) in enumerate(ports):
        flip = 0 if kind == "ipin" else 1
        lines.append("C {%s.sym} 40 %d 0 %d {name=p%d lab=%s}" % (kind, -440 + 20 * index, flip, index + 1, net))

    # notes
    lines.append("T {Unit grid} 400 -440 0 0 0.3 0.3 {}")
    lines.append("T {Rows top to bottom, switch row below. Unary cells 0 to 14, binary cells b1 to b8,\n"
                 "dummies as dots. Instances are named xu_rRR_cCC (active) and xd_rRR_cCC (dummy).\n\n"
                 "%s} 400 -400 0 0 0.15 0.15 {font=monospace}" % pattern_map(pattern))
    lines.append("T {Dummies} 1800 -440 0 0 0.3 0.3 {}")
    lines.append("T {Every dummy has its gates and OUT on VSS. It stays off, so it\n"
                 "loads neither VBN nor VBC and cannot add current to a tail.} 1800 -400 0 0 0.2 0.2 {}")

    # units
    for row in range(SIZE):
        for col in range(SIZE):
            active = 1 <= row <= ACTIVE and 1 <= col <= ACTIVE
            tail = pattern.get((row - 1, col - 1)) if active else None
            x, y = X0 + STEP * col, Y0 + STEP * row
            if tail is None:
                name = "xd_r%02d_c%02d" % (row, col)
                nets = ("VSS", "VSS", "VSS", "VSS")
            else:
                name = "xu_r%02d_c%02d" % (row, col)
                nets = ("T%d" % tail, "VBN", "VBC", "VSS")
            lines += instance(name, x, y, nets)

    # wire loads
    x = X0 + STEP * SIZE + 200
    lines.append("T {Wire loads} %d %d 0 0 0.3 0.3 {}" % (x, Y0 - 160))
    lines.append("T {Unit pitch estimated at %.0f um. Each tail wire is a spine in its median\n"
                 "column down to the switch row %.0f um below the grid, plus one strap per\n"
                 "row holding its units. Tails at %.2f fF/um (Metal3 in a dense bus),\n"
                 "bias straps at %.2f fF/um. They stand in for the routing until the\n"
                 "extracted array replaces them.} %d %d 0 0 0.2 0.2 {}"
                 % (PITCH_UM, SWITCH_GAP_UM, TAIL_FF_PER_UM, BIAS_FF_PER_UM, x, Y0 - 120))
    for tail in range(TAILS):
        length = tail_length_um(pattern, tail)
        lines += cap("Ct%d" % tail, x, Y0 + 160 * tail, "T%d" % tail, length * TAIL_FF_PER_UM,
                     "T%d tail" % tail, "%.0f um" % length)
    # tail spines cross every row's VBN and VBC straps on the way to the switch row
    coupling = SIZE * CROSSING_FF
    lines.append("T {Each tail spine crosses the VBN and VBC straps of all %d rows, at\n"
                 "%.2f fF a crossing. This coupling carries the switching kick of\n"
                 "the tails into the bias lines.} %d %d 0 0 0.2 0.2 {}"
                 % (SIZE, CROSSING_FF, x + 600, Y0 - 120))
    for tail in range(TAILS):
        for index, net in enumerate(("VBN", "VBC")):
            lines += cap("Cx%s%d" % (net[-1].lower(), tail), x + 600 + 300 * index, Y0 + 160 * tail,
                         "T%d" % tail, coupling, "T%d to %s" % (tail, net), "%d crossings" % SIZE, bottom=net)
    length = bias_length_um()
    for index, net in enumerate(("VBN", "VBC")):
        lines += cap("C%s" % net.lower(), x, Y0 + 160 * (TAILS + index), net, length * BIAS_FF_PER_UM,
                     "%s straps" % net, "%.0f um" % length)
    return "\n".join(lines) + "\n"


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", default=os.path.join(here, "..", "xschem", "copsteer_array.sch"))
    parser.add_argument("--lengths", action="store_true", help="print the tail wire estimates")
    args = parser.parse_args()

    pattern = build_pattern()
    check_pattern(pattern)
    if args.lengths:
        for tail in range(TAILS):
            length = tail_length_um(pattern, tail)
            print("T%-2d %-3s %6.0f um %6.1f fF" % (tail, tail_label(tail), length, length * TAIL_FF_PER_UM))
    with open(args.output, "w") as handle:
        handle.write(schematic(pattern))


if __name__ == "__main__":
    main()
