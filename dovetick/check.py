"""Per-cell checks with the kit's own decks: DRC alone, DRC of an abutment array with kit cells,
LVS against the Hdl21 CDL; no cell equal to a kit cell (dovetick.kitxor, build/kitxor.json).
Results go to build/check/<cell>.json and build/cells.md (make reports copies it to reports/cells.md).

python -m dovetick.check [CELL...]    (all cells, in parallel up to nproc)
"""
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from . import kitxor, tech
from .build import BUILD, cell_names
from .verify import abutment_array, drc, lvs

# the kit cell each of ours is compared with (width from the kit LEF)
# (the kit has no adder, xor3, clock-phase or pulse cell: those stand beside their transistor count)
NEAREST_KIT = {"xor2": "sg13g2_xor2_1", "xor2pt": "sg13g2_xor2_1", "xnor2": "sg13g2_xnor2_1",
               "inv": "sg13g2_inv_1", "cbsip": "sg13g2_dfrbpq_1", "deff": "sg13g2_dfrbpq_1",
               "epdeff": "sg13g2_dfrbpq_1", "spgff": "sg13g2_dfrbpq_1"}


def kit_sizes():
    """{cell: (width_um, height_um)} from the kit's LEF."""
    sizes, name = {}, None
    with open(tech.KIT_LEF) as f:
        for line in f:
            m = re.match(r"\s*MACRO\s+(\S+)", line)
            if m:
                name = m.group(1)
            m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
            if m and name:
                sizes[name] = (float(m.group(1)), float(m.group(2)))
    return sizes


def check_cell(name):
    t0 = time.monotonic()
    gds, cdl = f"{BUILD}/gds/{name}.gds", f"{BUILD}/cdl/{name}.cdl"
    run = f"{BUILD}/check/{name}"
    res = {"cell": name}
    res["drc"], res["drc_rules"] = drc(gds, name, f"{run}/drc")
    res["lvs_match"], summary = lvs(gds, cdl, name, f"{run}/lvs")
    res["lvs_summary"] = summary.splitlines()[:20]
    res["seconds"] = round(time.monotonic() - t0, 1)
    return res


def abut_one(name):
    """DRC of the abutment array of one cell: (count, rules)."""
    gds = f"{BUILD}/gds/{name}.gds"
    run = f"{BUILD}/check/{name}"
    abut = abutment_array([(gds, name)], f"{run}/abut.gds", top=f"abut_{name}")
    return drc(abut, f"abut_{name}", f"{run}/drc_abut")


def abut_all(names):
    """One abutment array holding every cell (each beside itself, mirrored, and between kit cells),
    one DRC run.  Only if it finds anything are the cells checked one by one, to say which."""
    gdss = [(f"{BUILD}/gds/{n}.gds", n) for n in names]
    abut = abutment_array(gdss, f"{BUILD}/check/abut_all.gds", top="abut_all")
    count, rules = drc(abut, "abut_all", f"{BUILD}/check/abut_all_drc")
    if count == 0:
        return {n: (0, {}) for n in names}
    with ProcessPoolExecutor(max_workers=tech.cores()) as pool:
        return dict(zip(names, pool.map(abut_one, names)))


def cell_facts(name):
    """Width and device count (a transistor drawn as two fingers counts two) of the compiled
    sticks, and the schematic's transistor count (its CDL)."""
    from .layout import compile_sticks
    from .sticks import parse
    res = compile_sticks(parse(f"cells/{name}/{name}.sticks"))
    with open(f"{BUILD}/cdl/{name}.cdl") as f:
        schematic = sum(1 for line in f if re.search(r"\bsg13_lv_[np]mos\b", line))
    return res.width, len(res.devices), schematic


def report(results, path, kitxor_results=None):
    kit = kit_sizes()
    lines = ["# Cells", "",
             "Written by `make check` (`python -m dovetick.check`) from the kit's DRC (`run_drc.py --no_density`, "
             "full deck) and KLayout LVS against the Hdl21 CDL. Abutment: the cell beside itself (R0, MY), in a "
             "row mirrored in X across the shared rail, and between `sg13g2_inv_1`/`sg13g2_fill_2`.", "",
             "| cell | sites | width um | area um2 | transistors | layout devices (fingers) | DRC | DRC abutted | LVS | nearest kit cell | kit sites | kit area um2 |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(results, key=lambda r: r["cell"]):
        w, n, ns = cell_facts(r["cell"])
        fn = r["cell"].split("_")[1]
        k = NEAREST_KIT.get(fn, "")
        kw = kit.get(k, (0, 0))[0]
        lines.append(f"| {r['cell']} | {w // tech.SITE_W} | {w / 1000:.2f} | {w * tech.ROW_H / 1e6:.2f} | {ns} | {n} "
                     f"| {r['drc']} | {r['drc_abut']} | {'match' if r['lvs_match'] else 'MISMATCH'} "
                     f"| {k or '-'} | {round(kw / 0.48) if kw else '-'} | {f'{kw * 3.78:.2f}' if kw else '-'} |")
    lines.append("")
    if kitxor_results is not None:
        lines += kitxor.section(kitxor_results)
    with open(path, "w") as f:
        f.write("\n".join(lines))


def main(argv):
    names = argv or cell_names()
    os.makedirs(f"{BUILD}/check", exist_ok=True)
    results = []
    with ProcessPoolExecutor(max_workers=tech.cores()) as pool:
        abut = pool.submit(abut_all, names)
        for r in pool.map(check_cell, names):
            results.append(r)
        abut = abut.result()
    for r in results:
        r["drc_abut"], r["drc_abut_rules"] = abut[r["cell"]]
        with open(f"{BUILD}/check/{r['cell']}.json", "w") as f:
            json.dump(r, f, indent=1)
        print(f"{r['cell']}: DRC {r['drc']}, abutted DRC {r['drc_abut']}, "
              f"LVS {'match' if r['lvs_match'] else 'MISMATCH'} ({r['seconds']} s)", flush=True)
    # the report covers every cell, from the results on disk (a cell checked alone updates its row)
    on_disk = []
    for n in cell_names():
        if os.path.exists(f"{BUILD}/check/{n}.json"):
            with open(f"{BUILD}/check/{n}.json") as f:
                on_disk.append(json.load(f))
    t0 = time.monotonic()
    kx = kitxor.compare_all()
    with open(f"{BUILD}/kitxor.json", "w") as f:
        json.dump(kx, f, indent=1)
    print(f"kit XOR: {sum(len(r['pairs']) for r in kx)} pairs in {time.monotonic() - t0:.1f} s "
          f"(build/kitxor.json)", flush=True)
    report(on_disk, f"{BUILD}/cells.md", kx)
    bad = [r["cell"] for r in results if r["drc"] or r["drc_abut"] or not r["lvs_match"]]
    return 1 if bad else 0


if __name__ == "__main__":
    from .sticks import SticksError
    try:
        sys.exit(main(sys.argv[1:]))
    except SticksError as e:     # a sticks file changed since `make cells` and no longer compiles
        sys.exit(f"check: error: {e}")
