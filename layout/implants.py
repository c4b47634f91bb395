import argparse
import pathlib
import sys

import klayout.db as db

from column import LAYERS

ENCLOSURE = 0.125
RULES = (("nsd.5a", "nsdm"), ("psd.5a", "psdm"))


# signoff's DRC does not report these two rules. butting edges get no exception, as the
# column draws none. the layer map comes from the layout script, the rule value does not
def errors(path):
    """{rule: [(x, y), ...]} where an implant encloses a diffusion or tap that it touches by less
    than 0.125 um, corners measured straight"""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]

    def region(layer):
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
        shapes.merge()
        return shapes

    active = (region(LAYERS["diff"]) + region(LAYERS["tap"])).merged()
    found = {}
    for rule, name in RULES:
        implant = region(LAYERS[name])
        inside = active.interacting(implant) & implant
        pairs = implant.enclosing_check(inside, round(ENCLOSURE / layout.dbu), False,
                                        db.Metrics.Euclidian)
        found[rule] = sorted(
            (round(centre.x, 3), round(centre.y, 3))
            for centre in (pair.bbox().to_dtype(layout.dbu).center() for pair in pairs.each()))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args()
    path = pathlib.Path(args.gds)
    if not path.is_file():
        print(f"implants: no layout {path}")
        return 1
    try:
        found = errors(path)
    except (RuntimeError, ValueError) as error:
        print(f"implants: {path} cannot be read: {error}")
        return 1
    names = dict(RULES)
    for rule, places in found.items():
        text = f"implants: {rule}: {len(places)} of 'min. enclosure of diffusion or tap by " \
               f"{names[rule]}: {ENCLOSURE} um'"
        if places:
            text += " at " + ", ".join(f"({x}, {y})" for x, y in places[:3])
            if len(places) > 3:
                text += f" and {len(places) - 3} more"
        print(text)
    return 1 if any(found.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
