"""Liberty (NLDM) characterisation of the cells with our own ngspice runs, one .lib per corner:
the command line and the measurement files.

    python -m dovetick.liberty [--corners tt,ss,ff,tt_hv,ss_hv,ff_hv] [--jobs N] [--view extracted|schematic]
                               [--from-json] [--out DIR] [--no-cache] [CELL ...]
    python -m dovetick.liberty --compare A.lib B.lib [REL]   (same text, numbers equal or
                               within relative tolerance REL)
    make lib [LIB_CELLS="dvt_fa_1 dvt_fa_2"] [LIB_JOBS=6]

Output: views/lib/dovetick_tt_1p20V_27C.lib, views/lib/dovetick_ss_1p08V_125C.lib,
views/lib/dovetick_ff_1p32V_m40C.lib and the kit's other three corners dovetick_tt_1p50V_25C,
dovetick_ss_1p35V_125C, dovetick_ff_1p65V_m40C (tt_hv, ss_hv, ff_hv: the corners of
dovetick/spice.py) and the measurements they
are written from, views/lib/raw/<corner>.json.gz (7 significant digits; committed, the .lib is
the source of truth and dovetick/libcheck.py proves the two agree).  Named cells are
characterised again and merged into the committed measurements of the others; --from-json
only rewrites the .lib files.

Characterisation (netlists, decks, the setup/hold search, the task cache):
dovetick/characterise.py.  The Liberty text (header, templates, tables, 4 significant digits)
and --compare: dovetick/libwrite.py.  All runs go through one process pool of tech.cores() (CPU
affinity) workers by default (--jobs); progress is printed.
"""
import argparse
import json
import os
import pathlib
import sys
from collections import Counter

from . import spice, tech
from .characterise import KIT_LIB, RAW_DIR, characterise, kit_grid, task_list
from .libwrite import compare, lib_name, write_lib


ROOT = spice.ROOT
OUT_DIR = ROOT / "views/lib"


