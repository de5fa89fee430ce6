"""Checks of the committed Liberty files views/lib/dovetick_<corner>.lib (make test).

    python -m dovetick.libcheck [--json build/libcheck.json] [--jobs N]
    python -m dovetick.libcheck --summary tt      (key numbers of one corner's .lib)
    python -m dovetick.libcheck --diff OLD.lib NEW.lib   (largest difference per table kind)

(a) regeneration: views/lib/raw/<corner>.json.gz (the measurements, committed) rewritten by the
    writer of dovetick/libwrite.py gives the committed .lib text exactly, at every corner.
    (The numbers themselves are characterised again, for a seeded sample, by dovetick.librechar.)
(b) one arc per cell per corner simulated from scratch on a fresh Magic extraction with a bench
    of this module (not characterise.py's decks): one instance, one grid point (RESIM_POINT), and
    compared with the committed table value: within RESIM_TOL.  Flops: CLK->Q rising_edge
    cell_rise; the pulse cell: CLK->P cell_rise (worse edge); others: the first arc's delay.
(c) OpenSTA reads the six files with the kit's Liberty of the same corner (one STA corner
    each) without a warning and times a netlist holding every cell: a flop-to-flop path through
    every combinational cell, launched once on the rising and once on the falling CLK edge.
(d) planted fault: the .lib of one corner with the table value of (b) of one cell raised 20 %
    must fail (a) and (b).

The verdicts go to the JSON file (tests/test_liberty.py asserts on it); the exit code is 0.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import characterise as C
from . import liberty as L
from . import libwrite as W
from . import spice, tech
from .netlist import load_cell

ROOT = spice.ROOT
RAW_COMMITTED = ROOT / "views/lib/raw"
RESIM_TOL = 0.10
RESIM_POINT = (3, 3)          # grid indices (input transition, load) of the re-simulated arc
FAULT = ("tt", "dvt_xor2_1", 1.20)
WORK = ROOT / "build/libcheck"


# ---- a small Liberty reader (enough for our own files) ------------------------------------------

_TOK = re.compile(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+')


def parse(text):
    """Liberty text -> nested groups {"type", "args", "attrs", "groups"}; complex attributes
    (index_1 ("..."), values (...)) land in attrs as lists of their arguments."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks = _TOK.findall(text)
    pos = 0

    def group(gtype, args):
        nonlocal pos
        g = {"type": gtype, "args": args, "attrs": {}, "groups": []}
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return g
            name = t
            pos += 1
            if toks[pos] == ":":
                val = toks[pos + 1].strip('"')
                pos += 2
                if toks[pos] == ";":
                    pos += 1
                g["attrs"][name] = val
            elif toks[pos] == "(":
                pos += 1
                a = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        a.append(toks[pos].strip('"'))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    g["groups"].append(group(name, a))
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g["attrs"][name] = a
            else:
                raise ValueError(f"Liberty parse error near token {pos}: {toks[pos - 1:pos + 3]}")
        return g

    root = group("root", [])
    return root["groups"][0]


def sub(g, gtype, arg=None):
    return [x for x in g["groups"] if x["type"] == gtype and (arg is None or (x["args"] and x["args"][0] == arg))]


def table(lib, cell, pin, related, ttype, when, name):
    """(index_1, index_2, rows) of one timing table."""
    [c] = sub(lib, "cell", cell)
    [p] = sub(c, "pin", pin)
    for t in sub(p, "timing"):
        a = t["attrs"]
        if a.get("related_pin") == related and a.get("timing_type") == ttype and a.get("when", "") == when:
            [tab] = sub(t, name)
            i1 = [float(x) for x in tab["attrs"]["index_1"][0].split(",")]
            i2 = [float(x) for x in tab["attrs"]["index_2"][0].split(",")]
            rows = [[float(x) for x in r.split(",")] for r in tab["attrs"]["values"]]
            return i1, i2, rows
    raise KeyError(f"{cell}/{pin}: no {ttype} timing from {related} when '{when}'")


