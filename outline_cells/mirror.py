"""Interdigitated current mirror of any ratio"""

import itertools
import re
import string
from dataclasses import dataclass, field
from fractions import Fraction

from . import mos, rules
from .layout import Layout, LayoutError, nm
from .ring import GuardRing
from .rows import ORDERS, diffusion_nets, draw_rows, join_tracks, label_buses, shared_drains, valid_order

LETTERS = string.ascii_uppercase
GATE = "G"


def parse_ratio(ratio):
    """Finger counts of '1:4' or '2:3:3'; the first group is the reference"""
    if not isinstance(ratio, str) or ":" not in ratio:
        raise LayoutError(f"ratio {ratio!r} must be whole numbers separated by :, such as '1:4'")
    counts = []
    for part in ratio.split(":"):
        text = part.strip()
        if not re.fullmatch(r"[+-]?\d+", text):
            try:
                Fraction(text)
            except (ValueError, ZeroDivisionError):
                raise LayoutError(f"ratio {ratio!r}: {text!r} is not a number") from None
            raise LayoutError(f"ratio {ratio!r}: {text} is not a whole number of fingers")
        if int(text) < 1:
            raise LayoutError(f"ratio {ratio!r}: {text} must be 1 or more")
        counts.append(int(text))
    if len(counts) > len(LETTERS):
        raise LayoutError(f"ratio {ratio!r} has more than {len(LETTERS)} groups")
    return counts


def centred(rows, letters):
    """True when every group's mean finger position is the array's centre, in x and y"""
    cells = [(x, y, c) for y, row in enumerate(rows) for x, c in enumerate(row)]
    total = len(cells)
    for axis in (0, 1):
        every = sum(cell[axis] for cell in cells)
        for letter in letters:
            mine = [cell[axis] for cell in cells if cell[2] == letter]
            if total * sum(mine) != len(mine) * every:
                return False
    return True


def spread(row, letters):
    """How unequally the groups sit about the centre: the sum of the differences
    between each group's mean squared distance and the row's"""
    centre = (len(row) - 1) / 2
    every = sum((x - centre) ** 2 for x in range(len(row))) / len(row)
    score = 0.0
    for letter in letters:
        places = [x for x, c in enumerate(row) if c == letter]
        score += abs(sum((x - centre) ** 2 for x in places) / len(places) - every)
    return score


def slots(length, order):
    """Single gates and drain-sharing pairs of a row, as lists of positions"""
    pairs = shared_drains(range(length), order)
    paired = {k for pair in pairs for k in pair}
    return [[k] for k in range(length) if k not in paired] + [list(pair) for pair in pairs]


def fill(row, places, left, counts, letters):
    """Hand out groups of positions, nearest the centre first, each to the group
    with the largest share of its fingers still to place; True when all are placed"""
    centre = (len(row) - 1) / 2
    for group in sorted(places, key=lambda g: (abs(sum(g) / len(g) - centre), min(g))):
        fits = [k for k in range(len(counts)) if left[k] >= len(group)]
        if not fits:
            return False
        owner = max(fits, key=lambda k: (Fraction(left[k], counts[k]), -k))
        for place in group:
            row[place] = letters[owner]
        left[owner] -= len(group)
    return not any(left)


def one_row(counts, letters):
    """The best mirror-symmetric row for the counts, or None

    Mirror symmetry puts every group's centroid on the centre. Position k and its
    mirror image must hold one group, and so must the two gates of a shared drain.
    """
    length = sum(counts)
    best = None
    for order in ORDERS:
        # join mirror images and shared drains into classes of positions
        parent = list(range(length))

        def root(k):
            while parent[k] != k:
                k = parent[k]
            return k
        for a, b in [(k, length - 1 - k) for k in range(length)] + shared_drains(range(length), order):
            parent[root(a)] = root(b)
        classes = {}
        for k in range(length):
            classes.setdefault(root(k), []).append(k)
        classes = list(classes.values())

        # classes of two can go to any group; try each way of handing them out
        small = [c for c in classes if len(c) == 2]
        large = [c for c in classes if len(c) != 2]
        for owners in itertools.product(range(len(counts)), repeat=len(small)):
            left = list(counts)
            row = [None] * length
            for cls, owner in zip(small, owners):
                for k in cls:
                    row[k] = letters[owner]
                left[owner] -= 2
            if min(left) < 0 or not fill(row, large, left, counts, letters):
                continue
            merged = "".join(row)
            if not valid_order(merged, order):
                continue
            score = spread(merged, letters)
            if best is None or score < best[0] - 1e-9:
                best = (score, merged, order)
    return None if best is None else ([best[1]], [best[2]])


