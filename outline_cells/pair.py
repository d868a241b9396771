"""Common-centroid pair with dummies"""

import itertools
from dataclasses import dataclass, field

from . import mos, route, rules
from .layout import Layout, LayoutError, nm
from .ring import TAP, GuardRing
from .rows import TRACK_DROP, diffusion_nets, draw_rows, join_tracks, label_buses, shared_drains, wire_row

R = rules.RULE

SD_NETS = ("DA", "S", "DB")
GATE_NETS = ("GA", "GB")
# Split wells: the only device drawn in isolated p-wells, and its buses below the row
ISOLATED_DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
ISOLATED_SD_NETS = ("DA", "SA", "DB", "SB")
# Section ring to the edge of its p-well hole
HOLE_MARGIN = R["difftap.11"]
# N-well strip between neighbouring holes. Magic's GDS reader rebuilds p-well
# around every tap and closes gaps up to 840 nm, so a strip of the bare n-well
# width (also 840 nm) would join the two p-wells when the GDS is read back.
STRIP = 1000
# N-tap ring to the holes, far enough from the section rings' p-tap
NTAP_CLEARANCE = max(R["difftap.19"], R["difftap.20+difftap.19"] - HOLE_MARGIN)
# Deep n-well edge beyond the holes, holding the n-tap ring inside it
DNWELL_MARGIN = max(R["nwell.6"], NTAP_CLEARANCE + TAP)
# Outer p-tap ring to the n-well edge, far enough from the n-tap ring
VSS_CLEARANCE = max(R["difftap.11"],
                    R["difftap.20+difftap.19"] - (DNWELL_MARGIN + R["nwell.5a"] - NTAP_CLEARANCE - TAP))


def parse_pattern(pattern):
    """Split 'ABBA/BAAB' into rows and check that it can be drawn as a common-centroid pair"""
    if not isinstance(pattern, str) or not pattern:
        raise LayoutError(f"pattern {pattern!r} must be rows of A and B separated by /")
    rows = pattern.split("/")
    for row in rows:
        if not row or set(row) - {"A", "B"}:
            raise LayoutError(f"pattern {pattern!r} must be rows of A and B separated by /")
        if len(row) != len(rows[0]):
            raise LayoutError(f"pattern {pattern!r} has rows of unequal length")
        # source and drain alternate along a row, so a shared drain needs one device on both sides
        for a, b in shared_drains(row):
            if row[a] != row[b]:
                raise LayoutError(f"pattern {pattern!r}: gates {a + 1} and {b + 1} of row {row!r} would share a drain")
    cells = [(x, y, c) for y, row in enumerate(rows) for x, c in enumerate(row)]
    count = {d: sum(1 for *_, c in cells if c == d) for d in "AB"}
    if count["A"] != count["B"]:
        raise LayoutError(f"pattern {pattern!r} has {count['A']} A and {count['B']} B fingers")
    for axis in (0, 1):
        sums = {d: sum(cell[axis] for cell in cells if cell[2] == d) for d in "AB"}
        if sums["A"] != sums["B"]:
            raise LayoutError(f"pattern {pattern!r} does not share one centroid")
    return rows


def parse_sections(pattern):
    """Split 'A|BB|A' into well sections and check that they share one centroid"""
    if "/" in pattern:
        raise LayoutError(f"pattern {pattern!r}: split wells take a single row, so | cannot be used with /")
    sections = pattern.split("|")
    for section in sections:
        if not section or set(section) - {"A", "B"}:
            raise LayoutError(f"pattern {pattern!r} must be well sections of A or B separated by |")
        if len(set(section)) > 1:
            raise LayoutError(f"pattern {pattern!r}: section {section!r} holds both A and B, "
                              "but each well holds one device")
    count = {d: sum(section.count(d) for section in sections) for d in "AB"}
    if count["A"] != count["B"]:
        raise LayoutError(f"pattern {pattern!r} has {count['A']} A and {count['B']} B fingers")
    # equal sections placed mirror-symmetrically put both centroids on the row's centre
    if sections != sections[::-1]:
        raise LayoutError(f"pattern {pattern!r} does not share one centroid: "
                          "its sections must read the same backwards")
    return sections


