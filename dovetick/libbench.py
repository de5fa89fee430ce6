"""ngspice CPU of the flop characterisation, this dovetick/characterise.py against an older revision.

    python -m dovetick.libbench [--rev ff9e81a] [--cell dvt_cbsip_1] [--corner tt] [--jobs 6]

Runs a subset of one flop at one corner with both: the setup_rising and hold_rising tables for
D rise (16 points each), the min_pulse_width rise table (4 points) and the 7 CLK->Q runs, and
prints the ngspice CPU seconds per kind, the wall time and the largest difference of the
constraint values.  The older module is taken from git (`git show REV:dovetick/characterise.py`,
or dovetick/liberty.py at a revision before the two were split) into build/libbench/ and imported
from there (its decks go to build/sim/libbench_old/).
"""
import argparse
import importlib.util
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from . import characterise as new
from . import spice, tech

ROOT = spice.ROOT
_OLD = None


def old_module(rev):
    global _OLD
    if _OLD is None:
        d = ROOT / "build/libbench"
        d.mkdir(parents=True, exist_ok=True)
        # the characterisation code of REV: characterise.py, or liberty.py before the split
        stem = "characterise" if subprocess.run(["git", "cat-file", "-e", f"{rev}:dovetick/characterise.py"],
                                                cwd=ROOT, capture_output=True).returncode == 0 else "liberty"
        text = subprocess.run(["git", "show", f"{rev}:dovetick/{stem}.py"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout
        text = text.replace("from . import spice", "from dovetick import spice").replace(
            "from .netlist import", "from dovetick.netlist import").replace('f"liberty/', 'f"libbench_old/')
        text = text.replace('RAW_DIR = ROOT / "build/lib"', 'RAW_DIR = ROOT / "build/libbench"').replace(
            'build/lib/extract', 'build/libbench/extract')
        path = d / f"{stem}_{rev}.py"
        path.write_text(text)
        spec = importlib.util.spec_from_file_location(f"{stem}_{rev}", path)
        _OLD = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(_OLD)
    return _OLD


def _job(a):
    which, rev, fname, args = a
    mod = new if which == "new" else old_module(rev)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t = time.time()
    res = getattr(mod, fname)(*args)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return res, r1.ru_utime + r1.ru_stime - r0.ru_utime - r0.ru_stime, time.time() - t


def jobs_for(which, rev, cell, corner, view, g):
    out = []
    if which == "new":
        for kind, ce, dd in (("setup", "rise", "rise"), ("hold", "rise", "rise")):
            out.append((kind, (which, rev, "constraint_table_task", (cell, corner, view, kind, ce, dd, g))))
        out.append(("mpw", (which, rev, "mpw_table_task", (cell, corner, view, "rise", g))))
    else:
        for kind, ce, dd in (("setup", "rise", "rise"), ("hold", "rise", "rise")):
            for di in range(4):
                for ci in range(4):
                    out.append((kind, (which, rev, "constraint_task", (cell, corner, view, kind, ce, dd, di, ci, g))))
        for ci in range(4):
            out.append(("mpw", (which, rev, "constraint_task", (cell, corner, view, "mpw", "rise", None, 0, ci, g))))
    for si in range(7):
        out.append(("clkq", (which, rev, "clkq_task", (cell, corner, view, si, g))))
    return out


def main(argv):
    ap = argparse.ArgumentParser(prog="python -m dovetick.libbench")
    ap.add_argument("--rev", default="ff9e81a")
    ap.add_argument("--cell", default="dvt_cbsip_1")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--jobs", type=int, default=tech.cores())
    a = ap.parse_args(argv)
    os.chdir(ROOT)
    g = new.kit_grid(a.corner)
    view = new.resolve_views([a.cell], "extracted")[a.cell][0]
    values = {}
    for which in ("old", "new"):
        t0 = time.time()
        cpu = {}
        jobs = jobs_for(which, a.rev, a.cell, a.corner, view, g)
        with ProcessPoolExecutor(max_workers=a.jobs) as pool:
            for (kind, job), (res, c, w) in zip(jobs, pool.map(_job, [j for _, j in jobs])):
                cpu[kind] = cpu.get(kind, 0.0) + c
                if kind != "clkq":
                    if which == "new":
                        for point, r in res.items():
                            values.setdefault((which, kind), []).append(r["value"])
                    else:
                        values.setdefault((which, kind), []).append(res["value"])
        print(f"libbench {which} ({a.rev if which == 'old' else 'working tree'}), {a.cell} {a.corner}: ngspice CPU s "
              + ", ".join(f"{k} {v:.0f}" for k, v in cpu.items()) + f"; total {sum(cpu.values()):.0f}; "
              f"wall {time.time() - t0:.0f} s with {a.jobs} workers", flush=True)
    for kind in ("setup", "hold", "mpw"):
        d = [n - o for o, n in zip(values[("old", kind)], values[("new", kind)])]
        print(f"libbench {kind}: new - old from {min(d) * 1000:+.1f} to {max(d) * 1000:+.1f} ps over {len(d)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
