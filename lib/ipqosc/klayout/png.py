# png.py -- a picture of a built layout (KLayout Python): the GDS drawn with
# the kit's layer properties ($PDK_ROOT/sky130A/libs.tech/klayout/tech/
# sky130A.lyp), every hierarchy level shown, zoomed to fit, written as PNG.
#
# Usage:  klayout -b -r png.py -rd gds=F -rd out=PNG -rd lyp=LYP ?-rd width=W -rd height=H?
#    or:  python3 png.py F PNG LYP ?W H?        (with klayout.lay)
# The picture's height follows the layout's aspect ratio when only the width
# is given (default width 1800 pixels).
import sys

try:
    import klayout.lay as lay
    import klayout.db as db
except ImportError:  # running inside klayout -b -r
    import pya as lay
    import pya as db


def picture(gds, out, lyp, width=1800, height=0):
    ly = db.Layout()
    ly.read(gds)
    box = ly.top_cell().dbbox()
    if box.empty():
        raise SystemExit("png.py: %s holds no shapes" % gds)
    width = int(width)
    height = int(height) or max(100, int(width * box.height() / box.width() * 1.1))
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, width, height)


if all(k in globals() for k in ("gds", "out", "lyp")):
    picture(gds, out, lyp, globals().get("width", 1800), globals().get("height", 0))  # noqa: F821
elif len(sys.argv) >= 4:
    picture(*sys.argv[1:])
else:
    raise SystemExit("usage: png.py GDS PNG LYP ?WIDTH HEIGHT?")
