# tap_gap.py -- measure the gaps in the tap layer (65/44) of a guard-ring
# fixture, so guard.test can prove that a ring was cut by exactly one grid
# step. Prints one line per tap-to-tap edge pair closer than 0.27 um
# (difftap.3): "GAP <distance um>", then "END".
# Usage: klayout -b -r tap_gap.py -rd gds=F -rd top=CELL
import pya as db

ly = db.Layout()
ly.read(gds)                       # noqa: F821 (set by -rd)
cell = ly.cell(top)                # noqa: F821
li = ly.find_layer(65, 44)
r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
r.merge()
for ep in r.space_check(int(round(0.27 / ly.dbu))).each():
    print("GAP %.3f" % (ep.distance() * ly.dbu))
print("END")
