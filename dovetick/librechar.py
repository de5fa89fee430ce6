"""Re-characterisation in CI of a fixed, seeded sample of the committed Liberty measurements.

    python -m dovetick.librechar [--fraction 0.2] [--corners tt,ss,ff] [--jobs N]
                                 [--json build/librechar.json]

The whole library at three corners takes too long for CI on two cores, so `make test` simulates
again, from a fresh extraction and without the task cache, a sample drawn with the fixed seed SEED:
per cell, corner and task kind, ceil(fraction x n) of its n tasks (combinational, pulse and
CLK->Q tasks are one input transition of an arc with its seven loads: a row of every table of
that arc), and of every setup, hold and min_pulse_width table ceil(fraction x its points)
points, each searched again alone with the seed its committed neighbours give (a point's search
depends only on that seed: dovetick/constraint.py; the check that the clock works at the point's CLK
transition is run again where the committed point has no value); the leakage task of every cell and
corner.
Every number of a sampled result must equal the committed measurement after the writer's
rounding (4 significant digits; libwrite.num); the count of numbers equal to all 7 committed
digits is reported too.  tests/test_liberty.py asserts on the JSON.
"""
import argparse
import functools
import json
import math
import os
import random
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from . import characterise as C
from . import constraint, libcheck, spice, tech
from .libwrite import num

ROOT = spice.ROOT
SEED = 20261216
FRACTION = 0.2
TABLE_KINDS = ("setup", "hold", "mpw")


@functools.lru_cache(maxsize=None)
def committed(corner):
    """The committed measurements of `corner` (read once per process: every sampled point needs its
    table)."""
    return libcheck.load_raw(corner)


def sample(cells, corners, fraction, views):
    """[(label, corner, cell, kind, key, job)] drawn with SEED; job = (function name, args)."""
    grids = {c: C.kit_grid(c) for c in corners}
    rng = random.Random(SEED)
    groups = {}
    for t in C.task_list(cells, corners, views, grids):
        kind, corner, name, key, fn, args = t
        groups.setdefault((name, corner, kind), []).append(t)
    out = []
    for (name, corner, kind), tasks in sorted(groups.items()):
        if kind == "leak":
            chosen = tasks
        elif kind in TABLE_KINDS:
            chosen = []
            for t in tasks:           # one table each: sample its points
                key, g = t[3], grids[corner]
                pts = [(0, ci) for ci in range(len(g["mslews"]))] if kind == "mpw" else \
                    [(di, ci) for di in range(len(g["cslews"])) for ci in range(len(g["cslews"]))]
                for di, ci in sorted(rng.sample(pts, math.ceil(fraction * len(pts)))):
                    ce, dd = (key[0], None) if kind == "mpw" else key
                    out.append((f"{kind} {ce}/{dd} {di}|{ci}", corner, name, kind, key + (f"{di}|{ci}",),
                                ("table_point", (name, corner, views[name][0], kind, ce, dd, g, di, ci))))
            continue
        else:
            chosen = sorted(rng.sample(tasks, math.ceil(fraction * len(tasks))), key=lambda t: str(t[3]))
        for kind_, corner_, name_, key, fn, args in chosen:
            out.append((f"{kind} {key}", corner, name, kind, key, (fn.__name__, args)))
    return out


def run_job(item):
    label, corner, name, kind, key, (fname, args) = item
    t = time.time()
    try:
        if fname == "table_point":
            name_, corner_, view, kind_, ce, dd, g, di, ci = args
            table = committed(corner)["cells"][name][kind]
            n = len(g["mslews"] if kind == "mpw" else g["cslews"])
            order = [(0, b) for b in range(n)] if kind == "mpw" else [(a, b) for a in range(n) for b in range(n)]
            # the points solved before this one in its table, as constraint_table_task had them
            before = {f"{a}|{b}": table[raw_key(kind, ce, dd, a, b)] for a, b in order[:order.index((di, ci))]}
            # a committed value means clock_works said True for this CLK transition: only a point
            # without a value has to show again that the flop does not work there
            mine = table[raw_key(kind, ce, dd, di, ci)]
            works = {ci: True} if mine.get("value") is not None else {}
            res = constraint.table_point(name, corner, view, kind, ce, dd, g, di, ci, before, works)
        else:
            res = getattr(C, fname)(*args)
        return {"label": label, "corner": corner, "cell": name, "kind": kind, "key": list(map(str, key)),
                "result": res, "seconds": round(time.time() - t, 1)}
    except Exception as e:  # noqa: BLE001 - every sampled task gets a verdict
        return {"label": label, "corner": corner, "cell": name, "kind": kind, "key": list(map(str, key)),
                "error": f"{type(e).__name__}: {e}"[:800], "seconds": round(time.time() - t, 1)}


