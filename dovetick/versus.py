"""Our adder and XOR cells against the kit cells a synthesis tool would use instead (issue 12).

    python -m dovetick.versus [--jobs N] [--corners tt,ss,ff] [CELL ...]   (prints the table)

`python -m dovetick.datasheet` runs the same measurements in its own process pool and run, into
build/datasheets/results.json ("versus"), the section "Against the kit cells synthesis would use" of
docs/datasheets.md and a few lines on each such cell's page.

Each mapped cell (MAPS, CELLS) is measured three ways by bench.comb_bench, same deck, same run:
  * ours: the extracted netlist (bench.part, as the datasheets);
  * kit schematic: the mapping as a subckt of kit cells from the kit's schematic SPICE;
  * kit extracted: the same subckt of the kit cells' own layouts, each cut out of the kit GDS and
    extracted with our Magic flow (extract.extract, into build/versus/kit/<cell>/, subckts renamed
    kx_<cell>): the same extraction on both sides.
The kit cells of a mapping are joined by ideal nets (no wiring between them): that favours the kit.
Conditions: input ramps RAMP (0.1 ns 20-80 %, ideal PWL), every output on bench.LOAD_INV x
sg13g2_inv_1 behind an ammeter, corners tt/ss/ff.  Per arc group (input -> output): the worst rise
and worst fall over every single-input transition that toggles that output (bench.comb_arcs).
Verdict rows (VERDICTS, the issue's table): the worst of (rise, fall) over the row's arc groups,
ours against the kit extracted mapping at tt and at ss; met when ours <= kit at both (area: ours <=
kit, strictly smaller where SMALLER).  The row also says whether it holds against the kit schematic.
"""
import argparse
import itertools
import os
import re
import sys
import textwrap
from concurrent.futures import ProcessPoolExecutor

from . import bench, spice
from .extract import extract, subckt_ports

OUT = spice.ROOT / "build" / "versus"
KIT_GDS = spice.KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
ROW_H = 3.78
RAMP = 0.1 / 0.6          # ns 0-100 %: 0.1 ns 20-80 %
SLEW_TEXT = f"0.1 ns 20-80 % (ideal PWL ramps, {RAMP * 1000:.0f} ps 0-100 %)"
VERDICT_CORNERS = ("tt", "ss")
KINDS = ("vs-ours", "vs-sch", "vs-ext")

# the mappings: text, function and pins, kit cells as {kit pin: net}
_XOR = "sg13g2_xor2_1"
MAPS = {
    "fa": {"text": "CO = nand2_1(o21ai_1(A, B, CI), nand2_1(A, B)); S = xor2_1(xor2_1(A, B), CI)",
           "inputs": ["A", "B", "CI"], "outputs": ["S", "CO"], "function": "S = A ^ B ^ CI; CO = A&B | A&CI | B&CI",
           "cells": [("sg13g2_o21ai_1", {"A1": "A", "A2": "B", "B1": "CI", "Y": "n1"}),
                     ("sg13g2_nand2_1", {"A": "A", "B": "B", "Y": "n2"}),
                     ("sg13g2_nand2_1", {"A": "n1", "B": "n2", "Y": "CO"}),
                     (_XOR, {"A": "A", "B": "B", "X": "p"}),
                     (_XOR, {"A": "p", "B": "CI", "X": "S"})]},
    "ha": {"text": "S = xor2_1(A, B); CO = and2_1(A, B)",
           "inputs": ["A", "B"], "outputs": ["S", "CO"], "function": "S = A ^ B; CO = A & B",
           "cells": [(_XOR, {"A": "A", "B": "B", "X": "S"}), ("sg13g2_and2_1", {"A": "A", "B": "B", "X": "CO"})]},
    "xor2": {"text": "X = xor2_1(A, B)", "inputs": ["A", "B"], "outputs": ["X"], "function": "X = A ^ B",
             "cells": [(_XOR, {"A": "A", "B": "B", "X": "X"})]},
    "xnor2": {"text": "Y = xnor2_1(A, B)", "inputs": ["A", "B"], "outputs": ["Y"], "function": "Y = !(A ^ B)",
              "cells": [("sg13g2_xnor2_1", {"A": "A", "B": "B", "Y": "Y"})]},
    "xor3": {"text": "X = xor2_1(xor2_1(A, B), C)", "inputs": ["A", "B", "C"], "outputs": ["X"],
             "function": "X = A ^ B ^ C",
             "cells": [(_XOR, {"A": "A", "B": "B", "X": "p"}), (_XOR, {"A": "p", "B": "C", "X": "X"})]},
}
CELLS = {"dvt_fa_1": "fa", "dvt_fa_2": "fa", "dvt_ha_1": "ha", "dvt_ha_2": "ha",
         "dvt_xor2_1": "xor2", "dvt_xnor2_1": "xnor2", "dvt_xor3_1": "xor3"}
