"""One-page datasheets: every cell measured at tt/ss/ff beside the kit's nearest cell, by the same
benches (dovetick/bench.py) in the same run.

    python -m dovetick.datasheet [--jobs N] [--no-pdf] [--from-json] [CELL ...]

Writes build/datasheets/<cell>.pdf (one page per cell), build/datasheets/results.json (every
measured number and the cell facts) and build/datasheets/datasheets.md (index and key-numbers
table; `make reports` copies it to docs/datasheets.md; tests/test_datasheet.py requires the copy to
equal what `markdown()` writes from results.json).  Our cells are measured from their extracted
netlists, the kit's cells from the kit's schematic SPICE netlist; all runs of one corner use the
same decks, load and input ramps.  Runs go through one process pool of
len(os.sched_getaffinity(0)) workers (--jobs overrides), progress printed per run.
Exit 1 when a run fails or a result fails a named check of bench.sanity.  The same run and pool
measure the adder and XOR cells against the kit cells synthesis would use (dovetick/versus.py).
"""
import argparse
import json
import os
import re
import resource
import sys
import textwrap
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from . import bench, spice, usage, versus

ROOT = spice.ROOT
OUT = ROOT / "build" / "datasheets"
CORNERS = list(spice.MAIN_CORNERS)
KIT_LEF = spice.KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
ROW_H = 3.78


def our_cells():
    return sorted(d.name for d in (ROOT / "cells").iterdir() if (d / "netlist.py").is_file())


# ---- runs ------------------------------------------------------------------------------------------

def _cpu():
    """CPU seconds of this process and its finished children (the ngspice runs)."""
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def run_task(task):
    kind, name, corner = task
    t0, c0 = time.time(), _cpu()
    try:
        if kind in versus.KINDS:
            res = versus.measure(kind, name, corner)
        elif kind == "bits":
            res = bench.bits_bench([bench.part(name)], corner, tag=name)
        else:
            p = bench.part(name)
            if kind == "main":
                res = {"comb": bench.comb_bench, "flop": bench.flop_bench, "clock": bench.clock_bench}[p.kind](p, corner)
                res["kind"] = p.kind
            elif kind == "leak":
                res = bench.leak_bench(p, corner)
            else:
                res = bench.constraint_bench(p, corner)
    except (bench.BenchError, spice.SpiceError, OSError) as e:
        return task, {"error": str(e)[-2000:]}, (time.time() - t0, _cpu() - c0)
    return task, res, (time.time() - t0, _cpu() - c0)


def task_list(cells):
    parts = cells + sorted({bench.twin(c) for c in cells if bench.twin(c)})
    flops = [c for c in parts if bench.part(c).kind == "flop"]
    tasks = [(kind, c, k) for kind in ("constraint", "bits") for c in flops for k in CORNERS]
    tasks += [(kind, c, k) for kind in ("main", "leak") for c in parts for k in CORNERS]
    return parts, flops, tasks + versus.tasks(cells, CORNERS)


# ---- facts -----------------------------------------------------------------------------------------

def kit_widths():
    sizes, name = {}, None
    for line in open(KIT_LEF):
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        name = m.group(1) if m else name
        m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY", line)
        if m and name:
            sizes[name] = float(m.group(1))
    return sizes


def facts(name, kitw):
    p = bench.part(name)
    n, clocked = bench.counts(p)
    f = {"function": p.function, "kind": p.kind, "edges": p.edges, "source": p.source,
         "transistors": n, "clocked": clocked, "twin": bench.twin(name),
         "pins": [{"pin": q, "dir": "input"} for q in p.inputs] + [{"pin": q, "dir": "output"} for q in p.outputs]
         + [{"pin": q, "dir": f"tied to {v}"} for q, v in p.ties.items()]}
    if name in bench.KIT_CELLS:
        f["width_um"] = kitw[name]
        f["layout_transistors"] = None
    else:
        import klayout.db as kdb
        lay = kdb.Layout()
        lay.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
        box = lay.top_cell().dbbox_per_layer(lay.find_layer(189, 4))
        f["width_um"] = round(box.width(), 3)
        magic = ROOT / "build" / "extract" / name / f"{name}__magic.spice"
        f["layout_transistors"] = sum(1 for line in open(magic) if re.match(r"X\S*\s.*\bsg13_lv_[np]mos\b", line)) \
            if magic.exists() else None
    f["area_um2"] = round(f["width_um"] * ROW_H, 2)
    return f


