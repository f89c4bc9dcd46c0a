"""Net labels of the top cell"""

import argparse
import sys

from rioloop.blocks import BlockError, facts
from rioloop.layout import gds

# Metal drawing layers and their text layers (datatype 25) in SG13G2
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
TEXT_DATATYPE = 25


class LabelError(ValueError):
    pass


def labels(path, top=None):
    """{net name: [metal names]} of the texts in the top cell that sit on a shape of their own metal."""
    import klayout.db as db

    layout, cell = gds.read(path, top, LabelError)
    found = {}
    for metal, (number, datatype) in METALS.items():
        text_layer = layout.find_layer(number, TEXT_DATATYPE)
        drawn_layer = layout.find_layer(number, datatype)
        if text_layer is None:
            continue
        drawn = db.Region(cell.begin_shapes_rec(drawn_layer)) if drawn_layer is not None else db.Region()
        for shape in cell.shapes(text_layer).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not (probe & drawn).is_empty():
                found.setdefault(shape.text.string, []).append(metal)
    return found


def check(path, names, top=None):
    """The names that have no label on metal in the top cell."""
    found = labels(path, top)
    return [name for name in names if name not in found]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rioloop.checks.labels", description="check the net labels of the top cell")
    parser.add_argument("gds")
    parser.add_argument("--block", required=True, help="the block, a package of rioloop.blocks, whose pins and "
                        "probed nets must be labelled")
    parser.add_argument("--top", help="the top cell; default the block's name")
    args = parser.parse_args(argv)
    try:
        block = facts(args.block)
        top = args.top or block.NAME
        missing = check(args.gds, block.PINS + block.PROBED, top)
    except (LabelError, BlockError) as error:
        print(f"rioloop.checks.labels: {error}", file=sys.stderr)
        return 1
    if missing:
        print(f"FAIL labels: no label on metal in {top} for {', '.join(missing)}")
        return 1
    print(f"pass labels: {len(block.PINS)} pins and {len(block.PROBED)} probed nets are labelled on metal in {top}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