# verdict rows, the table (its goals are on these cells; the others are measured and shown):
# an arc group 'IN->OUT', an output (every group into it), 'worst arc' (every group) or 'area'
VERDICTS = {"dvt_fa_1": ["CI->CO", "A->CO", "B->CO", "CI->S", "A->S", "area"],
            "dvt_ha_1": ["S", "CO", "area"],
            "dvt_xor2_1": ["worst arc"],
            "dvt_xor3_1": ["worst arc", "area"]}
SMALLER = {"dvt_ha_1"}    # "HA smaller than xor2_1 + and2_1": equal area is not met
# area goals of the issue below the kit mapping's: the full adder's faster carry must come at no more
# than the area of the mirror adder it replaces (20 sites, 9.60 x 3.78 um)
AREA_CAP = {"dvt_fa_1": 36.29}


def mapped(cells):
    return [c for c in cells if c in CELLS]


def kit_cells(cells):
    return sorted({k for c in mapped(cells) for k, _ in MAPS[CELLS[c]]["cells"]})


def kit_area(key, widths):
    """Sum of the mapping's kit cell widths (kit LEF) x the row height, um2."""
    return round(sum(widths[k] for k, _ in MAPS[key]["cells"]) * ROW_H, 2)


# ---- the kit side -----------------------------------------------------------------------------------

def kit_subckt(name):
    m = re.search(rf"^\.subckt {name} .*?^\.ends", spice.STDCELL_SPICE.read_text(), re.M | re.S | re.I)
    if not m:
        raise bench.BenchError(f"{spice.STDCELL_SPICE}: no .subckt {name}")
    return m.group(0) + "\n"


def kit_extract(name):
    """Cut kit cell `name` out of the kit GDS, extract it with extract.extract into
    build/versus/kit/<name>/ and write kx_<name>.spice there (subckts renamed kx_<name>).
    An extraction with problems (devices differ from the kit schematic, ...) is an error."""
    import klayout.db as kdb
    d = OUT / "kit" / name
    d.mkdir(parents=True, exist_ok=True)
    lay = kdb.Layout()
    lay.read(str(KIT_GDS))
    opt = kdb.SaveLayoutOptions()
    opt.add_cell(lay.cell(name).cell_index())
    lay.write(str(d / f"{name}.gds"), opt)
    (d / f"{name}.sch.spice").write_text(kit_subckt(name))
    r = extract(name, gds=str(d / f"{name}.gds"), schematic=str(d / f"{name}.sch.spice"), out=str(d / "magic"))
    if r["problems"]:
        raise bench.BenchError(f"{name}: kit cell extraction problems: " + "; ".join(r["problems"]))
    text = re.sub(rf"\b{name}(?=\b|__)", f"kx_{name}", open(r["spice"]).read())
    (d / f"kx_{name}.spice").write_text(text)
    return name


def composite(key, side, cells=None):
    """A bench.Part of mapping `key` made of kit cells: side 'sch' (kit schematic SPICE) or 'ext'
    (kit cells extracted by kit_extract).  `cells` overrides MAPS[key]['cells'] (planted faults)."""
    m = MAPS[key]
    cells = cells or m["cells"]
    ports = m["outputs"] + m["inputs"] + ["VDD", "VSS"]
    name = f"vs_{key}_{side}"
    lines = []
    if side == "ext":
        lines += [f".include {OUT / 'kit' / k / f'kx_{k}.spice'}" for k in sorted({k for k, _ in cells})]
    lines.append(f".subckt {name} {' '.join(ports)}")
    for i, (k, pins) in enumerate(cells):
        conn = [pins.get(p, p) for p in subckt_ports(spice.STDCELL_SPICE, k)[1]]
        lines.append(f"x{i} {' '.join(conn)} {'kx_' if side == 'ext' else ''}{k}")
    lines.append(".ends")
    src = "kit schematic SPICE" if side == "sch" else "kit GDS extracted by our Magic flow"
    return bench.Part(name=name, kind="comb", edges="both", inputs=list(m["inputs"]), outputs=list(m["outputs"]),
                      ties={}, ports=ports, include="\n".join(lines), function=m["function"],
                      source=f"{m['text']} ({src}; ideal nets between the cells)", cell=None)