def table_kinds(lib):
    """{(cell, path, table kind): [numbers]} of every table of a parsed library; kind is the
    table group's name (cell_rise, rise_transition, rise_power, rise_constraint ...), with the
    timing_type for constraints (setup_rising/rise_constraint ...)."""
    out = {}

    def walk(g, path, cell, ttype):
        for x in g["groups"]:
            if x["type"] == "cell":
                walk(x, x["args"][0], x["args"][0], None)
            elif x["type"] in ("pin", "timing", "internal_power", "leakage_power"):
                a = x["attrs"]
                here = path + f"/{x['type']}({','.join(x['args'])}){a.get('related_pin', '')}{a.get('when', '')}" \
                    f"{a.get('timing_type', '')}"
                walk(x, here, cell, a.get("timing_type", ttype))
            elif "values" in x["attrs"]:
                kind = x["type"] if not (ttype and x["type"].endswith("_constraint")) else f"{ttype}/{x['type']}"
                nums = [float(v) for r in x["attrs"]["values"] for v in r.split(",")]
                out[(cell, path, kind)] = nums
        for k in ("capacitance", "rise_capacitance", "fall_capacitance", "cell_leakage_power"):
            if k in g["attrs"] and cell:
                out[(cell, path, k)] = [float(g["attrs"][k])]
    walk(lib, "", None, None)
    return out


def kind_diffs(old_text, new_text):
    """{table kind: (largest difference, where)} between two libraries: setup/hold/min_pulse_width
    in ns (absolute); every other kind relative to the largest magnitude of the old table (an
    energy near zero in one entry is measured against its table's scale); ('missing', where) for
    a table in only one file."""
    a, b = table_kinds(parse(old_text)), table_kinds(parse(new_text))
    out = {}
    for key in sorted(set(a) | set(b)):
        cell, path, kind = key
        k = kind.split("/")[0]
        if key not in a or key not in b or len(a[key]) != len(b[key]):
            out.setdefault(k, ("missing", path))
            continue
        if is_constraint(k):
            d = max((abs(x - y) for x, y in zip(a[key], b[key])), default=0.0)
        else:
            scale = max((abs(x) for x in a[key]), default=0.0)
            d = max((abs(y - x) / scale for x, y in zip(a[key], b[key])), default=0.0) if scale else 0.0
        if k not in out or (out[k][0] != "missing" and d > out[k][0]):
            out[k] = (d, path)
    return out


def is_constraint(kind):
    return kind.startswith(("setup_", "hold_")) or kind == "min_pulse_width"


# ---- (a) regeneration ---------------------------------------------------------------------------

def load_raw(corner):
    """The committed measurements of `corner` (views/lib/raw/<corner>.json.gz)."""
    raw = L.read_raw(corner)
    if raw is None:
        raise FileNotFoundError(f"{RAW_COMMITTED / (corner + '.json.gz')}: no measurements")
    return raw


def cell_block(text, cell):
    m = re.search(rf"^  cell \({cell}\) \{{\n.*?^  \}}\n", text, re.S | re.M)
    if not m:
        raise KeyError(f"no cell ({cell}) group")
    return m.group(0)


def regen_text(libtext, corner, raw=None, tmp=None):
    """A .lib text (the committed one) against the writer's output from the measurements `raw`
    (default: the committed ones), written to `tmp` (default build/libcheck/regen_<corner>.lib)."""
    raw = raw or load_raw(corner)
    tmp = Path(tmp) if tmp else WORK / f"regen_{corner}.lib"
    W.write_lib(corner, raw, [n for n in raw["order"]], tmp)
    new = tmp.read_text()
    if new == libtext:
        return {"equal": True, "diffs": []}
    diffs = W.compare(libtext, new)
    return {"equal": False, "diffs": diffs[:10] or ["text differs (numbers equal)"]}


# ---- (b) one arc per cell from scratch ----------------------------------------------------------

def fresh_netlist(cell):
    """Magic extraction of build/gds/<cell>.gds into build/libcheck/extract/<cell>/: the
    netlist path, or 'ERROR: ...'."""
    from .extract import extract
    try:
        res = extract(cell, out=str(WORK / "extract" / cell))
        if res["problems"]:
            return f"ERROR: {cell}: extraction problems: {res['problems']}"
        return res["spice"] if os.path.isabs(res["spice"]) else str(ROOT / res["spice"])
    except Exception as e:  # noqa: BLE001 - reported per cell
        return f"ERROR: {cell}: extraction failed: {e}"


