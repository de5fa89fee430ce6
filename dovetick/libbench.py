"""Characterisation speed: this revision against an older one, on a subset, in one run (a benchmark,
not a test; `make libbench` writes reports/libbench.md).

    python -m dovetick.libbench [--rev dd4e6e1] [--flop dvt_cbsip_1] [--comb dvt_fa_1] [--corner tt]
                                [--jobs N] [--out build/libbench.md]

Then the accuracy of both revisions' committed measurements against a reference simulation
(accuracy()): dvt_inv_1 at ss and dvt_fa_1 at tt, the first arc, every transition and load.

The subset: of the flop the setup_rising and hold_rising tables for D rise (16 points each), the
min_pulse_width rise table (4 points) and the seven CLK->Q tasks; of the combinational cell every
arc at input transitions 0, 3 and 6.  Both revisions run the same tasks in one process pool, the
old one first; per task kind it prints tasks, ngspice processes, transients, ngspice CPU seconds
and wall time, and the ratio old / new, and the largest difference of the results (constraints
in ps; delays, transitions, energies and charges relative to the largest magnitude of the quantity
in the task).  An old process ran one transient of every load (or tested value) as instances of
one deck; a new process (one ngspice session) runs one transient per load or tested value.  The older code is taken from git (`git show
REV:dovetick/characterise.py`) into build/libbench/ and imported from there; its decks go to
build/sim/libbench_old/.
"""
import argparse
import importlib.util
import json
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from . import characterise as new
from . import constraint, spice, tech
from .libcheck import load_raw
from .netlist import load_cell

ROOT = spice.ROOT
_OLD = None