def section_nets(sections):
    """Drain and source nets of every well section, mirrored right of centre

    A section of one finger has its source on an end column of its own, while
    drain-first order shares every source column of an even section between two
    fingers. Mirrored pairs of even sections are turned source-first where that
    gives A and B as many fingers on a source column of their own, so that both
    see the same source resistance.
    """
    last = len(sections) - 1
    even = sorted({min(k, last - k) for k, devices in enumerate(sections) if len(devices) % 2 == 0})

    def own_sources(turned):
        count = {"A": 0, "B": 0}
        for k, devices in enumerate(sections):
            if len(devices) % 2:
                count[devices[0]] += 1
            elif min(k, last - k) in turned:
                count[devices[0]] += 2
        return count["A"] == count["B"]

    # turn as few sections as will balance the two devices
    choices = (set(c) for size in range(len(even) + 1) for c in itertools.combinations(even, size))
    turned = next((c for c in choices if own_sources(c)), set())

    nets = []
    for k, devices in enumerate(sections):
        source, drain = "S" + devices[0], "D" + devices[0]
        row = [source if net == "S" else net for net in diffusion_nets(devices)]
        if min(k, last - k) in turned:
            row = [drain if net == source else source for net in row]
        if 2 * k > last:
            row.reverse()
        nets.append(row)
    return nets