def subckt_ports(path, cell):
    for line in open(path):
        f = line.split()
        if f and f[0].lower() == ".subckt" and f[1] == cell:
            return f[2:]
    raise RuntimeError(f"{path}: no .subckt {cell}")


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6f}n {v:.6g}" for t, v in points) + ")"


def ramp(t50, full, a, b):
    return [(t50 - full / 2, a), (t50 + full / 2, b)]


def bench_arc(name, cell, corner, path, slew, load, run="libcheck"):
    """(description, liberty selector, simulated delay ns) of the cell's checked arc; the deck
    runs in build/sim/<run>/<cell>_<corner>."""
    _, vdd, _ = spice.CORNERS[corner]
    full = slew / 0.6
    plist = subckt_ports(path, name)
    kind = C.cell_kind(name, cell)
    drive, meas = {}, []
    h = vdd / 2
    if kind == "flop":
        # CLK high, D low; a fast CLK fall captures 0; D rises; CLK rises with the grid slew
        drive["CLK"] = [(0, vdd), (0.2, vdd), (0.25, 0.0)] + ramp(3.0, full, 0.0, vdd)
        drive["D"] = [(0, 0.0), (1.0, 0.0), (1.05, vdd)]
        out, stop = "Q", 3.0 + full + 3.0
        meas.append(f".meas tran d TRIG v(clk) VAL={h} RISE=1 TD=2n TARG v(q) VAL={h} RISE=1 TD=2n")
        sel = ("Q", "CLK", "rising_edge", "", "cell_rise")
        desc = "CLK->Q rising_edge, Q rise"
    elif kind == "pulse":
        out = cell.outputs[0]
        drive["CLK"] = [(0, 0.0)] + ramp(1.0, full, 0.0, vdd) + ramp(6.0, full, vdd, 0.0)
        stop = 6.0 + full + 4.0
        o = f"v({out.lower()})"
        meas.append(f".meas tran d0 TRIG v(clk) VAL={h} RISE=1 TARG {o} VAL={h} RISE=1")
        meas.append(f".meas tran d1 TRIG v(clk) VAL={h} FALL=1 TARG {o} VAL={h} RISE=2")
        sel = (out, "CLK", "combinational", "", "cell_rise")
        desc = f"CLK->{out} pulse start (worse edge)"
    else:
        o, i, st, sense = C.arcs(cell)[0]
        out = o
        drive[i] = [(0, 0.0)] + ramp(1.0, full, 0.0, vdd)
        for p, v in st.items():
            drive[p] = [(0, v * vdd)]
        rise = sense == "positive_unate"
        stop = 1.0 + full + 6.0
        meas.append(f".meas tran d TRIG v({i.lower()}) VAL={h} RISE=1 TARG v({o.lower()}) VAL={h} "
                    f"{'RISE' if rise else 'FALL'}=1")
        arcs_same = [a for a in C.arcs(cell) if a[0] == o and a[1] == i]
        when = C.when_text(st) if len(arcs_same) > 1 else ""
        sel = (o, i, "combinational", when, "cell_rise" if rise else "cell_fall")
        desc = f"{i}->{o} {'rise' if rise else 'fall'}" + (f" when {when}" if when else "")
    nodes = []
    for p in plist:
        nodes.append("0" if p == "VSS" else ("vddx" if p == "VDD" else p.lower()))
    lines = [f".include {path}", f"vddx vddx 0 {vdd}", "x0 " + " ".join(nodes) + f" {name}",
             f"cl {out.lower()} 0 {load}p"]
    for p, pts in drive.items():
        lines.append(f"v{p.lower()} {p.lower()} 0 {pwl(pts)}")
    # maximum step 5 ps: with 2 ps the flops at ff ended in "timestep too small" (2.5e-24 s) on the
    # D source at the very stop time, whatever the stop (6.29, 7, 7.5 ns)
    lines += meas + [f".tran 1p {stop:.3f}n 0 5p"]
    r = spice.run("\n".join(lines), corner=corner, name=f"{run}/{name}_{corner}")
    d = max(r["d0"], r["d1"]) if kind == "pulse" else r["d"]
    return desc, sel, d * 1e9