def old_module(rev):
    global _OLD
    if _OLD is None:
        d = ROOT / "build/libbench"
        d.mkdir(parents=True, exist_ok=True)
        text = subprocess.run(["git", "show", f"{rev}:dovetick/characterise.py"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout
        text = text.replace("from . import spice", "from dovetick import spice").replace(
            "from .netlist import", "from dovetick.netlist import").replace('f"liberty/', 'f"libbench_old/')
        text = text.replace('RAW_DIR = ROOT / "build/lib"', 'RAW_DIR = ROOT / "build/libbench"')
        path = d / f"characterise_{rev}.py"
        path.write_text(text)
        spec = importlib.util.spec_from_file_location(f"characterise_{rev}", path)
        _OLD = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(_OLD)
    return _OLD


def _job(a):
    which, rev, fname, args = a
    if which == "old":
        fn = getattr(old_module(rev), fname)
    else:
        fn = getattr(constraint if fname in ("constraint_table_task", "mpw_table_task") else new, fname)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    c0 = dict(spice.COUNTS)
    t = time.time()
    res = fn(*args)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    counts = {k: spice.COUNTS[k] - c0[k] for k in c0}
    return res, r1.ru_utime + r1.ru_stime - r0.ru_utime - r0.ru_stime, time.time() - t, counts


def jobs_for(which, rev, flop, comb, corner, views, g):
    out = []
    fv, cv = views[flop], views[comb]
    for kind, ce, dd in (("setup", "rise", "rise"), ("hold", "rise", "rise")):
        out.append((kind, (which, rev, "constraint_table_task", (flop, corner, fv, kind, ce, dd, g))))
    out.append(("mpw", (which, rev, "mpw_table_task", (flop, corner, fv, "rise", g))))
    for si in range(7):
        out.append(("clkq", (which, rev, "clkq_task", (flop, corner, fv, si, g))))
    for o, i, st, sense in new.arcs(load_cell(str(ROOT / "cells" / comb))):
        for si in (0, 3, 6):
            out.append(("comb", (which, rev, "comb_task", (comb, corner, cv, o, i, st, sense, si, g))))
    return out


def _diff(kind, a, b):
    """Largest difference of one task's results: ps for constraints; otherwise per quantity (delay,
    transition, energy, charge ...) relative to the largest magnitude of that quantity in the old
    result (an energy near zero is measured against its table's scale)."""
    if kind in ("setup", "hold", "mpw"):
        d = [abs(a[p]["value"] - b[p]["value"]) * 1000 for p in a if a[p].get("value") is not None]
        return max(d, default=0.0)
    pairs = {}

    def walk(x, y, top):
        if isinstance(x, dict):
            for k in x:
                walk(x[k], y[k], top or k)
        elif isinstance(x, list):
            for u, v in zip(x, y):
                walk(u, v, top)
        elif isinstance(x, float) and isinstance(y, float):
            pairs.setdefault(top, []).append((x, y))
    walk(a, b, None)
    worst = 0.0
    for q, xy in pairs.items():
        scale = max(abs(y) for _, y in xy)
        if scale:
            worst = max(worst, max(abs(x - y) for x, y in xy) / scale)
    return worst


REFERENCE = (".options reltol=1e-7 trtol=1", 0.005)   # the accuracy reference: TRAN_OPTIONS, TMAX_NS


def _reference_job(args):
    cell, corner, view, arc, si, g = args
    new.TRAN_OPTIONS, new.TMAX_NS = REFERENCE
    o, i, st, sense = arc
    return new.comb_task(cell, corner, view, o, i, st, sense, si, g)


def accuracy(rev, cases, jobs):
    """Report lines: the committed measurements of revision `rev` and of the working tree against a
    reference simulation (REFERENCE: reltol 1e-7, 5 ps maximum step, one instance per transient) of
    the first arc of each (cell, corner) in `cases`, all seven input transitions; per quantity the
    largest difference relative to the largest magnitude of that quantity in the reference row."""
    import gzip
    L = ["## Accuracy against a reference simulation", "",
         f"The first arc of each cell, every input transition and load, simulated with {REFERENCE[0]} and a "
         f"{REFERENCE[1] * 1000:g} ps maximum step; the committed measurements of {rev} (old) and of the working "
         "tree (new) against it: the largest difference per quantity, relative to the largest magnitude of that "
         "quantity in its row (energies change sign and pass through zero).", "",
         "| cell | corner | arc | quantity | old | new |", "|---|---|---|---|---|---|"]
    names = {"d": "delay", "t": "transition", "e": "internal energy", "c": "input charge"}
    for cell, corner in cases:
        old = json.loads(gzip.decompress(subprocess.run(["git", "show", f"{rev}:views/lib/raw/{corner}.json.gz"],
                                                        cwd=ROOT, capture_output=True, check=True).stdout))
        cur = load_raw(corner)
        g = new.kit_grid(corner)
        view = new.resolve_views([cell], "extracted")[cell][0]
        arc = new.arcs(load_cell(str(ROOT / "cells" / cell)))[0]
        key = "|".join(str(x) for x in (arc[0], arc[1], new.when_text(arc[2]), arc[3]))
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            refs = list(pool.map(_reference_job, [(cell, corner, view, arc, si, g) for si in range(7)]))
        for q in ("d", "t", "e", "c"):
            worst = {}
            for which, raw in (("old", old), ("new", cur)):
                w = 0.0
                for si, ref in enumerate(refs):
                    got = raw["cells"][cell]["comb"][f"{key}|{si}"][q]
                    for rrow, grow in zip(ref[q], got):
                        scale = max(abs(x) for x in rrow)
                        w = max(w, max(abs(a - b) for a, b in zip(grow, rrow)) / scale)
                worst[which] = w
            L.append(f"| {cell} | {corner} | {arc[1]}->{arc[0]} {new.when_text(arc[2])} | {names[q]} | "
                     f"{worst['old']:.2%} | {worst['new']:.2%} |")
    return L + [""]


def main(argv):
    ap = argparse.ArgumentParser(prog="python -m dovetick.libbench")
    ap.add_argument("--rev", default="dd4e6e1", help="the older revision (default: before issue 11)")
    ap.add_argument("--flop", default="dvt_cbsip_1")
    ap.add_argument("--comb", default="dvt_fa_1")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--jobs", type=int, default=tech.cores())
    ap.add_argument("--out", default="build/libbench.md")
    a = ap.parse_args(argv)
    os.chdir(ROOT)
    g = new.kit_grid(a.corner)
    views = {c: v[0] for c, v in new.resolve_views([a.flop, a.comb], "extracted").items()}
    old_module(a.rev)        # written and imported once, before the workers fork (they share it)
    stats, results = {}, {}
    for which in ("old", "new"):
        t0 = time.time()
        jobs = jobs_for(which, a.rev, a.flop, a.comb, a.corner, views, g)
        with ProcessPoolExecutor(max_workers=a.jobs) as pool:
            for n, ((kind, _), (res, cpu, wall, counts)) in enumerate(zip(jobs, pool.map(_job, [j for _, j in jobs]))):
                s = stats.setdefault((which, kind), {"tasks": 0, "processes": 0, "transients": 0, "cpu": 0.0})
                s["tasks"] += 1
                s["cpu"] += cpu
                for k, v in counts.items():
                    s[k] += v
                results[(which, n)] = (kind, res)
        stats[(which, "wall")] = time.time() - t0
    kinds = ["setup", "hold", "mpw", "clkq", "comb"]
    diff = {k: 0.0 for k in kinds}
    for (which, n), (kind, res) in results.items():
        if which == "new":
            diff[kind] = max(diff[kind], _diff(kind, res, results[("old", n)][1]))
    L = ["# Characterisation speed", "",
         f"`make libbench` (`python -m dovetick.libbench`): {a.flop} (setup and hold rising, D rise; "
         f"min_pulse_width rise; CLK->Q) and every arc of {a.comb} at three input transitions, corner "
         f"{a.corner}, {a.jobs} workers; revision {a.rev} (old) against the working tree (new), one run.", "",
         "| kind | tasks | old processes | old transients | old CPU s | new processes | new transients | new CPU s "
         "| CPU old/new | largest difference |", "|---|---|---|---|---|---|---|---|---|---|"]
    for k in kinds + ["all"]:
        pick = kinds if k == "all" else [k]
        o = {f: sum(stats[("old", x)][f] for x in pick) for f in ("tasks", "processes", "transients", "cpu")}
        w = {f: sum(stats[("new", x)][f] for x in pick) for f in ("tasks", "processes", "transients", "cpu")}
        d = "" if k == "all" else (f"{diff[k]:.2f} ps" if k in ("setup", "hold", "mpw") else f"{diff[k]:.2%}")
        L.append(f"| {k} | {o['tasks']} | {o['processes']} | {o['transients']} | {o['cpu']:.0f} | {w['processes']} "
                 f"| {w['transients']} | {w['cpu']:.0f} | {o['cpu'] / max(w['cpu'], 1e-9):.2f} | {d} |")
    L += ["", f"Wall: old {stats[('old', 'wall')]:.0f} s, new {stats[('new', 'wall')]:.0f} s "
          f"(ratio {stats[('old', 'wall')] / stats[('new', 'wall')]:.2f}).", ""]
    for corners in (("tt", "ss", "ff"), ("tt_hv", "ss_hv", "ff_hv")):
        path = ROOT / f"build/lib/run_{'_'.join(corners)}.json"
        if path.exists():
            r = json.loads(path.read_text())
            L += [f"Last full characterisation with `python -m dovetick.liberty` ({path.relative_to(ROOT)}): "
                  f"{r['cells']} cells at {', '.join(r['corners'])}, {r['tasks']} tasks ({r['cached']} from the cache), "
                  f"{r['workers']} workers on {r['cpus']} CPUs: {r['wall_s']:.0f} s wall, ngspice CPU "
                  f"{r['ngspice_cpu_total_s']:.0f} s (" + ", ".join(f"{k} {v:.0f}" for k, v in r["ngspice_cpu_s"].items())
                  + ").", ""]
    L += accuracy(a.rev, [("dvt_inv_1", "ss"), ("dvt_fa_1", "tt")], a.jobs)
    text = "\n".join(L)
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    with open(a.out, "w") as f:
        f.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
