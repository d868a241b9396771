"""MiM unit-capacitor array"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import rules
from .layout import Layout, LayoutError, nm
from .ring import GuardRing

M = rules.MIM_RULE

GROUPS = ("A", "B")

# Contact inside each cap, and the metal4 plate over it
CONTACT_IN = M["capm.4-via3.4"]
PLATE_IN = CONTACT_IN - M["met4.3-via3.4"]
# A unit's plate is wider than 3 um from a 3.15 um unit up, so every metal4 gap
# takes the wide-metal spacing
SPACE4 = M["met4.5b"]
TRACK = M["met4.1"]
# Track inside a channel, clear of the plates either side
TRACK_IN = SPACE4 - PLATE_IN
CHANNEL = max(M["capm.2a"], 2 * TRACK_IN + TRACK)
ROW_GAP = M["capm.2a"]
# Height of the metal4 stub from a unit's plate to its track
STUB = 1000
BUS = 500

# Via3 beside a dummy, and the metal3 margin that holds it
VIA3 = M["via3.1+2*via3.4"]
TIE_REACH = M["capm.5-via3.4"] + VIA3
PLATE_MARGIN = max(M["capm.3"], TIE_REACH + M["via3.5-via3.4"])
# Bus clear of the dummies' ties
BUS_GAP = TIE_REACH + M["met4.3-via3.4"] + SPACE4

# Kit files the capacitance is read from, under PDK_ROOT
CORNER_FILE = "sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice"
MODEL_FILE = "sky130A/libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice"
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_ratio(ratio):
    """Split '2:1' into two positive whole numbers"""
    if not isinstance(ratio, str):
        raise LayoutError(f"ratio {ratio!r} must be a string of two whole numbers, such as \"2:1\"")
    parts = [part.strip() for part in ratio.split(":")]
    if len(parts) != 2:
        raise LayoutError(f"ratio {ratio!r} must name exactly two groups, such as \"2:1\", "
                          f"not {len(parts)}")
    counts = []
    for part in parts:
        if re.fullmatch(r"-\s*\d+(\.\d*)?", part):
            raise LayoutError(f"ratio {ratio!r}: {part} is negative, each group needs a positive whole number")
        if not re.fullmatch(r"\+?\d+", part):
            raise LayoutError(f"ratio {ratio!r}: {part!r} is not a whole number")
        if int(part) == 0:
            raise LayoutError(f"ratio {ratio!r}: a group of zero columns draws nothing")
        counts.append(int(part))
    return tuple(counts)


def spread(first, second):
    """Columns of two groups spread evenly along one half of the pattern"""
    places = [((k + 0.5) / first, 0, "A") for k in range(first)]
    places += [((k + 0.5) / second, 1, "B") for k in range(second)]
    return "".join(letter for *_, letter in sorted(places))


def column_pattern(counts):
    """A palindrome of A and B columns in the ratio's counts"""
    odd = [group for group, count in zip(GROUPS, counts) if count % 2]
    if len(odd) > 1:
        ratio = ":".join(str(c) for c in counts)
        doubled = ":".join(str(2 * c) for c in counts)
        raise LayoutError(f"ratio {ratio} has an odd number of columns in both groups, so no column "
                          f"pattern reads the same backwards; double it (\"{doubled}\") or give a pattern")
    half = spread(counts[0] // 2, counts[1] // 2)
    return half + "".join(odd) + half[::-1]


def check_pattern(pattern, counts):
    if not isinstance(pattern, str) or not pattern or set(pattern) - set(GROUPS):
        raise LayoutError(f"pattern {pattern!r} must be columns of A and B, such as \"ABA\"")
    found = (pattern.count("A"), pattern.count("B"))
    if found[0] * counts[1] != found[1] * counts[0]:
        raise LayoutError(f"pattern {pattern!r} has {found[0]} A and {found[1]} B columns, "
                          f"which is not the ratio {counts[0]}:{counts[1]}")
    if pattern != pattern[::-1]:
        raise LayoutError(f"pattern {pattern!r} does not put both groups on the array's centre: "
                          "it must read the same backwards")
    return pattern


def kit_value(path, name):
    """A parameter's value from a kit SPICE file, with its scale suffix applied"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LayoutError(f"cannot read {name} from {path}: {error.strerror or error}") from error
    number = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]?)(?=[\s;]|$)"
    found = re.search(rf"^\+?\s*{name}\s*=\s*{number}", text, re.M | re.I)
    if not found or found.group(2).lower() not in SUFFIX:
        raise LayoutError(f"{path} gives no value of {name} that can be read")
    return float(found.group(1)) * SUFFIX[found.group(2).lower()]


@dataclass
class Unit:
    """One unit cap: its column and row, its group (or D for a dummy) and its capm box"""
    column: int
    row: int
    group: str
    box: tuple


@dataclass
class Tie:
    """A dummy's top plate taken down to the bottom plate"""
    unit: Unit
    contact: tuple
    via: tuple
    strap: tuple


@dataclass
class MimArray:
    """Unit MiM caps in two groups of whole columns, a ring of dummies around them, in a p-tap ring

    Ports: TA and TB (top plates of A and B), BOT (the shared bottom plate) and VSS.
    columns() gives the column pattern drawn. After layout(), `units` holds every
    cap and `ties` every dummy's tie to the bottom plate.
    """
    name: str
    ratio: str
    w: float
    l: float
    rows: int = 1
    pattern: str = None
    kit: str = rules.KIT
    units: list = field(default_factory=list, init=False, repr=False, compare=False)
    ties: list = field(default_factory=list, init=False, repr=False, compare=False)

    def columns(self):
        """The column pattern, from the recipe or built from the ratio"""
        counts = parse_ratio(self.ratio)
        if self.pattern is None:
            return column_pattern(counts)
        return check_pattern(self.pattern, counts)

    def size(self):
        w, l = nm(self.w, "w"), nm(self.l, "l")
        for what, value in (("w", w), ("l", l)):
            if value < M["capm.1"]:
                raise LayoutError(f"{what} = {value / 1000:g} um is below the MiM cap width "
                                  f"{M['capm.1'] / 1000:g} um (capm.1)")
        if max(w, l) > M["capm.6"] * min(w, l):
            raise LayoutError(f"unit {w / 1000:g} x {l / 1000:g} um is longer than {M['capm.6']} times "
                              "its width (capm.6)")
        return w, l

    def active_rows(self):
        if isinstance(self.rows, bool) or not isinstance(self.rows, int) or self.rows < 1:
            raise LayoutError(f"rows = {self.rows!r} must be a positive whole number")
        return self.rows

    def unit_counts(self):
        """Units in each group"""
        pattern, rows = self.columns(), self.active_rows()
        return {group: rows * pattern.count(group) for group in GROUPS}

    def capacitance(self, root=None):
        """Each group's capacitance in fF at the typical corner, as the kit's model computes it"""
        w, l = self.size()
        root = root or os.environ.get("PDK_ROOT")
        if not root or not Path(root).is_dir():
            raise LayoutError(f"PDK_ROOT {root!r} is not a folder holding the kit")
        root = Path(root)
        area = kit_value(root / CORNER_FILE, "camimc") * 1e15
        edge = kit_value(root / CORNER_FILE, "cpmimc") * 1e15
        shrink = kit_value(root / MODEL_FILE, "m3_dw") * 1e6
        wc, lc = w / 1000 + shrink, l / 1000 + shrink
        unit = area * wc * lc + edge * 2 * (wc + lc)
        return {group: count * unit for group, count in self.unit_counts().items()}

    def layout(self):
        if self.kit != rules.KIT:
            raise LayoutError(f"kit {self.kit!r} is not supported; the library draws for {rules.KIT!r} only")
        w, l = self.size()
        pattern = self.columns()
        rows = self.active_rows()
        layout = Layout(self.name, self.kit)
        self.units, self.ties = [], []

        # place the units, one dummy column and row on every side
        last_column, last_row = len(pattern) + 1, rows + 1
        for row in range(last_row + 1):
            for column in range(last_column + 1):
                edge = column in (0, last_column) or row in (0, last_row)
                group = "D" if edge else pattern[column - 1]
                x0, y0 = column * (w + CHANNEL), row * (l + ROW_GAP)
                self.units.append(Unit(column, row, group, (x0, y0, x0 + w, y0 + l)))
        x0, y0 = self.units[0].box[:2]
        x1, y1 = self.units[-1].box[2:]

        # bottom plate under everything, with room for the dummies' vias
        plate = (x0 - PLATE_MARGIN, y0 - PLATE_MARGIN, x1 + PLATE_MARGIN, y1 + PLATE_MARGIN)
        layout.add("metal3", *plate)

        # caps, and over each active one a contact and metal4 plate
        for unit in self.units:
            ux0, uy0, ux1, uy1 = unit.box
            layout.add("mimcap", *unit.box)
            if unit.group != "D":
                layout.add("mimcc", ux0 + CONTACT_IN, uy0 + CONTACT_IN, ux1 - CONTACT_IN, uy1 - CONTACT_IN)
                layout.add("metal4", ux0 + PLATE_IN, uy0 + PLATE_IN, ux1 - PLATE_IN, uy1 - PLATE_IN)

        # Tie each dummy's top plate to the bottom plate through one contact at its
        # outer edge. A full metal4 plate on every dummy added 7.5 fF from TA and
        # 3.9 fF from TB to BOT in extraction, for no use.
        for unit in self.units:
            if unit.group == "D":
                self.ties.append(self.tie(layout, unit, last_column, last_row))

        # stub each active unit to the track in the channel on its left
        tracks = {}
        half = (min(STUB, l - 2 * PLATE_IN) // 2) // rules.GRID * rules.GRID
        for unit in self.units:
            if unit.group == "D":
                continue
            ux0, uy0, _, uy1 = unit.box
            tx0 = ux0 - CHANNEL + TRACK_IN
            middle = (uy0 + uy1) // 2 // rules.GRID * rules.GRID
            layout.add("metal4", tx0, middle - half, ux0 + PLATE_IN, middle + half)
            low, high = tracks.get(tx0, (unit.group, middle - half, middle + half))[1:]
            tracks[tx0] = (unit.group, min(low, middle - half), max(high, middle + half))

        # A tracks rise to a bus above the array, B tracks fall to one below it
        top = (y1 + BUS_GAP, y1 + BUS_GAP + BUS)
        bottom = (y0 - BUS_GAP - BUS, y0 - BUS_GAP)
        for tx0, (group, low, high) in sorted(tracks.items()):
            if group == "A":
                layout.add("metal4", tx0, low, tx0 + TRACK, top[1])
            else:
                layout.add("metal4", tx0, bottom[0], tx0 + TRACK, high)

        # label the ports
        layout.label("TA", "metal4", plate[0], top[0], plate[2], top[1])
        layout.label("TB", "metal4", plate[0], bottom[0], plate[2], bottom[1])
        layout.label("BOT", "metal3", plate[0], plate[1], plate[0] + PLATE_MARGIN, plate[1] + PLATE_MARGIN)

        ring = GuardRing("ptap")
        ring.draw(layout, ring.outline((plate[0], bottom[0], plate[2], top[1])))
        return layout

    def tie(self, layout, unit, last_column, last_row):
        """Contact at a dummy's outer edge, a via3 beyond it and the metal4 strap over both"""
        ux0, uy0, ux1, uy1 = unit.box
        over = M["met4.3-via3.4"]
        cx = (ux0 + ux1 - VIA3) // 2 // rules.GRID * rules.GRID
        cy = (uy0 + uy1 - VIA3) // 2 // rules.GRID * rules.GRID
        if unit.column == 0:
            contact = (ux0 + CONTACT_IN, cy, ux0 + CONTACT_IN + VIA3, cy + VIA3)
            via = (ux0 - TIE_REACH, cy, ux0 - TIE_REACH + VIA3, cy + VIA3)
        elif unit.column == last_column:
            contact = (ux1 - CONTACT_IN - VIA3, cy, ux1 - CONTACT_IN, cy + VIA3)
            via = (ux1 + TIE_REACH - VIA3, cy, ux1 + TIE_REACH, cy + VIA3)
        elif unit.row == last_row:
            contact = (cx, uy1 - CONTACT_IN - VIA3, cx + VIA3, uy1 - CONTACT_IN)
            via = (cx, uy1 + TIE_REACH - VIA3, cx + VIA3, uy1 + TIE_REACH)
        else:
            contact = (cx, uy0 + CONTACT_IN, cx + VIA3, uy0 + CONTACT_IN + VIA3)
            via = (cx, uy0 - TIE_REACH, cx + VIA3, uy0 - TIE_REACH + VIA3)
        strap = (min(contact[0], via[0]) - over, min(contact[1], via[1]) - over,
                 max(contact[2], via[2]) + over, max(contact[3], via[3]) + over)
        layout.add("mimcc", *contact)
        layout.add("via3", *via)
        layout.add("metal4", *strap)
        return Tie(unit, contact, via, strap)