def probe_of(name, cell):
    """(pin, related pin, timing_type, when, table) of the arc (b) checks."""
    kind = C.cell_kind(name, cell)
    if kind == "flop":
        return ("Q", "CLK", "rising_edge", "", "cell_rise")
    if kind == "pulse":
        return (cell.outputs[0], "CLK", "combinational", "", "cell_rise")
    o, i, st, sense = C.arcs(cell)[0]
    same = [a for a in C.arcs(cell) if a[0] == o and a[1] == i]
    return (o, i, "combinational", C.when_text(st) if len(same) > 1 else "",
            "cell_rise" if sense == "positive_unate" else "cell_fall")


def point_of(name, cell):
    """Grid indices of the checked point: RESIM_POINT; (1, 1) inside the pulse cell's table."""
    return (1, 1) if C.cell_kind(name, cell) == "pulse" else RESIM_POINT


def resim_one(args):
    """(name, corner, lib_path, netlist[, (si, li), run]): the arc of probe_of() simulated at grid
    point (si, li) (default point_of()) against the table value of lib_path."""
    name, corner, lib_path, path = args[:4]
    point = args[4] if len(args) > 4 else None
    run = args[5] if len(args) > 5 else "libcheck"
    try:
        cell = load_cell(str(ROOT / "cells" / name))
        lib = parse(open(lib_path).read())
        probe = probe_of(name, cell)
        si, li = point or point_of(name, cell)
        i1, i2, rows = table(lib, name, *probe)
        # a flop's CLK->Q table ends at its CLK max_transition (ff: dvt_cbsip_1 0.174 ns):
        # take the last transition it has when RESIM_POINT lies beyond it
        si, li = min(si, len(i1) - 1), min(li, len(i2) - 1)
        if path.startswith("ERROR"):
            raise RuntimeError(path)
        desc, sel, sim = bench_arc(name, cell, corner, path, i1[si], i2[li], run)
        if sel != probe:
            raise RuntimeError(f"bench arc {sel} is not the table's {probe}")
        tab = rows[si][li]
        rel = (sim - tab) / tab
        return {"cell": name, "corner": corner, "arc": desc, "point": [si, li], "slew": i1[si], "load": i2[li],
                "table": tab, "sim": round(sim, 5), "rel": round(rel, 4), "ok": abs(rel) <= RESIM_TOL}
    except Exception as e:  # noqa: BLE001 - a verdict for every cell
        return {"cell": name, "corner": corner, "error": str(e)[:500], "ok": False}


# ---- (c) OpenSTA ----------------------------------------------------------------------------------

def sta_netlist(cells):
    """Verilog: every flop's Q runs through every combinational cell (in a chain) to the next
    flop's D; the pulse cell and the clock-phase cell hang off CLK."""
    kinds = {n: C.cell_kind(n, load_cell(str(ROOT / "cells" / n))) for n in cells}
    flops = [n for n in cells if kinds[n] == "flop"]
    combs = [n for n in cells if kinds[n] == "comb"]
    pulses = [n for n in cells if kinds[n] == "pulse"]
    lines = ["module libcheck (clk, din, dout, pout);", "  input clk, din;", "  output dout, pout;"]
    wires = []
    body = []
    net = "din"
    k = 0
    for fi, f in enumerate(flops):
        q = f"q{fi}"
        wires.append(q)
        body.append(f"  {f} f{fi} (.CLK(clk), .D({net}), .Q({q}));")
        net = q
        if fi == 0:        # the combinational chain between the first and second flop
            for c in combs:
                cell = load_cell(str(ROOT / "cells" / c))
                pins = [f".{p}({net if j == 0 else 'din'})" for j, p in enumerate(cell.inputs)]
                outs = []
                for j, o in enumerate(cell.outputs):
                    w = f"n{k}_{j}"
                    wires.append(w)
                    outs.append(f".{o}({w})")
                body.append(f"  {c} c{k} ({', '.join(pins + outs)});")
                net = f"n{k}_0"
                k += 1
    body.append(f"  sg13g2_buf_1 ob (.A({net}), .X(dout));")
    for pi, p in enumerate(pulses):
        cell = load_cell(str(ROOT / "cells" / p))
        w = f"p{pi}"
        wires.append(w)
        body.append(f"  {p} g{pi} (.CLK(clk), .{cell.outputs[0]}({w}));")
    body.append(f"  sg13g2_buf_1 pb (.A({'p0' if pulses else 'din'}), .X(pout));")
    lines += [f"  wire {w};" for w in wires] + body + ["endmodule", ""]
    return "\n".join(lines), flops


