import os

import pya

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "li_label": (67, 5), "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5), "met1_pin": (68, 16),
    "nsdm": (93, 44), "psdm": (94, 20),
}

WIDTH = 0.5
# the outer edges of each ring, and of the second n-tap ring of the double ring cases
N_RING = (0.5, 7.5, 11.5, 15.5)
INNER_N_RING = (1.5, 8.5, 10.5, 14.5)
S_RING = (0.5, 0.5, 11.5, 6.0)
# a ring around the PMOS of the pmos_outside cases alone
SMALL_N_RING = (11.8, 9.0, 15.9, 13.6)


class Sketch:
    """Boxes drawn in order into cells, less the cuts of the case on their layers."""

    def __init__(self, cuts=()):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("comp")
        self.cell = self.top
        self.cuts = list(cuts)

    def index(self, layer):
        return self.layout.layer(*LAYERS[layer])

    def box(self, layer, x0, y0, x1, y1):
        shape = pya.Region(pya.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu))
        for cut_layer, box in self.cuts:
            if cut_layer == layer:
                shape -= pya.Region(pya.DBox(*box).to_itype(self.layout.dbu))
        for polygon in shape.each():
            self.cell.shapes(self.index(layer)).insert(polygon)

    def text(self, layer, string, x, y, cell=None):
        (cell or self.cell).shapes(self.index(layer)).insert(pya.DText(string, pya.DTrans(pya.DVector(x, y))))

    def subcell(self, name):
        """Draw into a new cell placed in the top cell from now on."""
        self.cell = self.layout.create_cell(name)
        self.top.insert(pya.CellInstArray(self.cell.cell_index(), pya.Trans()))

    def write(self, path):
        self.layout.write(path)


def sides(outer, width):
    x0, y0, x1, y1 = outer
    return {
        "south": (x0, y0, x1, y0 + width),
        "north": (x0, y1 - width, x1, y1),
        "west": (x0, y0 + width, x0 + width, y1 - width),
        "east": (x1 - width, y0 + width, x1, y1 - width),
    }


def grow(outer, by):
    x0, y0, x1, y1 = outer
    return (x0 - by, y0 - by, x1 + by, y1 + by)


def contacts(outer, width, side):
    """The centres of the contacts on one side of a ring: on its centre line, away from the corners."""
    x0, y0, x1, y1 = outer
    half = width / 2
    if side in ("south", "north"):
        y = y0 + half if side == "south" else y1 - half
        return [(x0 + (x1 - x0) * part, y) for part in (0.25, 0.5, 0.75)]
    x = x0 + half if side == "west" else x1 - half
    return [(x, y0 + width + (y1 - y0 - 2 * width) * part) for part in (0.3, 0.7)]


def ring(sketch, outer, implant, bare=(), corner_contact=None):
    """A tap ring under its implant, with li on its centre line and licon contacts on every side
    but those in bare. corner_contact names a side whose contacts all stand in a corner."""
    for side, box in sides(outer, WIDTH).items():
        sketch.box("tap", *box)
    for side, box in sides(grow(outer, 0.125), WIDTH + 0.25).items():
        sketch.box(implant, *box)
    for side, box in sides(grow(outer, -0.1), WIDTH - 0.2).items():
        sketch.box("li", *box)
    for side in ("south", "north", "west", "east"):
        if side in bare:
            continue
        centres = contacts(outer, WIDTH, side)
        if side == corner_contact:
            x0, y0, x1, y1 = outer
            centres = [(x0 + WIDTH / 2, y1 - WIDTH / 2)]
        for x, y in centres:
            sketch.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def transistors(sketch, diff, implant, at_y):
    """Two fingers across one diffusion."""
    x0, y0, x1, y1 = diff
    sketch.box(implant, x0 - 0.25, y0 - 0.25, x1 + 0.25, y1 + 0.25)
    sketch.box("diff", *diff)
    for x in at_y:
        sketch.box("poly", x, y0 - 0.4, x + 0.15, y1 + 0.4)


def strap(sketch, name, x, y, label_y, tied=True, text_layer="met1_label"):
    """A met1 strap from a contact at (x, y) on a ring's li to a port labelled in the top cell."""
    if tied:
        sketch.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    sketch.box("met1", x - 0.3, min(y, label_y) - 0.35, x + 0.3, max(y, label_y) + 0.35)
    sketch.box("met1_pin", x - 0.2, label_y - 0.2, x + 0.2, label_y + 0.2)
    if name:
        sketch.text(text_layer, name, x, label_y, cell=sketch.top)


