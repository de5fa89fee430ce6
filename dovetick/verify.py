"""DRC, LVS and abutment checks with the IHP SG13G2 kit's own KLayout decks.

drc(gds, topcell, run_dir)            -> (count, {rule: count})
lvs(gds, cdl, topcell, run_dir, deep) -> (match, summary_text)
abutment_array(cells, out_gds, top)   -> out_gds (a layout to give to drc())

The kit scripts run under $PYTHON_EXE (fallback /opt/eda/bin/python3) with
PDK=ihp-sg13g2 forced (the machine sets PDK=sky130A).  Verdicts are read from
the files the decks write, never from exit codes (run_lvs.py exits 0 on a
mismatch; run_drc.py exits 1 on violations).

CLI:  python -m dovetick.verify drc  GDS TOP RUN_DIR
      python -m dovetick.verify lvs  GDS CDL TOP RUN_DIR [--deep]
      python -m dovetick.verify abut OUT_GDS GDS:CELL [GDS:CELL ...]
"""
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

PDK_NAME = "ihp-sg13g2"
LVS_MATCH = "Congratulations! Netlists match."
LVS_MISMATCH = "Netlists don't match"  # full line: "ERROR : Netlists don't match"
ROW_H = 3.78
PR_BOUNDARY = (189, 4)
KIT_FILLER = "sg13g2_fill_2"
KIT_NEIGHBOUR = "sg13g2_inv_1"


class VerifyError(RuntimeError):
    """A deck did not run or wrote no readable result."""


def pdk_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise VerifyError("PDK_ROOT is not set")
    d = Path(root) / PDK_NAME
    if not d.is_dir():
        raise VerifyError(f"kit not found at {d}")
    return d


def kit_stdcell_gds():
    return pdk_dir() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def kit_stdcell_cdl():
    return pdk_dir() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def _python():
    exe = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    if not Path(exe).exists():
        raise VerifyError(f"kit python not found: {exe}")
    return exe


def _run(args, run_dir, log_name, timeout):
    """Run a kit script; keep its console output in run_dir/log_name."""
    for a in args:
        # run_lvs.py builds a shell command from the paths without quoting
        if any(c.isspace() for c in str(a)):
            raise VerifyError(f"whitespace in path is not supported by the kit scripts: {a!r}")
    env = dict(os.environ, PDK=PDK_NAME, PDK_ROOT=str(pdk_dir().parent), NO_COLOR="1")
    t0 = time.monotonic()
    p = subprocess.run([_python()] + [str(a) for a in args], env=env, cwd=run_dir,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       timeout=timeout)
    (Path(run_dir) / log_name).write_text(p.stdout)
    return p.returncode, p.stdout, time.monotonic() - t0


def _prepare(run_dir, patterns):
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for pat in patterns:  # no stale result may be read as this run's verdict
        for f in run_dir.glob(pat):
            f.unlink()
    return run_dir


def count_lyrdb(path):
    """Count <item> entries of a KLayout report database, by category name."""
    root = ET.parse(path).getroot()
    items = root.find("items")
    counts = Counter()
    if items is None:
        return counts
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip().strip("'")
        counts[cat] += 1
    return counts


KLAYOUT_CRASH = "Crash log written to"   # KLayout's own words when it dies on a signal


def drc(gds, topcell, run_dir, timeout=3600, mp=None, threads=1):
    """Full kit DRC deck (no density) on one top cell.

    Returns (total violations, {rule: count}).  Raises VerifyError when no
    result database was written.  The time taken is in drc.last_seconds.
    threads: KLayout's threads per deck run (run_drc.py's --density_thr sets the deck's
    `threads` for every table, default all CPUs): 1, since our callers run decks in parallel
    (mp= tables at once, or a pool of cells) and 8 threads in each of 17 runs crashed KLayout
    once (signal 11).  A run that KLayout's crash handler reports is run once more; the verdict
    is only ever read from a run that completed.
    """
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise VerifyError(f"no such GDS: {gds}")
    run_dir = _prepare(run_dir, ["*.lyrdb"])
    script = pdk_dir() / "libs.tech/klayout/tech/drc/run_drc.py"
    args = [script, f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
            "--no_density", f"--density_thr={int(threads)}"]
    if mp:
        args.append(f"--mp={int(mp)}")
    rc, out, secs = _run(args, run_dir, "verify_drc_console.log", timeout)
    if rc != 0 and KLAYOUT_CRASH in out:
        (run_dir / "verify_drc_console_crashed.log").write_text(out)
        run_dir = _prepare(run_dir, ["*.lyrdb"])
        rc, out, secs2 = _run(args, run_dir, "verify_drc_console.log", timeout)
        secs += secs2
    drc.last_seconds = secs
    # run_drc.py merges the per-table databases into <stem>_<top>_full.lyrdb
    # and deletes the parts; with a single table it keeps that one file.
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        tail = "\n".join(out.splitlines()[-15:])
        raise VerifyError(f"DRC wrote no .lyrdb in {run_dir} (exit {rc}); the deck did not run:\n{tail}")
    counts = Counter()
    for db in dbs:
        counts.update(count_lyrdb(db))
    total = sum(counts.values())
    if rc not in (0, 1) or (rc == 1) != (total > 0):
        raise VerifyError(f"DRC exit code {rc} disagrees with {total} items in {dbs}")
    return total, dict(sorted(counts.items()))


