"""The routed layout of the logic as a PNG, drawn by the klayout module from the flow's GDS."""

import argparse
import sys
from pathlib import Path

WIDTH, HEIGHT = 900, 900
OVERSAMPLING = 1


def render(gds, out, layers=None, width=WIDTH, height=HEIGHT):
    import klayout.db as db
    import klayout.lay as lay

    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise FileNotFoundError("missing %s" % gds)
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError("%s has %d top cells, one wanted" % (gds, len(tops)))
    if tops[0].bbox().empty():
        raise ValueError("%s: the top cell %s is empty" % (gds, tops[0].name))

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if layers is not None:
        if not Path(layers).is_file():
            raise FileNotFoundError("missing %s" % layers)
        view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 0, OVERSAMPLING, 0, db.DBox(), False)
    box = tops[0].dbbox()
    print("layout: %s, top cell %s, %.1f by %.1f um, wrote %s (%d bytes)"
          % (gds, tops[0].name, box.width(), box.height(), out, out.stat().st_size))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--layers", help="klayout layer properties (.lyp)")
    options = parser.parse_args(argv)
    try:
        render(options.gds, options.out, options.layers)
    except (FileNotFoundError, ValueError) as error:
        sys.exit("layout: %s" % error)


if __name__ == "__main__":
    main()
