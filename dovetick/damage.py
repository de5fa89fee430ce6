"""Damaged copies: each made from the fresh build into build/damage/<name>/ and handed to the
checks of `make test`; the check's own verdict says whether the damage was caught.

    python -m dovetick.damage [NAME...]     (all by default; writes build/damage.json, build/damage.md)

  spacing_m1       GDS    a Metal1 shape of dvt_xor2_1 widened to M1.b - 10 nm from its neighbour
                                                                                    -> kit DRC
  contact_gds      GDS    the only contact of an input gate of dvt_xor2_1 deleted   -> kit LVS
  contact_sticks   sticks the same contact ('#' -> '+', poly and Metal1 cross unconnected)
                                                                                    -> stick compiler
  inputs_swapped   sticks the labels of D and CLK of dvt_deff_1 exchanged          -> function, kit LVS
  inner_cut        sticks a Metal1 wire of an inner node of dvt_fa_1 cut (the first whose removal
                          splits the net and still compiles)                        -> kit LVS, function
  lef_pin_moved    LEF    pin A of dvt_xor2_1 moved 0.48 um off its shape         -> LEF against GDS
  lib_halved       .lib   one CLK->Q / A->S delay of the tt .lib halved (seeded point), raw data untouched
                                                     -> Liberty regeneration, re-simulation of the point
  lib_halved_raw   raw+.lib  the same delay halved in the measurements and the .lib written from them
                                                     -> re-simulation of the point (regeneration agrees)
  xor3_swap_ac, xor3_swap_bc
                   sticks the planted fault of dvt_xor3_1: its inner stage's A (B) input exchanged
                          with the outer stage's C input                            -> kit LVS
                          (X = A ^ B ^ C is symmetric: the function check cannot see it)

Every listed check runs on every damaged copy; `caught` means that at least one check that
must catch it failed on its own verdict (a check that could not run is not a catch).  Where the
undamaged view is not checked elsewhere in `make test` (the LEF check on a fresh LEF, the
re-simulation at the seeded point of the committed .lib), a control runs the same check on it
and must pass: a check that fails on everything would catch everything.
tests/test_damage.py asserts on build/damage.json.
"""
import gzip
import json
import os
import random
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

from . import tech
from .build import BUILD
from .compile import compile_file
from .netlist import load_cell
from .sticks import GATE_CHARS, SticksError, parse

OUT = f"{BUILD}/damage"
SEED = 20261216
GAP_BELOW_RULE = 10          # nm: the widened Metal1 ends this far inside the M1.b space
LEF_SHIFT = 480              # nm: the moved pin rectangle, one site to the right
M1, CONT, POLY, ACTIV = (8, 0), (6, 0), (5, 0), (1, 0)


class DamageError(RuntimeError):
    """A damage could not be made (the source it edits has changed shape)."""


# ---- damaging: sticks --------------------------------------------------------------------------

def sticks_path(cell):
    return f"cells/{cell}/{cell}.sticks"


def write_sticks(cell, text, d):
    """A damaged copy of a cell's sticks in folder d; refuses an edit that changed nothing."""
    with open(sticks_path(cell)) as f:
        if f.read() == text:
            raise DamageError(f"{cell}: the edit changed nothing in {sticks_path(cell)}")
    os.makedirs(d, exist_ok=True)
    path = f"{d}/{cell}.sticks"
    with open(path, "w") as f:
        f.write(text)
    return path


def swap_labels(text, a, b):
    """The sticks text with the labels of nets a and b trading places."""
    lines = text.splitlines()
    ia = next(i for i, l in enumerate(lines) if l.split()[:2] == ["label", a])
    ib = next(i for i, l in enumerate(lines) if l.split()[:2] == ["label", b])
    lines[ia], lines[ib] = lines[ia].replace(f"label {a}", f"label {b}", 1), lines[ib].replace(f"label {b}", f"label {a}", 1)
    return "\n".join(lines) + "\n"