drc.last_seconds = None


def lvs(gds, cdl, topcell, run_dir, deep=False, timeout=3600):
    """Kit LVS of topcell in gds against cdl.

    Returns (match, summary).  The verdict is read from the KLayout log of the
    comparison (<gds stem>.log in run_dir): "Congratulations! Netlists match."
    versus "ERROR : Netlists don't match".  Neither (or both) raises VerifyError.
    """
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    for f in (gds, cdl):
        if not f.is_file():
            raise VerifyError(f"no such file: {f}")
    stem = gds.name.split(".")[0]  # as run_lvs.py names its outputs
    run_dir = _prepare(run_dir, [f"{stem}.log", f"{stem}.lvsdb", f"{stem}_extracted.cir"])
    script = pdk_dir() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    args = [script, f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}",
            f"--run_dir={run_dir}"]
    if deep:
        args.append("--run_mode=deep")
    rc, out, secs = _run(args, run_dir, "verify_lvs_console.log", timeout)
    lvs.last_seconds = secs
    log = run_dir / f"{stem}.log"
    if not log.is_file():
        tail = "\n".join(out.splitlines()[-15:])
        raise VerifyError(f"LVS wrote no log {log} (exit {rc}); the deck did not run:\n{tail}")
    text = log.read_text(errors="replace")
    ok, bad = LVS_MATCH in text, LVS_MISMATCH in text
    if ok == bad:
        tail = "\n".join(text.splitlines()[-15:])
        raise VerifyError(f"LVS verdict not found (match={ok}, mismatch={bad}) in {log}:\n{tail}")
    keep = [ln for ln in text.splitlines()
            if any(k in ln for k in ("ERROR", "WARN", "Netlists", "mismatch"))]
    summary = "\n".join([f"LVS {topcell}: {'MATCH' if ok else 'MISMATCH'} "
                         f"({secs:.1f} s, exit {rc}, run_dir {run_dir})"] + keep[-40:]
                        + ([] if ok else _xref_detail(run_dir / f"{stem}.lvsdb")))
    return ok, summary


lvs.last_seconds = None


def _xref_detail(lvsdb):
    """Non-matching circuits, nets, devices and pins from the lvsdb (detail
    only: a top-port name mismatch fails in the log while the xref says Match)."""
    try:
        import klayout.db as db
        l = db.LayoutVsSchematic()
        l.read(str(lvsdb))
        x = l.xref()
    except Exception as e:  # detail only; the verdict comes from the log
        return [f"(lvsdb not read: {e})"]
    M = db.NetlistCrossReference.Match
    name = lambda o: o.expanded_name() if o is not None and hasattr(o, "expanded_name") else \
        (o.name if o is not None else "-")
    out = []
    for cp in x.each_circuit_pair():
        out.append(f"circuit {name(cp.first())} / {name(cp.second())}: {cp.status()}")
        for kind, it in (("net", x.each_net_pair), ("device", x.each_device_pair),
                         ("pin", x.each_pin_pair)):
            for p in it(cp):
                if p.status() != M:
                    out.append(f"  {kind} {name(p.first())} / {name(p.second())}: {p.status()}")
    if out and all(ln.endswith(": Match") for ln in out):
        out.append("xref matches: the failure is the deck's flag_missing_ports check "
                   "(top-level port names missing, mislabelled or swapped)")
    return out


# ---------------------------------------------------------------- abutment

def _boundary(cell, layout):
    li = layout.find_layer(*PR_BOUNDARY)
    box = None if li is None else cell.bbox_per_layer(li)
    if box is None or box.empty():
        raise VerifyError(f"cell {cell.name} has no prBoundary {PR_BOUNDARY}")
    return box