# ---- runs --------------------------------------------------------------------------------------------

def tasks(cells, corners):
    """(kind, name, corner): ours per cell, each side of the kit per mapping."""
    keys = sorted({CELLS[c] for c in mapped(cells)})
    return [("vs-ours", c, k) for c in mapped(cells) for k in corners] + \
        [(f"vs-{s}", key, k) for s in ("sch", "ext") for key in keys for k in corners]


def measure(kind, name, corner):
    p = bench.part(name) if kind == "vs-ours" else composite(name, kind[3:])
    return bench.comb_bench(p, corner, tag="vs", ramp=RAMP)


def new(cells, areas, widths):
    """The results skeleton: the mappings with their kit areas, our cells with area and function."""
    cells = mapped(cells)
    keys = sorted({CELLS[c] for c in cells})
    return {"ramp_ns": RAMP, "slew": SLEW_TEXT,
            "maps": {k: dict(MAPS[k], area_um2=kit_area(k, widths)) for k in keys},
            "cells": {c: {"map": CELLS[c], "area_um2": areas[c], "function": bench.part(c).function,
                          "pins": bench.part(c).inputs + bench.part(c).outputs} for c in cells},
            "ours": {c: {} for c in cells}, "sch": {k: {} for k in keys}, "ext": {k: {} for k in keys}}


def store(vs, kind, name, corner, r):
    vs[kind[3:]][name][corner] = r


def same_function(inputs, f1, f2):
    """Two 'Y = expr; ...' functions of `inputs` equal on every input combination (same outputs)."""
    e1, e2 = (bench.Part(function=f).exprs() for f in (f1, f2))
    if set(e1) != set(e2):
        return False
    combos = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    return all(bench.logic(e1[o], v) == bench.logic(e2[o], v) for o in e1 for v in combos)


def problems(vs, corners):
    """bench.sanity on every run, missing runs, and our cell's function against its mapping's."""
    probs = []
    for side in ("ours", "sch", "ext"):
        for name, runs in vs[side].items():
            who = name if side == "ours" else f"kit {side} {vs['maps'][name]['text']}"
            for k in corners:
                if k not in runs:
                    probs.append(f"versus {who} {k}: no result")
                else:
                    probs += [f"versus {who} {k}: {p}" for p in bench.sanity(name, k, {"main": runs[k]})]
    for c, f in vs["cells"].items():
        m = vs["maps"][f["map"]]
        if f["pins"] != m["inputs"] + m["outputs"] or not same_function(m["inputs"], f["function"], m["function"]):
            probs.append(f"versus {c}: pins {f['pins']} and function {f['function']!r} are not the mapping's")
    return probs


# ---- summaries and verdicts -------------------------------------------------------------------------

def groups(run):
    """{'IN->OUT': {'rise': ps, 'fall': ps}}: the worst over every single-input transition (None if any
    of them has no delay)."""
    out = {}
    for a in run["arcs"]:
        out.setdefault(f"{a['from']}->{a['to']}", {}).setdefault(a["out"], []).append(a["delay_ps"])
    return {g: {w: (None if None in v else max(v)) for w, v in d.items()} for g, d in out.items()}


def worst(run, sel):
    """Worst of rise and fall over the arc groups `sel` (None if a value is missing)."""
    vals = [v for g, d in groups(run).items() if g in sel for v in d.values()]
    return None if not vals or None in vals else max(vals)


def select(figure, names):
    if figure == "worst arc":
        return list(names)
    return [g for g in names if g == figure or g.endswith("->" + figure)]