def run_sta(libs, cells):
    WORK.mkdir(parents=True, exist_ok=True)
    v, flops = sta_netlist(cells)
    (WORK / "libcheck.v").write_text(v)
    kit = C.KIT_LIB_DIR
    tcl = ["define_corners " + " ".join(C.KIT_LIB)]
    for corner, kitlib in C.KIT_LIB.items():
        tcl.append(f"read_liberty -corner {corner} {kit / kitlib}")
        tcl.append(f"read_liberty -corner {corner} {libs[corner]}")
    tcl += [f"read_verilog {WORK / 'libcheck.v'}", "link_design libcheck",
            "create_clock -name clk -period 10 [get_ports clk]",
            "set_input_delay 0 -clock clk [get_ports din]", "set_output_delay 0 -clock clk [get_ports {dout pout}]",
            "set_input_transition 0.05 [all_inputs]", "set_load 0.01 [all_outputs]",
            "puts \"LIBCHECK_READ_DONE\""]
    # a path launched at each CLK edge into the second flop, at every corner
    if len(flops) > 1:
        for corner in C.KIT_LIB:
            for edge in ("rise", "fall"):
                tcl.append(f"puts \"LIBCHECK_PATH {corner} {edge}\"")
                tcl.append(f"report_checks -corner {corner} -{edge}_from [get_pins f0/CLK] -to [get_pins f1/D] "
                           "-path_delay max -format full -digits 4")
    tcl.append("exit")
    (WORK / "libcheck.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(WORK / "libcheck.tcl")],
                       capture_output=True, text=True, timeout=300)
    out = p.stdout + p.stderr
    (WORK / "sta.log").write_text(out)
    head = out.split("LIBCHECK_READ_DONE")[0]
    warnings = [l for l in head.splitlines() if re.search(r"\b(Warning|Error)\b", l)]
    paths = {}
    for m in re.finditer(r"LIBCHECK_PATH (\w+) (\w+)\n(.*?)(?=LIBCHECK_PATH|\Z)", out, re.S):
        text = m.group(3)
        launch = re.search(r"clock clk \((rise|fall) edge\)", text)
        arrival = re.search(r"([-0-9.]+)\s+data arrival time", text)
        slack = re.search(r"([-0-9.]+)\s+slack", text)
        cells_on = sorted(set(re.findall(r"\((dvt_\w+)\)", text)))
        paths[f"{m.group(1)}_{m.group(2)}"] = {
            "launch_edge": launch.group(1) if launch else None,
            "arrival": float(arrival.group(1)) if arrival else None,
            "slack": float(slack.group(1)) if slack else None, "cells": cells_on}
    return {"rc": p.returncode, "read_warnings": warnings, "linked": "LIBCHECK_READ_DONE" in out,
            "paths": paths, "log": str((WORK / "sta.log").relative_to(ROOT))}


# ---- (d) planted fault ----------------------------------------------------------------------------

