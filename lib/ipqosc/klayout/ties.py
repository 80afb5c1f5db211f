# ties.py -- well and substrate tie check on a GDS (KLayout Python).
#
# Rule checked (on the flattened top cell, layers from the kit's
# $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp, the same numbers as
# guard_ring.py):
#   n-tap  = tap AND nsdm AND nwell                     (65/44, 93/44, 64/20)
#   p-tap  = (tap AND psdm) NOT nwell                   (65/44, 94/20)
#   other tap = tap NOT n-tap NOT p-tap (neither kind: always an offender)
#   n-body = (nwell OR dnwell), merged: each polygon is one n-well; a deep
#            n-well (64/18) and the n-well ring over it are one body
#   p-body = (cell extent NOT nwell), merged; a polygon inside dnwell is an
#            isolated p-well (its own body), every other polygon is part of
#            the one substrate (joined as a global net: the bulk below an
#            n-well still joins them)
# Connectivity (KLayout LayoutToNetlist, flat):
#   n-tap - its n-body; p-tap - its isolated p-well or the substrate;
#   tap, diff NOT poly, poly NOT poly.res (66/13: a resistor's body joins
#   nothing) - licon - li - mcon - met1 - via - met2 - via2
#   - met3 - via3 - met4 - via4 - met5, where a via3 over capm (89/44, MiM
#   top plate) joins capm to met4, not met3 (likewise via4 over cap2m 97/44).
#   Pins: texts of the TOP cell on the label/pin layers of li, met1..met5
#   (67/5 67/16, 68/5 68/16, 69/5 69/16, 70/5 70/16, 71/5 71/16, 72/5
#   72/16), each naming the conductor under its point. Labels of subcells
#   name nothing: a tie must reach a pin of the cell being checked.
# Verdicts:
#   (a) every n-body and every isolated p-well holds at least one tap of its
#       kind, and so does the substrate when the cell has any;
#   (b) every tap's net reaches a labelled pin (else "floating tie");
#   (c) every tap is declared (file ties=: lines "net x y", um, a point on
#       the tap and the net it must reach) and its net reaches exactly the
#       declared pin name (else "wrong net" / "undeclared tie"); a
#       declaration on no tap is an offender too.
#
# Usage:  klayout -b -r ties.py -rd gds=F -rd top=CELL -rd ties=DECL -rd out=REPORT
#    or:  python3 ties.py F CELL DECL REPORT        (with klayout.db)
# Report (tab-separated, one record a line, last line END):
#   TAPS   <total> <n-tap> <p-tap> <other>
#   WELLS  <total> <n-body> <isolated p-well> <substrate 0|1>
#   PIN    <name> <x_um> <y_um> <net id|->
#   WELL   <ok|bad> <kind> <x1> <y1> <x2> <y2> <taps>
#   TAP    <ok|bad> <kind> <x_um> <y_um> <well> <pins|-> <declared|->
#          (kind: n-tap, p-tap, or for a tap of neither kind P+ tap, N+ tap
#          or "tap without nsdm/psdm")
#   OFFENDER <description>
#   END
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import db, LAYERS, region, write_report, main  # noqa: E402

# conductor -> its text layers (label purpose 5, pin purpose 16)
LABELS = {
    "li": ((67, 5), (67, 16)), "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)), "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)), "met5": ((72, 5), (72, 16)),
}


def top_texts(ly, top, ln, dt):
    """(string, x, y) of the texts in the top cell itself on one layer."""
    li = ly.find_layer(ln, dt)
    out = []
    if li is None:
        return out
    for sh in top.shapes(li).each():
        if sh.is_text():
            t = sh.text
            out.append((t.string, t.x, t.y))
    return out


def inner_point(p):
    """A point strictly inside polygon p (centre of its lowest-leftmost
    trapezoid), so a ring is named by a point on the ring, not its hole."""
    best = None
    for t in p.decompose_trapezoids():
        b = t.bbox()
        k = (b.bottom, b.left)
        if best is None or k < best[0]:
            best = (k, b.center())
    return best[1] if best else p.bbox().center()


def read_decl(path, um):
    """Declared ties: list of (net, Point in dbu, x_um, y_um)."""
    out = []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            w = s.split()
            if len(w) != 3:
                raise ValueError("%s:%d: expected 'net x y', got '%s'" % (path, n, s))
            x, y = float(w[1]), float(w[2])
            out.append((w[0], db.Point(int(round(x / um)), int(round(y / um))), x, y))
    return out


