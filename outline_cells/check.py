"""GDS check of centroids, guard rings and dummies"""

import math
import re
import string
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import recipe as recipes
from . import rules
from .layout import LayoutError

# GDS layers of the sky130 stack as Magic writes them
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}

# Conductors a port label may sit on, by GDS layer number
LABEL_LAYERS = {66: "poly", 67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4"}
LABEL_TYPES = {5, 16}

# Cuts and the layers each one joins
CUTS = {
    "licon": (("poly", "sd", "ptap", "ntap"), ("li",)),
    "mcon": (("li",), ("met1",)),
    "via": (("met1",), ("met2",)),
    "via2": (("met2",), ("met3",)),
    "via3": (("met3",), ("met4",)),
}

CENTROID_LIMIT_NM = 5.0

# Primitives the check knows, by their recipe's name
CHECKED = ("pair", "mirror", "mim")
# Group letters of a mirror, the reference first
LETTERS = string.ascii_uppercase

# Half the 5 nm grid, in um: steps a probe point just off an edge
NUDGE = 0.0025
# Growth that joins pieces sharing an edge, in um
JOIN = 0.001


class CheckError(RuntimeError):
    """An input the check cannot read"""


@dataclass
class Device:
    name: str
    gate: str
    terminals: frozenset
    fingers: int


@dataclass
class Expectation:
    """What the recipe says the layout must hold"""
    ports: list
    devices: list
    partners: list
    rows: int
    dummies: int
    rings: int
    columns: int = 0


@dataclass
class Gate:
    box: tuple
    area: float
    centre: tuple
    polarity: str = ""
    gate: object = -1
    terminals: tuple = ()
    body: object = -1


@dataclass
class Unit:
    """One MiM cap: its box, area and centroid, and the nets of its two plates"""
    box: tuple
    area: float
    centre: tuple
    top: object = -1
    bottom: object = -1


@dataclass
class Report:
    name: str
    figures: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    def figure(self, name, value):
        self.figures.append((name, value))

    def fail(self, what, message):
        self.failures.append((what, message))

    @property
    def passed(self):
        return not self.failures

    def lines(self):
        for name, value in self.figures:
            text = f"{value:.3f}" if isinstance(value, float) else str(value)
            yield f"{name} = {text}"
        for what, message in self.failures:
            yield f"FAIL {what}: {message}"
        yield f"CHECK {'PASS' if self.passed else 'FAIL'} {self.name}"


def ratio_counts(recipe, groups=None):
    """'1:4' as [1, 4], read from the recipe's ratio; anything else is an input error"""
    text = recipe.get("ratio")
    parts = text.split(":") if isinstance(text, str) else []
    if len(parts) < 2 or not all(re.fullmatch(r"\s*\+?\d+\s*", part) and int(part) > 0 for part in parts):
        raise CheckError(f"recipe {recipe['name']}: ratio {text!r} is not whole numbers of 1 or more "
                         "separated by :")
    if groups is not None and len(parts) != groups:
        raise CheckError(f"recipe {recipe['name']}: ratio {text!r} must name {groups} groups")
    return [int(part) for part in parts]


def whole(recipe, key, default):
    """A count the recipe gives, or its default; 1 or more"""
    value = recipe.get(key, default)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise CheckError(f"recipe {recipe['name']}: {key} = {value!r} must be a whole number, 1 or more")
    return value


def mirror_rows(recipe):
    """How many rows the mirror's recipe asks for, and each group's fingers in all of them

    A pattern gives both. Without one, one row is mirror-symmetric about its
    centre, and two gates that share a drain belong to one group, so the row
    falls into classes of four gates (two drain-sharing pairs and their mirror
    images) and at most two classes of two (the end gates, and the pair on the
    centre). One row therefore holds the ratio when every group is even and at
    most two groups are twice an odd number. Otherwise two rows hold the ratio
    twice, and a group of odd count takes one of a row's two ends.
    """
    counts = [count * whole(recipe, "fingers", 1) for count in ratio_counts(recipe)]
    letters = LETTERS[:len(counts)]
    pattern = recipe.get("pattern", "")
    if pattern:
        text = pattern if isinstance(pattern, str) else ""
        rows = text.split("/")
        found = [text.count(letter) for letter in letters]
        if recipe.get("fingers", 1) != 1 or any(not row or set(row) - set(letters) for row in rows) \
                or any(n * counts[0] != found[0] * c for n, c in zip(found, counts)):
            raise CheckError(f"recipe {recipe['name']}: pattern {pattern!r} does not hold the ratio "
                             f"{recipe['ratio']} in rows of {', '.join(letters)}, or comes with fingers")
        return len(rows), found
    if all(count % 2 == 0 for count in counts) and sum(count % 4 == 2 for count in counts) <= 2:
        return 1, counts
    if sum(count % 2 for count in counts) > 2:
        raise CheckError(f"recipe {recipe['name']}: ratio {recipe['ratio']} cannot be centred: more than two "
                         "groups have an odd number of fingers")
    return 2, [2 * count for count in counts]


def expectation(recipe):
    """Ports, devices, rows, dummies and rings that a pair's or mirror's recipe asks for"""
    body = "VDD" if rules.DEVICES.get(recipe["device"], {}).get("polarity") == "p" else "VSS"
    if recipe["primitive"] == "mirror":
        # the reference's drain is every finger's gate; every output shares the source
        rows, counts = mirror_rows(recipe)
        letters = LETTERS[:len(counts)]
        devices = [Device(name, "DA", frozenset({"D" + name, "S"}), count) for name, count in zip(letters, counts)]
        partners = [("A", name) for name in letters[1:]]
        ports = ["D" + name for name in letters] + ["S", body]
        return Expectation(ports, devices, partners, rows, 2 * rows, 1)

    pattern = recipe.get("pattern", "ABBA")
    if not isinstance(pattern, str) or not pattern:
        raise CheckError(f"recipe {recipe['name']}: pattern {pattern!r} must be rows of A and B")
    if "|" in pattern:
        # one row of wells, each in its own ring, inside an n-tap and a p-tap ring
        sources = {"A": "SA", "B": "SB"}
        bodies = ["VDD", "VSS"]
        wells = len(pattern.split("|"))
        rows, dummies, rings = 1, 2 * wells, wells + 2
    else:
        sources = {"A": "S", "B": "S"}
        bodies = [body]
        rows = len(pattern.split("/"))
        dummies, rings = 2 * rows, 1
    devices = [Device(name, "G" + name, frozenset({"D" + name, sources[name]}), pattern.count(name))
               for name in "AB"]
    ports = ["DA", "DB", "GA", "GB"] + sorted(set(sources.values())) + bodies
    return Expectation(ports, devices, [("A", "B")], rows, dummies, rings)


def read_stream(path):
    """Read a GDS file whose records run whole to ENDLIB, and return its one top cell flattened"""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS {path} not found")
    data = path.read_bytes()
    offset, ended = 0, False
    while offset + 4 <= len(data):
        length = int.from_bytes(data[offset:offset + 2], "big")
        record = data[offset + 2]
        if length == 0 and ended:
            break
        if length < 4 or offset + length > len(data):
            raise CheckError(f"GDS {path} cannot be read: record at byte {offset} runs past the end")
        if record == 0x04:
            ended = True
        offset += length
    if not ended:
        raise CheckError(f"GDS {path} cannot be read: it ends before ENDLIB")
    try:
        library = gdstk.read_gds(path)
    except OSError as error:
        raise CheckError(f"GDS {path} cannot be read: {error}") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise CheckError(f"GDS {path} has {len(tops)} top cells, the check needs one")
    top = tops[0]
    polygons = top.get_polygons(apply_repetitions=True, include_paths=True, depth=None)
    labels = top.get_labels(apply_repetitions=True, depth=None)
    return top.name, polygons, labels


def merged(polygons):
    """Connected components of the polygons

    A plain union leaves some pieces that only share an edge apart, so the
    pieces are grown by 1 nm, joined and shrunk back. No drawn gap is that small.
    """
    if not polygons:
        return []
    grown = gdstk.offset(polygons, JOIN, join="miter", precision=1e-4, use_union=True)
    return gdstk.offset(grown, -JOIN, join="miter", precision=1e-4, use_union=True)


def overlap(a, b, op="and"):
    if not a or not b:
        return list(a) if op == "not" else []
    return gdstk.boolean(a, b, op)


def centroid(polygon):
    points = polygon.points
    x, y = points[:, 0], points[:, 1]
    xn, yn = x[[*range(1, len(x)), 0]], y[[*range(1, len(y)), 0]]
    cross = x * yn - xn * y
    area = cross.sum() / 2
    return ((x + xn) * cross).sum() / (6 * area), ((y + yn) * cross).sum() / (6 * area)


def is_rectangle(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return math.isclose(polygon.area(), (x1 - x0) * (y1 - y0), rel_tol=1e-9)


def where(components, point):
    """Index of the first component holding the point, or -1"""
    for index, component in enumerate(components):
        (x0, y0), (x1, y1) = component.bounding_box()
        if x0 <= point[0] <= x1 and y0 <= point[1] <= y1 and component.contain(point):
            return index
    return -1


def touches(a, b):
    (ax0, ay0), (ax1, ay1) = a.bounding_box()
    (bx0, by0), (bx1, by1) = b.bounding_box()
    if ax1 < bx0 or bx1 < ax0 or ay1 < by0 or by1 < ay0:
        return False
    return bool(gdstk.boolean(a, b, "and"))


class Nets:
    """Union-find over (layer, component) nodes"""

    def __init__(self):
        self.parent = {}

    def root(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.root(a)] = self.root(b)


class Stream:
    """Flattened shapes of one top cell, merged into connected components"""

    def __init__(self, polygons, labels):
        shapes = {name: [] for name in LAYERS}
        keys = {value: name for name, value in LAYERS.items()}
        for polygon in polygons:
            name = keys.get((polygon.layer, polygon.datatype))
            if name:
                shapes[name].append(polygon)
        self.shapes = shapes
        self.labels = [label for label in labels
                       if label.layer in LABEL_LAYERS and label.texttype in LABEL_TYPES]

        diff, poly = merged(shapes["diff"]), merged(shapes["poly"])
        tap = merged(shapes["tap"])
        self.gate_polygons = overlap(diff, poly)
        self.layers = {
            "poly": poly,
            "sd": merged(overlap(diff, poly, "not")),
            "ptap": merged(overlap(tap, shapes["psdm"])),
            "ntap": merged(overlap(tap, shapes["nsdm"])),
            "li": merged(shapes["li"]),
            **{name: merged(shapes[name]) for name in ("met1", "met2", "met3", "met4", "capm")},
        }
        self.untyped_tap = overlap(overlap(tap, shapes["psdm"], "not"), shapes["nsdm"], "not")
        self.nwell = merged(shapes["nwell"])
        self.dnwell = merged(shapes["dnwell"])
        self.pwell = merged(overlap(self.dnwell, self.nwell, "not"))
        self.nsdm = merged(shapes["nsdm"])
        self.psdm = merged(shapes["psdm"])
        self.loops = merged(overlap(tap, shapes["met1"]))


def connect(stream):
    """Join every conductor, tap and well into nets"""
    nets = Nets()
    for name, components in stream.layers.items():
        for index in range(len(components)):
            nets.root((name, index))
    nets.root(("substrate", 0))

    # join lower and upper layers through each cut
    for cut, (below, uppers) in CUTS.items():
        for shape in stream.shapes[cut]:
            (x0, y0), (x1, y1) = shape.bounding_box()
            point = ((x0 + x1) / 2, (y0 + y1) / 2)
            # a via3 on a MiM cap joins its top plate, not the metal3 under it
            on_cap = cut == "via3" and where(stream.layers["capm"], point) >= 0
            lowers = ("capm",) if on_cap else below
            found = [(name, where(stream.layers[name], point)) for name in lowers + uppers]
            found = [node for node in found if node[1] >= 0]
            for node in found[1:]:
                nets.join(node, found[0])

    # join taps to the well or substrate they sit in, and deep n-well to its n-well
    for index, tap in enumerate(stream.layers["ptap"]):
        wells = [k for k, well in enumerate(stream.pwell) if touches(tap, well)]
        if wells:
            nets.join(("ptap", index), ("pwell", wells[0]))
        elif not any(touches(tap, well) for well in stream.nwell + stream.dnwell):
            nets.join(("ptap", index), ("substrate", 0))
    for index, tap in enumerate(stream.layers["ntap"]):
        for k, well in enumerate(stream.nwell):
            if touches(tap, well):
                nets.join(("ntap", index), ("nwell", k))
    for k, deep in enumerate(stream.dnwell):
        for j, well in enumerate(stream.nwell):
            if touches(deep, well):
                nets.join(("dnwell", k), ("nwell", j))
    return nets


def name_nets(stream, nets, report, ports):
    """Map each net root to its port label"""
    names, roots = {}, {}
    for label in stream.labels:
        layer = LABEL_LAYERS[label.layer]
        index = where(stream.layers[layer], label.origin)
        if index < 0:
            report.fail("labels", f"label {label.text} at {fmt(label.origin)} sits on no {layer} shape")
            continue
        root = nets.root((layer, index))
        if label.text in roots and roots[label.text] != root:
            report.fail("labels", f"port {label.text} is labelled on two separate nets")
            continue
        if root in names and names[root] != label.text:
            report.fail("labels", f"ports {names[root]} and {label.text} are one net")
            continue
        roots[label.text] = root
        names[root] = label.text
    for port in ports:
        if port not in roots:
            report.fail("labels", f"port {port} has no label")
    return names


def fmt(point):
    return f"({point[0]:.3f}, {point[1]:.3f}) um"


def read_gates(stream, nets, report):
    """Gates with their polarity, gate net, source and drain nets and body"""
    gates = []
    for polygon in stream.gate_polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        gate = Gate((x0, y0, x1, y1), polygon.area(), centroid(polygon))
        if not is_rectangle(polygon):
            report.fail("gates", f"gate at {fmt(centre)} is not a rectangle")
            continue

        # polarity from the implant over the gate
        n = where(stream.nsdm, centre) >= 0
        p = where(stream.psdm, centre) >= 0
        if n == p:
            report.fail("gates", f"gate at {fmt(centre)} has {'both implants' if n else 'no implant'}")
            continue
        gate.polarity = "n" if n else "p"

        # source and drain either side; the library draws gates across a row
        sides = {}
        for side, point in (("left", (x0 - NUDGE, centre[1])), ("right", (x1 + NUDGE, centre[1])),
                            ("bottom", (centre[0], y0 - NUDGE)), ("top", (centre[0], y1 + NUDGE))):
            index = where(stream.layers["sd"], point)
            if index >= 0:
                sides[side] = nets.root(("sd", index))
        if set(sides) != {"left", "right"}:
            report.fail("gates", f"gate at {fmt(centre)} has diffusion on {sorted(sides) or 'no side'},"
                        " not on its left and right")
            continue
        gate.terminals = (sides["left"], sides["right"])
        gate.gate = nets.root(("poly", where(stream.layers["poly"], centre)))

        # body: an isolated p-well, the substrate or an n-well
        if gate.polarity == "n":
            well = where(stream.pwell, centre)
            if well >= 0:
                gate.body = nets.root(("pwell", well))
            elif where(stream.nwell, centre) < 0 and where(stream.dnwell, centre) < 0:
                gate.body = nets.root(("substrate", 0))
        else:
            well = where(stream.nwell, centre)
            if well >= 0:
                gate.body = nets.root(("nwell", well))
        if gate.body == -1:
            report.fail("gates", f"{gate.polarity}fet gate at {fmt(centre)} sits in no well of its kind")
            continue
        gates.append(gate)
    return gates


def rows_of(gates):
    """Gates grouped by their vertical extent, each row in x order"""
    rows = {}
    for gate in gates:
        key = (round(gate.box[1] * 1000), round(gate.box[3] * 1000))
        rows.setdefault(key, []).append(gate)
    return [sorted(row, key=lambda g: g.box[0]) for _, row in sorted(rows.items())]


def is_dummy(gate):
    return gate.terminals[0] == gate.terminals[1] == gate.gate


def check_dummies(gates, rows, names, expect, report):
    dummies = [gate for gate in gates if is_dummy(gate)]
    ends = [gate for row in rows for gate in {id(row[0]): row[0], id(row[-1]): row[-1]}.values()]
    good_ends = sum(1 for gate in ends if is_dummy(gate) and gate.gate == gate.body)
    off_body = [gate for gate in dummies if gate.gate != gate.body]
    report.figure("dummies", len(dummies))
    report.figure("dummies.row_ends", good_ends)
    report.figure("dummies.off_body", len(off_body))
    if len(dummies) != expect.dummies:
        report.fail("dummy", f"found {len(dummies)} dummies, the recipe asks for {expect.dummies}")
    for gate in ends:
        if not is_dummy(gate):
            report.fail("dummy", f"row end at {fmt(gate.centre)} is an active gate on {net_name(names, gate.gate)}")
    for gate in off_body:
        report.fail("dummy", f"dummy at {fmt(gate.centre)} is tied to {net_name(names, gate.gate)},"
                    f" not to its well's net {net_name(names, gate.body)}")


def net_name(names, root):
    return names.get(root, f"an unlabelled net ({root[0]} {root[1]})")


def check_devices(gates, names, expect, report):
    """Group the active gates into devices and match them to the recipe"""
    groups = {}
    for gate in gates:
        if not is_dummy(gate):
            groups.setdefault((gate.gate, frozenset(gate.terminals)), []).append(gate)
    found = {}
    for (gate_net, terminals), members in groups.items():
        key = (names.get(gate_net), frozenset(names.get(t) for t in terminals))
        match = [d for d in expect.devices if (d.gate, d.terminals) == key]
        if not match:
            report.fail("devices", f"{len(members)} gates on {net_name(names, gate_net)} between "
                        f"{' and '.join(sorted(net_name(names, t) for t in terminals))} belong to no device of the recipe")
            continue
        found[match[0].name] = members
    report.figure("devices", len(found))
    for device in expect.devices:
        count = len(found.get(device.name, []))
        report.figure(f"fingers.{device.name}", count)
        if count != device.fingers:
            report.fail("devices", f"device {device.name} has {count} fingers, the recipe asks for {device.fingers}")
    return found


def device_centroid(members):
    area = sum(gate.area for gate in members)
    return (sum(gate.area * gate.centre[0] for gate in members) / area,
            sum(gate.area * gate.centre[1] for gate in members) / area)


def check_centroids(gates, found, expect, report):
    """Each device against the array's centre, and against its partner"""
    if not gates:
        return
    x0 = min(gate.box[0] for gate in gates)
    x1 = max(gate.box[2] for gate in gates)
    y0 = min(gate.box[1] for gate in gates)
    y1 = max(gate.box[3] for gate in gates)
    centre = ((x0 + x1) / 2, (y0 + y1) / 2)
    centres = {device.name: device_centroid(found[device.name]) for device in expect.devices if device.name in found}
    offsets = []
    for name, point in centres.items():
        offsets.append((f"{name}_nm", f"{name} is {{:.3f}} nm from the array's centre",
                        1000 * math.dist(point, centre)))
    for first, second in expect.partners:
        if first in centres and second in centres:
            offsets.append((f"{first}_{second}_nm", f"{first} is {{:.3f}} nm from {second}",
                            1000 * math.dist(centres[first], centres[second])))
    for name, _, value in offsets:
        report.figure(f"centroid.{name}", value)
    if not offsets:
        report.fail("centroid", "no device was found to place")
        return
    offsets.sort(key=lambda item: -item[2])
    report.figure("centroid.worst_nm", offsets[0][2])
    for _, message, value in offsets:
        if value > CENTROID_LIMIT_NM + 1e-6:
            report.fail("centroid", message.format(value) + f", the limit is {CENTROID_LIMIT_NM:g} nm")


def holes_of(loop):
    """Regions that the loop closes around"""
    (x0, y0), (x1, y1) = loop.bounding_box()
    frame = gdstk.rectangle((x0 - 1, y0 - 1), (x1 + 1, y1 + 1))
    outside = frame.bounding_box()
    return [piece for piece in gdstk.boolean(frame, loop, "not")
            if not all(math.isclose(a, b) for a, b in zip(sum(piece.bounding_box(), ()), sum(outside, ())))]


def inside(holes, gate):
    x0, y0, x1, y1 = gate.box
    corners = [(x0 + NUDGE, y0 + NUDGE), (x1 - NUDGE, y0 + NUDGE), (x1 - NUDGE, y1 - NUDGE), (x0 + NUDGE, y1 - NUDGE)]
    return any(hole.contain_all(*corners) for hole in holes)


def check_rings(stream, gates, expect, report, what="gate"):
    """Every ring a closed loop of tap and first metal, and every gate (or unit) inside one"""
    closed, broken = [], 0
    for loop in stream.loops:
        holes = holes_of(loop)
        if holes:
            closed.append(holes)
        else:
            broken += 1
    outside = [gate for gate in gates if not any(inside(holes, gate) for holes in closed)]
    around_all = sum(1 for holes in closed if gates and all(inside(holes, gate) for gate in gates))
    report.figure("rings.closed", len(closed))
    report.figure("rings.open", broken)
    report.figure(f"rings.{what}s_outside", len(outside))
    report.figure("rings.around_all", around_all)
    if len(closed) != expect.rings:
        report.fail("ring", f"found {len(closed)} closed rings of tap and first metal, the recipe asks for {expect.rings}")
    if broken:
        report.fail("ring", f"{broken} {'pieces' if broken > 1 else 'piece'} of tap and first metal"
                    f" {'do' if broken > 1 else 'does'} not close a loop")
    for gate in outside:
        report.fail("ring", f"{what} at {fmt(gate.centre)} lies inside no closed ring")
    if gates and not around_all:
        report.fail("ring", f"no closed ring encloses every {what}")


def check_transistors(stream, nets, recipe, top, report):
    """Devices, rows, dummies, rings and centroids of a finger array"""
    expect = expectation(recipe)
    names = name_nets(stream, nets, report, expect.ports)
    gates = read_gates(stream, nets, report)
    rows = rows_of(gates)

    report.figure("gates", len(gates))
    report.figure("rows", len(rows))
    if not gates:
        report.fail("gates", f"top cell {top} holds no gate")
    if len(rows) != expect.rows:
        report.fail("rows", f"found {len(rows)} rows of gates, the recipe asks for {expect.rows}")
    found = check_devices(gates, names, expect, report)
    if rows:
        check_dummies(gates, rows, names, expect, report)
    check_rings(stream, gates, expect, report)
    check_centroids(gates, found, expect, report)


def capacitor_expectation(recipe):
    """Ports, units of A and B, rows, columns and dummies that a MiM array's recipe asks for

    Each group stands as a device whose gate is its top-plate port. A group of
    the ratio a:b is a or b whole columns, or as many as the pattern gives it;
    every active row holds each column once, and a ring of dummy units goes
    round them. Without a pattern the columns must read the same backwards,
    which two groups of odd count cannot do.
    """
    counts = ratio_counts(recipe, groups=2)
    pattern = recipe.get("pattern")
    if pattern is None:
        if counts[0] % 2 and counts[1] % 2:
            raise CheckError(f"recipe {recipe['name']}: ratio {recipe['ratio']} has an odd number of columns "
                             "in both groups, so no column pattern reads the same backwards")
        columns = counts
    else:
        columns = [pattern.count(group) for group in "AB"] if isinstance(pattern, str) else [0, 0]
        if not isinstance(pattern, str) or not pattern or set(pattern) - {"A", "B"} \
                or columns[0] * counts[1] != columns[1] * counts[0]:
            raise CheckError(f"recipe {recipe['name']}: pattern {pattern!r} is not columns of A and B "
                             f"in the ratio {recipe['ratio']}")
    active = whole(recipe, "rows", 1)
    devices = [Device(group, "T" + group, frozenset({"BOT"}), active * n) for group, n in zip("AB", columns)]
    rows, width = active + 2, sum(columns) + 2
    dummies = rows * width - active * sum(columns)
    return Expectation(["TA", "TB", "BOT", "VSS"], devices, [("A", "B")], rows, dummies, 1, width)


def read_units(stream, nets, report):
    """MiM caps with the nets of their top plate and of the metal3 under them"""
    units = []
    for index, polygon in enumerate(stream.layers["capm"]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        unit = Unit((x0, y0, x1, y1), polygon.area(), centroid(polygon))
        if not is_rectangle(polygon):
            report.fail("units", f"MiM cap at {fmt(unit.centre)} is not a rectangle")
            continue
        plate = where(stream.layers["met3"], unit.centre)
        if plate < 0:
            report.fail("units", f"MiM cap at {fmt(unit.centre)} has no metal3 under it")
            continue
        unit.top = nets.root(("capm", index))
        unit.bottom = nets.root(("met3", plate))
        units.append(unit)
    return units


def bands(units, axis):
    """Units in rows (axis 1) or columns (axis 0), each a run of overlapping extents, in order"""
    lines = []
    for unit in sorted(units, key=lambda u: u.box[axis]):
        if lines and unit.box[axis] < max(u.box[axis + 2] for u in lines[-1]):
            lines[-1].append(unit)
        else:
            lines.append([unit])
    return [sorted(line, key=lambda u: u.box[1 - axis]) for line in lines]


def is_tied(unit):
    return unit.top == unit.bottom


def check_groups(units, names, expect, size, report):
    """Sort the units into groups by their top plate's port, and match them to the recipe"""
    tops = {device.gate: device.name for device in expect.devices}
    found = {device.name: [] for device in expect.devices}
    for unit in units:
        width, height = unit.box[2] - unit.box[0], unit.box[3] - unit.box[1]
        if abs(width - size[0]) > 5e-4 or abs(height - size[1]) > 5e-4:
            report.fail("units", f"MiM cap at {fmt(unit.centre)} is {width:.3f} x {height:.3f} um, "
                        f"the recipe asks for {size[0]:.3f} x {size[1]:.3f} um")
        if names.get(unit.bottom) != "BOT":
            report.fail("units", f"MiM cap at {fmt(unit.centre)} has its bottom plate on "
                        f"{net_name(names, unit.bottom)}, not BOT")
        if is_tied(unit):
            continue
        group = tops.get(names.get(unit.top))
        if group is None:
            report.fail("units", f"MiM cap at {fmt(unit.centre)} has its top plate on "
                        f"{net_name(names, unit.top)}, which is no group's port and not its bottom plate")
            continue
        found[group].append(unit)
    for device in expect.devices:
        count = len(found[device.name])
        report.figure(f"units.{device.name}", count)
        if count != device.fingers:
            report.fail("units", f"group {device.name} has {count} units, the recipe asks for {device.fingers}")
    return {name: members for name, members in found.items() if members}


def check_array_dummies(units, rows, columns, names, expect, report):
    """Every row and column starts and ends with a dummy, and the dummies number as asked"""
    dummies = [unit for unit in units if is_tied(unit)]
    report.figure("dummies", len(dummies))
    for kind, lines in (("row", rows), ("column", columns)):
        ends = [unit for line in lines for unit in {id(line[0]): line[0], id(line[-1]): line[-1]}.values()]
        report.figure(f"dummies.{kind}_ends", sum(1 for unit in ends if is_tied(unit)))
        for unit in ends:
            if not is_tied(unit):
                report.fail("dummy", f"{kind} end at {fmt(unit.centre)} is not a dummy: its top plate is on "
                            f"{net_name(names, unit.top)}")
    if len(dummies) != expect.dummies:
        report.fail("dummy", f"found {len(dummies)} dummies, the recipe asks for {expect.dummies}")


def check_capacitors(stream, nets, recipe, top, report):
    """Groups, dummies, ring and centroids of a MiM unit array"""
    expect = capacitor_expectation(recipe)
    size = (recipe["w"], recipe["l"])
    names = name_nets(stream, nets, report, expect.ports)
    units = read_units(stream, nets, report)
    rows, columns = bands(units, 1), bands(units, 0)

    report.figure("units", len(units))
    report.figure("rows", len(rows))
    report.figure("columns", len(columns))
    if not units:
        report.fail("units", f"top cell {top} holds no MiM cap")
    if len(rows) != expect.rows:
        report.fail("rows", f"found {len(rows)} rows of units, the recipe asks for {expect.rows}")
    if len(columns) != expect.columns:
        report.fail("columns", f"found {len(columns)} columns of units, the recipe asks for {expect.columns}")
    found = check_groups(units, names, expect, size, report)
    if units:
        check_array_dummies(units, rows, columns, names, expect, report)
    check_rings(stream, units, expect, report, what="unit")
    check_centroids(units, found, expect, report)


def check(gds, recipe_path):
    """Check one GDS against its recipe; return a Report"""
    try:
        kind, recipe = recipes.read(recipe_path)
    except LayoutError as error:
        raise CheckError(str(error)) from error
    recipe["primitive"] = kind
    kit = recipe.get("kit", rules.KIT)
    if kit != rules.KIT:
        raise CheckError(f"recipe {recipe_path}: kit {kit!r} is not supported; "
                         f"the check reads {rules.KIT!r} layers only")
    if kind not in CHECKED:
        raise CheckError(f"the check has no expectation for a {kind}")
    top, polygons, labels = read_stream(gds)
    report = Report(recipe["name"])
    stream = Stream(polygons, labels)
    if stream.untyped_tap:
        report.fail("gates", f"tap at {fmt(stream.untyped_tap[0].bounding_box()[0])} has no implant")
    nets = connect(stream)
    if kind == "mim":
        check_capacitors(stream, nets, recipe, top, report)
    else:
        check_transistors(stream, nets, recipe, top, report)
    return report
