# sled-taps sign-off: conductor connectivity and guard rings of a GDS, judged in KLayout.
# Command line (KLayout 0.30.8, batch):
#   klayout -b -r signoff/conductors.py -rd input=/abs/x.gds -rd top_cell=CELL
#           -rd report=/abs/report.txt [-rd pos_rail=vdd] [-rd neg_rail=vss]
# The -rd values reach this script as global variables of its module (tried with KLayout
# 0.30.8: a name not given is simply absent from globals()). input, top_cell and report are
# required; a missing or empty one is an error.
#
# Two checks, one plain-text report (format in signoff/conductors.tcl, proc parse_report):
#  1. nets joined only through a well or the substrate. Magic's extraction (the LVS of this
#     project) treats nwell and the substrate as nodes, so metal pieces that meet only through
#     a well tap and the well come out as one net and pass LVS. Here the conductors alone are
#     connected (diffusion split by the gate, tap, poly less its resistor bodies, licon, li1,
#     mcon, met1..met5 and their vias, the MiM top plates); then taps join their nwell
#     component (n-tap: tap under nsdm inside nwell) or the one substrate node (p-tap: tap
#     under psdm outside nwell), as the kit's deck connects ntap_conn and ptap_conn; a tap of
#     another implant joins nothing. Every group of more than one conductor net so joined is a
#     finding.
#  2. guard rings: every transistor (gate = poly AND diff; an nfet under nsdm, a pfet under
#     psdm, as the kit's deck derives ngate and pgate) must sit in the well of its kind (a pfet
#     in nwell, an nfet outside it) and in a closed tap loop of its kind (a p-tap, tap under
#     psdm outside nwell, for an nfet; an n-tap, tap under nsdm inside nwell, for a pfet: the
#     deck's ptap_conn and ntap_conn) whose conductor net carries the top-level label of its rail
#     (neg_rail for an nfet, pos_rail for a pfet). A closed loop of another implant or well
#     around it is reported as such (ring wrong, loop <implant>_<well>).
#
# Layer conventions follow the kit's KLayout LVS rule deck for sky130A (its section
# "LAYERS DERIVATIONS"): the connecting poly is poly not poly_res (rpm and urpm only
# select the resistor's type there, they do not cut poly); met3 under capm and met4 under capm2
# are not conductor (the capacitor's plates are joined only through via3 on capm and via4 on
# capm2). Source/drain is diff not poly. Wells and the substrate are not conductors.
#
# It never reports a pass it could not judge: any missing or unreadable input, a missing top
# cell, no transistor, a gate under no source/drain implant or under both, no top-level label,
# a rail label a device needs that lands on no conductor, or any exception writes no report (an
# old one is deleted first) and exits 1. The report is written to a temporary file and renamed
# into place once complete; its last line is 'end'.

import os
import sys
import time

import klayout.db as db

# The -rd values, taken before anything else is defined in this module's namespace.
_RD = {k: globals().get(k) for k in ("input", "top_cell", "report", "pos_rail", "neg_rail")}


class CheckError(Exception):
    """A condition under which the check cannot judge the layout."""


# Layers (GDS layer, datatype) of sky130.
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_res": (66, 13),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "capm2": (97, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}

# Text layers of the top cell and the conductor each one attaches to (label purpose 5, pin 16,
# drawing 20 of each conductor layer; tap label 65/5, diff label 65/6 as in the kit's deck).
TEXT_CONDUCTOR = {(65, 5): "tap", (65, 6): "sd", (65, 44): "tap", (65, 20): "sd"}
for _name, _ld in (("polyc", 66), ("li1", 67), ("met1", 68), ("met2", 69), ("met3c", 70),
                   ("met4c", 71), ("met5", 72)):
    for _dt in (5, 16, 20):
        TEXT_CONDUCTOR[(_ld, _dt)] = _name

# Conductor layers in the order a piece's location is taken from (highest metal first).
LOCATION_ORDER = ["met5", "capm2", "met4c", "capm", "met3c", "met2", "met1", "li1", "polyc",
                  "tap", "sd", "via4", "via3", "via2", "via", "mcon", "licon"]