def fmt_box(b, um):
    return "(%.3f, %.3f)-(%.3f, %.3f)" % (b.left * um, b.bottom * um, b.right * um, b.top * um)


def check(gds, top_name, decl_file, out):
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(top_name)
    if top is None:
        sys.stderr.write("ERROR: ties: cell %s not in %s\n" % (top_name, gds))
        raise SystemExit(1)
    um = ly.dbu
    decls = read_decl(decl_file, um)
    L = {k: region(ly, top, k) for k in LAYERS}
    nwell, dnwell = L["nwell"], L["dnwell"]

    # ---- taps and bodies -------------------------------------------------
    tap = L["tap"]
    ntap = tap & L["nsdm"] & nwell
    ptap = (tap & L["psdm"]) - nwell
    otap = tap - ntap - ptap
    for r in (ntap, ptap, otap):
        r.merge()
    nbody = nwell + dnwell
    nbody.merge()
    ext = db.Region(top.bbox())
    pbody = ext - nwell
    pbody.merge()
    ipw = pbody.inside(dnwell)
    sub = pbody - ipw

    # ---- connectivity ----------------------------------------------------
    sd = L["diff"] - L["poly"]
    # a poly resistor's body (poly.res 66/13 over the poly) conducts nothing
    # here: its two heads are two nets (res_xhigh_po of the amplitude control)
    poly = L["poly"] - L["polyres"]
    via3_cap = L["via3"] & L["capm"]
    via3_m3 = L["via3"] - L["capm"]
    via4_cap = L["via4"] & L["cap2m"]
    via4_m4 = L["via4"] - L["cap2m"]
    l2n = db.LayoutToNetlist(top_name, um)
    regs = {"ntap": ntap, "ptap": ptap, "otap": otap, "nbody": nbody,
            "ipw": ipw, "sub": sub, "sd": sd, "poly": poly,
            "licon": L["licon"], "li": L["li"], "mcon": L["mcon"],
            "met1": L["met1"], "via": L["via"], "met2": L["met2"],
            "via2": L["via2"], "met3": L["met3"], "via3_m3": via3_m3,
            "via3_cap": via3_cap, "capm": L["capm"], "met4": L["met4"],
            "via4_m4": via4_m4, "via4_cap": via4_cap, "cap2m": L["cap2m"],
            "met5": L["met5"]}
    for k, r in regs.items():
        l2n.register(r, k)
        l2n.connect(r)
    pairs = [("ntap", "nbody"), ("ptap", "ipw"), ("ptap", "sub"),
             ("ntap", "licon"), ("ptap", "licon"), ("otap", "licon"),
             ("sd", "licon"), ("poly", "licon"), ("licon", "li"),
             ("li", "mcon"), ("mcon", "met1"), ("met1", "via"),
             ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
             ("met3", "via3_m3"), ("via3_m3", "met4"),
             ("capm", "via3_cap"), ("via3_cap", "met4"),
             ("met4", "via4_m4"), ("via4_m4", "met5"),
             ("cap2m", "via4_cap"), ("via4_cap", "met5")]
    for a, b in pairs:
        l2n.connect(regs[a], regs[b])
    l2n.connect_global(sub, "SUBSTRATE")
    l2n.extract_netlist()

    def net_id(reg, pt):
        n = l2n.probe_net(reg, pt)
        return None if n is None else n.cluster_id

    # ---- pins (labels of the top cell) -------------------------------------
    pins = []          # (name, x, y, id)
    names = {}         # net id -> set of pin names
    for cond, tls in LABELS.items():
        for ln, dt in tls:
            for s, x, y in top_texts(ly, top, ln, dt):
                nid = net_id(regs[cond], db.Point(x, y))
                pins.append((s, x * um, y * um, nid))
                if nid is not None:
                    names.setdefault(nid, set()).add(s)

    # ---- wells -------------------------------------------------------------
    wells = []         # [kind, tap type, region, bbox, [tap indices]]
    for p in nbody.each():
        rp = db.Region(p)
        kind = "deep n-well with its n-well ring" if rp.interacting(dnwell).count() else "n-well"
        wells.append([kind, "n-tap", rp, p.bbox(), []])
    for p in ipw.each():
        wells.append(["isolated p-well (in deep n-well)", "p-tap", db.Region(p), p.bbox(), []])
    if not sub.is_empty():
        wells.append(["substrate", "p-tap", sub, sub.bbox(), []])

    # ---- taps --------------------------------------------------------------
    taps = []          # dict per tap
    for kind, reg in (("n-tap", ntap), ("p-tap", ptap), ("other tap", otap)):
        for p in reg.each():
            rp = db.Region(p)
            well = None
            k = kind
            if kind != "other tap":
                for wi, w in enumerate(wells):
                    if w[1] == kind and not (w[2] & rp).is_empty():
                        well = wi
                        w[4].append(len(taps))
                        break
            else:
                # named by its implant; its well only for the message
                k = ("P+ tap" if not (rp & L["psdm"]).is_empty() else
                     "N+ tap" if not (rp & L["nsdm"]).is_empty() else
                     "tap without nsdm/psdm")
                for wi, w in enumerate(wells):
                    if not (w[2] & rp).is_empty():
                        well = wi
                        break
            pt = inner_point(p)
            taps.append({"kind": k, "other": kind == "other tap", "poly": p, "pt": pt, "well": well,
                         "net": net_id(reg, pt), "decl": []})

    # ---- declarations ------------------------------------------------------
    offenders = []
    for net, pt, x, y in decls:
        hit = None
        for i, t in enumerate(taps):
            if t["poly"].bbox().contains(pt) and t["poly"].inside(pt):
                hit = i
                break
        if hit is None:
            offenders.append("declared tie %s at (%.3f, %.3f) um lies on no tap" % (net, x, y))
        else:
            taps[hit]["decl"].append((net, x, y))

    def where(t):
        if t["decl"]:
            x, y = t["decl"][0][1], t["decl"][0][2]
        else:
            x, y = t["pt"].x * um, t["pt"].y * um
        return x, y

    def well_s(t):
        if t["well"] is None:
            return "no well"
        w = wells[t["well"]]
        if w[0] == "substrate":
            return "the substrate"
        return "%s %s" % (w[0], fmt_box(w[3], um))

    recs_tap = []
    for t in taps:
        x, y = where(t)
        got = sorted(names.get(t["net"], set())) if t["net"] is not None else []
        exp = sorted(set(d[0] for d in t["decl"]))
        head = "%s at (%.3f, %.3f) um (spans %s) in %s" % (
            t["kind"], x, y, fmt_box(t["poly"].bbox(), um), well_s(t))
        bad = None
        if t["other"]:
            bad = "not a tie: %s is neither an N+ tap in an n-well nor a P+ tap outside n-wells" % head
        elif len(exp) > 1:
            bad = "tie declared twice: %s declared %s" % (head, ", ".join(exp))
        elif not got:
            bad = "floating tie: %s reaches no pin, expected %s" % (
                head, exp[0] if exp else "(undeclared)")
        elif not exp:
            bad = "undeclared tie: %s reaches %s, but the cell declares no net for it" % (
                head, ", ".join(got))
        elif got != exp:
            bad = "wrong net: %s reaches %s, expected %s" % (head, ", ".join(got), exp[0])
        if bad:
            offenders.append(bad)
        recs_tap.append((t["kind"], x, y, well_s(t), ",".join(got) or "-",
                         ",".join(exp) or "-", "bad" if bad else "ok"))

    recs_well = []
    for w in wells:
        kind, tk, _, bb, tl = w
        if not tl:
            if kind == "substrate":
                offenders.append("substrate of %s holds no p-tap: the substrate is not tied" % top_name)
            else:
                offenders.append("%s %s holds no %s: the well floats" % (kind, fmt_box(bb, um), tk))
        recs_well.append(("ok" if tl else "bad", kind, bb, len(tl)))

    nn, npw = nbody.count(), ipw.count()
    lines = ["TAPS\t%d\t%d\t%d\t%d" % (len(taps), ntap.count(), ptap.count(), otap.count()),
             "WELLS\t%d\t%d\t%d\t%d" % (len(wells), nn, npw, 0 if sub.is_empty() else 1)]
    for s, x, y, nid in pins:
        lines.append("PIN\t%s\t%.3f\t%.3f\t%s" % (s, x, y, "-" if nid is None else nid))
    for st, kind, bb, n in recs_well:
        lines.append("WELL\t%s\t%s\t%.3f\t%.3f\t%.3f\t%.3f\t%d" % (
            st, kind, bb.left * um, bb.bottom * um, bb.right * um, bb.top * um, n))
    for kind, x, y, w, got, exp, st in recs_tap:
        lines.append("TAP\t%s\t%s\t%.3f\t%.3f\t%s\t%s\t%s" % (st, kind, x, y, w, got, exp))
    return write_report(out, lines, offenders)


main(check, ('gds', 'top', 'ties', 'out'), globals())
