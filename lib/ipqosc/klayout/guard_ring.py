# guard_ring.py -- guard-ring layout check on a GDS (KLayout Python).
#
# Rule checked (on the flattened top cell, layers from the kit's
# $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp):
#   gate      = poly AND diff                    (66/20 AND 65/20)
#   nfet gate = gate inside nsdm, outside nwell  (93/44, 64/20)
#   pfet gate = gate inside psdm, inside nwell   (94/20, 64/20)
#   p-tap     = tap AND psdm NOT nwell           (65/44, 94/20)
#   n-tap     = tap AND nsdm AND nwell           (65/44, 93/44)
#   p-body    = (extent NOT nwell), merged; each polygon is one p-well
#               (an isolated p-well in deep n-well 64/18 is its own polygon,
#               cut off by the nwell ring that bounds the dnwell)
#   n-body    = nwell, merged; each polygon is one n-well
# A ring is a merged tap polygon with a hole; a ring with a gap has no hole,
# so it is not closed. An nfet gate passes iff it lies wholly inside a hole
# of a p-tap ring that sits in the same p-body polygon as the gate; a pfet
# gate likewise with an n-tap ring in the same n-well. A gate of neither kind
# (poly over diff with another implant/well combination) fails.
# A gap of one grid step (0.005 um = 5 database units) in a ring's tap
# leaves it without a hole: regions are merged exactly (touching shapes
# join, shapes 1 dbu apart do not; no sizing), so such a ring is open.
# A failing nfet (pfet) whose innermost closed tap ring of either implant
# (tap AND nsdm / tap AND psdm, any well) is N+ (P+) while its own p-well
# (n-well) holds no tap of the right kind is also told that its ring is of
# the wrong tap type (not for an nfet in deep n-well, whose well's N+ ring
# is meant to surround its own p-tap ring; not for a device whose own ring
# is merely open: its well still holds that ring's tap).
# Devices are named by the GDS property 61 that Magic writes on each SREF
# (the instance name, e.g. XM1), joined over the hierarchy with "/";
# otherwise by kind and gate centre.
#
# Usage:  klayout -b -r guard_ring.py -rd gds=F -rd top=CELL -rd out=REPORT
#    or:  python3 guard_ring.py F CELL REPORT        (with klayout.db)
# Report (tab-separated, one record a line, last line END):
#   GATES  <total> <nfet> <pfet> <other>
#   RINGS  <p-tap closed> <p-tap open> <n-tap closed> <n-tap open>
#   GATE   <ok|bad> <kind> <name|-> <cell> <x_um> <y_um>
#   OFFENDER <description>
#   END
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import db, LAYERS, region, write_report, main  # noqa: E402

NAME_PROP = 61  # GDS property attribute holding Magic's instance name


def holes(rings):
    """Region made of the holes of every polygon in rings (closed rings only
    have holes)."""
    out = db.Region()
    for p in rings.each_merged():
        for h in range(p.holes()):
            out.insert(db.Polygon(list(p.each_point_hole(h))))
    return out


def closed_open(rings):
    """(closed, open) counts: a ring polygon with a hole is closed."""
    c = o = 0
    for p in rings.each_merged():
        if p.holes() > 0:
            c += 1
        else:
            o += 1
    return c, o


def hole_list(rings):
    """[(hole polygon, area)] of every closed ring (merged polygon with a
    hole) of rings."""
    out = []
    for p in rings.each_merged():
        for h in range(p.holes()):
            hp = db.Polygon(list(p.each_point_hole(h)))
            out.append((hp, hp.area()))
    return out


def innermost_ring(g, typed_holes):
    """Type ("P+" or "N+") of the innermost closed tap ring whose hole holds
    gate polygon g wholly, or None. typed_holes: [(type, [(hole, area)])]."""
    best = None
    rg = db.Region(g)
    for typ, lst in typed_holes:
        for h, a in lst:
            if not g.bbox().inside(h.bbox()):
                continue
            if (rg - db.Region(h)).is_empty() and (best is None or a < best[1]):
                best = (typ, a)
    return best[0] if best else None


def body_has_tap(g, bodies, taps):
    """True if the body polygon (p-well or n-well) that holds gate polygon g
    also holds some tap of taps (a ring, open or closed, or a bar)."""
    rg = db.Region(g)
    for b in bodies.each_merged():
        rb = db.Region(b)
        if not rg.inside(rb).is_empty():
            return not taps.interacting(rb).is_empty()
    return False


def passing(gates, bodies, taps):
    """Gates that sit in a hole of a tap ring lying in the same body polygon.
    Rule: for each body polygon B, ok(B) = (gates inside B) inside
    holes(taps interacting B)."""
    ok = db.Region()
    for b in bodies.each_merged():
        rb = db.Region(b)
        g = gates.inside(rb)
        if g.is_empty():
            continue
        h = holes(taps.interacting(rb))
        if not h.is_empty():
            ok += g.inside(h)
    return ok


def poly_owners(ly, top):
    """List of (bbox, region, path name, cell name) for every poly shape,
    in top coordinates, with the named-instance path that placed it."""
    ln, dt = LAYERS["poly"]
    li = ly.find_layer(ln, dt)
    out = []
    if li is None:
        return out
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_polygon() or sh.is_box() or sh.is_path():
            p = sh.polygon.transformed(it.trans())
            names = []
            for el in it.path():
                v = el.inst().property(NAME_PROP)
                if v is not None and str(v) != "":
                    names.append(str(v))
            out.append((p.bbox(), db.Region(p), "/".join(names),
                        ly.cell(it.cell_index()).name))
        it.next()
    return out


