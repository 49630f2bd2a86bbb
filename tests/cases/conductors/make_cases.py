# Makes the synthetic GDS cases of tests/conductors.test, one file <case>.gds per case, each with
# top cell case_top, into the folder given as -rd outdir=/abs/dir:
#   good              an nfet in a closed p-tap ring tied to vss by li1+mcon+met1, a pfet in nwell
#                     in a closed n-tap ring tied to vdd (every later case is this one with ONE change);
#                     implants as the kit's deck reads them: nsdm over the nfet's diffusion and the
#                     n-taps, psdm over the pfet's diffusion and the p-taps
#   nfet_open         the nfet's ring without its right side (still tied)
#   nfet_untied       the nfet ring's metal1 tie to the vss rail removed (joined to vss only through
#                     the substrate)
#   pfet_wrong_rail   the pfet ring tied by metal1 down to vss instead of up to vdd
#   nfet_noring       the nfet drawn without a ring
#   vdd_cut           the vdd metal1 rail cut into two pieces, each tapping the one nwell band
#   two_nfets         two nfets, no pfet: the first good, the second's ring without its top side
#   labels_bad        a second 'vdd' text on the vss rail and a text 'stray' over no conductor
#   passives          a poly resistor (poly_res marker) and a MiM capacitor (capm under met4)
#                     each between vdd and vss: neither joins the rails
#   no_labels         the good layout without any text
#   no_devices        rails, rail taps and labels only
#   nfet_ring_nsdm    the nfet's ring drawn under nsdm instead of psdm (an n-implant ring outside
#                     nwell), still tied to vss by metal
#   pfet_no_nwell     the pfet drawn without nwell: its own nwell left out and the leaf's nwell band
#                     cut from x 3.5 to 6.5 um around it (its diffusion still under psdm, its ring
#                     under nsdm, tied to vdd)
#   nfet_in_nwell     an nwell drawn over the nfet and its ring (-1.5 to 1.5 um around it)
#   nfet_no_implant   the nfet's diffusion under neither nsdm nor psdm
# Run: klayout -b -r tests/cases/conductors/make_cases.py -rd outdir=/abs/dir
# Written for the conductor check (signoff/conductors.py); layers are sky130 GDS numbers,
# coordinates in um (database unit 0.001 um). The shapes are plain rectangles, not DRC clean.
import os
import sys

import klayout.db as db

OUT = globals().get("outdir")
if not OUT:
    sys.stderr.write("make_cases: missing -rd outdir=/abs/dir\n")
    sys.exit(1)

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_res": (66, 13),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "met1_label": (68, 5), "met1_pin": (68, 16), "nsdm": (93, 44),
    "psdm": (94, 20),
}
WIDTH = 12.0