def plant_fault(libtext, cell, corner, factor, point=None):
    """The text with the table value that (b) checks for `cell` (at grid point `point`, default
    point_of()) multiplied by `factor`: (faulty text, old value, new value)."""
    c = load_cell(str(ROOT / "cells" / cell))
    lib = parse(libtext)
    probe = probe_of(cell, c)
    i1, i2, rows = table(lib, cell, *probe)
    si, li = point or point_of(cell, c)
    old = rows[si][li]
    block = cell_block(libtext, cell)
    start = libtext.index(block)
    pin, related, ttype, when, tname = probe
    pin_at = block.index(f"    pin ({pin}) {{")
    for m in re.finditer(r"^      timing \(\) \{\n(.*?)^      \}\n", block[pin_at:], re.S | re.M):
        body = m.group(1)
        if (f'related_pin : "{related}";' in body and f"timing_type : {ttype};" in body
                and (f'when : "{when}";' in body if when else "when :" not in body)):
            tab_at = body.index(f"{tname} (")
            rows_at = body.index("values ( \\\n", tab_at) + len("values ( \\\n")
            lines = body[rows_at:].split("\n")
            line = lines[si]
            parts = line.split('"')
            nums = parts[1].split(", ")
            if float(nums[li]) != old:
                raise RuntimeError(f"{cell}: fault position mismatch ({nums[li]} vs {old})")
            new = W.num(old * factor)
            nums[li] = new
            parts[1] = ", ".join(nums)
            pos = start + pin_at + m.start(1) + rows_at + sum(len(x) + 1 for x in lines[:si])
            assert libtext[pos:pos + len(line)] == line
            return libtext[:pos] + '"'.join(parts) + libtext[pos + len(line):], old, float(new)
    raise RuntimeError(f"{cell}: arc {probe} not found for the fault")


# ---- key numbers ----------------------------------------------------------------------------------

def summary(corner="tt", si=1, li=1, ci=0):
    """Key numbers of the committed .lib of `corner`: per flop CLK->Q (both edges, Q rise/fall)
    at grid transition si / load li, setup and hold (D rise / D fall, both CLK edges) and
    min_pulse_width at constraint transition index ci; per XOR/XNOR cell the worst delay of
    each input at si / li.  Returns text lines."""
    path = L.OUT_DIR / f"{W.lib_name(corner)}.lib"
    lib = parse(path.read_text())
    g = C.kit_grid(corner)
    out = [f"{path.relative_to(ROOT)}: CLK->Q and XOR delays at input transition {g['slews'][si]:g} ns, load "
           f"{g['loads'][li]:g} pF; setup/hold/min_pulse_width at transitions {g['cslews'][ci]:g} ns (ns)"]
    from .build import cell_names
    for name in cell_names():
        cell = load_cell(str(ROOT / "cells" / name))
        if C.cell_kind(name, cell) == "flop":
            v = {}
            for edge in ("rising_edge", "falling_edge"):
                for t in ("cell_rise", "cell_fall"):
                    v[f"{edge[:4]}/{t[5:]}"] = table(lib, name, "Q", "CLK", edge, "", t)[2][si][li]
            cons = []
            for kind in ("setup", "hold"):
                for edge in ("rising", "falling"):
                    c = _constraint(lib, name, f"{kind}_{edge}")
                    cons.append(f"{kind}_{edge} D rise {c['rise_constraint'][ci][ci]:.4g} fall {c['fall_constraint'][ci][ci]:.4g}")
            [cl] = sub(lib, "cell", name)
            [ck] = sub(cl, "pin", "CLK")
            [mp] = [t for t in sub(ck, "timing") if t["attrs"].get("timing_type") == "min_pulse_width"]
            mpw = {x: float(sub(mp, x)[0]["attrs"]["values"][0].split(",")[ci]) for x in ("rise_constraint", "fall_constraint")}
            out.append(f"{name}: CLK->Q rising edge Q rise {v['risi/rise']:.4g} fall {v['risi/fall']:.4g}, "
                       f"falling edge Q rise {v['fall/rise']:.4g} fall {v['fall/fall']:.4g}; " + "; ".join(cons)
                       + f"; min_pulse_width high {mpw['rise_constraint']:.4g} low {mpw['fall_constraint']:.4g}")
        elif "xor" in name or "xnor" in name:
            parts = []
            for i in cell.inputs:
                o = cell.outputs[0]
                r = table(lib, name, o, i, "combinational", "", "cell_rise")[2][si][li]
                f = table(lib, name, o, i, "combinational", "", "cell_fall")[2][si][li]
                parts.append(f"{i}->{o} rise {r:.4g} fall {f:.4g}")
            out.append(f"{name} (worst over the other inputs' states): " + ", ".join(parts))
    return out


def _constraint(lib, cell, ttype):
    [c] = sub(lib, "cell", cell)
    [p] = sub(c, "pin", "D")
    [t] = [t for t in sub(p, "timing") if t["attrs"].get("timing_type") == ttype]
    return {x: [[float(v) for v in r.split(",")] for r in sub(t, x)[0]["attrs"]["values"]]
            for x in ("rise_constraint", "fall_constraint")}


