"""LEF abstracts of the cells, read from their compiled GDS.

    python -m dovetick.lef [--check] [--out DIR] [CELL...]   (all cells with build/gds/<cell>.gds
                                                  by default; DIR defaults to views/lef; `make`
                                                  writes build/lef)
    python -m dovetick.lef --compare             (regenerate into a temporary folder; every file must
                                                  equal the committed views/lef/ byte for byte)

--check: OpenROAD reads the kit's sg13g2_tech.lef, sg13g2_stdcell.lef, then ours (the library
file and each cell's file); any WARNING/ERROR line, a missing macro or a macro off CoreSite fails.

Writes views/lef/<cell>.lef per cell and views/lef/dovetick.lef (every cell given or found
whose abstract could be made, one file; a cell that fails is named and the exit code is 1).

Per cell: MACRO with CLASS CORE, ORIGIN 0 0, FOREIGN, SIZE from the prBoundary (189/4),
SYMMETRY X Y, SITE CoreSite (the site is the kit's, defined in sg13g2_stdcell.lef: read that
first; it is not redefined here).
  PIN     one per text on Metal1 text (8/25) that names a schematic port (other texts name
          internal nets for LVS and are ignored); its PORT is the Metal1 pin shapes (8/2) of its
          net (a pin shape without a text of its own joins the text on its net, traced through
          Metal1, Via1, Metal2, and Cont to poly and source/drain diffusion) plus the Metal2 and Via1 of that net, as the kit's LEF writes
          pins that reach Metal2.  DIRECTION/USE from the schematic Cell (cells/<cell>/netlist.py):
          inputs INPUT SIGNAL, outputs OUTPUT SIGNAL, VDD INOUT POWER, VSS INOUT GROUND, the rails
          with SHAPE ABUTMENT.  ANTENNAGATEAREA (inputs): sum of W*L of the schematic gates on it.
  OBS     the Metal1, Via1 and Metal2 of every other net (internal nets).
A cell with Metal2 or Via1 within rail_band() of a rail's centre line is refused: a block's
power grid (ORFS pdngen) drops Via1/Metal2 stacks on the rails without looking at the cells.
Polygons are merged, then cut into rectangles (horizontal slabs, vertically joined where the
x-extent matches); coordinates are integer database units printed in um, rectangles sorted,
so the same GDS gives the same bytes.
"""
import os
import re
import sys

import klayout.db as db

from . import tech
from .build import built_cells
from .netlist import load_cell

BUILD = "build"
OUT = "views/lef"
PRB = (189, 4)
M1, M1_PIN, M1_TEXT = (8, 0), (8, 2), (8, 25)
VIA1, M2 = (19, 0), (10, 0)
ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
LAYERS = ("Metal1", "Via1", "Metal2")
HEADER = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']


class LefError(RuntimeError):
    pass


def um(v):
    """Integer dbu (1 nm) -> um text without trailing zeros (deterministic, no float formatting)."""
    v = int(v)
    sign = "-" if v < 0 else ""
    v = abs(v)
    whole, frac = divmod(v, 1000)
    return f"{sign}{whole}" + (f".{frac:03d}".rstrip("0") if frac else "")


def rects(region):
    """Merged region -> sorted list of boxes (x1, y1, x2, y2) in dbu covering it exactly."""
    slabs = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not t.is_box():
                raise LefError(f"non-Manhattan shape {t}")
            b = t.bbox()
            slabs.append([b.left, b.bottom, b.right, b.top])
    # join vertically adjacent slabs of equal x-extent
    slabs.sort(key=lambda r: (r[0], r[2], r[1]))
    out = []
    for r in slabs:
        if out and out[-1][0] == r[0] and out[-1][2] == r[2] and out[-1][3] == r[1]:
            out[-1][3] = r[3]
        else:
            out.append(r)
    out = sorted(tuple(r) for r in out)
    back = db.Region()
    for r in out:
        back.insert(db.Box(*r))
    if not (back ^ region).is_empty() or back.area() != region.merged().area():
        raise LefError("rectangle decomposition does not cover the shape exactly")
    return out


def _region(ly, top, ld):
    li = ly.find_layer(*ld)
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))


def _texts(ly, top, ld):
    li = ly.find_layer(*ld)
    out = []
    if li is None:
        return out
    for s in top.shapes(li).each():
        if s.is_text():
            t = s.text
            out.append((t.string, t.x, t.y))
    return out


def _contains(poly, x, y):
    return poly.inside(db.Point(x, y)) or any(
        e.contains(db.Point(x, y)) for e in poly.each_edge())


