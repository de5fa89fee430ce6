"""No Dovetick cell equals, or is a traced copy of, a kit standard cell.

    python -m dovetick.kitxor [--json build/kitxor.json] [CELL...]    (all built cells by default)

Each of our cells (build/gds/<cell>.gds, top cell = its name) against every cell of the kit's
sg13g2_stdcell GDS of the same width (kit widths from its LEF, in integer nm): the XOR of Activ 1/0,
GatPoly 5/0 and Metal1 8/0, flattened and merged, with our cell in each placement a row can give it
that keeps its box 0..W x 0..H (prBoundary 189/4): R0, MY (mirrored about the vertical centre line),
MX (about the horizontal centre line), R180.  Per pair and orientation, per layer: XOR area, union
area, XOR / union.  A pair is "equal" if some orientation leaves no XOR on any layer, a "near copy"
if some orientation's total XOR area is below NEAR (10 %) of its total union area.
Prints one line per cell and exits 0; pytest (tests/test_kitxor.py) asserts the verdicts.
"""
import argparse
import json
import sys

import klayout.db as kdb

from . import tech
from .build import BUILD, built_cells

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
PR_BOUNDARY = (189, 4)
ORIENTATIONS = ("R0", "MY", "MX", "R180")
NEAR = 0.10


def _layout(gds):
    if isinstance(gds, kdb.Layout):
        return gds
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout


def _box(layout, cell):
    li = layout.find_layer(*PR_BOUNDARY)
    return cell.bbox_per_layer(li) if li is not None else kdb.Box()


def _region(layout, cell, layer, trans=kdb.Trans()):
    """The layer of the cell, flattened and merged, in database units of 1 nm."""
    li = layout.find_layer(*layer)
    region = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
    if layout.dbu != 0.001:
        region = region.transformed(kdb.ICplxTrans(layout.dbu / 0.001))
    return region.transformed(trans).merged()


def _placements(w, h):
    """Each orientation as a transformation that puts the box 0..w x 0..h back onto itself."""
    return {"R0": kdb.Trans(), "MY": kdb.Trans(kdb.Trans.M90, w, 0),
            "MX": kdb.Trans(kdb.Trans.M0, 0, h), "R180": kdb.Trans(kdb.Trans.R180, w, h)}


def compare(our_gds, our_top, kit_layout_or_gds, kit_top):
    """One of our cells against one kit cell (paths or klayout.db.Layout): per orientation and layer
    the XOR and union areas (um2) and their fraction; the best orientation and the verdict."""
    ours, kit = _layout(our_gds), _layout(kit_layout_or_gds)
    ocell, kcell = ours.cell(our_top), kit.cell(kit_top)
    obox = _box(ours, ocell).transformed(kdb.ICplxTrans(ours.dbu / 0.001))
    kbox = _box(kit, kcell).transformed(kdb.ICplxTrans(kit.dbu / 0.001))
    if obox != kbox or obox.left != 0 or obox.bottom != 0:
        raise ValueError(f"{our_top} box {obox} and {kit_top} box {kbox}: not the same box at 0,0")
    kit_regions = {name: _region(kit, kcell, layer) for name, layer in LAYERS.items()}
    orientations = {}
    for o, trans in _placements(obox.width(), obox.height()).items():
        per, xor_sum, union_sum = {}, 0, 0
        for name, layer in LAYERS.items():
            mine, theirs = _region(ours, ocell, layer, trans), kit_regions[name]
            xor, union = (mine ^ theirs).area(), (mine + theirs).merged().area()
            per[name] = {"xor_um2": xor / 1e6, "union_um2": union / 1e6, "fraction": xor / union if union else 0.0}
            xor_sum, union_sum = xor_sum + xor, union_sum + union
        per["total"] = {"xor_um2": xor_sum / 1e6, "union_um2": union_sum / 1e6,
                        "fraction": xor_sum / union_sum if union_sum else 0.0}
        orientations[o] = per
    best = min(ORIENTATIONS, key=lambda o: orientations[o]["total"]["fraction"])
    equal = any(all(orientations[o][n]["xor_um2"] == 0 for n in LAYERS) for o in ORIENTATIONS)
    near = any(orientations[o]["total"]["fraction"] < NEAR for o in ORIENTATIONS)
    return {"cell": our_top, "kit": kit_top, "orientations": orientations, "best": best,
            "fractions": {n: orientations[best][n]["fraction"] for n in (*LAYERS, "total")},
            "verdict": "equal" if equal else "near copy" if near else "distinct"}