def nwell_block(sketch, case):
    sketch.box("nwell", 0, 7, 12, 16)
    if case.get("pmos_outside"):
        sketch.box("nwell", 12, 7, 16, 16)
    if case.get("inner_n_ring") and case.get("inner_first"):
        inner_ring(sketch, case)
    if case.get("small_ring") and case.get("small_first"):
        ring(sketch, SMALL_N_RING, "nsdm")
    if case.get("n_l_shape"):
        l_ring(sketch)
    else:
        ring(sketch, N_RING, "nsdm", bare=case.get("n_bare", ()), corner_contact=case.get("n_corner_contact"))
    if case.get("small_ring") and not case.get("small_first"):
        ring(sketch, SMALL_N_RING, "nsdm")
    if case.get("inner_n_ring") and not case.get("inner_first"):
        inner_ring(sketch, case)
    if case.get("pmos", True):
        transistors(sketch, (3, 10, 9, 12.5), "psdm", (4.5, 7.0))
    if case.get("pmos_outside"):
        transistors(sketch, (12.75, 10, 15, 12.5), "psdm", (13.8,))
    if case.get("pmos_second_well"):
        transistors(sketch, (9.5, 13.4, 10.5, 14.2), "psdm", (9.95,))
    labels = case.get("labels", ("vdd", "vss"))
    if case.get("li_labels"):
        sketch.text("li_label", labels[0], 7.5, N_RING[3] - WIDTH / 2, cell=sketch.top)
    else:
        strap(sketch, labels[0], 7.5, N_RING[3] - WIDTH / 2, N_RING[3] + 1.0, tied=case.get("n_tied", True),
              text_layer=case.get("text_layer", "met1_label"))


def l_ring(sketch):
    """The n-tap ring with its north-east corner pushed in, so that it has six sides, and no
    contact on the two sides of the notch."""
    taps = [(0.5, 7.5, 11.5, 8.0), (0.5, 8.0, 1.0, 15.0), (0.5, 15.0, 9.5, 15.5), (9.0, 13.5, 9.5, 15.0),
            (9.0, 13.0, 11.5, 13.5), (11.0, 8.0, 11.5, 13.0)]
    for box in taps:
        sketch.box("tap", *box)
        sketch.box("nsdm", *grow(box, 0.125))
    for box in [(0.6, 7.6, 11.4, 7.9), (0.6, 7.6, 0.9, 15.4), (0.6, 15.1, 9.4, 15.4), (9.1, 13.1, 9.4, 15.4),
                (9.1, 13.1, 11.4, 13.4), (11.1, 7.6, 11.4, 13.4)]:
        sketch.box("li", *box)
    for x, y in [(3.25, 7.75), (6.0, 7.75), (8.75, 7.75), (0.75, 10.1), (0.75, 12.9), (3.0, 15.25), (6.0, 15.25),
                 (11.25, 10.0)]:
        sketch.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def inner_ring(sketch, case):
    ring(sketch, INNER_N_RING, "nsdm", bare=case.get("inner_bare", ()))
    # li from the inner ring's north side to the outer ring's
    sketch.box("li", 5.9, INNER_N_RING[3] - 0.4, 6.1, N_RING[3] - 0.1)


def substrate_block(sketch, case):
    ring(sketch, S_RING, "psdm", bare=case.get("s_bare", ()))
    if case.get("nmos", True):
        transistors(sketch, (3, 2.5, 9, 4), "nsdm", (4.5, 7.0))
    if case.get("nmos_outside"):
        transistors(sketch, (12.75, 2.5, 15, 4), "nsdm", (13.8,))
    if case.get("nmos_in_nwell"):
        sketch.box("nwell", 2.5, 2.0, 9.5, 4.5)
    if case.get("unclassified"):
        sketch.box("diff", 3, 5.0, 4, 5.3)
        sketch.box("poly", 3.4, 4.9, 3.55, 5.4)
    labels = case.get("labels", ("vdd", "vss"))
    if case.get("li_labels"):
        sketch.text("li_label", labels[1], 7.5, S_RING[1] + WIDTH / 2, cell=sketch.top)
        return
    if case.get("s_corner_strap"):
        # the strap in two pieces of met1 that meet only at a corner
        y, label_y, middle = S_RING[1] + WIDTH / 2, S_RING[1] - 1.0, S_RING[1] - 0.3
        sketch.box("mcon", 7.5 - 0.085, y - 0.085, 7.5 + 0.085, y + 0.085)
        sketch.box("met1", 7.2, middle, 7.8, y + 0.35)
        sketch.box("met1", 6.6, label_y - 0.35, 7.2, middle)
        sketch.text("met1_label", labels[1], 6.9, label_y, cell=sketch.top)
        return
    touching = case.get("s_mcon_touching") or case.get("s_mcon_overlap")
    strap(sketch, labels[1], 7.5, S_RING[1] + WIDTH / 2, S_RING[1] - 1.0, tied=case.get("s_tied", True) and not touching,
          text_layer=case.get("text_layer", "met1_label"))
    if touching:
        # below the ring's li, meeting it only along an edge, or reaching one unit into it
        top = S_RING[1] + 0.1 + (ONE_DBU if case.get("s_mcon_overlap") else 0)
        sketch.box("mcon", 7.5 - 0.085, top - 0.17, 7.5 + 0.085, top)