def _nets(layers, cuts):
    """Connectivity: layers = {name: merged region}, cuts = {name: (region, [layer names it joins])}.
    Returns (pieces, net): pieces = [(layer, polygon)] (layers in the order given, then the cuts),
    net[i] the net id of piece i (a cut takes the net of what it lands on)."""
    pieces = [(name, p) for name, reg in layers.items() for p in reg.each()]
    n_metal = len(pieces)
    for name, (reg, _) in cuts.items():
        pieces += [(name, p) for p in reg.merged().each()]
    parent = list(range(len(pieces)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for j in range(n_metal, len(pieces)):
        name, cut = pieces[j]
        cr = db.Region(cut)
        for i in range(n_metal):
            if pieces[i][0] in cuts[name][1] and not db.Region(pieces[i][1]).interacting(cr).is_empty():
                parent[find(i)] = find(j)
    return pieces, [find(i) for i in range(len(pieces))]


def abstract(cell_name, gds=None, cell=None):
    """Geometry of one cell: dict(size, pins {name: [rects]}, obs {layer: [rects]})."""
    gds = gds or f"{BUILD}/gds/{cell_name}.gds"
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell_name)
    if top is None:
        raise LefError(f"{gds}: no cell {cell_name}")
    if abs(ly.dbu - 0.001) > 1e-12:
        raise LefError(f"{gds}: dbu {ly.dbu}, expected 0.001")
    prb = _region(ly, top, PRB).merged()
    if prb.count() != 1 or not prb.is_box():
        raise LefError(f"{gds}: prBoundary is not one box")
    bb = prb.bbox()
    if (bb.left, bb.bottom) != (0, 0):
        raise LefError(f"{gds}: prBoundary does not start at 0,0 ({bb})")
    m1 = _region(ly, top, M1)
    pin = _region(ly, top, M1_PIN)
    texts = _texts(ly, top, M1_TEXT)
    if cell is not None:   # other texts name internal nets (for LVS): not pins
        ports = set(cell.inputs) | set(cell.outputs) | {"VDD", "VSS"}
        texts = [t for t in texts if t[0] in ports]
    names = [t[0] for t in texts]
    if len(set(names)) != len(names):
        raise LefError(f"{gds}: a pin text appears twice: {sorted(names)}")
    m2, v1 = _region(ly, top, M2), _region(ly, top, VIA1)
    # nets through Metal1, Via1, Metal2 and, below, Cont to poly and to source/drain diffusion
    # (a pin's Metal1 may join the rest of its net only through a diffusion or a poly wire)
    poly, activ = _region(ly, top, POLY).merged(), _region(ly, top, ACTIV).merged()
    pieces, net = _nets({"Metal1": (m1 + pin).merged(), "Metal2": m2.merged(), "poly": poly,
                         "diff": activ - poly},
                        {"Via1": (v1, ("Metal1", "Metal2")), "Cont": (_region(ly, top, CONT), ("Metal1", "poly", "diff"))})
    m1_pieces = [i for i, (layer, _) in enumerate(pieces) if layer == "Metal1"]

    def net_at(x, y):
        for i in m1_pieces:
            if _contains(pieces[i][1], x, y):
                return net[i]
        return None
    text_net = {}
    for n, x, y in texts:
        text_net[n] = net_at(x, y)
        if text_net[n] is None:
            raise LefError(f"{gds}: text {n} at {x},{y} is not on Metal1")
    if len(set(text_net.values())) != len(text_net):
        raise LefError(f"{gds}: two pin texts on one net (a short): {sorted(text_net)}")
    name_of = {v: k for k, v in text_net.items()}
    pins = {}
    for poly in pin.merged().each():
        hit = [n for n, x, y in texts if _contains(poly, x, y)]
        if len(hit) > 1:
            raise LefError(f"{gds}: one pin shape carries texts {hit}")
        if not hit:  # the text on the same net (Metal1, through Via1/Metal2)
            r = db.Region(poly)
            nets = {net[i] for i in m1_pieces if not db.Region(pieces[i][1]).interacting(r).is_empty()}
            hit = sorted(name_of[n] for n in nets if n in name_of)
        if len(hit) != 1:
            raise LefError(f"{gds}: pin shape {poly.bbox()} has no text on its net (or several: {hit})")
        pins.setdefault(hit[0], {"Metal1": db.Region()})["Metal1"].insert(poly)
    for n, x, y in texts:
        if n not in pins:
            raise LefError(f"{gds}: text {n} at {x},{y} is not on a pin shape (8/2)")
    if cell is not None:
        want = set(cell.inputs) | set(cell.outputs) | {"VDD", "VSS"}
        if set(pins) != want:
            raise LefError(f"{gds}: pins {sorted(pins)} differ from the schematic ports {sorted(want)}")
    # Metal2 and Via1 of a pin's own net are part of the pin (the router may land on them);
    # those of every other net are obstructions
    obs_m2, obs_v1 = db.Region(), db.Region()
    for (layer, poly), n in zip(pieces, net):
        if layer not in ("Metal2", "Via1"):
            continue
        if n in name_of:
            pins[name_of[n]].setdefault(layer, db.Region()).insert(poly)
        else:
            (obs_m2 if layer == "Metal2" else obs_v1).insert(poly)
    obs = {"Metal1": rects(m1 - pin)}
    if not obs_v1.is_empty():
        obs["Via1"] = rects(obs_v1)
    if not obs_m2.is_empty():
        obs["Metal2"] = rects(obs_m2)
    pins = {n: {layer: rects(r) for layer, r in d.items()} for n, d in pins.items()}
    # the rails are where a block's power grid drops its Via1/Metal2 stacks (ORFS pdngen does not
    # look at a cell's obstructions there): our Metal2 and Via1 keep clear of that band
    band = rail_band()
    keep = db.Region(db.Box(bb.left - 1000, band, bb.right + 1000, bb.top - band))
    for layer, region in (("Metal2", m2), ("Via1", v1)):
        out = region.merged() - keep
        if not out.is_empty():
            box = out.bbox()
            raise LefError(f"{gds}: {layer} at {um(box.left)},{um(box.bottom)}-{um(box.right)},{um(box.top)} um lies "
                           f"within {um(band)} um of a rail's centre line, where a block's power grid puts its "
                           f"Via1/Metal2 stacks (half height {um(band - tech.rule('Mn_b'))} um + Mn.b): move it off the "
                           f"rows next to the rails")
    return {"size": (bb.right, bb.top), "pins": pins, "obs": obs}


def rail_band():
    """nm from a rail's centre line that our Metal2/Via1 keep free: the power grid's Via1 on the
    rail (V1.a) with its Metal2 end enclosure (V1.c1, as the router's vias draw it), plus Mn.b."""
    return tech.rule("V1_a") // 2 + tech.rule("V1_c1") + tech.rule("Mn_b")


def gate_areas(cell):
    """{input: um^2 of gate W*L on it} from the schematic."""
    out = {}
    for d in cell.devices:
        if d.g in cell.inputs:
            out[d.g] = out.get(d.g, 0) + round(d.w * 1000) * round(d.l * 1000)  # nm^2
    return out


def _area_text(nm2):
    """nm^2 (integer) -> um^2 text, 6 decimals, trailing zeros dropped."""
    whole, frac = divmod(int(nm2), 1000000)
    return f"{whole}" + (f".{frac:06d}".rstrip("0") if frac else "")


def macro(cell_name, geo, cell):
    w, h = geo["size"]
    lines = [f"MACRO {cell_name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell_name} 0 0 ;",
             f"  SIZE {um(w)} BY {um(h)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    gates = gate_areas(cell)
    order = list(cell.inputs) + list(cell.outputs) + ["VDD", "VSS"]
    for name in order:
        lines.append(f"  PIN {name}")
        if name in cell.inputs:
            lines += ["    DIRECTION INPUT ;", "    USE SIGNAL ;"]
            if gates.get(name):
                lines += ["    ANTENNAMODEL OXIDE1 ;",
                          f"      ANTENNAGATEAREA {_area_text(gates[name])} LAYER Metal1 ;"]
        elif name in cell.outputs:
            lines += ["    DIRECTION OUTPUT ;", "    USE SIGNAL ;"]
        else:
            lines += ["    DIRECTION INOUT ;", f"    USE {'POWER' if name == 'VDD' else 'GROUND'} ;",
                      "    SHAPE ABUTMENT ;"]
        lines.append("    PORT")
        for layer in LAYERS:
            if geo["pins"][name].get(layer):
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in geo["pins"][name][layer]]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for layer in LAYERS:
        if geo["obs"].get(layer):
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in geo["obs"][layer]]
    lines += ["  END", f"END {cell_name}"]
    return lines