def verdicts(vs):
    """The verdict rows: {cell, figure, ours, ext, sch (lists over VERDICT_CORNERS; area: one value),
    met (against the kit extracted), met_sch}."""
    rows = []
    for cell, figures in VERDICTS.items():
        if cell not in vs["cells"]:
            continue
        key = vs["cells"][cell]["map"]
        for fig in figures:
            if fig == "area":
                o, k = vs["cells"][cell]["area_um2"], vs["maps"][key]["area_um2"]
                ok = (o < k if cell in SMALLER else o <= k) and o <= AREA_CAP.get(cell, o)
                rows.append({"cell": cell, "figure": fig, "ours": [o], "ext": [k], "sch": [k], "met": ok, "met_sch": ok,
                             "cap": AREA_CAP.get(cell)})
                continue
            tt = vs["ours"][cell].get("tt")
            sel = select(fig, groups(tt)) if tt else [fig]
            row = {"cell": cell, "figure": fig, "groups": sel}
            for side, runs in (("ours", vs["ours"][cell]), ("ext", vs["ext"][key]), ("sch", vs["sch"][key])):
                row[side] = [worst(runs[k], sel) if k in runs else None for k in VERDICT_CORNERS]
            for side in ("ext", "sch"):
                row["met" if side == "ext" else "met_sch"] = all(
                    o is not None and q is not None and o <= q for o, q in zip(row["ours"], row[side]))
            rows.append(row)
    return rows


def _f0(v):
    return "-" if v is None else f"{v:.0f}"


def _ratio(o, q):
    return "-" if o is None or not q else f"{o / q:.2f}"


def _rf(d):
    return f"{_f0(d.get('rise'))}/{_f0(d.get('fall'))}"


def markdown(vs):
    """The section of docs/datasheets.md (list of lines)."""
    vc = " / ".join(VERDICT_CORNERS)
    L = ["", "## Against the kit cells synthesis would use", "",
         "Each adder and XOR cell beside the kit cells a synthesis tool would use instead, measured by the same bench",
         f"in the same run (`dovetick/versus.py`): inputs {vs['slew']}, every output on",
         f"{bench.LOAD_TEXT} behind an ammeter.  Ours: the extracted netlist.  The kit twice: its schematic SPICE, and its",
         "cells' own layouts cut out of `sg13g2_stdcell.gds` and extracted with our Magic flow (the same extraction as",
         "ours).  A mapping is a subckt of kit cells joined by ideal nets: no wiring between them, which favours the kit.",
         "Delays: per input -> output, the worst rise / worst fall over every single-input transition that toggles that",
         "output.  Area: ours from its GDS, the kit's the sum of its cells' LEF widths x 3.78 um.", "",
         "| cell | kit cells a synthesis tool would use | kit cells | kit area um2 | our area um2 |", "|---|---|---|---|---|"]
    for c, f in vs["cells"].items():
        m = vs["maps"][f["map"]]
        names = [k.replace("sg13g2_", "") for k, _ in m["cells"]]
        count = ", ".join(f"{names.count(n)} x {n}" for n in dict.fromkeys(names))
        L.append(f"| {c} | {m['text']} | {count} | {m['area_um2']:.2f} | {f['area_um2']:.2f} |")
    L += ["", f"Verdicts (issue 12): the worst of rise and fall over the row's arcs, ours against the kit extracted",
          f"mapping at {vc}; met when ours is at most the kit's at both (area: at most; for {', '.join(sorted(SMALLER))}",
          "strictly smaller, as the issue asks; " + ", ".join(f"{c} also at most {a:.2f} um2" for c, a in AREA_CAP.items()) + ").",
          "The last column: the same test against the kit schematic."]
    shown = [c for c in vs["cells"] if c not in VERDICTS]
    L += [f"No goal in the issue, measured and shown only: {', '.join(shown)}."] if shown else []
    L += ["",
          f"| cell | figure | ours {vc} | kit extracted {vc} | kit schematic {vc} | ours / kit extracted "
          f"| verdict | against kit schematic |", "|---|---|---|---|---|---|---|---|"]
    for r in verdicts(vs):
        if r["figure"] == "area":
            vals = [f"{r[s][0]:.2f} um2" for s in ("ours", "ext", "sch")]
            ratio = _ratio(r["ours"][0], r["ext"][0])
        else:
            vals = [" / ".join(_f0(v) for v in r[s]) + " ps" for s in ("ours", "ext", "sch")]
            ratio = " / ".join(_ratio(o, q) for o, q in zip(r["ours"], r["ext"]))
        fig = r["figure"] + (f" ({', '.join(r['groups'])})" if r.get("groups") and r["groups"] != [r["figure"]] else "")
        fig += f" (goal <= {r['cap']:.2f} um2)" if r.get("cap") else ""
        L.append(f"| {r['cell']} | {fig} | {' | '.join(vals)} | {ratio} | {'met' if r['met'] else 'NOT met'} "
                 f"| {'met' if r['met_sch'] else 'NOT met'} |")
    L += ["", "Every arc group, rise/fall ps (ratio: worst of ours / worst of the kit extracted):", "",
          "| corner | cell | arc | ours | kit schematic | kit extracted | ours / kit extracted |", "|---|---|---|---|---|---|---|"]
    corners = [k for k in spice.MAIN_CORNERS if any(k in r for r in vs["ours"].values())]
    for k in corners:
        for c, f in vs["cells"].items():
            if k not in vs["ours"][c]:
                continue
            runs = [vs["ours"][c][k], vs["sch"][f["map"]].get(k), vs["ext"][f["map"]].get(k)]
            gs = [groups(r) if r else {} for r in runs]
            for g in gs[0]:
                o, q = worst(runs[0], [g]), runs[2] and worst(runs[2], [g])
                L.append(f"| {k} | {c} | {g} | {' | '.join(_rf(x.get(g, {})) for x in gs)} | {_ratio(o, q)} |")
    L += ["", "Input capacitance at tt, fF (pin charge per edge / VDD, the mapping's: every kit cell the input drives):", "",
          "| cell | ours | kit schematic | kit extracted |", "|---|---|---|---|"]
    for c, f in vs["cells"].items():
        runs = [vs["ours"][c].get("tt"), vs["sch"][f["map"]].get("tt"), vs["ext"][f["map"]].get("tt")]
        L.append(f"| {c} | " + " | ".join(" / ".join(f"{p} {v:.2f}" for p, v in r["cap_fF"].items()) if r else "-"
                                            for r in runs) + " |")
    return L