def main(argv):
    if argv and argv[0] == "--compare":
        a, b = argv[1], argv[2]
        rel = float(argv[3]) if len(argv) > 3 else 0.0
        diffs = compare(open(a).read(), open(b).read(), rel)
        print(f"{a} vs {b}: " + ("equal" if not diffs else f"{len(diffs)} differences") +
              (f" (relative tolerance {rel:g})" if rel else ""))
        for d in diffs[:20]:
            print("  " + d)
        return 1 if diffs else 0
    ap = argparse.ArgumentParser(prog="python -m dovetick.liberty")
    ap.add_argument("cells", nargs="*", help="cells to characterise (default: all); the others keep "
                    "their committed measurements from views/lib/raw")
    ap.add_argument("--corners", default=",".join(KIT_LIB))
    ap.add_argument("--view", default="extracted", choices=("extracted", "schematic"))
    ap.add_argument("--jobs", type=int, default=tech.cores())
    ap.add_argument("--from-json", action="store_true", help="only rewrite the .lib files from views/lib/raw")
    ap.add_argument("--out", default=None, help="folder for the .lib files (default views/lib; make writes "
                    "build/liberty from the committed measurements with --from-json)")
    ap.add_argument("--list-tasks", action="store_true", help="only print the tasks per cell and kind")
    ap.add_argument("--no-cache", action="store_true", help="simulate every task (no build/lib/cache)")
    a = ap.parse_args(argv)
    from .build import cell_names
    os.chdir(ROOT)
    every = cell_names()
    unknown = [n for n in a.cells if n not in every]
    if unknown:
        print(f"liberty: no such cell(s) {unknown} (cells/<name>/netlist.py)", file=sys.stderr)
        return 2
    cells = a.cells or every
    corners = a.corners.split(",")
    bad = [c for c in corners if c not in KIT_LIB]
    if bad:
        print(f"liberty: unknown corner(s) {bad}; have {sorted(KIT_LIB)}", file=sys.stderr)
        return 2
    if a.list_tasks:
        views = {n: (str(ROOT / f"build/spice/{n}.spice"), "") for n in cells}
        tasks = task_list(cells, corners, views, {c: kit_grid(c) for c in corners})
        for n in cells:
            kinds = Counter(t[0] for t in tasks if t[2] == n)
            print(f"{n}: {sum(kinds.values())} tasks at {len(corners)} corner(s) (" +
                  ", ".join(f"{k} {v}" for k, v in sorted(kinds.items())) + ")")
        print(f"all: {len(tasks)} tasks")
        return 0
    out_dir = pathlib.Path(a.out).resolve() if a.out else OUT_DIR
    out_dir.mkdir(parents=True, exist_ok=True)
    RAW_DIR.mkdir(parents=True, exist_ok=True)
    raws = {c: read_raw(c) for c in corners}
    if not a.from_json:
        new, wall, ntasks, cached, cpu = characterise(cells, corners, a.view, a.jobs, cache=not a.no_cache)
        # the run's figures for `make libbench` (reports/libbench.md)
        with open(RAW_DIR / f"run_{'_'.join(corners)}.json", "w") as f:
            json.dump({"cells": len(cells), "corners": corners, "tasks": ntasks, "cached": cached,
                       "workers": a.jobs, "cpus": tech.cores(), "wall_s": round(wall, 1),
                       "ngspice_cpu_s": {k: round(v, 1) for k, v in sorted(cpu.items())},
                       "ngspice_cpu_total_s": round(sum(cpu.values()), 1)}, f, indent=1)
        for c in corners:
            new_c = rounded(new[c])
            if raws[c] is None or raws[c]["grid"] != new_c["grid"]:
                raws[c] = {"grid": new_c["grid"], "views": {}, "cells": {}}
            raws[c]["views"].update(new_c["views"])
            raws[c]["cells"].update(new_c["cells"])
        print(f"liberty: characterisation of {len(cells)} cells at {len(corners)} corners: {ntasks} tasks "
              f"({cached} from cache), {wall:.0f} s wall with {a.jobs} workers", flush=True)
    for c in corners:
        raw = raws[c]
        if raw is None:
            print(f"liberty: no measurements for {c} ({RAW_COMMITTED / (c + '.json.gz')})", file=sys.stderr)
            return 1
        raw["order"] = [n for n in every if n in raw["cells"]]
        raw["views"] = {n: raw["views"][n] for n in raw["order"]}
        raw["cells"] = {n: raw["cells"][n] for n in raw["order"]}
        if not a.from_json:
            write_raw(c, raw)
        path = out_dir / f"{lib_name(c)}.lib"
        write_lib(c, raw, raw["order"], path)
        print(f"{os.path.relpath(path, ROOT)}: {len(raw['order'])} cells")
    return 0


RAW_COMMITTED = OUT_DIR / "raw"


def rounded(x):
    """Measurements to 7 significant digits (what ngspice prints), recursively."""
    if isinstance(x, float):
        return float(f"{x:.7g}")
    if isinstance(x, dict):
        return {k: rounded(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [rounded(v) for v in x]
    return x


def read_raw(corner):
    import gzip
    path = RAW_COMMITTED / f"{corner}.json.gz"
    if not path.exists():
        return None
    with gzip.open(path, "rt") as f:
        return json.load(f)


def write_raw(corner, raw):
    """views/lib/raw/<corner>.json.gz, byte-stable (no time stamp in the gzip header)."""
    import gzip
    RAW_COMMITTED.mkdir(parents=True, exist_ok=True)
    data = json.dumps(raw, sort_keys=True, separators=(",", ":")).encode()
    with open(RAW_COMMITTED / f"{corner}.json.gz", "wb") as f:
        with gzip.GzipFile(fileobj=f, mode="wb", mtime=0, filename="") as g:
            g.write(data)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
