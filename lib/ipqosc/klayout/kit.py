# kit.py -- what the KLayout layout checks of ipqosc share: the sky130 GDS
# layer numbers (layer, datatype) of $PDK_ROOT/sky130A/libs.tech/klayout/
# tech/sky130A.lyp, flattened layer regions, the report writer (tab-separated
# records, OFFENDER lines, last line END so a cut-short report is never read
# as a pass) and the entry point for `klayout -b -r script -rd k=v` or a
# plain Python command line.
import sys

try:
    import klayout.db as db
except ImportError:  # running inside klayout -b -r
    import pya as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "nwell": (64, 20),
    "dnwell": (64, 18), "nsdm": (93, 44), "psdm": (94, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "cap2m": (97, 44),
}


def region(ly, top, name):
    """Flattened, merged region of one kit layer (empty if absent)."""
    ln, dt = LAYERS[name]
    li = ly.find_layer(ln, dt)
    if li is None:
        return db.Region()
    r = db.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


def write_report(out, lines, offenders):
    """Write the records, one OFFENDER line each, then END."""
    lines = list(lines) + ["OFFENDER\t" + o.replace("\t", " ") for o in offenders]
    lines.append("END")
    with open(out, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return offenders


def main(check, names, g):
    """Call check with the -rd variables names (klayout -b -r) or argv."""
    if all(k in g for k in names):
        check(*[g[k] for k in names])
    elif len(sys.argv) == len(names) + 1:
        check(*sys.argv[1:])
    else:
        raise SystemExit("usage: %s %s" % (sys.argv[0], " ".join(n.upper() for n in names)))