def abutment_array(cells, out_gds, top="dvt_abut"):
    """Write out_gds with top cell `top` that abuts each given cell with
    itself and with kit cells, for a DRC run of the whole:

    row 0 (R0, y 0..3.78):      inv_1 fill_2 | A A inv_1 | B B inv_1 | ...
    row 1 (MX at y=7.56, shares the VDD rail with row 0): row 0 reversed
    row 2 (R0 at y=7.56, shares the VSS rail with row 1):
          fill_2 | A A(MY) A inv_1 A(MY) inv_1 | B ...
    so each cell sits beside itself right-to-left, right-to-right (MY),
    left-to-left (MY), beside kit cells on both sides, and over/under rows
    of mirrored neighbours.  `cells` is a list of (gds_path, cellname).
    """
    import klayout.db as db

    out = db.Layout()
    out.dbu = 0.001
    topc = out.create_cell(top)
    placed = {}  # cell name -> (cell index in out, width dbu, height dbu)

    def take(gds_path, names):
        src = db.Layout()
        src.read(str(gds_path))
        if abs(src.dbu - out.dbu) > 1e-12:
            raise VerifyError(f"{gds_path}: dbu {src.dbu} != {out.dbu}")
        for n in names:
            if n in placed:
                continue
            sc = src.cell(n)
            if sc is None:
                raise VerifyError(f"cell {n} not in {gds_path}")
            box = _boundary(sc, src)
            if box.left != 0 or box.bottom != 0:
                raise VerifyError(f"{n}: prBoundary {box} does not start at (0,0)")
            nc = out.create_cell(n)
            nc.copy_tree(sc)
            placed[n] = (nc.cell_index(), box.width(), box.height())

    ours = []
    by_file = {}
    for g, n in cells:
        if n not in ours:
            ours.append(n)
            by_file.setdefault(str(g), []).append(n)
    if not ours:
        raise VerifyError("no cells given")
    for g, names in by_file.items():
        take(g, names)
    take(kit_stdcell_gds(), [KIT_NEIGHBOUR, KIT_FILLER])

    h = round(ROW_H / out.dbu)
    for n, (_, _, ch) in placed.items():
        if ch != h:
            raise VerifyError(f"{n}: height {ch * out.dbu} um, not {ROW_H}")

    def row(seq, y, mirror_x):
        """seq: list of (name, mirror_y). Place left to right from x=0."""
        x = 0
        for n, my in seq:
            ci, w, _ = placed[n]
            if mirror_x:      # flip about the row's own axis: y' = 2*y0+h - y
                t = db.Trans(db.Trans.R180, x + w, y + h) if my else db.Trans(db.Trans.M0, x, y + h)
            else:
                t = db.Trans(db.Trans.M90, x + w, y) if my else db.Trans(db.Trans.R0, x, y)
            topc.insert(db.CellInstArray(ci, t))
            x += w
        return x

    inv, fill = (KIT_NEIGHBOUR, False), (KIT_FILLER, False)
    r0 = [inv, fill]
    for n in ours:
        r0 += [(n, False), (n, False), inv]
    r2 = [fill]
    for n in ours:
        r2 += [(n, False), (n, True), (n, False), inv, (n, True), inv]
    row(r0, 0, False)
    row(list(reversed(r0)), h, True)      # MX about y = 2*3.78 (VDD rail shared)
    row(r2, 2 * h, False)                 # VSS rail shared with row 1
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_gds))
    return str(out_gds)


# ---------------------------------------------------------------- CLI

def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m dovetick.verify")
    sub = ap.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("drc"); d.add_argument("gds"); d.add_argument("top"); d.add_argument("run_dir")
    l = sub.add_parser("lvs"); l.add_argument("gds"); l.add_argument("cdl"); l.add_argument("top")
    l.add_argument("run_dir"); l.add_argument("--deep", action="store_true")
    a = sub.add_parser("abut"); a.add_argument("out_gds"); a.add_argument("cells", nargs="+",
                                                                          help="GDS:CELL")
    a.add_argument("--top", default="dvt_abut")
    ns = ap.parse_args(argv)
    if ns.cmd == "drc":
        n, rules = drc(ns.gds, ns.top, ns.run_dir)
        print(f"DRC {ns.top}: {n} violations ({drc.last_seconds:.1f} s)")
        for r, c in rules.items():
            print(f"  {r}: {c}")
        return 0 if n == 0 else 1
    if ns.cmd == "lvs":
        ok, summary = lvs(ns.gds, ns.cdl, ns.top, ns.run_dir, deep=ns.deep)
        print(summary)
        return 0 if ok else 1
    cells = [tuple(s.rsplit(":", 1)) for s in ns.cells]
    print(abutment_array(cells, ns.out_gds, top=ns.top))
    return 0


if __name__ == "__main__":
    sys.exit(main())
