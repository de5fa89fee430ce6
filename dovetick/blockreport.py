"""The block's report, build/block.md, from the result dict dovetick/block.py assembles."""
import os
import time
from pathlib import Path

from .orfs import OUR_LIB_DIR, PLATFORM, ROOT, fmt_rect


def write_report(res, path):
    """build/block.md from the result dict of dovetick.block.main."""
    lib_dir = Path(res["lib_dir"])
    L = ["# dvt_block: a real block with Dovetick cells", "",
         f"Written by `python -m dovetick.block` ({time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}). "
         "RTL `block/dvt_block.v`, constraints `block/dvt_block.sdc`, ORFS config `block/config.mk` "
         f"(platform {PLATFORM}); work directory `{os.path.relpath(res['work'], ROOT)}`; our Liberty from "
         f"`{os.path.relpath(lib_dir, ROOT) if lib_dir.is_relative_to(ROOT) else lib_dir}`"
         + ("" if lib_dir == OUR_LIB_DIR else " (NOT views/lib: a development run, not a sign-off)") + ".", ""]
    L += ["## Verdict", "", "| check | result |", "|---|---|"]
    for k, v in res["verdicts"].items():
        L.append(f"| {k} | {v} |")
    L.append("")
    if res.get("views_problems"):
        L += ["## Views", ""] + [f"- {p}" for p in res["views_problems"]] + [""]
    if res.get("dfflibmap"):
        L += ["## dfflibmap", "", f"- {res['dfflibmap']}", ""]
    if "flow" in res:
        f = res["flow"]
        L += ["## Flow", "", f"- exit code {f['rc']}, wall time {f['seconds']:.0f} s on {f['cores']} cores"
              + (f" (taskset -c {f['taskset']})" if f.get("taskset") else "")]
        for other in res.get("other_runs", []):
            L.append(f"- {other}")
        for e in f.get("errors", []):
            L.append(f"- flow error: `{e}`")
        if f.get("steps"):
            L.append("- steps (s): " + ", ".join(f"{k} {v:.0f}" for k, v in f["steps"].items()))
        if res.get("seconds"):
            L.append(f"- flow and sign-off together: {res['seconds']:.0f} s wall (`python -m dovetick.block`)")
        L.append("")
    if "db" in res:
        db = res["db"]
        L += ["## Cells", "", "| master | count | area um2 |", "|---|---:|---:|"]
        for m, n, a in db["counts"]:
            L.append(f"| {m} | {n} | {a:.1f} |")
        L += ["", f"- die {db['die']}, core {db['core']} um: core area {db['core_area']:.1f} um2",
              f"- standard-cell area (fillers excluded) {db['cell_area']:.1f} um2: utilisation "
              f"{100 * db['cell_area'] / db['core_area']:.1f} %; of it our cells {db['dvt_area']:.1f} um2 "
              f"in {db['dvt_count']} instances", ""]
    if "sta" in res:
        L += ["## Timing (OpenSTA, routed netlist" + (" + SPEF" if any(r.get("spef") for r in res["sta"].values()) else "")
              + ")", "", "Worst slack in ns: setup/hold over all paths (ports included); then register to register per launch "
              "edge -> capture edge of `core_clock` (10 ns).", "",
              "| corner | setup | hold | setup r->r | setup r->f | setup f->r | setup f->f | hold r->r | hold r->f | hold f->r | hold f->f |",
              "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
        for c, r in res["sta"].items():
            if "error" in r:
                L.append(f"| {c} | {r['error']} |")
                continue
            g = lambda k: (f"{r[k]['slack']:.3f}" if r.get(k) else "-")
            L.append(f"| {c} | {g('setup')} | {g('hold')} | " + " | ".join(
                g(f"setup_{a}_{b}") for a in ("rise", "fall") for b in ("rise", "fall")) + " | " + " | ".join(
                g(f"hold_{a}_{b}") for a in ("rise", "fall") for b in ("rise", "fall")) + " |")
        L.append("")
        for c, r in res["sta"].items():
            if r.get("setup"):
                L.append(f"- {c}: worst setup path {r['setup']['from']} -> {r['setup']['to']}; "
                         f"worst hold {r['hold']['from']} -> {r['hold']['to']}" if r.get("hold") else "")
            for e in ("rise", "fall"):
                if r.get(f"dvt_capture_{e}"):
                    x = r[f"dvt_capture_{e}"]
                    L.append(f"  - {c}: a double-edge flop capturing on clk {e}: worst setup {x['slack']:.3f} ns at {x['to']}")
                if r.get(f"dvt_launch_{e}"):
                    x = r[f"dvt_launch_{e}"]
                    L.append(f"  - {c}: a double-edge flop launching on clk {e}: worst setup {x['slack']:.3f} ns from {x['from']}")
            for msg in r.get("messages", [])[:5]:
                L.append(f"  - {c} STA says: `{msg}`")
        L.append("")
    if "drc" in res:
        d = res["drc"]
        L += ["## DRC (kit deck, --no_density)", "", f"- {d['total']} violations ({d['seconds']:.0f} s)"]
        for r, n in d["rules"].items():
            L.append(f"  - {r}: {n}")
        for mk in d["markers"][:60]:
            L.append(f"  - {mk['rule']} at {fmt_rect(mk['box']) if mk['box'] else '?'}: {mk['where']}")
        L.append("")
    if "lvs" in res:
        L += ["## LVS (kit deck, deep)", "", f"- {'MATCH' if res['lvs']['ok'] else 'MISMATCH'} "
              f"({res['lvs']['seconds']:.0f} s): `{res['lvs']['line']}`", ""]
    if "sim" in res:
        s = res["sim"]
        L += ["## Gate-level simulation (Icarus)", "",
              f"- routed netlist vs RTL, {s['samples']} samples of every output (before each clock edge): "
              f"{s['mismatches']} mismatches, {s['unknown']} unknown samples"]
        for a, b in s["first"]:
            L.append(f"  - rtl `{a}` gate `{b}`")
        L.append("")
    if res.get("audit") is not None:
        L += ["## Pin-access audit (each cell alone, platform tracks: Metal2 x pitch 0.42, Metal1 y pitch 0.48)", "",
              "Each cell placed at 7 x-phases x 8 rows (R0/MX rows, then mirrored MY/R180), "
              "`pin_access` with signal layers Metal2-Metal5 as the flow routes. Row y and x phases are of the "
              "cell origin against the platform's track grid (origin 0,0)"
              + (f"; {res['audit_note']}" if res.get("audit_note") else "") + ".", ""]
        L += [f"- {x}" for x in res["audit"]] or ["- every signal pin of every cell has access points"]
        L.append("")
    if "router" in res:
        found, markers = res["router"]
        L += ["## Router findings at cell pins", ""]
        if not found and not markers:
            L.append("- none: no GRT/DRT warning or error names a cell, and the detailed router's DRC report is empty")
        for it in found:
            s = f"- {it['log']}: `{it['line']}`"
            if it.get("inst"):
                s += (f" — {it['inst']} = {it['master']} {it['orient']} at ({it['origin'][0]:.3f}, {it['origin'][1]:.3f}); "
                      f"pin {it['pin']} shapes " + ", ".join(f"{l} {fmt_rect(r)}" for l, r in it["pin_rects"]))
            L.append(s)
        for mk in markers:
            L.append(f"- detailed-route DRC {mk['rule']} on {mk['layer']} at {fmt_rect(mk['box'])}: {mk['where']} (srcs {mk['srcs']})")
        L.append("")
    if res.get("png"):
        L += ["## Picture", "", f"- `{os.path.relpath(res['png'], ROOT)}` (KLayout render of `6_final.gds`)", ""]
    Path(path).write_text("\n".join(L) + "\n")