# ---- main -----------------------------------------------------------------------------------------

def main(argv):
    ap = argparse.ArgumentParser(prog="python -m dovetick.libcheck")
    ap.add_argument("--json", default="build/libcheck.json")
    ap.add_argument("--jobs", type=int, default=tech.cores())
    ap.add_argument("--summary", metavar="CORNER", help="only print the key numbers of CORNER's .lib")
    ap.add_argument("--diff", nargs=2, metavar=("OLD", "NEW"), help="largest difference per table kind")
    a = ap.parse_args(argv)
    if a.diff:
        for k, (d, where) in sorted(kind_diffs(open(a.diff[0]).read(), open(a.diff[1]).read()).items()):
            print(f"{k:20s} " + (d if isinstance(d, str) else (f"{d * 1000:8.1f} ps" if is_constraint(k) else
                                                               f"{d:8.2%}")) + f"  {where}")
        return 0
    os.chdir(ROOT)
    if a.summary:
        print("\n".join(summary(a.summary)))
        return 0
    t0 = time.time()
    WORK.mkdir(parents=True, exist_ok=True)
    from .build import cell_names
    cells = cell_names()
    libs = {c: L.OUT_DIR / f"{W.lib_name(c)}.lib" for c in C.KIT_LIB}
    res = {"libs": {c: str(p.relative_to(ROOT)) for c, p in libs.items()}}
    missing = [str(p) for p in libs.values() if not p.exists()]
    if missing:
        res["error"] = f"missing: {missing}"
        json.dump(res, open(a.json, "w"), indent=1)
        print(res["error"])
        return 0
    texts = {c: p.read_text() for c, p in libs.items()}
    res["cells_in_libs"] = {c: sorted(g["args"][0] for g in sub(parse(t), "cell")) for c, t in texts.items()}
    res["cells"] = cells
    # (a)
    t = time.time()
    res["regen_text"] = {c: regen_text(texts[c], c) for c in libs}
    res["seconds_regen"] = round(time.time() - t, 1)
    # (b)
    t = time.time()
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(max_workers=a.jobs) as pool:
        nets = dict(zip(cells, pool.map(fresh_netlist, cells)))
        jobs = [(n, c, str(libs[c]), nets[n]) for c in libs for n in cells]
        res["resim"] = list(pool.map(resim_one, jobs))
    res["seconds_resim"] = round(time.time() - t, 1)
    # (c)
    t = time.time()
    res["sta"] = run_sta(libs, cells)
    res["seconds_sta"] = round(time.time() - t, 1)
    # (d)
    corner, fcell, factor = FAULT
    faulty, old, new = plant_fault(texts[corner], fcell, corner, factor)
    fpath = WORK / f"fault_{corner}.lib"
    fpath.write_text(faulty)
    fr = resim_one((fcell, corner, str(fpath), nets[fcell]))
    regen_raw = load_raw(corner)
    tmp = WORK / "fault_regen.lib"
    W.write_lib(corner, regen_raw, regen_raw["order"], tmp)
    res["fault"] = {"corner": corner, "cell": fcell, "old": old, "new": new,
                    "regen_detects": tmp.read_text() != faulty and bool(W.compare(faulty, tmp.read_text())),
                    "resim_detects": not fr["ok"], "resim": fr}
    res["seconds"] = round(time.time() - t0, 1)
    with open(a.json, "w") as f:
        json.dump(res, f, indent=1)
    bad_resim = [r for r in res["resim"] if not r["ok"]]
    print(f"libcheck: regeneration text {[c for c, r in res['regen_text'].items() if r['equal']]} equal; "
          f"one arc per cell x corner: {len(res['resim']) - len(bad_resim)}/"
          f"{len(res['resim'])} within {RESIM_TOL:.0%}; sta read warnings {len(res['sta']['read_warnings'])}, "
          f"paths {sorted(res['sta']['paths'])}; fault detected: regen {res['fault']['regen_detects']}, "
          f"resim {res['fault']['resim_detects']}; {res['seconds']} s -> {a.json}")
    for r in bad_resim:
        print("  resim:", r)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
