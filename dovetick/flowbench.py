"""Flow benchmark: does the library help or harm a real ORFS design?  Each design runs three times
through ORFS on ihp-sg13g2 in one invocation (VARIANTS): with the kit's cells alone, with the shipped
drop-in configuration views/orfs/dovetick.mk added (DVT_CELLS=1), and with its adder map turned on
(DOVETICK_ADDERS=1); same RTL, constraints, seed and corners (flowbench/common.mk).  Every result is signed off (kit DRC --no_density, deep LVS, OpenSTA at
tt/ss/ff on the routed netlist with SPEF, Icarus gate-level simulation against the RTL).

    python -m dovetick.flowbench                   every design and variant, flow + sign-off;
                                                   writes build/flowbench/result.json and build/flowbench.md
                                                   (`make flowbench` copies it to reports/flowbench.md)
    python -m dovetick.flowbench --synth-only      ORFS synthesis alone of every design with the shipped
                                                   configuration (the CI check, seconds): it must finish
                                                   (gcd takes ORFS's abc9 path), and arith with the adder
                                                   map on must get our adder cells; and the check must fail
                                                   with each setting of PLANTED removed;
                                                   build/flowbench/synth.json
    python -m dovetick.flowbench --from-json       the report again from build/flowbench/result.json
    --designs gcd,arith   --jobs N (flows at once; NUM_CORES = cores / N)

Designs: gcd is ORFS's own ($FLOW_HOME/designs/ihp-sg13g2/gcd, used where it lies, with
flowbench/gcd/config.mk adding the benchmark's settings); arith is ours (flowbench/arith: adders,
XORs, parity).  Each has a testbench flowbench/<design>/tb_*.v.
"""
import argparse
import json
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import orfs, signoff, verify
from .orfs import BUILD, ROOT, FlowError, Paths

SRC = ROOT / "flowbench"
OUT = BUILD / "flowbench"
# the runs of each design: the kit's cells alone; with the drop-in configuration as shipped; and with
# its adder map turned on (DOVETICK_ADDERS=1)
VARIANTS = {"kit": [], "dvt": ["DVT_CELLS=1"], "dvt_adders": ["DVT_CELLS=1", "DOVETICK_ADDERS=1"]}
VARIANT_TEXT = {"kit": "kit only", "dvt": "kit + Dovetick", "dvt_adders": "kit + Dovetick, adder map on"}


class Design:
    """adders: the design has adders Yosys extracts: its synthesis check runs with the adder map on and
    requires our adder cells (else it runs the drop-in as shipped)."""

    def __init__(self, key, top, rtl, tb, adders):
        self.key, self.top, self.rtl, self.tb, self.adders = key, top, list(rtl), tb, adders
        self.config = SRC / key / "config.mk"
        self.synth_variant = "dvt_adders" if adders else "dvt"


DESIGNS = {
    "gcd": Design("gcd", "gcd", [orfs.FLOW_HOME / "designs/src/gcd/gcd.v"], SRC / "gcd/tb_gcd.v", adders=False),
    "arith": Design("arith", "dvt_arith", [SRC / "arith/dvt_arith.v"], SRC / "arith/tb_dvt_arith.v", adders=True),
}


def say(msg):
    print(f"[flowbench] {msg}", flush=True)


def dvt_cells(counter):
    return {k: v for k, v in sorted(counter.items()) if k.startswith("dvt_")}


# ------------------------------------------------------------------ synthesis alone (CI)

# planted faults of the synthesis check: each removes one setting of the drop-in configuration, and
# the check must fail for it (the ORFS abc9 path stopping on dvt_dpg_1; adders left to the kit's cells)
PLANTED = {"no UNSET_ABC9_BOX_CELLS": ("gcd", ["UNSET_ABC9_BOX_CELLS="]),
           "no ADDER_MAP_FILE": ("arith", ["ADDER_MAP_FILE="])}