def compare_all(names=None, kit_gds=tech.KIT_GDS):
    """Every cell (default: every built cell) against the kit cells of its width: one dict per cell
    with its width, the kit cells compared, every pair, the closest pair and the cell's verdict."""
    from .check import kit_sizes
    kit = _layout(kit_gds)
    in_gds = {c.name for c in kit.each_cell()}
    widths = {k: round(w * 1000) for k, (w, _) in kit_sizes().items() if k in in_gds}
    out = []
    for name in names or built_cells():
        gds = f"{BUILD}/gds/{name}.gds"
        ours = _layout(gds)
        width = _box(ours, ours.cell(name)).width()
        same = sorted(k for k, w in widths.items() if w == width)
        pairs = [compare(ours, name, kit, k) for k in same]
        closest = min(pairs, key=lambda p: p["fractions"]["total"]) if pairs else None
        verdicts = {p["verdict"] for p in pairs}
        verdict = ("no kit cell of this width" if not pairs else "equal" if "equal" in verdicts
                   else "near copy" if "near copy" in verdicts else "distinct")
        out.append({"cell": name, "width_nm": width, "sites": width / tech.SITE_W, "kit_same_width": same,
                    "pairs": pairs, "closest": closest, "verdict": verdict})
    return out


def line(r):
    """One line of text for a cell's result."""
    c = r["closest"]
    if c is None:
        return f"{r['cell']}: {r['sites']:g} sites, {r['verdict']}"
    f = c["fractions"]
    return (f"{r['cell']}: {r['sites']:g} sites, {len(r['pairs'])} kit cells of this width, closest {c['kit']} "
            f"({c['best']}) XOR/union {f['total']:.3f} (Activ {f['Activ']:.3f} / GatPoly {f['GatPoly']:.3f} / "
            f"Metal1 {f['Metal1']:.3f}): {r['verdict']}")


def section(results):
    """The section of build/cells.md (dovetick.check) written from compare_all's results."""
    lines = ["## No cell equals a kit cell", "",
             "Written by `dovetick/kitxor.py` (`python -m dovetick.kitxor`): every cell against every cell of the kit's "
             "`sg13g2_stdcell.gds` of the same width (kit LEF), the XOR of Activ 1/0, GatPoly 5/0 and Metal1 8/0, "
             "flattened and merged, with our cell in R0, MY, MX and R180 inside its box; fraction = XOR area / union "
             "area, the closest orientation by the total over the three layers. Equal: no XOR on any layer in some "
             f"orientation; near copy: total XOR below {NEAR:.0%} of the total union in some orientation. The rails and "
             "taps of the shared template are in both cells of every pair. It finds copies and small shifts "
             "(tests/test_kitxor.py plants the kit inverter shifted 10 nm), not a trace moved further: that would need "
             "a search over offsets.", "",
             "| cell | width sites | kit cells of the same width | closest kit cell | its orientation "
             "| XOR fraction Activ / GatPoly / Metal1 | XOR fraction total | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for r in sorted(results, key=lambda r: r["cell"]):
        c = r["closest"]
        if c is None:
            lines.append(f"| {r['cell']} | {r['sites']:g} | 0 | - | - | - | - | {r['verdict']} |")
            continue
        f = c["fractions"]
        lines.append(f"| {r['cell']} | {r['sites']:g} | {len(r['pairs'])} | {c['kit']} | {c['best']} "
                     f"| {f['Activ']:.3f} / {f['GatPoly']:.3f} / {f['Metal1']:.3f} | {f['total']:.3f} | {r['verdict']} |")
    return lines + [""]


def main(argv):
    ap = argparse.ArgumentParser(prog="python -m dovetick.kitxor", description=__doc__.splitlines()[0])
    ap.add_argument("--json", metavar="PATH")
    ap.add_argument("cells", nargs="*")
    args = ap.parse_args(argv)
    results = compare_all(args.cells or None)
    for r in results:
        print(line(r))
    if args.json:
        with open(args.json, "w") as f:
            json.dump(results, f, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