def lef_text(macros):
    return "\n".join(HEADER + [""] + [l for m in macros for l in m + [""]] + ["END LIBRARY", ""])


def write(names, out=OUT, library=True):
    """Write each cell's LEF and (library=True) views/lef/dovetick.lef with every cell that
    succeeded.  Returns ({name: macro lines}, {name: error text})."""
    os.makedirs(out, exist_ok=True)
    macros, errors = {}, {}
    for name in names:
        try:
            cell = load_cell(f"cells/{name}")
            m = macro(name, abstract(name, cell=cell), cell)
        except (LefError, OSError, AttributeError) as e:
            errors[name] = str(e)
            print(f"lef: {name}: {e}", file=sys.stderr)
            continue
        with open(f"{out}/{name}.lef", "w") as f:
            f.write(lef_text([m]))
        macros[name] = m
        print(f"{out}/{name}.lef")
    if library:
        with open(f"{out}/dovetick.lef", "w") as f:
            f.write(lef_text([macros[n] for n in names if n in macros]))
        print(f"{out}/dovetick.lef ({len(macros)} macros{', without ' + ', '.join(errors) if errors else ''})")
    return macros, errors


OPENROAD_TCL = """\
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
read_lef $kit/sg13g2_tech.lef
read_lef $kit/sg13g2_stdcell.lef
read_lef {lef}
foreach m {{{cells}}} {{
  set master [[ord::get_db] findMaster $m]
  if {{$master == "NULL"}} {{ puts "dovetick: MISSING $m"; exit 1 }}
  puts "dovetick: $m [ord::dbu_to_microns [$master getWidth]] x [ord::dbu_to_microns [$master getHeight]]\
 site [[$master getSite] getName] pins [llength [$master getMTerms]]"
}}
"""