def synth_one(design, cores, extra=(), tag=None):
    """ORFS synthesis of a design with the shipped configuration (extra: make variables that change it;
    tag: the run's folder): a result dict."""
    paths = Paths(OUT / "synth" / (tag or design.key), design.top)
    if paths.work.exists():
        shutil.rmtree(paths.work)
    rc, secs, out = orfs.run_flow(design.config, paths, cores, target="synth",
                                  variables=VARIANTS[design.synth_variant] + list(extra))
    r = {"design": design.key, "rc": rc, "seconds": round(secs, 1), "errors": orfs.flow_errors(out) if rc else []}
    if rc == 0:
        r["dvt_cells"] = dvt_cells(orfs.synth_cells(paths))
    return r


def synth_all(designs, cores, jobs):
    """Every design with the shipped configuration, and the planted faults of those designs."""
    runs = [(d, (), None) for d in designs]
    runs += [(DESIGNS[key], extra, name) for name, (key, extra) in PLANTED.items() if DESIGNS[key] in designs]
    jobs = max(1, min(jobs, len(runs)))
    per = max(1, cores // jobs)
    tags = {None: None, **{name: "planted_" + re.sub(r"\W+", "_", name) for name in PLANTED}}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        results = list(ex.map(lambda run: synth_one(run[0], per, run[1], tags[run[2]]), runs))
    for r, run in zip(results, runs):
        r["planted"] = run[2]
    shipped = [r for r in results if not r["planted"]]
    verdicts = synth_check(shipped)
    for r in results:
        if r["planted"]:
            caught = not synth_check([r])[r["design"]]["ok"]
            verdicts[f"planted: {r['planted']}"] = {"ok": caught, "why": [] if caught else
                                                     [f"{r['design']} passed the check without the setting"]}
    return results, verdicts


def synth_check(results):
    """Verdicts of the synthesis runs: each finished (gcd takes ORFS's abc9 path); a design with adders
    got our adder cells (the map applied); no cell the configuration keeps synthesis off is in a netlist."""
    dont_use = drop_in_dont_use()
    verdicts = {}
    for r in results:
        why = [] if r["rc"] == 0 else [f"synthesis exited {r['rc']}: {'; '.join(r['errors'][:3])}"]
        if r["rc"] == 0:
            adders = sum(n for c, n in r["dvt_cells"].items() if re.match(r"dvt_(fa|ha)_", c))
            if DESIGNS[r["design"]].adders and not adders:
                why.append("none of our adder cells in the netlist (the adder map did not apply)")
            taken = sorted(c for c in r["dvt_cells"] if c in dont_use)
            if taken:
                why.append(f"dont_use cells in the netlist: {', '.join(taken)}")
        verdicts[r["design"]] = {"ok": not why, "why": why}
    return verdicts


def drop_in_dont_use():
    """The DONT_USE_CELLS patterns of views/orfs/dovetick.mk (continuation lines joined)."""
    text = orfs.DROP_IN.read_text().replace("\\\n", " ")
    pats = []
    for m in re.finditer(r"^export DONT_USE_CELLS\s*\+?=\s*(.*)$", text, re.M):
        pats += m.group(1).split()
    return pats


# ------------------------------------------------------------------ one full run

def full_run(design, variant, cores):
    """Flow + sign-off of one design in one variant; returns a JSON-able result."""
    paths = Paths(OUT / design.key / variant, design.top)
    if paths.work.exists():
        shutil.rmtree(paths.work)
    t0 = time.monotonic()
    rc, secs, out = orfs.run_flow(design.config, paths, cores, variables=VARIANTS[variant])
    r = {"design": design.key, "variant": variant, "rc": rc, "flow_seconds": round(secs, 1), "cores": cores}
    if rc != 0 or not paths.final_odb.exists():
        r["errors"] = orfs.flow_errors(out)
        return r
    m = orfs.metrics(paths)
    power = orfs.finish_power(paths)
    r.update({
        "synth_dvt": dvt_cells(orfs.synth_cells(paths)),
        "final_dvt": dvt_cells(orfs.netlist_cells(paths.final_v)),
        "cell_area": m.get("finish__design__instance__area__stdcell"),
        "utilisation": m.get("finish__design__instance__utilization"),
        "instances": m.get("finish__design__instance__count__stdcell"),
        "repair_buffers": m.get("finish__design__instance__count__class:timing_repair_buffer", 0),
        "clock_buffers": m.get("finish__design__instance__count__class:clock_buffer", 0),
        "orfs_setup_ws": m.get("finish__timing__setup__ws"),
        "orfs_setup_tns": m.get("finish__timing__setup__tns"),
        "power_tt_w": power.get("typ"),
        "power_w": power,
    })
    sign = OUT / design.key / f"{variant}_signoff"
    if sign.exists():
        shutil.rmtree(sign)
    db = orfs.db_dump(paths.final_odb, sign / "db.json")
    loc = orfs.Locator(db)
    ours = variant != "kit"
    our_cdl = orfs.OUR_CDL if ours else None
    try:
        d = signoff.drc(paths.final_gds, design.top, sign / "drc", cores, loc)
        r["drc"] = {"total": d["total"], "rules": d["rules"], "markers": d["markers"][:20], "seconds": d["seconds"]}
    except verify.VerifyError as e:
        r["drc"] = {"error": str(e)}
    try:
        r["lvs"] = signoff.lvs(paths.final_odb, paths.final_gds, design.top, sign / "lvs", our_cdl)
    except (verify.VerifyError, FlowError) as e:
        r["lvs"] = {"ok": False, "error": str(e)}
    r["sta"] = signoff.sta(paths.final_v, paths.final_sdc, paths.final_spef, design.top, sign / "sta",
                           orfs.OUR_LIB_DIR if ours else None)
    try:
        r["sim"] = signoff.sim(design.rtl, paths.final_v, design.tb, sign / "sim")
    except FlowError as e:
        r["sim"] = {"ok": False, "error": str(e)}
    r["seconds"] = round(time.monotonic() - t0, 1)
    r["signoff_failures"] = signoff_failures(r)
    return r


def signoff_failures(r):
    """[] when the run is clean in every sign-off step, else what failed."""
    bad = []
    if r.get("drc", {}).get("total") != 0:
        bad.append(f"DRC {r.get('drc', {}).get('total', r.get('drc', {}).get('error'))}")
    if not r.get("lvs", {}).get("ok"):
        bad.append("LVS " + r.get("lvs", {}).get("error", "mismatch"))
    for c, s in r.get("sta", {}).items():
        if "error" in s or not s.get("setup") or s.get("messages"):
            bad.append(f"STA {c}: {s.get('error') or s.get('messages') or 'no result'}")
    sim = r.get("sim", {})
    if not sim.get("ok"):
        bad.append(f"gate-level sim: {sim.get('error') or str(sim.get('mismatches')) + ' mismatches, ' + str(sim.get('unknown')) + ' unknown'}")
    return bad


# ------------------------------------------------------------------ comparison and report

# the issue's bounds: kit + Dovetick against kit only, same design and run
GOALS = {"area": 1.00, "power": 1.00, "ss_slack_ps": -20.0}
AIM = 0.90


def compare(kit, dvt):
    """Ratios and differences of one variant against kit only (None where a run has no result)."""
    def ratio(k):
        return dvt[k] / kit[k] if kit.get(k) and dvt.get(k) is not None else None
    ss = lambda r: (r.get("sta", {}).get("ss", {}).get("setup") or {}).get("slack")
    c = {"area": ratio("cell_area"), "power": ratio("power_tt_w")}
    c["ss_slack_ps"] = (ss(dvt) - ss(kit)) * 1000 if ss(kit) is not None and ss(dvt) is not None else None
    c["met"] = {"area": c["area"] is not None and c["area"] <= GOALS["area"],
                "power": c["power"] is not None and c["power"] <= GOALS["power"],
                "ss_slack_ps": c["ss_slack_ps"] is not None and c["ss_slack_ps"] >= GOALS["ss_slack_ps"]}
    return c


def fmt(x, spec):
    return "-" if x is None else format(x, spec)


def signoff_text(r):
    if not r.get("drc"):
        return "FAIL: " + "; ".join(r.get("errors") or ["no run"])
    s = r.get("sim", {})
    text = (f"DRC {r['drc'].get('total', r['drc'].get('error'))}, LVS {'match' if r.get('lvs', {}).get('ok') else 'MISMATCH'}, "
            f"sim {s.get('samples')} samples {s.get('mismatches')} mismatches")
    return ("clean: " + text) if not r.get("signoff_failures") else f"FAIL: {text} ({'; '.join(r['signoff_failures'])})"


def markdown(res):
    names = list(VARIANTS)
    L = ["# Flow benchmark: kit only against kit + Dovetick", "",
         f"Written by `python -m dovetick.flowbench` (`make flowbench`), {res['date']}. ORFS on {orfs.PLATFORM}, "
         f"`CORNERS = slow typ fast`, one seed (`flowbench/common.mk`). The kit + Dovetick run includes "
         "`views/orfs/dovetick.mk` as shipped and nothing else differs; the third run turns its adder map on "
         f"(`DOVETICK_ADDERS=1`). All runs in one invocation, {res['jobs']} flows at once on {res['cores']} cores.", "",
         "Cell area, buffers and power are ORFS's own final figures (6_report, on the platform's copy of the kit "
         "Liberty; power at `typ` with OpenSTA's default activities). Slack and TNS are the sign-off STA's: "
         "OpenSTA on 6_final.v with 6_final.spef and the kit's libs.ref Liberty (ours added in our runs).", ""]
    for key, runs in res["designs"].items():
        cmp_ = runs.get("compare", {})
        L += [f"## {key}", "", "| " + key + " | " + " | ".join(VARIANT_TEXT[v] for v in names) + " |",
              "|---|" + "---:|" * len(names)]

        def row(label, get, spec, ratio=None):
            cells = []
            for v in names:
                x = get(runs.get(v, {}))
                text = fmt(x, spec)
                if ratio and v in cmp_ and cmp_[v].get(ratio) is not None:
                    text += f" ({cmp_[v][ratio]:.3f}x)"
                cells.append(text)
            L.append(f"| {label} | " + " | ".join(cells) + " |")
        row("cell area um2", lambda r: r.get("cell_area"), ".1f", "area")
        row("utilisation", lambda r: r.get("utilisation"), ".3f")
        row("instances", lambda r: r.get("instances"), "d")
        row("timing-repair buffers", lambda r: r.get("repair_buffers"), "d")
        row("clock buffers", lambda r: r.get("clock_buffers"), "d")
        row("power tt mW", lambda r: r["power_tt_w"] * 1e3 if r.get("power_tt_w") else None, ".3f", "power")
        for c in orfs.CORNERS:
            for kind in ("setup", "hold"):
                def get(r, c=c, kind=kind):
                    return (r.get("sta", {}).get(c, {}).get(kind) or {}).get("slack")
                cells = []
                for v in names:
                    r = runs.get(v, {})
                    text = f"{fmt(get(r), '.3f')} ({fmt(r.get('sta', {}).get(c, {}).get(f'tns_{kind}'), '.3f')})"
                    if v != "kit" and get(r) is not None and get(runs.get("kit", {})) is not None:
                        text += f" {(get(r) - get(runs['kit'])) * 1000:+.0f} ps"
                    cells.append(text)
                L.append(f"| worst {kind} slack {c} ns (TNS) | " + " | ".join(cells) + " |")
        L.append("| our cells after synthesis | " + " | ".join(cells_text(runs.get(v, {}).get("synth_dvt")) for v in names) + " |")
        L.append("| our cells after routing | " + " | ".join(cells_text(runs.get(v, {}).get("final_dvt")) for v in names) + " |")
        L.append("| flow / flow + sign-off s | " + " | ".join(
            f"{fmt(runs.get(v, {}).get('flow_seconds'), '.0f')} / {fmt(runs.get(v, {}).get('seconds'), '.0f')}" for v in names) + " |")
        L.append("| sign-off | " + " | ".join(signoff_text(runs.get(v, {})) for v in names) + " |")
        L.append("")
        for v, c in cmp_.items():
            L.append(f"- {VARIANT_TEXT[v]} against kit only: area <= {GOALS['area']:.2f}x "
                     f"{'met' if c['met']['area'] else 'NOT met'}, tt power <= {GOALS['power']:.2f}x "
                     f"{'met' if c['met']['power'] else 'NOT met'}, ss worst setup slack >= kit's "
                     f"{GOALS['ss_slack_ps']:+.0f} ps {'met' if c['met']['ss_slack_ps'] else 'NOT met'}; "
                     f"aim {AIM:.2f}x area and power: {fmt(c['area'], '.3f')}x and {fmt(c['power'], '.3f')}x.")
        ss = (runs.get("dvt_adders", {}).get("sta", {}).get("ss", {}).get("setup") or {}).get("slack")
        if DESIGNS[key].adders and "dvt_adders" in runs:
            # issue 12: the adder design meets timing at ss with the adder map on (not only "no worse than kit")
            L.append(f"- {VARIANT_TEXT['dvt_adders']}, timing at ss: worst setup slack {fmt(ss, '.3f')} ns >= 0 "
                     f"{'met' if ss is not None and ss >= 0 else 'NOT met'}.")
        L.append("")
    return "\n".join(L) + "\n"


def cells_text(d):
    return ", ".join(f"{c} x{n}" for c, n in d.items()) if d else "none"


# ------------------------------------------------------------------ main

def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m dovetick.flowbench", description=__doc__.splitlines()[0])
    ap.add_argument("--designs", default=",".join(DESIGNS))
    ap.add_argument("--jobs", type=int, default=2, help="flows at once (each gets cores / jobs)")
    ap.add_argument("--synth-only", action="store_true")
    ap.add_argument("--report", default=str(BUILD / "flowbench.md"))
    ap.add_argument("--from-json", action="store_true", help="no flow: rewrite the report from "
                    "build/flowbench/result.json")
    ns = ap.parse_args(argv)
    if ns.from_json:
        Path(ns.report).write_text(markdown(json.loads((OUT / "result.json").read_text())))
        say(f"wrote {ns.report} from {OUT / 'result.json'}")
        return 0
    unknown = [d for d in ns.designs.split(",") if d not in DESIGNS]
    if unknown:
        print(f"flowbench: unknown design(s) {unknown}; have {sorted(DESIGNS)}", file=sys.stderr)
        return 2
    designs = [DESIGNS[d] for d in ns.designs.split(",")]
    missing = [p for p in (orfs.DROP_IN, BUILD / "library/dovetick.gds") if not p.exists()]
    if missing:
        print(f"flowbench: {', '.join(map(str, missing))} missing: run `make` first", file=sys.stderr)
        return 2
    cores = len(os.sched_getaffinity(0))
    OUT.mkdir(parents=True, exist_ok=True)
    if ns.synth_only:
        t0 = time.monotonic()
        results, verdicts = synth_all(designs, cores, ns.jobs)
        res = {"runs": results, "verdicts": verdicts, "seconds": round(time.monotonic() - t0, 1)}
        (OUT / "synth.json").write_text(json.dumps(res, indent=1) + "\n")
        for r in results:
            say(f"{r['design']}" + (f" with the planted fault '{r['planted']}'" if r["planted"] else "")
                + f": synthesis exit {r['rc']} in {r['seconds']:.0f} s; our cells {cells_text(r.get('dvt_cells'))}")
        for name, v in verdicts.items():
            say(f"{name}: {'ok' if v['ok'] else 'FAIL'}" + ("" if v["ok"] else ": " + "; ".join(v["why"])))
        return 0 if all(v["ok"] for v in verdicts.values()) else 1
    runs = [(d, v) for d in designs for v in VARIANTS]
    jobs = max(1, min(ns.jobs, len(runs)))
    per = max(1, cores // jobs)
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        results = list(ex.map(lambda dv: full_run(dv[0], dv[1], per), runs))
    res = {"date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), "cores": cores, "jobs": jobs,
           "seconds": round(time.monotonic() - t0, 1), "designs": {}}
    for r in results:
        res["designs"].setdefault(r["design"], {})[r["variant"]] = r
    for key, pair in res["designs"].items():
        pair["compare"] = {v: compare(pair["kit"], pair[v]) for v in VARIANTS
                           if v != "kit" and pair.get("kit", {}).get("cell_area") and pair.get(v, {}).get("cell_area")}
    (OUT / "result.json").write_text(json.dumps(res, indent=1, default=str) + "\n")
    Path(ns.report).write_text(markdown(res))
    say(f"wrote {ns.report} ({res['seconds']:.0f} s)")
    ok = all(r.get("rc") == 0 and "signoff_failures" in r and not r["signoff_failures"] for r in results)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