def owner(owners, g):
    """(name, cell) of the poly shape that forms gate polygon g."""
    rg = db.Region(g)
    for bb, r, name, cell in owners:
        if bb.overlaps(g.bbox()) and not (r & rg).is_empty():
            return name, cell
    return "", "?"


def check(gds, top_name, out):
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(top_name)
    if top is None:
        sys.stderr.write("ERROR: guard_ring: cell %s not in %s\n" % (top_name, gds))
        raise SystemExit(1)
    um = ly.dbu
    L = {k: region(ly, top, k) for k in ("diff", "tap", "poly", "nwell", "dnwell", "nsdm", "psdm")}
    nwell, dnwell = L["nwell"], L["dnwell"]
    gates = L["poly"] & L["diff"]
    gates.merge()
    ngates = gates.inside(L["nsdm"]).outside(nwell)
    pgates = gates.inside(L["psdm"]).inside(nwell)
    ogates = gates - ngates - pgates
    ptap = (L["tap"] & L["psdm"]) - nwell
    ntap = L["tap"] & L["nsdm"] & nwell
    ext = top.bbox().enlarged(1000, 1000)
    pbody = db.Region(ext) - nwell
    pbody.merge()
    n_ok = passing(ngates, pbody, ptap)
    p_ok = passing(pgates, nwell, ntap)
    owners = poly_owners(ly, top)
    wrong_note = {
        "nfet": "; the innermost closed tap ring around it is N+ (tap AND nsdm)"
                " and its p-well holds no P+ tap: wrong tap type for an nfet",
        "pfet": "; the innermost closed tap ring around it is P+ (tap AND psdm)"
                " and its n-well holds no N+ tap: wrong tap type for a pfet",
    }

    # closed tap rings of either implant, whatever the well: a failing gate
    # whose innermost closed ring is of the other implant is told so
    typed_holes = [("P+", hole_list(L["tap"] & L["psdm"])),
                   ("N+", hole_list(L["tap"] & L["nsdm"]))]
    wrong = {"nfet": "N+", "pfet": "P+"}
    own = {"nfet": (pbody, ptap), "pfet": (nwell, ntap)}

    recs = []      # (status, kind, name, cell, x, y, note)
    for kind, reg, ok in (("nfet", ngates, n_ok), ("pfet", pgates, p_ok),
                          ("other", ogates, db.Region())):
        for g in reg.each():
            good = not db.Region(g).inside(ok).is_empty()
            c = g.bbox().center()
            name, cell = owner(owners, g)
            if kind == "nfet" and not dnwell.is_empty() \
                    and not db.Region(g).inside(dnwell).is_empty():
                kind_s = "nfet(dnwell)"
            else:
                kind_s = kind
            # (an nfet in an isolated p-well sits inside its deep n-well's
            # N+ ring by design: no wrong-type note there)
            note = ""
            if not good and kind_s in wrong \
                    and innermost_ring(g, typed_holes) == wrong[kind_s] \
                    and not body_has_tap(g, *own[kind_s]):
                note = wrong_note[kind_s]
            recs.append(("ok" if good else "bad", kind_s, name, cell,
                         c.x * um, c.y * um, note))

    reason = {
        "nfet": "not inside a closed p-tap ring (tap AND psdm, outside nwell) in its own p-well",
        "nfet(dnwell)": "not inside a closed p-tap ring in its isolated p-well (deep n-well)",
        "pfet": "not inside a closed n-tap ring (tap AND nsdm, in nwell) in its own n-well",
        "other": "gate of unknown kind (poly over diff, neither nsdm outside nwell nor psdm in nwell)",
    }
    # One offender line per named device instance (a kit device cell, e.g.
    # XM1 -> sky130_fd_pr__nfet_01v8_*, all its failing gates); otherwise one
    # line per gate, by kind and gate centre, with the named instance path
    # and cell that hold the flattened device.
    groups = {}
    order = []
    for st, kind, name, cell, x, y, note in recs:
        if st != "bad":
            continue
        if name and cell.startswith("sky130_fd_pr__"):
            key = (kind, name, cell, None, note)
        else:
            key = (kind, name, cell, (x, y), note)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((x, y))
    offenders = []
    for key in order:
        kind, name, cell, one, note = key
        pts = groups[key]
        base = kind.split("(")[0]
        if one is None:
            at = ", ".join("(%.3f, %.3f)" % p for p in pts[:4])
            if len(pts) > 4:
                at += ", ..."
            offenders.append("%s %s (cell %s, %d gate%s at %s um): %s" % (
                base, name, cell, len(pts), "" if len(pts) == 1 else "s",
                at, reason[kind] + note))
        else:
            where = ("in %s (cell %s)" % (name, cell)) if name else ("in cell %s" % cell)
            offenders.append("%s gate at (%.3f, %.3f) um %s: %s" % (
                base, one[0], one[1], where, reason[kind] + note))

    pc, po = closed_open(ptap)
    nc, no = closed_open(ntap)
    lines = ["GATES\t%d\t%d\t%d\t%d" % (gates.count(), ngates.count(),
                                          pgates.count(), ogates.count()),
             "RINGS\t%d\t%d\t%d\t%d" % (pc, po, nc, no)]
    for st, kind, name, cell, x, y, note in recs:
        lines.append("GATE\t%s\t%s\t%s\t%s\t%.3f\t%.3f" % (
            st, kind, name or "-", cell, x, y))
    return write_report(out, lines, offenders)


main(check, ('gds', 'top', 'out'), globals())