def dont_use_evidence(res, name):
    """The measured side of a dont_use reason: our worst delay and largest input C against the kit
    twin's at tt and ss (for dvt_xor3_1, which has none: against two sg13g2_xor2_1 in series, taken
    as twice that cell's worst delay in this bench)."""
    F = res["facts"]
    tw = F[name]["twin"]
    ref, times = (tw, 1) if tw else ("sg13g2_xor2_1", 2) if "xor3" in name else (None, 1)
    if F[name]["kind"] != "comb" or ref not in res["results"]:
        return ""
    parts = []
    for k in ("tt", "ss"):
        o, q = key_numbers(res["results"][name][k]), key_numbers(res["results"][ref][k])
        wo = max(v for v in (o["delay_rise_ps"], o["delay_fall_ps"]) if v is not None)
        wq = times * max(v for v in (q["delay_rise_ps"], q["delay_fall_ps"]) if v is not None)
        parts.append(f"{k} worst delay {wo:.0f} ps vs {wq:.0f} ps")
    co, cq = max(key_numbers(res["results"][name]["tt"])["cap_fF"].values()), \
        max(key_numbers(res["results"][ref]["tt"])["cap_fF"].values())
    who = ref if times == 1 else f"{times} x {ref}"
    return f"against {who}: " + ", ".join(parts) + f"; largest input C {co:.2f} vs {cq:.2f} fF (tt)"


# ---- summaries used by the tables -------------------------------------------------------------------

def worst(arcs, out):
    v = [a["delay_ps"] for a in arcs if a.get("out") == out and a["delay_ps"] is not None]
    return max(v) if v else None


def key_numbers(r):
    """One corner of one cell: the numbers the tables show."""
    m, leak, cons = r.get("main", {}), r.get("leak", {}), r.get("constraint")
    k = {"delay_rise_ps": worst(m.get("arcs", []), "rise"), "delay_fall_ps": worst(m.get("arcs", []), "fall"),
         "cap_fF": m.get("cap_fF", {}), "energy_fJ": m.get("energy_fJ"), "leak_nW": leak.get("leak_nW")}
    if m.get("kind") == "clock":
        pulses = [a["pulse_ps"] for a in m["arcs"] if a.get("pulse_ps")]
        k["delay_any_ps"] = max(a["delay_ps"] for a in m["arcs"] if a["delay_ps"] is not None)
        k["pulse_ps"] = min(pulses) if pulses else None
    if m.get("kind") == "flop":
        k["idle_cycle_fJ"] = m["idle_cycle_fJ"]
        k["clk_pin_cycle_fJ"] = m["clk_pin_cycle_fJ"]
    if cons:
        s = [v for v in cons["setup_ps"].values()]
        h = [v for v in cons["hold_ps"].values()]
        k["setup_ps"] = None if None in s else max(s)
        k["hold_ps"] = None if None in h else max(h)
    return k


def f0(v):
    return "-" if v is None else f"{v:.0f}"


def f1(v):
    return "-" if v is None else f"{v:.1f}"


def f2(v):
    return "-" if v is None else f"{v:.2f}"


def g3(v):
    return "-" if v is None else f"{v:.3g}"


# ---- markdown -----------------------------------------------------------------------------------------