def _grid_edit(text, st, r, c, ch):
    """text with grid cell (r, c) of the parsed sticks st replaced by ch."""
    lines = text.splitlines()
    i, col = st.row_line[r] - 1, st.grid_col0 - 1 + c
    lines[i] = lines[i][:col] + ch + lines[i][col + 1:]
    return "\n".join(lines) + "\n"


def only_gate_contact(st):
    """(r, c) of the first poly contact '#' that is the only one on its gate's poly net."""
    count = {}
    for r, c, ch in st.cells():
        if ch == "#":
            count.setdefault(st.net_of(("poly", r, c)), []).append((r, c))
    gated = {st.net_of(("poly", r, c)) for r, c, ch in st.cells() if ch in GATE_CHARS}
    for net, where in sorted(count.items(), key=lambda kv: kv[1]):
        if len(where) == 1 and net in gated:
            return where[0]
    raise DamageError(f"{st.path}: no gate with a single poly contact")


def inner_wire_cut(path, text):
    """(damaged text, (r, c)): the first Metal1 wire cell '-' of an unlabelled net whose removal
    splits that net in two and leaves sticks that still compile (a cut leaving a stub below M1.d is
    the compiler's catch, not the one this damage is for)."""
    from .layout import compile_sticks
    st = parse(path, text)
    for r, c, ch in st.cells():
        if ch != "-" or st.m2(r, c) != "." or st.names.get(st.net_of(("m1", r, c))):
            continue
        cut = _grid_edit(text, st, r, c, ".")
        try:
            st2 = parse(path, cut)
        except SticksError:
            continue
        nets = lambda s: {s.net_of(n) for n in s._uf.p}
        if len(nets(st2)) <= len(nets(st)):
            continue
        try:
            compile_sticks(st2)
        except SticksError:
            continue
        return cut, (r, c)
    raise DamageError(f"{path}: no inner Metal1 wire whose cut splits its net")


# ---- damaging: GDS ---------------------------------------------------------------------------------

def _read(gds, cell):
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise DamageError(f"{gds}: no cell {cell}")
    return ly, top


def widen_metal1(src, dst, cell):
    """Widen the Metal1 shape of the closest facing pair of vertical Metal1 edges towards its
    neighbour until the space is M1.b - GAP_BELOW_RULE; returns a description."""
    ly, top = _read(src, cell)
    layer = ly.layer(*M1)
    m1 = db.Region(top.begin_shapes_rec(layer)).merged()
    rule = tech.rule("M1_b")
    found = []
    for ep in m1.space_check(rule + 200, False, db.Region.Projection).each():
        e1, e2 = ep.first, ep.second
        if e1.p1.x != e1.p2.x or e2.p1.x != e2.p2.x:
            continue
        lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
        hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
        if hi - lo >= tech.rule("M1_a"):
            xl, xr = sorted((e1.p1.x, e2.p1.x))
            found.append((xr - xl, xl, lo, xr, hi))
    if not found:
        raise DamageError(f"{src}: no facing vertical Metal1 edges within M1.b + 0.2 um")
    space, xl, lo, xr, hi = min(found)
    top.shapes(layer).insert(db.Box(xl, lo, xr - (rule - GAP_BELOW_RULE), hi))
    ly.write(dst)
    return (f"Metal1 edge at x = {xl / 1000:.3f} um moved right by {(space - rule + GAP_BELOW_RULE) / 1000:.3f} um "
            f"over y = {lo / 1000:.3f}..{hi / 1000:.3f} um: space {space / 1000:.3f} -> "
            f"{(rule - GAP_BELOW_RULE) / 1000:.3f} um (M1.b {rule / 1000:.2f} um)")