def check_openroad(names, lef=f"{OUT}/dovetick.lef"):
    """OpenROAD reads the kit tech LEF, the kit stdcell LEF and ours: every macro must be there,
    on CoreSite, and the log must hold no warning or error.  Returns (ok, log)."""
    import subprocess
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        tcl = os.path.join(d, "read_lef.tcl")
        with open(tcl, "w") as f:
            f.write(OPENROAD_TCL.format(lef=os.path.abspath(lef), cells=" ".join(names)))
        p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", tcl], capture_output=True, text=True,
                           timeout=300)
    log = p.stdout + p.stderr
    bad = [l for l in log.splitlines() if re.search(r"\b(WARNING|ERROR|Warning|Error)\b", l)]
    found = [l for l in log.splitlines() if l.startswith("dovetick: ") and "site CoreSite" in l]
    ok = p.returncode == 0 and not bad and len(found) == len(names)
    return ok, log


def compare(names, committed=OUT, out=None):
    """Regenerate the LEF of names (and the library file) into out (a temporary folder by
    default) and compare with the committed files byte for byte.  Returns a list of differences,
    each naming the file and the first differing line."""
    import tempfile
    with tempfile.TemporaryDirectory() as tmp:
        out = out or tmp
        _, errors = write(names, out=out)
        diffs = [f"{n}: not regenerated: {e}" for n, e in errors.items()]
        for f in sorted(set(os.listdir(out)) | {f for f in os.listdir(committed) if f.endswith(".lef")}):
            a, b = os.path.join(committed, f), os.path.join(out, f)
            if not os.path.exists(a) or not os.path.exists(b):
                diffs.append(f"{f}: {'not committed' if not os.path.exists(a) else 'not regenerated'}")
                continue
            la, lb = open(a).read().splitlines(), open(b).read().splitlines()
            if open(a, "rb").read() == open(b, "rb").read():
                continue
            k = next((i for i, (x, y) in enumerate(zip(la, lb)) if x != y), min(len(la), len(lb)))
            diffs.append(f"{committed}/{f} line {k + 1}: committed {la[k] if k < len(la) else '<end>'!r}, "
                         f"regenerated {lb[k] if k < len(lb) else '<end>'!r}")
    return diffs


def main(argv):
    if "--compare" in argv:
        diffs = compare(built_cells())
        print("\n".join(diffs) or f"views/lef: every file equals its regeneration")
        return 1 if diffs else 0
    check = "--check" in argv
    out = OUT
    if "--out" in argv:
        k = argv.index("--out")
        if k + 1 >= len(argv):
            print("python -m dovetick.lef: --out needs a folder", file=sys.stderr)
            return 2
        out = argv[k + 1]
        argv = argv[:k] + argv[k + 2:]
    given = [a for a in argv if not a.startswith("--")]
    names = given or built_cells()
    os.makedirs(out, exist_ok=True)
    macros, errors = write(names, out=out, library=not given)
    rc = 1 if errors else 0
    if check:
        lefs = ([(f"{out}/dovetick.lef", list(macros))] if not given else []) + \
               [(f"{out}/{n}.lef", [n]) for n in macros]
        for lef, cells in lefs:
            ok, log = check_openroad(cells, lef)
            print(f"openroad read_lef {lef} ({len(cells)} macros): {'clean' if ok else 'FAILED'}")
            if not ok:
                print(log)
                rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