def gap(outer, side, at, size, layers):
    """Cuts that open a ring across one side at a place along it."""
    x0, y0, x1, y1 = outer
    if side == "west":
        return [(layer, (x0 - 0.2, at, x0 + WIDTH + 0.2, at + size)) for layer in layers]
    if side == "east":
        return [(layer, (x1 - WIDTH - 0.2, at, x1 + 0.2, at + size)) for layer in layers]
    raise ValueError(side)


def without_side(outer, side, implant):
    x0, y0, x1, y1 = outer
    assert side == "east"
    return [(layer, (x1 - WIDTH - 0.2, y0 + WIDTH, x1 + 0.2, y1 - WIDTH)) for layer in ("tap", "li", "licon", implant)]


def frame(outer, inner, layer):
    """Cuts of a frame between two boxes."""
    (a, b, c, d), (e, f, g, h) = outer, inner
    return [(layer, (a, b, c, f)), (layer, (a, h, c, d)), (layer, (a, f, e, h)), (layer, (g, f, c, h))]


ONE_DBU = 0.001
N_GAP_Y = 13.9
S_GAP_Y = 4.9

CASES = {
    "whole": {},
    "whole_substrate_first": {"order": ("substrate", "nwell")},
    "whole_pin_texts": {"text_layer": "met1_pin"},
    "whole_li_labels": {"li_labels": True},
    "whole_hierarchical": {"hierarchical": True},
    "vdd_on_two_nets": {"extra_vdd": True},
    "nwell_gap_1dbu": {"cuts": gap(N_RING, "west", N_GAP_Y, ONE_DBU, ["tap"])},
    "substrate_gap_1dbu": {"cuts": gap(S_RING, "west", S_GAP_Y, ONE_DBU, ["tap"])},
    "nwell_gap_200nm": {"cuts": gap(N_RING, "west", N_GAP_Y, 0.2, ["tap", "li", "nsdm"])},
    "substrate_gap_200nm": {"cuts": gap(S_RING, "west", S_GAP_Y, 0.2, ["tap", "li", "psdm"])},
    "nwell_corner_touch": {"cuts": [("tap", (N_RING[0], N_RING[3] - WIDTH, N_RING[0] + WIDTH, N_RING[3]))]},
    "nwell_side_removed": {"cuts": without_side(N_RING, "east", "nsdm")},
    "substrate_side_removed": {"cuts": without_side(S_RING, "east", "psdm")},
    "pmos_outside_ring": {"pmos_outside": True},
    "nmos_outside_ring": {"nmos_outside": True},
    # two n-tap loops, the one around 2 of the 3 PMOS, the other around 1, each drawn first
    "pmos_split_main_first": {"pmos_outside": True, "small_ring": True},
    "pmos_split_small_first": {"pmos_outside": True, "small_ring": True, "small_first": True},
    "pmos_second_well": {"pmos_second_well": True,
                         "cuts": frame((9.0, 12.95, 10.95, 14.9), (9.15, 13.05, 10.85, 14.7), "nwell")},
    "ring_in_other_well": {"cuts": frame((1.2, 8.2, 10.8, 14.8), (1.5, 8.5, 10.5, 14.5), "nwell")},
    "nmos_in_nwell": {"nmos_in_nwell": True},
    "nwell_li_gap_1dbu": {"cuts": gap(N_RING, "west", N_GAP_Y, ONE_DBU, ["li"])},
    "substrate_li_gap_1dbu": {"cuts": gap(S_RING, "west", S_GAP_Y, ONE_DBU, ["li"])},
    "nwell_no_li": {"cuts": [("li", grow(N_RING, 0.2))]},
    "nwell_li_no_contacts_west": {"n_bare": ("west",)},
    "substrate_li_no_contacts_east": {"s_bare": ("east",)},
    "nwell_contact_in_corner_only": {"n_corner_contact": "west"},
    "nwell_l_shape_notch_without_contacts": {"n_l_shape": True},
    "nwell_not_tied": {"n_tied": False},
    "substrate_not_tied": {"s_tied": False},
    "substrate_mcon_touching": {"s_mcon_touching": True},
    "substrate_mcon_overlap_1dbu": {"s_mcon_overlap": True},
    "substrate_strap_corner_touch": {"s_corner_strap": True},
    "supplies_swapped": {"labels": ("vss", "vdd")},
    "supplies_shorted": {"short": True},
    "supplies_shorted_through_poly": {"poly_short": True},
    # two defects of unequal kind, each way round, each drawn in both orders
    "both_broken_a_nwell_first": {"cuts": gap(N_RING, "west", N_GAP_Y, ONE_DBU, ["tap"]), "s_bare": ("west",)},
    "both_broken_a_substrate_first": {"cuts": gap(N_RING, "west", N_GAP_Y, ONE_DBU, ["tap"]), "s_bare": ("west",),
                                      "order": ("substrate", "nwell")},
    "both_broken_b_nwell_first": {"cuts": gap(S_RING, "west", S_GAP_Y, ONE_DBU, ["tap"]), "n_bare": ("west",)},
    "both_broken_b_substrate_first": {"cuts": gap(S_RING, "west", S_GAP_Y, ONE_DBU, ["tap"]), "n_bare": ("west",),
                                      "order": ("substrate", "nwell")},
    # two n-tap loops around the PMOS, of unequal worth, each drawn first
    "double_inner_bad_outer_first": {"inner_n_ring": True, "inner_bare": ("west",)},
    "double_inner_bad_inner_first": {"inner_n_ring": True, "inner_bare": ("west",), "inner_first": True},
    "double_outer_bad_outer_first": {"inner_n_ring": True, "n_bare": ("west",)},
    "double_outer_bad_inner_first": {"inner_n_ring": True, "n_bare": ("west",), "inner_first": True},
    "double_both_bad_outer_first": {"inner_n_ring": True, "inner_bare": ("west",),
                                    "cuts": gap(N_RING, "west", N_GAP_Y, ONE_DBU, ["li"])},
    "double_both_bad_inner_first": {"inner_n_ring": True, "inner_bare": ("west",), "inner_first": True,
                                    "cuts": gap(N_RING, "west", N_GAP_Y, ONE_DBU, ["li"])},
    # inputs that leave the check undecided
    "no_pmos": {"pmos": False},
    "no_nmos": {"nmos": False},
    "no_vdd_label": {"labels": ("", "vss")},
    "no_vss_label": {"labels": ("vdd", "")},
    "vdd_label_in_subcell": {"labels": ("", "vss"), "vdd_in_subcell": True},
    "vdd_label_off_metal": {"labels": ("", "vss"), "vdd_off_metal": True},
    "unclassified_transistor": {"unclassified": True},
    "undefined_subcell": {"ghost": True},
}