def grow(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


@dataclass
class Section:
    """One well section of a split pair

    `ring` is the outer edge of the section's p-tap ring and `hole` the p-well
    hole around it. `dummy_straps` holds the metal1 straps of the section's two
    dummies, left dummy first, each running from the ring's bottom side to its top side.
    """
    device: str
    net: str
    row: mos.Row
    ring: tuple
    hole: tuple
    dummy_straps: list = field(default_factory=list)


@dataclass
class CommonCentroidPair:
    """Two matched devices in unit fingers, a dummy at each row end, inside a guard ring

    Ports: DA, DB, GA, GB, S and the ring's net (VSS for nfet in the substrate,
    VDD for pfet in its n-well). Dummies tie gate, source and drain to the ring's net.

    A pattern with | splits the row into isolated p-wells on one deep n-well.
    Ports are then DA, DB, GA, GB, SA, SB, VDD and VSS, every well is tied to
    the source of its own device, and `sections` holds what was drawn.
    """
    name: str
    device: str
    w: float
    l: float
    pattern: str = "ABBA"
    kit: str = rules.KIT
    sections: list = field(default_factory=list, init=False, repr=False, compare=False)

    def layout(self):
        if self.kit != rules.KIT:
            raise LayoutError(f"kit {self.kit!r} is not supported; the library draws for {rules.KIT!r} only")
        w, l = nm(self.w, "W"), nm(self.l, "L")
        mos.check_device(self.device, l)
        if isinstance(self.pattern, str) and "|" in self.pattern:
            return self.isolated_layout(w, l)
        rows = parse_pattern(self.pattern)
        ring = GuardRing("ntap" if rules.DEVICES[self.device]["polarity"] == "p" else "ptap")
        layout = Layout(self.name, self.kit)
        drawn, span, outer = draw_rows(layout, self.device, w, l,
                                       [(["G" + c for c in row], diffusion_nets(row)) for row in rows],
                                       SD_NETS, GATE_NETS, ring)

        # join each net's buses on every row with a metal3 riser
        if len(rows) > 1:
            join_tracks(layout, drawn, [(net,) for net in SD_NETS + GATE_NETS], span, f"pattern {self.pattern!r}")
        label_buses(layout, drawn, span, ("DA", "DB", "GA", "GB", "S"))
        ring.draw(layout, outer)
        return layout

    def isolated_layout(self, w, l):
        """Sections in their own p-wells on one deep n-well, inside n-tap and p-tap rings"""
        sections = parse_sections(self.pattern)
        if self.device != ISOLATED_DEVICE:
            raise LayoutError(f"pattern {self.pattern!r}: split wells are drawn for {ISOLATED_DEVICE} only, "
                              f"not {self.device}")
        layout = Layout(self.name, self.kit)
        self.sections = []

        # draw each section's row: dummy, fingers, dummy
        low = route.tracks_below(-TRACK_DROP, ISOLATED_SD_NETS)
        x = 0
        for devices, nets in zip(sections, section_nets(sections)):
            device = devices[0]
            source = "S" + device
            islands = [([source], [source, source], True),
                       (["G" + device] * len(devices), nets, False),
                       ([source], [source, source], True)]
            finger_row = mos.draw_row(layout, self.device, w, l, islands, x, 0)
            high = route.tracks_above(finger_row.y1 + TRACK_DROP, GATE_NETS)
            box = (finger_row.straps[0].x0, min(t[0] for t in low.values()) - route.TRACK_SPACE,
                   finger_row.straps[-1].x1, max(t[1] for t in high.values()) + route.TRACK_SPACE)
            ring = GuardRing("ptap", net=source).outline(box)
            self.sections.append(Section(device, source, finger_row, ring, grow(ring, HOLE_MARGIN)))
            x = ring[2] + 2 * HOLE_MARGIN + STRIP + (x - ring[0])

        # wire each section to the buses and tie its dummies to its own ring
        for section in self.sections:
            section.dummy_straps = wire_row(layout, section.row, low, high, section.ring)

        # run every bus over all sections, out to the end sections' outer ring sides
        side = TAP // 2
        reach = route.VIA1 // 2 + R["met2.5-met2.4"]
        x0 = self.sections[0].ring[0] + side - reach
        x1 = self.sections[-1].ring[2] - side + reach
        tracks = {**low, **high}
        for track in tracks.values():
            route.bus(layout, x0, x1, track)

        # tie each source bus to its own rings where it crosses their vertical sides;
        # a ring side is narrower than a via1, so a metal1 pad widens it there
        overlap = R["via.5a-via.4a"]
        for section in self.sections:
            for cx in (section.ring[0] + side, section.ring[2] - side):
                vy0, vy1 = route.via1(layout, cx, *low[section.net])
                layout.add("metal1", cx - route.VIA1 // 2, vy0 - overlap, cx + route.VIA1 // 2, vy1 + overlap)

        # label the ports on the buses
        for net in ("DA", "DB", "GA", "GB", "SA", "SB"):
            layout.label(net, "metal2", x0, tracks[net][0], x1, tracks[net][1])

        # draw the deep n-well, and n-well on all of it but the holes
        holes = [section.hole for section in self.sections]
        span = (holes[0][0], holes[0][1], holes[-1][2], holes[-1][3])
        deep = grow(span, DNWELL_MARGIN)
        well = grow(deep, R["nwell.5a"])
        layout.add("dnwell", *deep)
        layout.add("nwell", well[0], well[1], well[2], span[1])
        layout.add("nwell", well[0], span[3], well[2], well[3])
        layout.add("nwell", well[0], span[1], span[0], span[3])
        layout.add("nwell", span[2], span[1], well[2], span[3])
        for left, right in zip(holes, holes[1:]):
            layout.add("nwell", left[2], span[1], right[0], span[3])

        # paint the holes as p-well, so that Magic extracts each as a body of its own
        for hole in holes:
            layout.add("pwell", *hole)

        # draw the rings: each section's body tap, the n-well tap, the substrate tap
        for section in self.sections:
            GuardRing("ptap", net=section.net).draw(layout, section.ring, label=False)
        vdd = GuardRing("ntap", clearance=NTAP_CLEARANCE)
        vdd.draw(layout, vdd.outline(span), well=False)
        vss = GuardRing("ptap", clearance=VSS_CLEARANCE)
        vss.draw(layout, vss.outline(well))
        return layout
