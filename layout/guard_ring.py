import os
import sys

import pya

# drawing layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)

# the stack above the taps, from licon up, each layer joined to the next
STACK = [
    ("licon", (66, 44)), ("li", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)), ("via", (68, 44)),
    ("met2", (69, 20)), ("via2", (69, 44)), ("met3", (70, 20)), ("via3", (70, 44)), ("met4", (71, 20)),
    ("via4", (71, 44)), ("met5", (72, 20)),
]
VIAS = ["licon", "mcon", "via", "via2", "via3", "via4"]
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
# what licon joins to li
BELOW_LICON = ["ntap", "ptap", "tap_other", "nsd", "psd", "sd_other", "poly"]
# A port label is a text on the metal's label datatype 5 (what Magic writes for a port, with
# a pin box on 16) or on its pin datatype 16 (what KLayout and OpenROAD write).
LABEL_DATATYPES = (5, 16)

SUPPLIES = {"nwell": "vdd", "substrate": "vss"}
GDS_HEADER = b"\x00\x06\x00\x02"


class Undecided(Exception):
    """The check cannot give a verdict."""


def fail(message):
    raise Undecided(message)


def um(layout, value):
    return f"{value * layout.dbu:.3f}"


def at(layout, box):
    centre = box.center()
    return f"({um(layout, centre.x)}, {um(layout, centre.y)}) um"


def first(region):
    """The polygon of a region that lies furthest left, then lowest, whatever order it was drawn in."""
    return min(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom,
                                                   polygon.bbox().right, polygon.bbox().top))


def merged(region):
    """Merged polygons, where shapes that meet only at a corner stay apart."""
    return region.merged(True, 0)


def read(path, name):
    if not path:
        fail("no layout given: run with -rd gds=PATH -rd cell=NAME")
    if not name:
        fail("no cell given: run with -rd gds=PATH -rd cell=NAME")
    if not os.path.isfile(path):
        fail(f"no layout file {path}")
    try:
        with open(path, "rb") as stream:
            start = stream.read(4)
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    if start != GDS_HEADER:
        fail(f"{path} is not a GDS file (it does not start with a GDS header record)")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    if not layout.has_cell(name):
        fail(f"{path} has no cell {name}")
    top = layout.cell(name)
    ghosts = [layout.cell(index).name for index in [top.cell_index(), *top.called_cells()]
              if layout.cell(index).is_ghost_cell()]
    if ghosts:
        fail(f"cell {name} uses cells that {path} does not define: {', '.join(sorted(set(ghosts)))}")
    return layout, top


def region(layout, top, spec):
    """Every shape of a layer in the cell and below it, flat."""
    index = layout.find_layer(*spec)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))