def draw(name, case):
    sketch = Sketch(case.get("cuts", ()))
    for block in case.get("order", ("nwell", "substrate")):
        if case.get("hierarchical"):
            sketch.subcell(f"{block}_block")
        (nwell_block if block == "nwell" else substrate_block)(sketch, case)
        sketch.cell = sketch.top
    if case.get("extra_vdd"):
        sketch.box("met1", 13, 16, 14, 17)
        sketch.text("met1_label", "vdd", 13.5, 16.5)
    if case.get("short"):
        sketch.box("met1", 7.2, S_RING[1] - 1.0, 7.8, N_RING[3] + 1.0)
    if case.get("poly_short"):
        # li stubs from the two rings' facing sides, joined by a poly bar in the field between them
        sketch.box("li", 9.95, S_RING[3] - 0.4, 10.15, 6.55)
        sketch.box("li", 9.95, 6.95, 10.15, N_RING[1] + 0.4)
        sketch.box("poly", 9.9, 6.3, 10.2, 7.2)
        sketch.box("licon", 9.965, 6.365, 10.135, 6.535)
        sketch.box("licon", 9.965, 6.965, 10.135, 7.135)
    if case.get("vdd_in_subcell"):
        sketch.subcell("label")
        sketch.text("met1_label", "vdd", 7.5, N_RING[3] + 1.0)
        sketch.cell = sketch.top
    if case.get("vdd_off_metal"):
        sketch.text("met1_label", "vdd", 20, 20)
    if case.get("ghost"):
        ghost = sketch.layout.create_cell("missing_cell")
        ghost.ghost_cell = True
        sketch.top.insert(pya.CellInstArray(ghost.cell_index(), pya.Trans()))
    sketch.write(os.path.join(out, f"{name}.gds"))  # noqa: F821 - out comes from -rd out=FOLDER


for case_name, details in CASES.items():
    draw(case_name, details)
print(f"wrote {len(CASES)} cases")