def delete_only_gate_contact(src, dst, cell):
    """Delete the first Cont on GatPoly off Activ that is the only Cont of its poly shape."""
    ly, top = _read(src, cell)
    cont_l = ly.layer(*CONT)
    poly = db.Region(top.begin_shapes_rec(ly.layer(*POLY))).merged()
    activ = db.Region(top.begin_shapes_rec(ly.layer(*ACTIV)))
    conts = sorted((s for s in top.shapes(cont_l).each()), key=lambda s: (s.bbox().left, s.bbox().bottom))
    for s in conts:
        box = db.Region(s.bbox())
        if not box.interacting(activ).is_empty():
            continue
        shape = poly.interacting(box)
        if shape.count() != 1:
            continue
        if db.Region(top.begin_shapes_rec(cont_l)).interacting(shape).count() == 1:
            b = s.bbox()
            top.shapes(cont_l).erase(s)
            ly.write(dst)
            return f"Cont at {b.center().x / 1000:.3f}, {b.center().y / 1000:.3f} um (the only one on its poly) deleted"
    raise DamageError(f"{src}: no poly shape with a single contact")


# ---- damaging: LEF and Liberty ---------------------------------------------------------------------

def move_lef_pin(src, dst, pin, dx_nm):
    """Shift the first RECT of PIN `pin` by dx_nm in x."""
    lines = open(src).read().splitlines()
    start = lines.index(f"  PIN {pin}")
    i = next(i for i in range(start, len(lines)) if lines[i].strip().startswith("RECT "))
    f = lines[i].split()
    x0, y0, x1, y1 = (float(v) for v in f[1:5])
    dx = dx_nm / 1000
    lines[i] = lines[i][:lines[i].index("RECT")] + f"RECT {x0 + dx:g} {y0:g} {x1 + dx:g} {y1:g} ;"
    with open(dst, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return f"PIN {pin} RECT {' '.join(f[1:5])} -> {lines[i].split('RECT ')[1][:-2]} (line {i + 1})"


def seeded_point(lib_path, cell):
    """A grid point of the arc dovetick.libcheck re-simulates for `cell`, chosen with SEED."""
    from . import libcheck
    lib = libcheck.parse(open(lib_path).read())
    i1, i2, _ = libcheck.table(lib, cell, *libcheck.probe_of(cell, load_cell(f"cells/{cell}")))
    rng = random.Random(f"{SEED}:{cell}")
    return rng.randrange(len(i1)), rng.randrange(len(i2))


def halve_raw(raw, cell, point):
    """Halve, in the measurements, the CLK->Q (rising edge, Q rise) delay of flop `cell` at point."""
    si, li = point
    d = raw["cells"][cell]["clkq"][str(si)]["d"]
    key = f"rising_edge/rise/{li}"
    old = d[key]
    d[key] = old * 0.5
    return old


# ---- the checks: each returns (failed, detail) ------------------------------------------------------

def check_compile(path, d):
    try:
        compile_file(path, d)
    except SticksError as e:
        return True, f"refused: {e}"
    return False, "compiled"


def check_drc(gds, cell, d):
    from .verify import drc
    count, rules = drc(gds, cell, f"{d}/drc")
    return count > 0, f"{count} violations {rules}"


def check_lvs(gds, cell, d):
    from .verify import lvs
    ok, _ = lvs(gds, f"{BUILD}/cdl/{cell}.cdl", cell, f"{d}/lvs")
    return not ok, f"netlists {'match' if ok else 'do not match'} (log in {d}/lvs)"


def check_function(gds, cell, d):
    from . import function
    from .extract import extract
    r = extract(cell, gds=gds, out=f"{d}/extract")
    opts = {"seed": 1, "edges": 300, "schematic": False, "netlist": {}, "gds": {}}
    res = function.check((cell, "tt", r["spice"], f"damaged copy {d}", opts))
    if res.get("error"):
        raise RuntimeError(f"function check did not run: {res['error'][-300:]}")
    bad = res["mismatches"]
    return bool(bad), f"{len(bad)} of {res['points']} points differ from the Verilog model at tt"


def check_lef(lef, gds, cell):
    from .lefcheck import check
    problems = check(lef, gds, cell)
    return bool(problems), f"{len(problems)} problems" + (f": {problems[0]}" if problems else "")


def check_regen(lib_path, raw, corner):
    """The .lib against the writer's output from the measurements `raw` (libcheck's check (a))."""
    from .libcheck import regen_text
    r = regen_text(open(lib_path).read(), corner, raw, lib_path + ".regen")
    if r["equal"]:
        return False, "the .lib equals its regeneration from the measurements"
    return True, f"the .lib differs from its regeneration: {r['diffs'][0]}"


def check_resim(lib_path, cell, corner, point, d):
    from . import libcheck
    from .extract import extract
    net = extract(cell, out=f"{d}/extract")["spice"]
    r = libcheck.resim_one((cell, corner, lib_path, os.path.abspath(net), point, f"damage/{os.path.basename(d)}"))
    if "error" in r:
        raise RuntimeError(f"re-simulation did not run: {r['error']}")
    return not r["ok"], (f"{r['arc']} at transition {r['slew']:g} ns, load {r['load']:g} pF: table {r['table']:g}, "
                         f"simulated {r['sim']:g} ns ({r['rel']:+.0%}, tolerance {libcheck.RESIM_TOL:.0%})")


# ---- the damages --------------------------------------------------------------------------------------

# the role of a check on a damaged copy: it must fail; it runs to show what it sees; or it runs on
# the undamaged view and must pass
CATCH, INFO, CONTROL = "must catch", "info", "control"


def _run_checks(checks):
    """[(name, role, thunk)] -> list of verdict dicts, each timed."""
    out = []
    for name, role, thunk in checks:
        t = time.time()
        try:
            failed, detail = thunk()
            v = {"check": name, "role": role, "failed": failed, "detail": detail}
        except Exception as e:  # noqa: BLE001 - a check that could not run is recorded, not a catch
            v = {"check": name, "role": role, "failed": False, "error": f"{type(e).__name__}: {e}"[:600]}
        v["seconds"] = round(time.time() - t, 1)
        out.append(v)
    return out


def d_spacing_m1(d):
    cell = "dvt_xor2_1"
    gds = f"{d}/{cell}.gds"
    what = widen_metal1(f"{BUILD}/gds/{cell}.gds", gds, cell)
    return "GDS", cell, what, [("kit DRC", CATCH, lambda: check_drc(gds, cell, d))]


def d_contact_gds(d):
    cell = "dvt_xor2_1"
    gds = f"{d}/{cell}.gds"
    what = delete_only_gate_contact(f"{BUILD}/gds/{cell}.gds", gds, cell)
    return "GDS", cell, what, [("kit LVS", CATCH, lambda: check_lvs(gds, cell, d))]


def d_contact_sticks(d):
    cell = "dvt_xor2_1"
    text = open(sticks_path(cell)).read()
    st = parse(sticks_path(cell), text)
    r, c = only_gate_contact(st)
    path = write_sticks(cell, _grid_edit(text, st, r, c, "+"), d)
    what = f"poly contact '#' at grid row {r + 1} col {c + 1} (line {st.row_line[r]}) -> '+'"
    return "sticks", cell, what, [("stick compiler", CATCH, lambda: check_compile(path, d))]


def compiled_sticks(cell, text, d):
    """Write the damaged sticks text of `cell` into folder d and compile it: the GDS path."""
    path = write_sticks(cell, text, d)
    compile_file(path, d)
    return f"{d}/{cell}.gds"


def d_inputs_swapped(d):
    cell = "dvt_deff_1"
    gds = compiled_sticks(cell, swap_labels(open(sticks_path(cell)).read(), "D", "CLK"), d)
    return "sticks", cell, "labels D and CLK exchanged", [
        ("function (extracted, tt)", CATCH, lambda: check_function(gds, cell, d)),
        ("kit LVS", CATCH, lambda: check_lvs(gds, cell, d))]


def d_inner_cut(d):
    cell = "dvt_fa_1"
    text, (r, c) = inner_wire_cut(sticks_path(cell), open(sticks_path(cell)).read())
    st = parse(sticks_path(cell))
    gds = compiled_sticks(cell, text, d)
    what = f"Metal1 '-' at grid row {r + 1} col {c + 1} (line {st.row_line[r]}) of an inner net removed"
    return "sticks", cell, what, [("kit LVS", CATCH, lambda: check_lvs(gds, cell, d)),
                                  ("function (extracted, tt)", CATCH, lambda: check_function(gds, cell, d))]


def d_lef_pin_moved(d):
    from . import lef
    cell = "dvt_xor2_1"
    lef.write([cell], out=f"{d}/fresh", library=False)
    dst = f"{d}/{cell}.lef"
    what = move_lef_pin(f"{d}/fresh/{cell}.lef", dst, "A", LEF_SHIFT)
    gds = f"{BUILD}/gds/{cell}.gds"
    name = "LEF against GDS (dovetick.lefcheck)"
    return "LEF", cell, what, [(name, CATCH, lambda: check_lef(dst, gds, cell)),
                               (name + " on the fresh LEF", CONTROL, lambda: check_lef(f"{d}/fresh/{cell}.lef", gds, cell))]


def _lib_damage(d, cell, in_raw):
    from . import libcheck
    from . import libwrite as W
    corner = "tt"
    raw = libcheck.load_raw(corner)
    committed = str(libcheck.L.OUT_DIR / f"{W.lib_name(corner)}.lib")
    point = seeded_point(committed, cell)
    lib = f"{d}/{W.lib_name(corner)}.lib"
    if in_raw:
        old = halve_raw(raw, cell, point)
        with gzip.open(f"{d}/{corner}.json.gz", "wt") as f:
            json.dump(raw, f)
        W.write_lib(corner, raw, raw["order"], Path(lib))
        what = f"CLK->Q (rising edge, Q rise) at grid point {point}: {old:.4g} -> {old * 0.5:.4g} ns in the measurements; .lib written from them"
    else:
        text, old, new = libcheck.plant_fault(open(committed).read(), cell, corner, 0.5, point)
        with open(lib, "w") as f:
            f.write(text)
        what = f"{' '.join(libcheck.probe_of(cell, load_cell(f'cells/{cell}')))} at grid point {point}: {old:g} -> {new:g} ns in the .lib only"
    resim = "re-simulation of the damaged point (dovetick.libcheck)"
    return "Liberty", cell, what, [
        ("Liberty regeneration from the measurements", INFO if in_raw else CATCH, lambda: check_regen(lib, raw, corner)),
        (resim, CATCH, lambda: check_resim(lib, cell, corner, point, d)),
        (resim + " in the committed .lib", CONTROL, lambda: check_resim(committed, cell, corner, point, d))]


def d_lib_halved(d):
    return _lib_damage(d, "dvt_fa_1", in_raw=False)


def d_lib_halved_raw(d):
    return _lib_damage(d, "dvt_cbsip_1", in_raw=True)


def _xor3(d, other):
    cell = "dvt_xor3_1"
    gds = compiled_sticks(cell, swap_labels(open(sticks_path(cell)).read(), other, "C"), d)
    return "sticks", cell, f"planted fault 4: the inner stage's {other} input and the outer stage's C exchanged (labels)", [
        ("kit LVS", CATCH, lambda: check_lvs(gds, cell, d)),
        ("function (extracted, tt)", INFO, lambda: check_function(gds, cell, d))]


DAMAGES = {
    "spacing_m1": d_spacing_m1,
    "contact_gds": d_contact_gds,
    "contact_sticks": d_contact_sticks,
    "inputs_swapped": d_inputs_swapped,
    "inner_cut": d_inner_cut,
    "lef_pin_moved": d_lef_pin_moved,
    "lib_halved": d_lib_halved,
    "lib_halved_raw": d_lib_halved_raw,
    "xor3_swap_ac": lambda d: _xor3(d, "A"),
    "xor3_swap_bc": lambda d: _xor3(d, "B"),
}


def run_one(name):
    d = f"{OUT}/{name}"
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    t0 = time.time()
    res = {"damage": name}
    try:
        res["view"], res["cell"], res["what"], checks = DAMAGES[name](d)
        res["checks"] = _run_checks(checks)
    except Exception as e:  # noqa: BLE001 - a damage that could not be made is a failure of its own
        res["error"] = f"{type(e).__name__}: {e}"[:600]
        res["checks"] = []
    res["caught"] = any(c["failed"] for c in res["checks"] if c["role"] == CATCH)
    res["controls_pass"] = all(not c["failed"] and not c.get("error") for c in res["checks"] if c["role"] == CONTROL)
    res["seconds"] = round(time.time() - t0, 1)
    return res


def report(results, cbsip=None):
    L = ["# Damaged copies and planted faults", "",
         "Written by `make test` (`python -m dovetick.damage`). Each damaged copy is made from the fresh build in "
         "`build/damage/<name>/` and given to the checks named; *caught* is the verdict of a check that must catch "
         "it (a check that could not run does not count). Checks marked (info) run to show what they see; a "
         "(control) runs the same check on the undamaged view and must pass.", "",
         "| damage | view | cell | what was changed | check | verdict | seconds |", "|---|---|---|---|---|---|---|"]
    for r in results:
        if r.get("error"):
            L.append(f"| {r['damage']} | | | could not be made: {r['error']} | | NOT CAUGHT | {r['seconds']} |")
            continue
        for i, c in enumerate(r["checks"]):
            head = f"| {r['damage']} | {r['view']} | {r['cell']} | {r['what']} |" if i == 0 else "| | | | |"
            verdict = ("could not run: " + c["error"]) if c.get("error") else \
                (("fails: " if c["failed"] else "passes: ") + c["detail"])
            mark = "" if c["role"] == CATCH else f" ({c['role']})"
            L.append(f"{head} {c['check']}{mark} | {verdict.replace('|', '/')} | {c['seconds']} |")
        bad = "" if r["controls_pass"] else ", CONTROL FAILED"
        L.append(f"| | | | | **{'caught' if r['caught'] else 'NOT CAUGHT'}{bad}** | | {r['seconds']} |")
    if cbsip:
        L += ["", "The three planted faults of dvt_cbsip_1 run in `python -m dovetick.cbsip_suite` (reports/cbsip.md):", "",
              "| fault | check | caught |", "|---|---|---|"]
        L += [f"| {k} | {v['check']} | {'yes' if v['caught'] else 'NO'} |" for k, v in cbsip.items()]
    return "\n".join(L) + "\n"


def main(argv):
    names = argv or list(DAMAGES)
    unknown = [n for n in names if n not in DAMAGES]
    if unknown:
        print(f"unknown damage {unknown}; have {list(DAMAGES)}", file=sys.stderr)
        return 2
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=min(tech.cores(), len(names))) as pool:
        results = list(pool.map(run_one, names))
    cbsip = None
    if os.path.exists(f"{BUILD}/cbsip.json"):
        with open(f"{BUILD}/cbsip.json") as f:
            cbsip = json.load(f).get("faults")
    out = {"results": results, "seconds": round(time.time() - t0, 1)}
    with open(f"{BUILD}/damage.json", "w") as f:
        json.dump(out, f, indent=1)
    with open(f"{BUILD}/damage.md", "w") as f:
        f.write(report(results, cbsip))
    for r in results:
        print(f"{r['damage']}: {'caught' if r['caught'] else 'NOT CAUGHT'} by "
              f"{[c['check'] for c in r['checks'] if c['failed']] or r.get('error')} ({r['seconds']} s)", flush=True)
    print(f"damage: {out['seconds']} s -> {BUILD}/damage.json, {BUILD}/damage.md")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