def um(v, dbu):
    return "%.3f" % (v * dbu)


def fmt_point(x, y, dbu):
    return "%s,%s" % (um(x, dbu), um(y, dbu))


def inner_point(poly):
    """A point strictly inside a polygon (dbu, floats): the vertex mean of one convex piece."""
    pieces = poly.decompose_convex(db.Polygon.PO_any)
    pieces = sorted(pieces, key=lambda p: (p.bbox().bottom, p.bbox().left))
    pts = list(pieces[0].each_point())
    return (sum(p.x for p in pts) / len(pts), sum(p.y for p in pts) / len(pts))


def region_location(region):
    """An inner point of the lowest-leftmost polygon of a flat region (dbu floats)."""
    polys = sorted(region.merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    return inner_point(polys[0])


# The well each transistor kind must sit in.
WELL_OF = {"nfet": "substrate", "pfet": "nwell"}


def loop_kind_of(rp, nwell, nsdm, psdm):
    """The kind of a closed tap loop (a region): ptap (all under psdm, outside nwell), ntap (all
    under nsdm, inside nwell), or <implant>_<well> for any other: implant psdm, nsdm, none or
    mixed; well substrate, nwell or mixed."""
    if (rp - psdm).is_empty() and (rp & nsdm).is_empty():
        implant = "psdm"
    elif (rp - nsdm).is_empty() and (rp & psdm).is_empty():
        implant = "nsdm"
    elif (rp & nsdm).is_empty() and (rp & psdm).is_empty():
        implant = "none"
    else:
        implant = "mixed"
    if (rp & nwell).is_empty():
        where = "substrate"
    elif (rp - nwell).is_empty():
        where = "nwell"
    else:
        where = "mixed"
    kind = implant + "_" + where
    return {"psdm_substrate": "ptap", "nsdm_nwell": "ntap"}.get(kind, kind)


class UnionFind(object):
    def __init__(self):
        self.parent = {}

    def find(self, a):
        self.parent.setdefault(a, a)
        root = a
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[a] != root:
            self.parent[a], a = root, self.parent[a]
        return root

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[max(ra, rb, key=str)] = min(ra, rb, key=str)


def arg(name, default=None):
    v = _RD.get(name)
    if v is None or str(v).strip() == "":
        if default is None:
            raise CheckError("missing -rd %s=..." % name)
        return default
    return str(v).strip()


def no_space(value, what):
    if any(c.isspace() for c in value):
        raise CheckError("%s '%s' contains whitespace and cannot be one report field" % (what, value))
    return value


def judge(input_path, top_name, pos_rail, neg_rail):
    """Runs both checks; returns the report's lines (without 'end')."""
    if not os.path.isfile(input_path):
        raise CheckError("missing file %s" % input_path)
    if os.path.getsize(input_path) == 0:
        raise CheckError("empty file %s" % input_path)
    ly = db.Layout()
    try:
        ly.read(input_path)
    except Exception as e:
        raise CheckError("cannot read %s as a layout: %s" % (input_path, e))
    top = ly.cell(top_name)
    if top is None:
        raise CheckError("no cell %s in %s" % (top_name, input_path))
    dbu = ly.dbu

    # ---- before flattening: the top cell's own texts, the top-level instances, the cells
    # holding each poly shape
    texts = []
    for li in ly.layer_indices():
        info = ly.get_info(li)
        for s in top.shapes(li).each(db.Shapes.STexts):
            name = s.text_string.strip() or "?"
            name = "_".join(name.split())
            texts.append((name, (info.layer, info.datatype), s.text.x, s.text.y))
    if not texts:
        raise CheckError("cell %s has no top-level label (pin text)" % top_name)

    insts = []
    for inst in top.each_inst():
        cell = inst.cell
        for t in inst.cell_inst.each_cplx_trans():
            insts.append([cell.name, cell.bbox().transformed(t)])
    ordinal = {}
    for cname in sorted(set(i[0] for i in insts)):
        same = sorted([i for i in insts if i[0] == cname], key=lambda i: (i[1].left, i[1].bottom))
        for k, i in enumerate(same):
            i.append(k)

    poly_li = ly.layer(*L["poly"])
    poly_shapes = []
    it = top.begin_shapes_rec(poly_li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_polygon() or sh.is_box() or sh.is_path():
            p = sh.polygon.transformed(it.trans())
            poly_shapes.append((p.bbox(), p, ly.cell(it.cell_index()).name, len(it.path())))
        it.next()

    # ---- flatten (this layout is the in-memory copy read above)
    top.flatten(True)

    def flat(key):
        return db.Region(top.shapes(ly.layer(*L[key])))

    # ---- check 1: conductor-only connectivity
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    R = {}
    for key in ("diff", "tap", "poly", "poly_res", "licon", "li1", "mcon", "met1", "via", "met2",
                "via2", "met3", "via3", "met4", "via4", "met5", "capm", "capm2"):
        R[key] = l2n.make_layer(ly.layer(*L[key]), key)
    R["sd"] = R["diff"] - R["poly"]
    R["polyc"] = R["poly"] - R["poly_res"]
    R["met3c"] = R["met3"] - R["capm"]
    R["met4c"] = R["met4"] - R["capm2"]
    for key in ("sd", "polyc", "met3c", "met4c"):
        l2n.register(R[key], key)
    conductors = ["sd", "tap", "polyc", "licon", "li1", "mcon", "met1", "via", "met2", "via2",
                  "met3c", "via3", "met4c", "capm", "via4", "met5", "capm2"]
    for key in conductors:
        l2n.connect(R[key])
    for a, b in (("sd", "licon"), ("tap", "licon"), ("polyc", "licon"), ("licon", "li1"),
                 ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
                 ("met2", "via2"), ("via2", "met3c"), ("met3c", "via3"), ("via3", "met4c"),
                 ("via3", "capm"), ("met4c", "via4"), ("via4", "met5"), ("via4", "capm2")):
        l2n.connect(R[a], R[b])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top.name)
    if circ is None:
        raise CheckError("netlist extraction gave no circuit for %s" % top_name)
    nets = list(circ.each_net())

    # per net: bounding box, location of one shape, its tap shapes
    info = {}
    for net in nets:
        bbox = db.Box()
        loc = None
        taps = None
        for key in LOCATION_ORDER:
            reg = l2n.shapes_of_net(net, R[key], True)
            if reg.is_empty():
                continue
            bbox += reg.bbox()
            if loc is None:
                loc = region_location(reg)
            if key == "tap":
                taps = reg
        if loc is None:
            continue
        info[net.cluster_id] = {"bbox": bbox, "loc": loc, "taps": taps}
    order = sorted(info, key=lambda c: (info[c]["bbox"].left, info[c]["bbox"].bottom,
                                        info[c]["bbox"].right, info[c]["bbox"].top, c))
    net_id = {}
    for k, c in enumerate(order):
        net_id[c] = "n%d" % (k + 1)

    def probe(key, x, y):
        """Conductor net id at a point (dbu) on a conductor layer, or None."""
        n = l2n.probe_net(R[key], db.DPoint(x * dbu, y * dbu))
        if n is None:
            return None
        return net_id.get(n.cluster_id)

    # labels
    labels = []
    for name, ld, x, y in sorted(texts, key=lambda t: (t[0], t[2], t[3], t[1])):
        key = TEXT_CONDUCTOR.get(ld)
        net = probe(key, x, y) if key else None
        labels.append((name, ld, x, y, net))
    pin_nets = {}
    for name, ld, x, y, net in labels:
        pin_nets.setdefault(name, set())
        if net is not None:
            pin_nets[name].add(net)
    names_of_net = {}
    for name, ld, x, y, net in labels:
        if net is not None:
            names_of_net.setdefault(net, set()).add(name)

    # ---- the well-joined view: union of conductor nets, nwell components and the substrate
    nwell = flat("nwell").merged()
    nsdm = flat("nsdm").merged()
    psdm = flat("psdm").merged()
    wells = list(nwell.each())
    well_index = {}
    for k, p in enumerate(wells):
        well_index[p] = k
    uf = UnionFind()
    for c in order:
        nid = net_id[c]
        uf.find(nid)
        taps = info[c]["taps"]
        if taps is None:
            continue
        if not ((taps & psdm) - nwell).is_empty():
            uf.union(nid, "~substrate")
        ntap = taps & nsdm & nwell
        if not ntap.is_empty():
            for p in nwell.interacting(ntap).each():
                if p not in well_index:
                    raise CheckError("internal: an nwell polygon was not found in the merged nwell")
                uf.union(nid, "~well%d" % well_index[p])
    groups = {}
    for c in order:
        nid = net_id[c]
        groups.setdefault(uf.find(nid), []).append(nid)
    joined = [sorted(g, key=lambda n: int(n[1:])) for g in groups.values() if len(g) > 1]
    joined.sort(key=lambda g: int(g[0][1:]))
    loc_of = dict((net_id[c], info[c]["loc"]) for c in order)

    # ---- check 2: transistors and their guard rings
    diff_m = flat("diff").merged()
    poly_all = flat("poly")
    gates = (poly_all & diff_m).merged()
    if gates.is_empty():
        raise CheckError("no transistor (poly over diff) in %s" % top_name)
    tap_m = flat("tap").merged()
    loops = []
    for p in tap_m.each():
        if p.holes() == 0:
            continue
        rp = db.Region(p)
        kind = loop_kind_of(rp, nwell, nsdm, psdm)
        holes = [db.Polygon(list(p.each_point_hole(h))) for h in range(p.holes())]
        loops.append((p, p.bbox(), kind, holes))
    margin = int(round(1.0 / dbu))
    rail_nets = {}
    for role, rail in (("pfet", pos_rail), ("nfet", neg_rail)):
        rail_nets[role] = pin_nets.get(rail, set())

    devices = []
    for g in gates.each():
        gb = g.bbox()
        gx, gy = (gb.left + gb.right) / 2.0, (gb.bottom + gb.top) / 2.0
        px, py = inner_point(g)
        rg = db.Region(g)
        under_n, under_p = not (rg & nsdm).is_empty(), not (rg & psdm).is_empty()
        if under_n == under_p:
            raise CheckError("gate at %s lies under %s: neither an nfet nor a pfet"
                             % (fmt_point(gx, gy, dbu), "both nsdm and psdm" if under_n else "no nsdm or psdm"))
        kind = "pfet" if under_p else "nfet"
        well = "substrate" if (rg & nwell).is_empty() else "nwell"
        if not rail_nets[kind]:
            rail = pos_rail if kind == "pfet" else neg_rail
            raise CheckError("no top-level label %s on a conductor: the %s at %s cannot be judged"
                             % (rail, kind, fmt_point(gx, gy, dbu)))
        comp = list(diff_m.interacting(rg).each())
        if len(comp) != 1:
            raise CheckError("gate at %s lies in %d diffusion components" % (fmt_point(gx, gy, dbu), len(comp)))
        comp = comp[0]
        cb = comp.bbox()
        rcomp = db.Region(comp)
        # closed loops enclosing the diffusion, innermost first
        enclosing = []
        for p, pb, lkind, holes in loops:
            if not pb.contains(cb.p1) or not pb.contains(cb.p2):
                continue
            for h in holes:
                hb = h.bbox()
                if hb.contains(cb.p1) and hb.contains(cb.p2) and (rcomp - db.Region(h)).is_empty():
                    enclosing.append((h.area(), p, lkind))
                    break
        enclosing.sort(key=lambda e: e[0])
        want = "ntap" if kind == "pfet" else "ptap"
        ring_poly = None
        right = [e for e in enclosing if e[2] == want]
        if right:
            ring, ring_poly = "closed", right[0][1]
        elif enclosing:
            ring, ring_poly = "wrong", enclosing[0][1]
        else:
            window = db.Region(cb.enlarged(margin, margin))
            near = tap_m & window
            if not near.is_empty() and near.bbox().contains(cb.p1) and near.bbox().contains(cb.p2):
                ring = "open"
                best = None
                for p in tap_m.interacting(window).each():
                    a = (db.Region(p) & window).area()
                    if best is None or a > best[0]:
                        best = (a, p)
                ring_poly = best[1]
            else:
                ring = "none"
        if ring_poly is not None:
            rx, ry = inner_point(ring_poly)
            rnet = probe("tap", rx, ry)
            tie = "tied" if rnet in rail_nets[kind] else "untied"
        else:
            rnet, tie = None, "-"
        # where it sits
        inst = "-"
        inst_cell = None
        for cname, ib, k in sorted(insts, key=lambda i: (i[0], i[2])):
            if ib.contains(gb.p1) and ib.contains(gb.p2):
                inst, inst_cell = "%s[%d]" % (cname, k), cname
                break
        dev_cell = "-"
        best = None
        for pbx, pp, cname, depth in poly_shapes:
            if pbx.contains(db.Point(int(round(px)), int(round(py)))) and \
                    pp.inside(db.Point(int(round(px)), int(round(py)))):
                if best is None or depth > best[1]:
                    best = (cname, depth)
        if best is not None and best[0] not in (top.name, inst_cell):
            dev_cell = best[0]
        loop_kind = {"closed": want, "wrong": enclosing[0][2] if enclosing else "-"}.get(ring, "-")
        devices.append((gx, gy, kind, inst, dev_cell, well, ring, tie, rnet, loop_kind))
    devices.sort(key=lambda d: (d[0], d[1]))

    # ---- report lines
    out = ["conductors-report 2", "input %s" % no_space(input_path, "input path"),
           "top %s" % no_space(top_name, "top cell"), "conductor_nets %d" % len(order)]
    for name, ld, x, y, net in labels:
        out.append("label %s %d/%d %s %s net %s" % (name, ld[0], ld[1], um(x, dbu), um(y, dbu),
                                                   net if net is not None else "none"))
    for name in sorted(pin_nets):
        out.append("pin %s nets %d" % (name, len(pin_nets[name])))
    for k, g in enumerate(joined):
        pins = sorted(set().union(*[names_of_net.get(n, set()) for n in g]))
        at = ";".join(fmt_point(loc_of[n][0], loc_of[n][1], dbu) for n in g)
        out.append("joined g%d pieces %d pins %s at %s nets %s"
                   % (k + 1, len(g), ",".join(pins) if pins else "-", at, ",".join(g)))
    bad = 0
    for k, d in enumerate(devices):
        gx, gy, kind, inst, dev_cell, well, ring, tie, rnet, loop_kind = d
        if ring != "closed" or tie != "tied" or well != WELL_OF[kind]:
            bad += 1
        out.append("device %d %s %s %s inst %s cell %s well %s ring %s tie %s net %s loop %s"
                   % (k + 1, kind, um(gx, dbu), um(gy, dbu), inst, dev_cell, well, ring, tie,
                      rnet if rnet is not None else "-", loop_kind))
    split = sum(1 for n in pin_nets if len(pin_nets[n]) != 1)
    unlabelled = sum(1 for lab in labels if lab[4] is None)
    out.append("summary joined %d split_pins %d unlabelled %d devices %d bad_devices %d"
               % (len(joined), split, unlabelled, len(devices), bad))
    return out


def main():
    report = None
    tmp = None
    try:
        report = os.path.abspath(arg("report"))
        if os.path.lexists(report):
            os.remove(report)
        input_path = os.path.abspath(arg("input"))
        top_name = arg("top_cell")
        t0 = time.time()
        lines = judge(input_path, top_name, arg("pos_rail", "vdd"), arg("neg_rail", "vss"))
        tmp = report + ".partial%d" % os.getpid()
        with open(tmp, "w") as fh:
            fh.write("\n".join(lines) + "\nend\n")
        os.replace(tmp, report)
        sys.stdout.write("conductors: wrote %s (%.1f s): %s\n" % (report, time.time() - t0, lines[-1]))
    except Exception as e:
        for p in (tmp, report):
            if p and os.path.lexists(p):
                os.remove(p)
        kind = "" if isinstance(e, CheckError) else "%s: " % type(e).__name__
        sys.stderr.write("conductors: ERROR: %s%s\n" % (kind, e))
        sys.stderr.flush()
        sys.exit(1)


main()