def rect(ly, cell, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def device_cell(ly, name, kind, sides=("bottom", "top", "left", "right"), tie="top",
                diff_implant="kind", ring_implant="kind", nwell=True):
    """A transistor at the origin: diff 1 x 1 um, gate 0.15 um, source/drain contacted to li1;
    a tap ring (the given sides, 0.17 um wide, with li1 on it) with a licon on each present
    horizontal side, and at the tie side (top, bottom or None) an mcon and a metal1 strip.
    Implants: the diffusion under diff_implant, each ring side under ring_implant ("kind": nsdm
    and psdm for an nfet, psdm and nsdm for a pfet; None: no implant); a pfet sits in nwell
    unless nwell is False."""
    own = {"nfet": ("nsdm", "psdm"), "pfet": ("psdm", "nsdm")}[kind]
    diff_implant = own[0] if diff_implant == "kind" else diff_implant
    ring_implant = own[1] if ring_implant == "kind" else ring_implant
    c = ly.create_cell(name)
    rect(ly, c, "diff", -0.5, -0.5, 0.5, 0.5)
    if diff_implant is not None:
        rect(ly, c, diff_implant, -0.625, -0.625, 0.625, 0.625)
    rect(ly, c, "poly", -0.075, -0.8, 0.075, 0.8)
    for x in (-0.4, 0.23):
        rect(ly, c, "licon", x, -0.085, x + 0.17, 0.085)
    rect(ly, c, "li1", -0.42, -0.3, -0.21, 0.3)
    rect(ly, c, "li1", 0.21, -0.3, 0.42, 0.3)
    box = {"bottom": (-1.2, -1.2, 1.2, -1.03), "top": (-1.2, 1.03, 1.2, 1.2),
           "left": (-1.2, -1.03, -1.03, 1.03), "right": (1.03, -1.03, 1.2, 1.03)}
    for s in sides:
        rect(ly, c, "tap", *box[s])
        rect(ly, c, "li1", *box[s])
        if ring_implant is not None:
            x1, y1, x2, y2 = box[s]
            rect(ly, c, ring_implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    for s, y in (("bottom", -1.2), ("top", 1.03)):
        if s in sides:
            rect(ly, c, "licon", -0.085, y, 0.085, y + 0.17)
    if tie is not None:
        y = -1.2 if tie == "bottom" else 1.03
        rect(ly, c, "mcon", -0.085, y, 0.085, y + 0.17)
        rect(ly, c, "met1", -0.3, y - 0.05, 0.3, y + 0.22)
    if kind == "pfet" and nwell:
        rect(ly, c, "nwell", -1.5, -1.5, 1.5, 1.5)
    return c


def rail_tap(ly, cell, kind, x):
    """A 1 um tap segment under a rail at x..x+1 with licon, li1 and mcon up to the rail."""
    y = 0.05 if kind == "ptap" else 9.55
    rect(ly, cell, "tap", x, y, x + 1.0, y + 0.4)
    rect(ly, cell, "psdm" if kind == "ptap" else "nsdm", x - 0.125, y - 0.125, x + 1.125, y + 0.525)
    rect(ly, cell, "li1", x, y, x + 1.0, y + 0.4)
    rect(ly, cell, "licon", x + 0.415, y + 0.115, x + 0.585, y + 0.285)
    rect(ly, cell, "mcon", x + 0.415, y + 0.115, x + 0.585, y + 0.285)


def make(name, nfets=(("closed", 2.0),), pfet="top", vdd_cut=False, labels=True,
         extra_labels=(), passives=False, devices=True, nfet_ring_implant="kind",
         nfet_diff_implant="kind", pfet_nwell=True, nfet_nwell=False):
    """One case. nfets: (ring, x) per nfet, ring one of closed, open_right, open_top, untied,
    none; pfet: where its ring is tied (top = vdd, bottom = vss, None = no pfet); the nfets'
    implants and the pfet's nwell as device_cell takes them (pfet_nwell False also cuts the
    leaf's nwell band around the pfet); nfet_nwell: an nwell drawn over each nfet and its ring."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("case_top")
    leaf = ly.create_cell("case_leaf")
    # rails, rail taps, labels (top cell)
    rect(ly, top, "met1", 0, 0, WIDTH, 0.5)
    rect(ly, top, "met1_pin", 0, 0, WIDTH, 0.5)
    if vdd_cut:
        rect(ly, top, "met1", 0, 9.5, 5.9, 10.0)
        rect(ly, top, "met1", 6.2, 9.5, WIDTH, 10.0)
    else:
        rect(ly, top, "met1", 0, 9.5, WIDTH, 10.0)
    rect(ly, top, "met1_pin", 0, 9.5, WIDTH, 10.0)
    for x in (0.5, 6.5):
        rail_tap(ly, top, "ptap", x)
        rail_tap(ly, top, "ntap", x)
    li = ly.layer(*LAYERS["met1_label"])
    if labels:
        top.shapes(li).insert(db.DText("vss", 0.25, 0.25))
        top.shapes(li).insert(db.DText("vdd", 0.25, 9.75))
    for text, x, y in extra_labels:
        top.shapes(li).insert(db.DText(text, x, y))
    top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans()))
    # nwell band over the pfet row (leaf)
    if pfet_nwell:
        rect(ly, leaf, "nwell", 0, 5.0, WIDTH, 10.0)
    else:
        rect(ly, leaf, "nwell", 0, 5.0, 3.5, 10.0)
        rect(ly, leaf, "nwell", 6.5, 5.0, WIDTH, 10.0)
    if devices:
        for k, (ring, x) in enumerate(nfets):
            sides = {"closed": ("bottom", "top", "left", "right"), "untied": ("bottom", "top", "left", "right"),
                     "open_right": ("bottom", "top", "left"), "open_top": ("bottom", "left", "right"),
                     "none": ()}[ring]
            dev = device_cell(ly, "nfet_%s_%d" % (ring, k), "nfet", sides, "bottom" if sides else None,
                              diff_implant=nfet_diff_implant, ring_implant=nfet_ring_implant)
            leaf.insert(db.DCellInstArray(dev.cell_index(), db.DTrans(x, 2.5)))
            if ring != "untied":
                rect(ly, leaf, "met1", x - 0.3, 0.4, x + 0.3, 1.4)
            if nfet_nwell:
                rect(ly, leaf, "nwell", x - 1.5, 1.0, x + 1.5, 4.0)
        if pfet is not None:
            dev = device_cell(ly, "pfet_tie_%s" % pfet, "pfet", tie=pfet, nwell=pfet_nwell)
            leaf.insert(db.DCellInstArray(dev.cell_index(), db.DTrans(5.0, 7.0)))
            if pfet == "top":
                rect(ly, leaf, "met1", 4.7, 8.1, 5.3, 9.6)
            else:
                rect(ly, leaf, "met1", 4.7, 0.4, 5.3, 5.9)
    if passives:
        # poly resistor from the vss rail to the vdd rail; its body (marked poly_res) in between
        rect(ly, leaf, "poly", 8.9, 1.0, 9.1, 9.0)
        rect(ly, leaf, "poly_res", 8.85, 3.0, 9.15, 7.0)
        for y in (1.1, 8.73):
            rect(ly, leaf, "licon", 8.915, y, 9.085, y + 0.17)
        rect(ly, leaf, "li1", 8.8, 0.1, 9.2, 1.4)
        rect(ly, leaf, "li1", 8.8, 8.6, 9.2, 9.9)
        rect(ly, leaf, "mcon", 8.915, 0.2, 9.085, 0.37)
        rect(ly, leaf, "mcon", 8.915, 9.63, 9.085, 9.8)
        # MiM capacitor: bottom plate met3 down to vss through via2, met2, via; top plate capm
        # through via3 to met4, up to a met3/met2/met1 stack under the vdd rail
        rect(ly, leaf, "met3", 10.0, 0.0, 11.6, 4.0)
        rect(ly, leaf, "capm", 10.2, 2.2, 11.4, 3.8)
        rect(ly, leaf, "via3", 10.7, 2.9, 10.9, 3.1)
        rect(ly, leaf, "met4", 10.6, 2.6, 11.0, 9.9)
        for lay in ("via2", "via"):
            rect(ly, leaf, lay, 10.2, 0.1, 10.4, 0.3)
        rect(ly, leaf, "met2", 10.0, 0.0, 10.6, 0.45)
        rect(ly, leaf, "via3", 10.7, 9.6, 10.9, 9.8)
        rect(ly, leaf, "met3", 10.5, 9.5, 11.1, 10.0)
        rect(ly, leaf, "via2", 10.7, 9.6, 10.9, 9.8)
        rect(ly, leaf, "met2", 10.5, 9.5, 11.1, 10.0)
        rect(ly, leaf, "via", 10.7, 9.6, 10.9, 9.8)
    ly.write(os.path.join(OUT, name + ".gds"))


if not os.path.isdir(OUT):
    os.makedirs(OUT)
make("good")
make("nfet_open", nfets=(("open_right", 2.0),))
make("nfet_untied", nfets=(("untied", 2.0),))
make("pfet_wrong_rail", pfet="bottom")
make("nfet_noring", nfets=(("none", 2.0),))
make("vdd_cut", vdd_cut=True)
make("two_nfets", nfets=(("closed", 2.0), ("open_top", 5.0)), pfet=None)
make("labels_bad", extra_labels=(("vdd", 11.75, 0.25), ("stray", 11.75, 5.0)))
make("passives", passives=True)
make("no_labels", labels=False)
make("no_devices", devices=False)
make("nfet_ring_nsdm", nfet_ring_implant="nsdm")
make("pfet_no_nwell", pfet_nwell=False)
make("nfet_in_nwell", nfet_nwell=True)
make("nfet_no_implant", nfet_diff_implant=None)
sys.stdout.write("make_cases: wrote 15 cases into %s\n" % OUT)
