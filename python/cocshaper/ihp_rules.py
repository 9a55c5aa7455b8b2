"""Latch-up tie distance (LU.b) and wide-metal spacing of IHP SG13G2, measured on a GDS."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layer, datatype of the drawing layers
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# layers without which neither rule can be judged
REQUIRED = {"Activ": ACTIV, "Cont": CONT, "pSD": PSD, "Metal1": METALS["Metal1"]}

TIE_REACH_UM = 20.0


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width_um: float      # a line wider than this
    run_um: float        # over a parallel run longer than this
    space_um: float


SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.60),
] + [
    rule
    for index, layer in enumerate(["Metal2", "Metal3", "Metal4", "Metal5"], start=2)
    for rule in (SpacingRule(f"M{index}.e", layer, 0.39, 1.0, 0.24),
                 SpacingRule(f"M{index}.f", layer, 10.0, 10.0, 0.60))
] + [
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


@dataclass
class Finding:
    rule: str
    count: int
    detail: str
    places: list


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} could not be read: {error}") from error
    if cell_name:
        if not layout.has_cell(cell_name):
            raise LayoutError(f"{path} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}); name one")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return None
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def box_text(layout, box):
    scale = layout.dbu
    return f"({box.left * scale:.3f}, {box.bottom * scale:.3f}; {box.right * scale:.3f}, {box.top * scale:.3f})"


def tie_distance(layout, top):
    """LU.b: every part of N+ Activ outside NWell lies within 20 um of a contacted p+ tie outside NWell."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    cont = region(layout, top, CONT)
    nwell = region(layout, top, NWELL) or db.Region()

    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)

    # an octagon of 20 um reaches at most 20 um, so the check is never looser than the rule
    reach = ties.sized(um(layout, TIE_REACH_UM), um(layout, TIE_REACH_UM), 2)
    far = n_plus - reach
    places = [box_text(layout, polygon.bbox()) for polygon in far.each()]
    detail = f"{n_plus.area() * layout.dbu ** 2:.1f} um2 of N+ outside NWell, {ties.count()} ties"
    return Finding("LU.b", far.count(), detail, places)


def wide_spacing(layout, top, rule):
    metal = region(layout, top, METALS[rule.layer])
    if metal is None or metal.is_empty():
        return Finding(rule.name, 0, f"no {rule.layer} shapes", [])

    half = um(layout, rule.width_um / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return Finding(rule.name, 0, f"no {rule.layer} wider than {rule.width_um} um", [])

    # parallel run measured as projection, strictly above the rule's run
    pairs = metal.separation_check(
        wide, um(layout, rule.space_um), False, db.Region.Projection, None,
        um(layout, rule.run_um) + 1, None)
    places = [box_text(layout, pair.bbox()) for pair in pairs.each()]
    detail = f"{wide.count()} {rule.layer} shapes wider than {rule.width_um} um"
    return Finding(rule.name, pairs.count(), detail, places)


def check(path, cell_name=None):
    layout, top = load(path, cell_name)
    missing = [name for name, layer in REQUIRED.items()
               if (found := region(layout, top, layer)) is None or found.is_empty()]
    if missing:
        raise LayoutError(f"{path}: layer(s) {', '.join(missing)} missing in {top.name}")
    return top.name, [tie_distance(layout, top)] + [wide_spacing(layout, top, rule) for rule in SPACING_RULES]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each unless --cell")
    parser.add_argument("--cell", help="top cell to check")
    arguments = parser.parse_args(argv)

    failed = False
    for path in arguments.gds:
        try:
            name, findings = check(path, arguments.cell)
        except LayoutError as error:
            print(f"error: {error}")
            failed = True
            continue
        for finding in findings:
            verdict = "pass" if finding.count == 0 else "FAIL"
            print(f"{name} {finding.rule}: {verdict}, {finding.count} violation(s); {finding.detail}")
            for place in finding.places[:20]:
                print(f"    at {place}")
            failed |= finding.count > 0
    print("ihp rules FAIL" if failed else "ihp rules PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