def page_lines(vs, cell):
    """A few lines for the cell's datasheet page (none for a cell without a mapping)."""
    if not vs or cell not in vs["cells"]:
        return []
    f = vs["cells"][cell]
    m = vs["maps"][f["map"]]
    ours, ext, sch = vs["ours"][cell], vs["ext"][f["map"]], vs["sch"][f["map"]]
    text = [f"Against the kit cells synthesis would use (same run, inputs 0.1 ns 20-80 %, kit cells joined by ideal "
            f"nets): {m['text']}; kit {m['area_um2']:.2f} um2, ours {f['area_um2']:.2f} um2."]
    for k in VERDICT_CORNERS:
        if k in ours and k in ext and k in sch:
            text.append(f"{k}, worst delay ours / kit extracted (/ kit schematic): " + ", ".join(
                f"{g} {_ratio(worst(ours[k], [g]), worst(ext[k], [g]))} ({_ratio(worst(ours[k], [g]), worst(sch[k], [g]))})"
                for g in groups(ours[k])) + ".")
    rows = [r for r in verdicts(vs) if r["cell"] == cell]
    if rows:
        text.append("Issue 12 (ours <= kit extracted at tt and ss): " + ", ".join(
            f"{r['figure']} {'met' if r['met'] else 'NOT met'}" for r in rows) + ".")
    return [w for t in text for w in textwrap.wrap(t, 170)]


# ---- alone -------------------------------------------------------------------------------------------

def _task(t):
    return t, measure(*t)


def main(argv):
    ap = argparse.ArgumentParser(prog="python -m dovetick.versus", description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--corners", default=",".join(spice.MAIN_CORNERS))
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    from .datasheet import facts, kit_widths
    cells = a.cells or [c for c in CELLS if (spice.ROOT / "cells" / c).is_dir()]
    if not mapped(cells) or len(mapped(cells)) != len(cells):
        print(f"error: cells with a mapping: {' '.join(CELLS)}", file=sys.stderr)
        return 2
    corners = a.corners.split(",")
    try:
        with ProcessPoolExecutor(a.jobs) as pool:
            list(pool.map(bench.extract_fresh, cells))
            list(pool.map(kit_extract, kit_cells(cells)))
            widths = kit_widths()
            vs = new(cells, {c: facts(c, widths)["area_um2"] for c in cells}, widths)
            for t, r in pool.map(_task, tasks(cells, corners)):
                store(vs, *t, r)
    except (bench.BenchError, spice.SpiceError, RuntimeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("\n".join(markdown(vs)))
    probs = problems(vs, corners)
    for p in probs:
        print("CHECK", p)
    return 1 if probs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