def raw_key(kind, ce, dd, di, ci):
    """Key of a constraint point in the measurements (characterise._store)."""
    return f"{ce}|{ci}" if kind == "mpw" else f"{ce}|{dd}|{di}|{ci}"


def committed_entry(raw, r):
    c = raw["cells"][r["cell"]]
    if r["kind"] == "leak":
        return c["leak"]
    if r["kind"] in TABLE_KINDS:
        di, ci = r["key"][-1].split("|")
        return c[r["kind"]][raw_key(r["kind"], r["key"][0], r["key"][1], di, ci)]
    return c[r["kind"]]["|".join(r["key"])]


def compare(new, old, path=""):
    """(numbers, equal after the writer's rounding, equal to 7 digits, [differences])."""
    from .liberty import rounded
    n = eq4 = eq7 = 0
    diffs = []

    def walk(a, b, p):
        nonlocal n, eq4, eq7
        if isinstance(b, dict):
            for k in b:
                if k in ("sims", "tested", "why", "bound", "runs", "levels"):
                    continue              # how a search went, not a number of the .lib
                if not isinstance(a, dict) or k not in a:
                    diffs.append(f"{p}/{k}: missing")
                    continue
                walk(a[k], b[k], f"{p}/{k}")
        elif isinstance(b, list):
            if not isinstance(a, (list, tuple)) or len(a) != len(b):
                diffs.append(f"{p}: {a!r} vs {b!r}")
                return
            for i, (x, y) in enumerate(zip(a, b)):
                walk(x, y, f"{p}/{i}")
        elif isinstance(b, float) or isinstance(a, float):
            n += 1
            x = rounded(float(a)) if a is not None else None
            if x is not None and b is not None and num(x) == num(b):
                eq4 += 1
                eq7 += x == b
            else:
                diffs.append(f"{p}: {x} vs committed {b}")
        elif a != b:
            diffs.append(f"{p}: {a!r} vs committed {b!r}")
    walk(new, old, path)
    return n, eq4, eq7, diffs


def main(argv):
    ap = argparse.ArgumentParser(prog="python -m dovetick.librechar")
    ap.add_argument("--fraction", type=float, default=FRACTION)
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--jobs", type=int, default=tech.cores())
    ap.add_argument("--json", default="build/librechar.json")
    a = ap.parse_args(argv)
    os.chdir(ROOT)
    from .build import cell_names
    cells = cell_names()
    corners = a.corners.split(",")
    t0 = time.time()
    views = C.resolve_views(cells, "extracted")
    items = sample(cells, corners, a.fraction, views)
    print(f"librechar: {len(items)} sampled tasks/points of {len(cells)} cells at {corners} "
          f"(fraction {a.fraction:g}, seed {SEED}), {a.jobs} workers", flush=True)
    raws = {c: committed(c) for c in corners}
    results = []
    with ProcessPoolExecutor(max_workers=a.jobs) as pool:
        for r in pool.map(run_job, sorted(items, key=lambda i: i[3] not in TABLE_KINDS)):
            if "error" not in r:
                try:
                    r["numbers"], r["equal"], r["equal7"], r["diffs"] = compare(r.pop("result"), committed_entry(raws[r["corner"]], r))
                except KeyError as e:
                    r["error"] = f"no committed measurement {e}"
                    r.pop("result", None)
            results.append(r)
    total = {k: sum(r.get(k, 0) for r in results) for k in ("numbers", "equal", "equal7")}
    bad = [r for r in results if r.get("error") or r.get("diffs")]
    out = {"seed": SEED, "fraction": a.fraction, "corners": corners, "views": {c: views[c][1] for c in cells},
           "results": results, **total, "seconds": round(time.time() - t0, 1),
           "kinds": sorted({(r["cell"], r["kind"]) for r in results})}
    os.makedirs(os.path.dirname(a.json) or ".", exist_ok=True)
    with open(a.json, "w") as f:
        json.dump(out, f, indent=1)
    print(f"librechar: {total['numbers']} numbers in {len(results)} sampled tasks/points; {total['equal']} equal "
          f"after the writer's rounding ({total['equal7']} to all 7 digits); {len(bad)} tasks differ or failed; "
          f"{out['seconds']} s -> {a.json}")
    for r in bad[:20]:
        print(f"  {r['cell']} {r['corner']} {r['label']}: {r.get('error') or r['diffs'][:3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