def markdown(res):
    """docs/datasheets.md from results.json (deterministic: the same results give the same bytes)."""
    cells, F = res["cells"], res["facts"]
    L = ["# Datasheets", "",
         "One page per cell: `make` writes `build/datasheets/<cell>.pdf` (`python -m dovetick.datasheet`);",
         "this file is `build/datasheets/datasheets.md` from the same run (`make reports` copies it here).", "",
         "Conditions (every number, ours and the kit's, from the same benches in the same run):",
         f"- corners: " + ", ".join(f"{k} {v[1]:.2f} V {v[2]:g} C ({v[0]})" for k, v in spice.CORNERS.items() if k in CORNERS) + ";",
         f"- inputs: {bench.SLEW_TEXT}; every measured output drives {bench.LOAD_TEXT} (kit netlist) through an ammeter;",
         "- our cells: extracted netlists (Magic devices + parasitic C); kit cells: the kit's schematic SPICE netlist",
         "  (`libs.ref/sg13g2_stdcell/spice`, no wiring parasitics, so the kit side is slightly favoured);",
         "- delay: input (CLK) 50 % -> output 50 %, worst arc; setup/hold: smallest D-to-CLK offset with Q correct and",
         f"  CLK->Q at most {bench.PUSHOUT:.2f} x its value with D 1 ns away, worst case over D/CLK edges, "
         f"Q on {bench.CONSTRAINT_LOAD}F "
         f"(search resolution {bench.search_step('s'):.1f} ps setup, {bench.search_step('h'):.1f} ps hold);",
         "- energy: from the cell's own supply, per output transition (flops: per Q transition, incl. its clock edge;",
         "  idle: one full clock cycle with D and Q quiet); cap: pin charge over an edge / VDD (Miller included);",
         f"- leakage: mean over the static states after {bench.LEAK_NS / 1000:g} us.", "",
         "## Index", "",
         "| cell | function | area um2 | transistors | clocked | kit twin |", "|---|---|---|---|---|---|"]
    for c in cells:
        f = F[c]
        tw = f["twin"] or "none in the kit"
        fn = f["function"].replace("|", "\\|")
        L.append(f"| [{c}](../build/datasheets/{c}.pdf) | {fn} | {f['area_um2']:.2f} | {f['transistors']} "
                 f"| {f['clocked'] if f['clocked'] is not None else '-'} | {tw} |")
    flops = [c for c in res["parts"] if F[c]["kind"] == "flop"]
    L += ["", "## Flip-flops beside sg13g2_dfrbp_1", "",
          "Our flops capture on both CLK edges, the kit's on the rising edge only (CLK->Q is the worst over the edges",
          "a flop uses).", "",
          "| corner | cell | CLK->Q rise ps | CLK->Q fall ps | setup ps | hold ps | C(D) fF | C(CLK) fF "
          "| E per Q transition fJ | E idle cycle fJ | leakage nW | area um2 | clocked transistors |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for k in CORNERS:
        for c in flops:
            n = key_numbers(res["results"][c][k])
            L.append(f"| {k} | {c} | {f0(n['delay_rise_ps'])} | {f0(n['delay_fall_ps'])} | {f0(n.get('setup_ps'))} "
                     f"| {f0(n.get('hold_ps'))} | {f2(n['cap_fF'].get('D'))} | {f2(n['cap_fF'].get('CLK'))} "
                     f"| {f1(n['energy_fJ'])} | {f1(n['idle_cycle_fJ'])} | {g3(n['leak_nW'])} "
                     f"| {F[c]['area_um2']:.2f} | {F[c]['clocked']} |")
    L += ["", "## Energy per data bit at equal throughput", "",
          f"One data bit every {bench.BIT_NS:g} ns: our double-edge flops clocked at "
          f"{1e3 / bench.BIT_NS / 2:g} MHz, sg13g2_dfrbp_1 at {1e3 / bench.BIT_NS:g} MHz,",
          f"the same D stream ({bench.BITS} bits after two warm-up bits) into all.  Supply: the flop's own supply; "
          "clock pin: VDD x the charge",
          "the CLK pin draws on its rising edges (what a CMOS clock driver takes from its supply); D pin likewise.", "",
          "| corner | activity | cell | clock MHz | supply fJ/bit | clock pin fJ/bit | D pin fJ/bit | total fJ/bit | vs kit |",
          "|---|---|---|---|---|---|---|---|---|"]
    for k in CORNERS:
        rows = res["bits"].get(k, [])
        for a in bench.ACTIVITIES:
            sel = [x for x in rows if x["activity"] == a]
            kit = [x for x in sel if x["cell"] == "sg13g2_dfrbp_1"]
            for x in sel:
                ratio = f"{x['total_fJ_bit'] / kit[0]['total_fJ_bit']:.2f}" if kit else "-"
                L.append(f"| {k} | {a * 100:.0f} % | {x['cell']} | {x['clock_MHz']:g} | {f1(x['supply_fJ_bit'])} "
                         f"| {f1(x['clk_pin_fJ_bit'])} | {f2(x['d_pin_fJ_bit'])} | {f1(x['total_fJ_bit'])} | {ratio} |")
    xors = [c for c in res["parts"] if re.search(r"x(n?)or", c)]
    L += ["", "## XOR cells beside sg13g2_xor2_1 / sg13g2_xnor2_1", "",
          "dvt_xor3_1 has no kit twin (the kit has no 3-input XOR); it is listed for reference.", "",
          "| corner | cell | delay rise ps | delay fall ps | input caps fF | E per transition fJ | leakage nW | area um2 | transistors |",
          "|---|---|---|---|---|---|---|---|---|"]
    for k in CORNERS:
        for c in xors:
            n = key_numbers(res["results"][c][k])
            caps = " / ".join(f"{p} {v:.2f}" for p, v in n["cap_fF"].items())
            L.append(f"| {k} | {c} | {f0(n['delay_rise_ps'])} | {f0(n['delay_fall_ps'])} | {caps} | {f1(n['energy_fJ'])} "
                     f"| {g3(n['leak_nW'])} | {F[c]['area_um2']:.2f} | {F[c]['transistors']} |")
    L += versus.markdown(res["versus"]) if res.get("versus") else []
    L += ["", "## Cells synthesis must not pick (`dont_use`)", "",
          "Marked `dont_use` in the Liberty and listed in `views/orfs/dovetick.mk` (reasons: `dovetick/usage.py`); "
          "instantiated cells work as any other.", "",
          "| cell | why | measured here |", "|---|---|---|"]
    for c in cells:
        if usage.dont_use(c):
            L.append(f"| {c} | {usage.dont_use(c)} | {dont_use_evidence(res, c) or '-'} |")
    probs = res.get("problems", [])
    L += ["", "## Checks", "",
          "bench.sanity on every result (delay, level, load, supply, rail, cap, leakage, constraint, capture): "
          + (f"{len(probs)} problem(s):" if probs else "all pass.")]
    L += [f"- {p}" for p in probs]
    return "\n".join(L) + "\n"


# ---- PDF -------------------------------------------------------------------------------------------------

def pdf(args):
    name, res, out = args
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    F = res["facts"]
    f, tw = F[name], F[name]["twin"]
    fig = plt.figure(figsize=(8.27, 11.69))
    fig.text(0.06, 0.965, name, fontsize=18, weight="bold")
    fig.text(0.06, 0.945, f"Dovetick for IHP SG13G2 (sg13_lv, 1.2 V)  -  {f['function']}", fontsize=9)
    clk = f"; {f['clocked']} clocked" if f["clocked"] is not None else ""
    lay = f" ({f['layout_transistors']} devices in the layout)" if f["layout_transistors"] not in (None, f["transistors"]) else ""
    fig.text(0.06, 0.93, f"Area {f['width_um']:.2f} x {ROW_H:.2f} = {f['area_um2']:.2f} um2;  "
             f"{f['transistors']} transistors{lay}{clk}", fontsize=8)
    fig.text(0.06, 0.917, "Kit twin: " + (
        f"{tw} ({F[tw]['area_um2']:.2f} um2, {F[tw]['transistors']} transistors"
        + (f", {F[tw]['clocked']} clocked" if F[tw]["clocked"] is not None else "") + "), measured beside it" if tw else
        "none (the kit has no such cell); our numbers alone"), fontsize=8)
    png = ROOT / "build" / "png" / f"{name}.png"
    ax = fig.add_axes([0.06, 0.73, 0.58, 0.17])
    ax.axis("off")
    if png.exists():
        ax.imshow(plt.imread(str(png)))
    # pin list
    rows_h = 0.018 * (len(f["pins"]) + 3)
    ax = fig.add_axes([0.68, 0.89 - rows_h, 0.27, rows_h])
    ax.axis("off")
    k0 = res["results"][name]["tt"]
    caps = k0.get("main", {}).get("cap_fF", {})
    rows = [[p["pin"], p["dir"], f"{caps[p['pin']]:.2f}" if p["pin"] in caps else ""] for p in f["pins"]]
    rows += [["VDD", "power", ""], ["VSS", "ground", ""]]
    t = ax.table(cellText=rows, colLabels=["pin", "direction", "C tt fF"], cellLoc="left", bbox=[0, 0, 1, 1])
    t.auto_set_font_size(False)
    t.set_fontsize(8)
    # key numbers per corner
    names = [name] + ([tw] if tw else [])
    cols = [f"{k} {'ours' if n == name else 'kit'}" for k in CORNERS for n in names]
    num = {(n, k): key_numbers(res["results"][n][k]) for n in names for k in CORNERS}
    lines = []

    def row(label, fn):
        lines.append([label] + [fn(num[(n, k)], n, k) for k in CORNERS for n in names])

    kind = f["kind"]
    if kind == "clock":
        row("CLK->out delay ps (worst)", lambda x, n, k: f0(x.get("delay_any_ps")))
        if any(num[(name, k)].get("pulse_ps") for k in CORNERS):
            row("pulse width ps (min)", lambda x, n, k: f0(x.get("pulse_ps")))
    else:
        pre = "CLK->Q" if kind == "flop" else "delay"
        row(f"{pre} rise ps (worst)", lambda x, n, k: f0(x["delay_rise_ps"]))
        row(f"{pre} fall ps (worst)", lambda x, n, k: f0(x["delay_fall_ps"]))
    if kind == "flop":
        row("setup ps", lambda x, n, k: f0(x.get("setup_ps")))
        row("hold ps", lambda x, n, k: f0(x.get("hold_ps")))
    pins = list(num[(name, "tt")]["cap_fF"])
    for p in pins:
        row(f"C({p}) fF", lambda x, n, k, p=p: f2(x["cap_fF"].get(p)))
    row("E per Q transition fJ" if kind == "flop" else "E per CLK edge fJ" if kind == "clock"
        else "E per output transition fJ", lambda x, n, k: f1(x["energy_fJ"]))
    if kind == "flop":
        row("E idle clock cycle fJ", lambda x, n, k: f1(x["idle_cycle_fJ"]))
        row("E CLK pin per cycle fJ", lambda x, n, k: f1(x["clk_pin_cycle_fJ"]))
    row("leakage nW (mean of states)", lambda x, n, k: g3(x["leak_nW"]))
    top = 0.70
    fig.text(0.06, top, "Key numbers" + (f" beside {tw}" if tw else " (no kit twin)"), fontsize=11, weight="bold")
    h = 0.019 * (len(lines) + 1)
    ax = fig.add_axes([0.06, top - 0.01 - h, 0.89, h])
    ax.axis("off")
    t = ax.table(cellText=lines, colLabels=["", *cols], cellLoc="center", bbox=[0, 0, 1, 1],
                 colWidths=[0.28] + [0.72 / len(cols)] * len(cols))
    t.auto_set_font_size(False)
    t.set_fontsize(7.5)
    y = top - 0.04 - h
    # per-arc delays at tt
    arcs = k0.get("main", {}).get("arcs", [])
    text = []
    for a in arcs:
        when = ",".join(f"{p}={v}" for p, v in a.get("when", {}).items())
        edge = f"CLK {a['clk']}" if "clk" in a else f"{a['from']}" + (f" ({when})" if when else "")
        extra = f", pulse {a['pulse_ps']:.0f} ps" if a.get("pulse_ps") else ""
        line = f"{edge} -> {a['to']} {a.get('out', '')}: {f0(a['delay_ps'])} ps{extra}"
        if line not in text:      # clock cells repeat each edge once per period
            text.append(line)
    fig.text(0.06, y, "Arcs at tt (ours; delay input 50 % -> output 50 %):", fontsize=9, weight="bold")
    fig.text(0.06, y - 0.012, "\n".join(_columns(text, 2 if len(text) <= 24 else 3)), fontsize=7, va="top", family="monospace")
    y -= 0.02 + 0.0105 * (len(_columns(text, 2 if len(text) <= 24 else 3)) + 1)
    if kind == "flop":
        fig.text(0.06, y, f"Energy per data bit at equal throughput (one bit per {bench.BIT_NS:g} ns; "
                 f"ours at {1e3 / bench.BIT_NS / 2:g} MHz both edges, kit at {1e3 / bench.BIT_NS:g} MHz)",
                 fontsize=9, weight="bold")
        bl = []
        for k in CORNERS:
            for a in bench.ACTIVITIES:
                xs = {x["cell"]: x for x in res["bits"].get(k, []) if x["activity"] == a}
                if name in xs and tw in xs:
                    o, q = xs[name], xs[tw]
                    bl.append([k, f"{a * 100:.0f} %", f"{o['total_fJ_bit']:.1f} ({o['clk_pin_fJ_bit']:.1f})",
                               f"{q['total_fJ_bit']:.1f} ({q['clk_pin_fJ_bit']:.1f})",
                               f"{o['total_fJ_bit'] / q['total_fJ_bit']:.2f}"])
        h = 0.019 * (len(bl) + 1)
        ax = fig.add_axes([0.06, y - 0.01 - h, 0.89, h])
        ax.axis("off")
        if bl:
            t = ax.table(cellText=bl, colLabels=["corner", "data activity", "ours fJ/bit (clock pin)",
                                                   "kit fJ/bit (clock pin)", "ours / kit"], bbox=[0, 0, 1, 1])
            t.auto_set_font_size(False)
            t.set_fontsize(7.5)
        y -= 0.04 + h
    notes = [
        "Conditions: " + ", ".join(f"{k} {v[1]:.2f} V {v[2]:g} C" for k, v in spice.CORNERS.items() if k in CORNERS)
        + f"; inputs {bench.SLEW_TEXT}; each output loaded by {bench.LOAD_TEXT}.",
        f"Ours: {f['source']}.  Kit: its schematic SPICE netlist (no wiring parasitics).  Same benches, same run.",
        "Delay: input 50 % -> output 50 %.  Setup/hold: smallest offset with Q right and CLK->Q <= "
        f"{bench.PUSHOUT:.2f} x reference, worst over D/CLK edges, Q on {bench.CONSTRAINT_LOAD}F.",
        "Energy: cell's own supply over the edge window; C: pin charge per edge / VDD; leakage: mean over "
        f"static states after {bench.LEAK_NS / 1000:g} us.",
        "Made by python -m dovetick.datasheet (dovetick/bench.py); numbers in build/datasheets/results.json.",
    ]
    if usage.dont_use(name):
        ev = dont_use_evidence(res, name)
        notes[:0] = textwrap.wrap(f"Synthesis: dont_use (Liberty, views/orfs/dovetick.mk): {usage.dont_use(name)}"
                                  + (f"; {ev}" if ev else "") + ".", 170)
    notes[:0] = versus.page_lines(res.get("versus"), name)
    fig.text(0.06, 0.03, "\n".join(notes), fontsize=6.5, va="bottom")
    fig.savefig(out / f"{name}.pdf")
    if name in res.get("preview", []):
        fig.savefig(out / f"{name}.preview.png", dpi=80)
    plt.close(fig)
    return name


def _columns(items, n):
    if not items:
        return ["-"]
    rows = -(-len(items) // n)
    width = max(len(s) for s in items) + 3
    return ["".join(items[c * rows + r].ljust(width) for c in range(n) if c * rows + r < len(items))
            for r in range(rows)]


# ---- main ------------------------------------------------------------------------------------------------

def run(cells, jobs, make_pdf=True):
    t0 = time.time()
    OUT.mkdir(parents=True, exist_ok=True)
    for old in [OUT / "results.json", OUT / "datasheets.md", *OUT.glob("*.pdf")]:   # never an older run's
        old.unlink(missing_ok=True)
    pool = ProcessPoolExecutor(max_workers=jobs)
    ours = [c for c in cells if not c.startswith("sg13g2_")]
    kits = versus.kit_cells(cells)
    if ours:
        t1 = time.time()
        for fut in as_completed([pool.submit(bench.extract_fresh, c) for c in ours]
                                + [pool.submit(versus.kit_extract, c) for c in kits]):
            try:
                fut.result()
            except (bench.BenchError, OSError, RuntimeError) as e:
                pool.shutdown(cancel_futures=True)
                print(f"error: extraction: {e}", file=sys.stderr)
                return 1
        print(f"datasheets: extracted {len(ours)} cells and {len(kits)} kit cells in {time.time() - t1:.1f} s", flush=True)
    parts, flops, tasks = task_list(cells)
    kitw = kit_widths()
    res = {"cells": cells, "parts": parts, "facts": {c: facts(c, kitw) for c in parts},
           "results": {c: {k: {} for k in CORNERS} for c in parts}, "bits": {}, "errors": []}
    res["versus"] = versus.new(cells, {c: f["area_um2"] for c, f in res["facts"].items()}, kitw) if kits else None
    print(f"datasheets: {len(parts)} cells ({len(cells)} ours), {len(tasks)} runs on {jobs} workers", flush=True)
    done, cpu, longest = 0, 0.0, 0.0
    with pool:
        futs = [pool.submit(run_task, t) for t in tasks]
        for fut in as_completed(futs):
            (kind, name, corner), r, (sec, csec) = fut.result()
            done += 1
            cpu += csec
            longest = max(longest, csec)
            print(f"  [{done}/{len(tasks)}] {kind:10} {name:16} {corner}  {sec:6.1f} s wall {csec:6.1f} s cpu"
                  + (f"  ERROR {r['error'][-300:]}" if "error" in r else ""), flush=True)
            if "error" in r:
                res["errors"].append(f"{kind} {name} {corner}: {r['error']}")
            elif kind in versus.KINDS:
                versus.store(res["versus"], kind, name, corner, r)
            elif kind == "bits":
                res["bits"].setdefault(corner, []).extend(r)
            else:
                res["results"][name][corner][kind] = r
        for rows in res["bits"].values():
            rows.sort(key=lambda x: (x["activity"], x["cell"]))
        probs = []
        for c in parts:
            for k in CORNERS:
                probs += [f"{c} {k}: {p}" for p in bench.sanity(c, k, res["results"][c][k])]
        for k, rows in sorted(res["bits"].items()):
            probs += [f"{x['cell']} {k}: capture: {x['wrong_bits']} wrong bits at activity {x['activity']}"
                      for x in rows if x["wrong_bits"]]
        for c in flops:
            if not all(res["results"][c][k].get("constraint") for k in CORNERS) or \
                    not all(any(x["cell"] == c for x in res["bits"].get(k, [])) for k in CORNERS):
                probs.append(f"{c}: missing setup/hold or energy-per-bit results at some corner")
        if res["versus"]:
            probs += versus.problems(res["versus"], CORNERS)
            res["versus"]["verdicts"] = versus.verdicts(res["versus"])
        res["problems"] = probs
        res["preview"] = ["dvt_cbsip_1"]
        (OUT / "results.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
        (OUT / "datasheets.md").write_text(markdown(res))
        t1 = time.time()
        if make_pdf and not res["errors"]:
            for name in pool.map(pdf, [(c, res, OUT) for c in cells]):
                pass
            print(f"  {len(cells)} PDFs in {time.time() - t1:.1f} s -> {OUT.relative_to(ROOT)}/<cell>.pdf", flush=True)
    c_main = _cpu()
    for e in res["errors"]:
        print("ERROR", e)
    for p in probs:
        print("CHECK", p)
    print(f"datasheets: wall {time.time() - t0:.1f} s on {jobs} workers; simulation cpu {cpu:.0f} s "
          f"(longest run {longest:.0f} s; this process and its pool {c_main:.0f} s); "
          f"{len(res['errors'])} failed runs, {len(probs)} check problems")
    return 1 if res["errors"] or probs else 0


def main(argv):
    ap = argparse.ArgumentParser(prog="python -m dovetick.datasheet", description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--no-pdf", action="store_true")
    ap.add_argument("--from-json", action="store_true",
                    help="no simulation: rewrite datasheets.md and the PDFs from build/datasheets/results.json")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    cells = a.cells or our_cells()
    unknown = [c for c in cells if c not in our_cells()]
    if unknown:
        print(f"error: no such cell(s): {' '.join(unknown)} (cells/<name>/netlist.py)", file=sys.stderr)
        return 2
    if a.from_json:
        return rewrite(a.jobs)
    return run(cells, a.jobs, not a.no_pdf)


def rewrite(jobs):
    path = OUT / "results.json"
    if not path.exists():
        print(f"error: {path} missing: run python -m dovetick.datasheet first", file=sys.stderr)
        return 2
    res = json.loads(path.read_text())
    (OUT / "datasheets.md").write_text(markdown(res))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(pdf, [(c, res, OUT) for c in res["cells"]]))
    print(f"datasheets: {OUT.relative_to(ROOT)}/datasheets.md and {len(res['cells'])} PDFs from {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