def labels(layout, top, metal):
    """The texts of the top cell itself on a metal's label datatypes."""
    texts = pya.Texts()
    for datatype in LABEL_DATATYPES:
        index = layout.find_layer(metal[0], datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.insert(shape.text)
    return texts


def holes(polygon):
    found = pya.Region()
    for index in range(polygon.holes()):
        found.insert(pya.Polygon(list(polygon.each_point_hole(index))))
    return found


def loops_around(shapes, gates):
    """Polygons of a layer whose holes hold every gate, sorted by size and place."""
    around = []
    for polygon in merged(shapes).each():
        if polygon.holes() and gates.not_inside(holes(polygon)).is_empty():
            around.append(polygon)
    return sorted(around, key=lambda polygon: (polygon.area(), *[polygon.bbox().p1.x, polygon.bbox().p1.y,
                                                                  polygon.bbox().p2.x, polygon.bbox().p2.y]))


def sides_without_contacts(loop, contacts):
    """The sides of a loop with no contact on them. A side is the part of the loop between the
    extents of its holes, so a contact in a corner stands on no side."""
    inner = holes(loop).bbox()
    outer = loop.bbox()
    strips = {
        "south": pya.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "north": pya.Box(inner.left, inner.top, inner.right, outer.top),
        "west": pya.Box(outer.left, inner.bottom, inner.left, inner.top),
        "east": pya.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    centres = [piece.bbox().center() for piece in (contacts & pya.Region(loop)).each()]
    return [side for side, strip in strips.items() if not any(strip.contains(centre) for centre in centres)]


def inner(region):
    """A conductor less one database unit all round."""
    region = merged(region)
    region.min_coherence = True
    return region.sized(-1)


class Extraction:
    """Nets of the flat cell, with the top cell's labels on them.

    Every conductor (tap, diffusion, poly, li and metal) is taken one database unit inside its
    drawn edges, and every via as drawn. So a via joins a conductor only where the two overlap,
    not where they only touch, and two pieces of one conductor are one only where they share
    more than a corner. Vias join nothing of their own layer. A label joins the drawn shape of
    its metal, which joins only that shape's own inner part."""

    def __init__(self, layout, top, layers):
        self.layout = layout
        self.l2n = pya.LayoutToNetlist(top.name, layout.dbu)
        self.conductors = {name: shapes if name in VIAS else inner(shapes)
                           for name, shapes in layers["conductors"].items()}
        for name, shapes in self.conductors.items():
            self.l2n.register(shapes, name)
            if name not in VIAS:
                self.l2n.connect(shapes)
        for name in BELOW_LICON:
            self.l2n.connect(self.conductors[name], self.conductors["licon"])
        for (lower, _), (upper, _) in zip(STACK, STACK[1:]):
            self.l2n.connect(self.conductors[lower], self.conductors[upper])
        self.texts = layers["labels"]
        for name, texts in self.texts.items():
            outline = merged(layers["conductors"][name])
            self.l2n.register(outline, f"{name}_drawn")
            self.l2n.connect(outline, self.conductors[name])
            self.l2n.register(texts, f"{name}_labels")
            self.l2n.connect(outline, texts)
        self.l2n.extract_netlist()
        errors = list(self.l2n.each_error())
        if errors:
            fail(f"the net extraction reports {len(errors)} errors, the first: {errors[0]}")
        circuit = self.l2n.netlist().circuit_by_name(top.name)
        if circuit is None:
            fail("the net extraction gave no circuit for the cell")
        self.nets = list(circuit.each_net())
        self.names = {}
        attached = set()
        for net in self.nets:
            names = set()
            for name, texts in self.texts.items():
                for text in self.l2n.texts_of_net(net, self.l2n.layer_of(texts)).each():
                    names.add(text.string)
                    attached.add((name, text.string, text.trans.disp.x, text.trans.disp.y))
            self.names[net.cluster_id] = names
        self.floating = [(name, text) for name, texts in self.texts.items() for text in texts.each()
                         if (name, text.string, text.trans.disp.x, text.trans.disp.y) not in attached]

    def net_names(self, conductor, polygon):
        """The label names on each net that a conductor's polygon lies on."""
        shapes = pya.Region(polygon)
        layer = self.l2n.layer_of(self.conductors[conductor])
        return [self.names[net.cluster_id] for net in self.nets
                if not (self.l2n.polygons_of_net(net, layer) & shapes).is_empty()]

    def nets_named(self, name):
        return [net for net in self.nets if name in self.names[net.cluster_id]]


def layers_of(layout, top):
    got = {spec: region(layout, top, spec) for spec in (NWELL, DIFF, TAP, POLY, LICON, NSDM, PSDM)}
    nwell, diff, tap, poly, licon, nsdm, psdm = (got[spec] for spec in (NWELL, DIFF, TAP, POLY, LICON, NSDM, PSDM))
    source_drain = diff - poly
    conductors = {
        # taps and diffusion of each implant conduct on their own: an n-tap that abuts a p-tap
        # forms a junction, not a wire
        "ntap": tap & nsdm,
        "ptap": (tap & psdm) - nsdm,
        "tap_other": tap - nsdm - psdm,
        "nsd": source_drain & nsdm,
        "psd": (source_drain & psdm) - nsdm,
        "sd_other": source_drain - nsdm - psdm,
        "poly": poly,
    }
    for name, spec in STACK:
        conductors[name] = region(layout, top, spec)
    return {
        "nwell": merged(nwell),
        "nsdm": nsdm,
        "psdm": psdm,
        "poly": poly,
        "diff": diff,
        "licon": licon,
        "li": conductors["li"],
        "conductors": conductors,
        "labels": {name: labels(layout, top, dict(STACK)[name]) for name in METALS},
    }


def transistors(layout, layers):
    """The gates of the PMOS and of the NMOS, one polygon for each finger."""
    gates = merged(layers["poly"] & layers["diff"])
    p_type = gates.inside(layers["psdm"]).outside(layers["nsdm"])
    n_type = gates.inside(layers["nsdm"]).outside(layers["psdm"])
    neither = gates - p_type - n_type
    if not neither.is_empty():
        fail(f"{neither.count()} of {gates.count()} transistors lie under neither psdm nor nsdm alone, the first at "
             f"{at(layout, first(neither).bbox())}")
    if p_type.is_empty():
        fail("the cell holds no PMOS (poly over diff under psdm)")
    if n_type.is_empty():
        fail("the cell holds no NMOS (poly over diff under nsdm)")
    return p_type, n_type


class Ring:
    def __init__(self, kind, broken, reason):
        self.kind = kind
        self.broken = broken
        self.reason = reason

    def line(self):
        return f"{self.kind}_ring: {'broken' if self.broken else 'pass'}, {self.reason}"


def placement(layout, layers, kind, gates):
    """Whatever keeps the gates from a ring of their kind, or nothing."""
    nwell = layers["nwell"]
    if kind == "nwell":
        outside = gates.not_inside(nwell)
        if not outside.is_empty():
            return (f"{outside.count()} of {gates.count()} PMOS lie outside the n-well, the first at "
                    f"{at(layout, first(outside).bbox())}")
        wells = nwell.interacting(gates)
        if wells.count() > 1:
            return f"the {gates.count()} PMOS lie in {wells.count()} separate n-well regions"
        return None
    inside = gates.overlapping(nwell)
    if not inside.is_empty():
        return (f"{inside.count()} of {gates.count()} NMOS lie in the n-well, the first at "
                f"{at(layout, first(inside).bbox())}")
    return None


def judge(layout, layers, extraction, kind, gates):
    supply = SUPPLIES[kind]
    other = SUPPLIES["substrate" if kind == "nwell" else "nwell"]
    device = "PMOS" if kind == "nwell" else "NMOS"
    tap_name = "n-tap" if kind == "nwell" else "p-tap"
    problem = placement(layout, layers, kind, gates)
    if problem:
        return Ring(kind, True, problem)
    if kind == "nwell":
        well = layers["nwell"].interacting(gates)
        ring_tap = layers["conductors"]["ntap"] & well
        where = "in the n-well of the PMOS"
        conductor = "ntap"
    else:
        ring_tap = layers["conductors"]["ptap"] - layers["nwell"]
        where = "outside the n-well"
        conductor = "ptap"
    if ring_tap.is_empty():
        return Ring(kind, True, f"no {tap_name} {where}: the ring is missing")
    pieces = list(merged(ring_tap).each())
    closed = [polygon for polygon in pieces if polygon.holes()]
    if not closed:
        return Ring(kind, True, f"the {tap_name} {where} forms no closed loop ({len(pieces)} open piece{'s' * (len(pieces) > 1)})")
    candidates = loops_around(ring_tap, gates)
    if not candidates:
        best = min(closed, key=lambda polygon: (gates.not_inside(holes(polygon)).count(), polygon.area()))
        outside = gates.not_inside(holes(best))
        return Ring(kind, True, f"{outside.count()} of {gates.count()} {device} lie outside the hole of every closed "
                                f"{tap_name} loop, the first at {at(layout, first(outside).bbox())}")
    # Each loop that holds every gate is judged; the ring stands if one passes, and otherwise
    # the loop that came furthest gives the reason (the smallest first among equals).
    verdicts = []
    for loop in candidates:
        stage, reason = loop_verdict(layout, layers, extraction, loop, gates, conductor, tap_name, device, supply, other)
        if stage is None:
            return Ring(kind, False, reason)
        verdicts.append((stage, reason))
    furthest = max(stage for stage, reason in verdicts)
    return Ring(kind, True, next(reason for stage, reason in verdicts if stage == furthest))


def loop_verdict(layout, layers, extraction, loop, gates, conductor, tap_name, device, supply, other):
    """(None, what passed) or (the stage that failed, why)."""
    where = at(layout, loop.bbox())
    covered = layers["li"] & pya.Region(loop)
    if covered.is_empty():
        return 1, f"the closed {tap_name} loop around the {device} at {where} carries no li"
    li_loops = loops_around(covered, gates)
    if not li_loops:
        return 1, f"the li on the closed {tap_name} loop around the {device} at {where} forms no closed loop"
    missing = []
    for li_loop in li_loops:
        missing.append(sides_without_contacts(li_loop, layers["licon"]))
        if not missing[-1]:
            break
    if missing[-1]:
        fewest = min(missing, key=len)
        return 2, (f"the li loop on the {tap_name} loop around the {device} at {where} has no licon contact on its "
                   f"{', '.join(fewest)} side{'s' * (len(fewest) > 1)}")
    nets = extraction.net_names(conductor, loop)
    if len(nets) != 1:
        return 3, (f"the {tap_name} loop around the {device} at {where} is not one conductor: it lies on {len(nets)} "
                   f"nets, where it is no more than 2 database units wide")
    names = nets[0]
    if supply not in names:
        tied = f"to {', '.join(sorted(names))}" if names else "to no labelled net"
        return 3, f"the {tap_name} loop around the {device} at {where} is not connected to {supply}: it is tied {tied}"
    if other in names:
        return 4, f"the {tap_name} loop around the {device} at {where} is tied to {other} as well as {supply}"
    count = len(extraction.nets_named(supply))
    shared = f" (one of {count} separate nets labelled {supply})" if count > 1 else ""
    return None, (f"a closed {tap_name} loop around all {gates.count()} {device}, under a closed li loop with "
                  f"contacts on its four sides, tied to {supply}{shared}")


def run(path, name):
    layout, top = read(path, name)
    layers = layers_of(layout, top)
    p_gates, n_gates = transistors(layout, layers)
    for supply in SUPPLIES.values():
        found = [text for texts in layers["labels"].values() for text in texts.each() if text.string == supply]
        if not found:
            fail(f"cell {name} has no {supply} label on li or metal (datatypes 5 or 16) in the cell itself")
    extraction = Extraction(layout, top, layers)
    for metal, text in extraction.floating:
        if text.string in SUPPLIES.values():
            fail(f"the {text.string} label at ({um(layout, text.trans.disp.x)}, {um(layout, text.trans.disp.y)}) um "
                 f"lies on no {metal} shape")
    return [judge(layout, layers, extraction, "nwell", p_gates),
            judge(layout, layers, extraction, "substrate", n_gates)]


def main():
    try:
        rings = run(globals().get("gds", ""), globals().get("cell", ""))
    except Undecided as error:
        print(f"guard_ring: cannot decide: {error}")
        sys.stdout.flush()
        return 2
    # a crash is an undecided result, never a pass
    except Exception as error:  # noqa: BLE001
        print(f"guard_ring: cannot decide: {type(error).__name__}: {error}")
        sys.stdout.flush()
        return 2
    for ring in rings:
        print(ring.line())
    print(f"guard_ring_breaks = {sum(ring.broken for ring in rings)}")
    sys.stdout.flush()
    return 0


sys.exit(main())