def two_rows(counts, letters, ratio):
    """A row with the whole ratio, and its mirror image above it

    The mirror image puts every group's centroid on the centre whatever the
    first row holds. A group of odd count needs a single gate of its own, which
    a row has only at its ends.
    """
    odd = [letter for letter, count in zip(letters, counts) if count % 2]
    length = sum(counts)
    if len(odd) > 2:
        raise LayoutError(f"ratio {ratio!r} cannot be centred: {len(odd)} groups have an odd number of "
                          "fingers and a row has only two ends; give fingers = 2")
    order = "drain" if odd else "source"
    places = slots(length, order)
    ends = [p for p in places if len(p) == 1]
    row = [None] * length
    left = list(counts)
    for letter, end in zip(odd, ends):
        row[end[0]] = letter
        left[letters.index(letter)] -= 1
    if not fill(row, [p for p in places if len(p) == 2], left, counts, letters):
        raise LayoutError(f"ratio {ratio!r} cannot be laid out in two rows")
    first = "".join(row)

    # an even row keeps its order when mirrored, an odd one swaps it
    other = ORDERS[1 - ORDERS.index(order)]
    return [first, first[::-1]], [order, order if length % 2 == 0 else other]


def parse_pattern(pattern, counts):
    """Rows of a given pattern with the order each one starts in, refusing one
    that does not hold the ratio, shares a drain between groups or is not centred"""
    letters = LETTERS[:len(counts)]
    if not isinstance(pattern, str) or not pattern:
        raise LayoutError(f"pattern {pattern!r} must be rows of {', '.join(letters)} separated by /")
    rows = pattern.split("/")
    for row in rows:
        if not row or set(row) - set(letters):
            raise LayoutError(f"pattern {pattern!r} must be rows of {', '.join(letters)} separated by /")
        if len(row) != len(rows[0]):
            raise LayoutError(f"pattern {pattern!r} has rows of unequal length")
    found = [sum(row.count(c) for row in rows) for c in letters]
    scale = Fraction(found[0], counts[0])
    if any(Fraction(n, c) != scale for n, c in zip(found, counts)):
        raise LayoutError(f"pattern {pattern!r} holds {':'.join(map(str, found))} fingers, "
                          f"not the ratio {':'.join(map(str, counts))}")
    orders = []
    for row in rows:
        order = next((o for o in ORDERS if valid_order(row, o)), None)
        if order is None:
            raise LayoutError(f"pattern {pattern!r}: row {row!r} puts two groups on one drain "
                              "however it starts")
        orders.append(order)
    if not centred(rows, letters):
        raise LayoutError(f"pattern {pattern!r} cannot be centred: its groups' centroids differ")
    return rows, orders


@dataclass
class InterdigitatedMirror:
    """A reference and its outputs in unit fingers, a dummy at each row end, inside a guard ring

    The reference A is diode-connected: its drain DA is also the gate of every
    finger. Outputs are B, C and so on, with drains DB, DC. Ports: DA, the
    output drains, S and the ring's net (VSS for nfet in the substrate, VDD for
    pfet in its n-well). `fingers` multiplies the ratio. Where the ratio cannot
    be centred in one row, two rows hold it twice, the second mirrored.
    """
    name: str
    device: str
    w: float
    l: float
    ratio: str
    fingers: int = 1
    pattern: str = ""
    kit: str = rules.KIT
    rows: list = field(default_factory=list, init=False, repr=False, compare=False)
    orders: list = field(default_factory=list, init=False, repr=False, compare=False)

    def counts(self):
        counts = parse_ratio(self.ratio)
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise LayoutError(f"fingers = {self.fingers!r} must be a whole number, 1 or more")
        return [count * self.fingers for count in counts]

    def arrange(self):
        """Rows of group letters and the order each row starts in"""
        counts = self.counts()
        letters = LETTERS[:len(counts)]
        if self.pattern:
            if self.fingers != 1:
                raise LayoutError("give either a pattern or fingers, not both")
            self.rows, self.orders = parse_pattern(self.pattern, counts)
        else:
            self.rows, self.orders = one_row(counts, letters) or two_rows(counts, letters, self.ratio)
        return self.rows

    def letters(self):
        return LETTERS[:len(parse_ratio(self.ratio))]

    def ports(self):
        return ["D" + c for c in self.letters()] + ["S"]

    def layout(self):
        if self.kit != rules.KIT:
            raise LayoutError(f"kit {self.kit!r} is not supported; the library draws for {rules.KIT!r} only")
        w, l = nm(self.w, "W"), nm(self.l, "L")
        mos.check_device(self.device, l)
        rows = self.arrange()
        drains = ["D" + c for c in self.letters()]
        low_nets = (drains[0], "S", *drains[1:])
        ring = GuardRing("ntap" if rules.DEVICES[self.device]["polarity"] == "p" else "ptap")
        layout = Layout(self.name, self.kit)
        drawn, span, outer = draw_rows(layout, self.device, w, l,
                                       [([GATE] * len(row), diffusion_nets(row, order))
                                        for row, order in zip(rows, self.orders)],
                                       low_nets, (GATE,), ring)

        # tie the gates to the reference drain, and each net's buses across rows
        groups = [(drains[0], GATE)]
        if len(rows) > 1:
            groups += [(net,) for net in low_nets[1:]]
        join_tracks(layout, drawn, groups, span, f"mirror {self.ratio!r}")
        label_buses(layout, drawn, span, self.ports())
        ring.draw(layout, outer)
        return layout
