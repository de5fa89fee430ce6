"""A real block: block/dvt_block.v through ORFS on ihp-sg13g2 with our cells, then sign-off.

    python -m dovetick.block                 flow + every sign-off step, build/block.md and build/block.png
    python -m dovetick.block --no-flow       sign-off of the last flow run only
    python -m dovetick.block --taskset 0,1 --cores 2 --work build/block/work_2c --no-signoff
                                             the flow pinned to two cores (a 2-core wall-time estimate)
    python -m dovetick.block --audit-only [CELL...]
                                             pin-access audit of each cell alone (112 placements; slow:
                                             minutes per cell), kept per LEF macro in build/block/pin_access
    python -m dovetick.block --lib-dir DIR   our .lib from DIR (development only: the report says so and
                                             tests/test_block.py refuses it as a sign-off)

Steps (each writes under build/block/ and is summarised in build/block.md):
  views     every dvt_ cell block/dvt_block.v instantiates has a MACRO in views/lef/dovetick.lef and a
            cell in the .lib of each corner; our flops are dont_use there, and Yosys' dfflibmap, given
            our .lib with the kit's and no -dont_use of its own, maps posedge registers to kit flops only.
  flow      make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk in build/block/ (WORK_HOME there);
            wall time measured; the synthesised netlist must hold exactly the dvt_ instances of the RTL.
  router    every WARNING/ERROR of global and detailed route (pin access DRT-0073 and the like) and the
            detailed router's own DRC report, each tied to the instance, master, pin and location.
  drc       the kit's run_drc.py --no_density --mp=N on 6_final.gds (count from the lyrdb: must be 0);
            every marker named with the cells (and their pins) under it.
  lvs       write_cdl -include_fillers -masters <kit CDL + build/cdl/*.cdl> in openroad on 6_final.odb,
            then the kit's run_lvs.py --run_mode=deep; verdict read from the log.
  sta       OpenSTA on 6_final.v (+ 6_final.spef) at tt/ss/ff with the kit's and our .lib: worst setup and
            hold slack, and per launch edge x capture edge (paths on both clock edges).
  sim       Icarus: RTL (block/dvt_block.v) and the routed netlist (6_final.v), kit Verilog with
            sg13g2_udp.v and views/dovetick.v, one testbench, one stimulus; the sampled outputs must agree.
  report    build/block.md and build/block.png (KLayout render of the routed, filled block).
Exit code 0 only when every step passed.
"""
import argparse
import json
import os
import re
import shutil
import sys
import time
from collections import Counter
from pathlib import Path

from . import libwrite as W
from . import orfs, pinaccess, signoff, verify
from .blockreport import write_report
from .orfs import BUILD, FlowError, KIT_LIB, OUR_LEF, Paths, ROOT, run

BLOCK_SRC = ROOT / "block"
RTL = BLOCK_SRC / "dvt_block.v"
SDC = BLOCK_SRC / "dvt_block.sdc"
CONFIG = BLOCK_SRC / "config.mk"
TB = BLOCK_SRC / "tb_dvt_block.v"
OUR_V = orfs.OUR_V
OUT = BUILD / "block"
DESIGN = "dvt_block"
CORNERS = orfs.CORNERS


def say(msg):
    print(f"[block] {msg}", flush=True)


# ------------------------------------------------------------------ views

LIB_DIR = orfs.OUR_LIB_DIR   # --lib-dir for development runs only; make block-test uses views/lib


def our_libs(corner):
    return orfs.our_libs(corner, LIB_DIR)


def rtl_cells():
    """dvt_ masters instantiated in the RTL, with their instance counts."""
    txt = re.sub(r"//.*", "", RTL.read_text())
    return Counter(re.findall(r"^\s*(dvt_\w+)\s+\w+\s*\(", txt, re.M))


def check_views():
    """Every instantiated dvt_ cell has LEF, GDS, CDL and a .lib cell per corner; flops dont_use."""
    need = rtl_cells()
    problems, info = [], {}
    macros = pinaccess.lef_macros(OUR_LEF)
    for c in sorted(need):
        if c not in macros:
            problems.append(f"{c}: no MACRO in {OUR_LEF.relative_to(ROOT)}")
        if not (BUILD / "gds" / f"{c}.gds").exists():
            problems.append(f"{c}: no build/gds/{c}.gds")
        if not (BUILD / "cdl" / f"{c}.cdl").exists():
            problems.append(f"{c}: no build/cdl/{c}.cdl")
    for corner in CORNERS:
        libs = our_libs(corner)
        if len(libs) != 1:
            problems.append(f"corner {corner}: no {W.lib_name(corner)}.lib in {LIB_DIR}")
            continue
        cells = orfs.liberty_cells(libs[0])
        info[corner] = libs[0]
        for c in sorted(need):
            if c not in cells:
                problems.append(f"{c}: not in {libs[0].name}")
            elif cells[c]["ff"] and not cells[c]["dont_use"]:
                problems.append(f"{c}: a flop without dont_use in {libs[0].name} (dfflibmap would take it)")
    return need, problems, info


DFF_PROBE = """
module probe(input clk, rst_n, d, output reg q, output reg r);
  always @(posedge clk) q <= d;
  always @(posedge clk or negedge rst_n) if (!rst_n) r <= 1'b0; else r <= d;
endmodule
"""


def check_dfflibmap():
    """dfflibmap with our .lib and the kit's, and no -dont_use given: which cells does it take?"""
    d = OUT / "dfflibmap"
    d.mkdir(parents=True, exist_ok=True)
    (d / "probe.v").write_text(DFF_PROBE)
    ours = our_libs("tt")
    if not ours:
        return False, "no tt .lib of ours"
    script = (f"read_verilog {d / 'probe.v'}; synth -top probe -flatten; "
              f"dfflibmap -liberty {KIT_LIB['tt']} -liberty {ours[0]}; stat")
    rc, out, _ = run(["yosys", "-q", "-p", script, "-l", d / "yosys.log"], d / "console.log", check=False)
    text = (d / "yosys.log").read_text() if (d / "yosys.log").exists() else out
    stat = text[text.rfind("Printing statistics"):] if "Printing statistics" in text else text
    taken = sorted(set(re.findall(r"\b(dvt_\w+|sg13g2_\w+)\b", stat)))
    ok = rc == 0 and not any(t.startswith("dvt_") for t in taken) and any(t.startswith("sg13g2_df") for t in taken)
    msg = f"dfflibmap (kit + our tt .lib, no -dont_use) mapped the probe's posedge flops to: {', '.join(taken) or 'nothing'}"
    # our .lib alone: with every flop dont_use, nothing may be mapped to a dvt_ cell
    script = (f"read_verilog {d / 'probe.v'}; synth -top probe -flatten; dfflibmap -liberty {ours[0]}; stat")
    rc2, out2, _ = run(["yosys", "-p", script], d / "ours_only.log", check=False)
    stat2 = out2[out2.rfind("Printing statistics"):] if "Printing statistics" in out2 else out2
    taken2 = sorted(set(re.findall(r"\b(dvt_\w+)\b", stat2)))
    ok &= not taken2
    msg += f"; with our .lib alone (exit {rc2}) it mapped to {', '.join(taken2) or 'no dvt_ cell'}"
    return ok, msg


# ------------------------------------------------------------------ STA: both clock edges

# our double-edge flops launch and capture on both clock edges: worst slack per launch edge x
# capture edge, register to register, and at our flops' D and Q
STA_EDGES_TCL = r'''
# the worst path of a query whose start and end points pass a test (paths come worst first);
# (-through a path's own start or end pin matches nothing in OpenSTA: filter here instead)
proc wsf {test args} {
  foreach p [find_timing_paths {*}$args -group_path_count 5000 -endpoint_path_count 4] {
    set sp [get_full_name [get_property $p startpoint]]
    set ep [get_full_name [get_property $p endpoint]]
    if {[$test $sp $ep]} {
      return "[format %.4f [get_property $p slack]] $sp $ep"
    }
  }
  return "none"
}
# our double-edge flops: their D and Q pins
set dvtd [dict create]
set dvtq [dict create]
foreach c [get_cells *] {
  if {[regexp {^dvt_(cbsip|deff|epdeff|spgff)_} [get_property $c ref_name]]} {
    dict set dvtd [get_full_name $c]/D 1
    dict set dvtq [get_full_name $c]/Q 1
  }
}
# instance pins have a '/', ports do not; a register's data pin (not its reset: recovery/removal)
proc reg_to_reg {sp ep} { return [expr {[string first / $sp] >= 0 && [string first / $ep] >= 0 && ![string match */RESET_B $ep]}] }
proc to_dvt {sp ep} { global dvtd; return [dict exists $dvtd $ep] }
proc from_dvt {sp ep} { global dvtq; return [dict exists $dvtq $sp] }
puts "VALUE dvt_flops [dict size $dvtd]"
foreach l {rise fall} {
  foreach c {rise fall} {
    # register to register, launched on clock edge l and captured on clock edge c
    puts "RESULT setup_${l}_${c} [wsf reg_to_reg -path_delay max -${l}_from [get_clocks *] -${c}_to [get_clocks *]]"
    puts "RESULT hold_${l}_${c} [wsf reg_to_reg -path_delay min -${l}_from [get_clocks *] -${c}_to [get_clocks *]]"
  }
  # our flops capturing on clock edge l (from anything), and launching on edge l (to anything)
  puts "RESULT dvt_capture_${l} [wsf to_dvt -path_delay max -${l}_to [get_clocks *]]"
  puts "RESULT dvt_hold_capture_${l} [wsf to_dvt -path_delay min -${l}_to [get_clocks *]]"
  puts "RESULT dvt_launch_${l} [wsf from_dvt -path_delay max -${l}_from [get_clocks *]]"
}'''


# ------------------------------------------------------------------ picture

# the block's layers, bottom to top: (colour, dither: 0 solid, 1 hollow)
BLOCK_COLOURS = {(31, 0): (0xbbbb55, 1), (1, 0): (0x33bb55, 0), (5, 0): (0xdd2222, 0), (8, 0): (0x3366ff, 0),
                 (10, 0): (0xcc44cc, 0), (30, 0): (0x22aaaa, 0), (50, 0): (0xee8800, 0), (67, 0): (0x888800, 0),
                 (126, 0): (0x555555, 1), (134, 0): (0x999999, 1), (189, 4): (0x000000, 1)}


def render(gds, png, width=1400):
    from .render import render as render_gds
    render_gds(gds, png, width, colours=BLOCK_COLOURS, texts=False, margin=0)


# ------------------------------------------------------------------ main

def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m dovetick.block")
    ap.add_argument("--work", default=str(OUT / "work"))
    ap.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--taskset", default=None, help="CPU list for taskset -c (e.g. 0,1)")
    ap.add_argument("--no-flow", action="store_true", help="sign-off of the last flow run only")
    ap.add_argument("--no-signoff", action="store_true", help="the flow only")
    ap.add_argument("--clean", action="store_true", help="remove the work directory first")
    ap.add_argument("--audit", action="store_true", help="also the per-cell pin-access audit (slow: ~15 min for an adder)")
    ap.add_argument("--report", default=str(BUILD / "block.md"))
    ap.add_argument("--rtl", default=None, help="another Verilog source of dvt_block (development)")
    ap.add_argument("--audit-only", nargs="*", metavar="CELL", default=None,
                    help="only the pin-access audit (of the given cells, else of every RTL cell)")
    ap.add_argument("--lib-dir", default=None, help="our .lib files from another folder (development; "
                    "the report names it)")
    ns = ap.parse_args(argv)
    if ns.lib_dir:
        global LIB_DIR
        LIB_DIR = Path(ns.lib_dir).resolve()
    if ns.audit_only is not None:
        cells = ns.audit_only or sorted(c for c in rtl_cells() if c in pinaccess.lef_macros(OUR_LEF))
        t0 = time.monotonic()
        audit = pinaccess.pin_access_audit(cells)
        lines = pinaccess.describe_audit(audit)
        print("\n".join(lines) or f"every signal pin of {len(cells)} cells has access points in all 112 placements")
        print(f"audit of {len(cells)} cells: {time.monotonic() - t0:.0f} s")
        return 1 if lines else 0
    if ns.rtl:
        global RTL
        RTL = Path(ns.rtl).resolve()
    paths = Paths(ns.work, DESIGN)
    res = {"work": str(paths.work), "verdicts": {}, "passed": {}, "lib_dir": str(LIB_DIR)}
    t_start = time.monotonic()
    ok = True

    need, problems, _ = check_views()
    res["views_problems"] = problems
    res["verdicts"]["views"] = "ok: " + ", ".join(f"{c} x{n}" for c, n in sorted(need.items())) if not problems \
        else f"FAIL ({len(problems)} problems)"
    ok &= not problems
    res["passed"]["views"] = not problems
    dff_ok, dff_msg = check_dfflibmap()
    res["dfflibmap"] = dff_msg
    res["verdicts"]["dfflibmap takes no dvt_ flop"] = "ok" if dff_ok else "FAIL"
    ok &= dff_ok
    res["passed"]["dfflibmap"] = dff_ok
    our_cdl = orfs.OUR_CDL
    if ns.audit:
        have = sorted(c for c in need if c in pinaccess.lef_macros(OUR_LEF))
        say(f"pin-access audit of {len(have)} cells")
        pinaccess.pin_access_audit(have)
    audit, missing = pinaccess.current_audit(rtl_cells())
    if audit:
        res["audit_note"] = ("results of `python -m dovetick.block --audit-only` kept in build/block/pin_access/audit.json, "
                             "each of the cell's current LEF macro" + (f"; not audited for this LEF: {', '.join(missing)}"
                                                                        if missing else ""))
    if audit:
        res["audit"] = pinaccess.describe_audit(audit)
        bad = sorted(c for c, r in audit.items() if r["pins"])
        res["verdicts"]["pin-access audit (each cell, 112 placements)"] = \
            ("every pin reachable" if not bad else f"FAIL: {', '.join(bad)}") + \
            (f"; not audited: {', '.join(missing)}" if missing else "")
        res["passed"]["pin access audit"] = not bad and not missing

    if not ns.no_flow:
        if problems:
            say("views missing; the flow would fail:\n  " + "\n  ".join(problems))
        if ns.clean and paths.work.exists():
            shutil.rmtree(paths.work)
        rc, secs, out = orfs.run_flow(CONFIG, paths, ns.cores, ns.taskset,
                                      variables=[f"VERILOG_FILES={RTL}", f"DOVETICK_LIB_DIR={LIB_DIR}"])
        res["flow"] = {"rc": rc, "seconds": secs, "cores": ns.cores, "taskset": ns.taskset,
                       "steps": orfs.step_times(paths)}
        if rc != 0:
            res["flow"]["errors"] = orfs.flow_errors(out)
        (paths.work / "flow_time.json").write_text(json.dumps(res["flow"]))
        say(f"flow exit {rc} in {secs:.0f} s")
        res["verdicts"]["flow"] = f"{'ok' if rc == 0 else 'FAIL'} ({secs:.0f} s wall, {ns.cores} cores)"
        ok &= rc == 0
        res["passed"]["flow"] = rc == 0
    else:
        ft = paths.work / "flow_time.json"
        if ft.exists():
            res["flow"] = json.loads(ft.read_text())
            res["verdicts"]["flow"] = f"{'ok' if res['flow']['rc'] == 0 else 'FAIL'} (earlier run, {res['flow']['seconds']:.0f} s)"
    for other in sorted(OUT.glob("work*/flow_time.json")):
        if other.parent != paths.work:
            f = json.loads(other.read_text())
            res.setdefault("other_runs", []).append(
                f"{other.parent.name}: exit {f['rc']}, {f['seconds']:.0f} s wall on {f['cores']} cores"
                + (f" (taskset -c {f['taskset']})" if f.get("taskset") else ""))

    if (paths.results / "1_synth.v").exists() or (paths.results / "1_2_yosys.v").exists():
        sc = orfs.synth_cells(paths)
        dvt_synth = Counter({k: v for k, v in sc.items() if k.startswith("dvt_")})
        good = dvt_synth == need
        res["verdicts"]["synthesis keeps exactly the RTL's dvt_ cells"] = "ok" if good else \
            f"FAIL (synth {dict(dvt_synth)} vs RTL {dict(need)})"
        res["verdicts"]["kit flops from RTL"] = ", ".join(f"{k} x{v}" for k, v in sc.items() if "df" in k) or "none"
        ok &= good
        res["passed"]["synthesis keeps the RTL's dvt_ cells"] = good

    if paths.final_v.exists():
        fin = Counter({k: v for k, v in orfs.netlist_cells(paths.final_v).items() if k.startswith("dvt_")})
        good = fin == need
        res["verdicts"]["routed netlist keeps exactly the RTL's dvt_ cells"] = "ok" if good else \
            f"FAIL (final {dict(fin)} vs RTL {dict(need)})"
        res["passed"]["routed netlist keeps the RTL's dvt_ cells"] = good
        ok &= good

    # router findings are read whatever stage the flow reached
    odb_for_loc = paths.final_odb if paths.final_odb.exists() else None
    if odb_for_loc is None:
        for cand in ("5_route.odb", "5_1_grt.odb", "4_cts.odb"):
            if (paths.results / cand).exists():
                odb_for_loc = paths.results / cand
                break
    if odb_for_loc:
        db = orfs.db_dump(odb_for_loc, OUT / "db.json")
        loc = orfs.Locator(db)
        res["router"] = pinaccess.router_findings(paths, loc)
        n_r = len(res["router"][0]) + len(res["router"][1])
        res["verdicts"]["router findings"] = "none" if n_r == 0 else f"{n_r} (see below)"
        if paths.final_odb.exists():
            res["db"] = orfs.db_summary(db)

    if ns.no_signoff or not paths.final_gds.exists():
        if not paths.final_gds.exists():
            res["verdicts"]["sign-off"] = "not run: no 6_final.gds"
            res["passed"]["sign-off"] = False
            ok = False
        res["seconds"] = time.monotonic() - t_start
        (OUT / "result.json").write_text(json.dumps(res, indent=1, default=str))
        write_report(res, ns.report)
        say(f"wrote {ns.report}")
        return 0 if ok else 1

    try:
        res["drc"] = signoff.drc(paths.final_gds, DESIGN, OUT / "drc", ns.cores, loc)
        total = res["drc"]["total"]
        res["verdicts"]["DRC (kit, no density)"] = f"{total} violations" + ("" if total == 0 else " FAIL")
        ok &= total == 0
        res["passed"]["drc"] = total == 0
    except verify.VerifyError as e:
        res["verdicts"]["DRC (kit, no density)"] = f"FAIL: {e}"
        res["passed"]["drc"] = False
        ok = False
    try:
        res["lvs"] = signoff.lvs(paths.final_odb, paths.final_gds, DESIGN, OUT / "lvs", our_cdl)
        lvs_ok = res["lvs"]["ok"]
        res["verdicts"]["LVS (kit, deep)"] = "Congratulations! Netlists match." if lvs_ok else "MISMATCH"
        ok &= lvs_ok
        res["passed"]["lvs"] = lvs_ok
    except (verify.VerifyError, FlowError) as e:
        res["verdicts"]["LVS (kit, deep)"] = f"FAIL: {e}"
        res["passed"]["lvs"] = False
        ok = False
    res["sta"] = signoff.sta(paths.final_v, paths.final_sdc, paths.final_spef, DESIGN, OUT / "sta", LIB_DIR,
                              extra_tcl=STA_EDGES_TCL)
    for c, r in res["sta"].items():
        if "error" in r or not r.get("setup"):
            res["verdicts"][f"STA {c}"] = f"FAIL: {r.get('error', 'no result')}"
            res["passed"][f"sta {c}"] = False
            ok = False
            continue
        s, h = r["setup"]["slack"], r["hold"]["slack"] if r.get("hold") else float("nan")
        res["verdicts"][f"STA {c} worst setup / hold"] = f"{s:.3f} / {h:.3f} ns" + ("" if s >= 0 and h >= 0 else " FAIL")
        # paths launched and captured on both clock edges, our flops among them
        edges = all(r.get(f"setup_{a}_{b}") for a in ("rise", "fall") for b in ("rise", "fall")) and \
            all(r.get(f"dvt_capture_{e}") and r.get(f"dvt_launch_{e}") for e in ("rise", "fall"))
        if not edges:
            res["verdicts"][f"STA {c} worst setup / hold"] += " FAIL: not every launch/capture edge pair is timed"
        good = s >= 0 and h >= 0 and edges and not r.get("messages")
        if r.get("messages"):
            res["verdicts"][f"STA {c} worst setup / hold"] += f" FAIL: {len(r['messages'])} warnings"
        res["passed"][f"sta {c}"] = good
        ok &= good
    try:
        sim = res["sim"] = signoff.sim([RTL], paths.final_v, TB, OUT / "sim")
        sim_ok = sim["ok"]
        res["verdicts"]["gate-level sim vs RTL"] = f"{'agree' if sim_ok else 'FAIL'} ({sim['samples']} samples, " \
                                                   f"{sim['mismatches']} mismatches, {sim['unknown']} unknown)"
        ok &= sim_ok
        res["passed"]["gate-level sim"] = sim_ok
    except FlowError as e:
        res["verdicts"]["gate-level sim vs RTL"] = f"FAIL: {e}"
        res["passed"]["gate-level sim"] = False
        ok = False
    png = BUILD / "block.png"
    try:
        render(paths.final_gds, png)
        res["png"] = str(png)
    except Exception as e:  # the picture is for people; its failure is reported, not fatal
        res["verdicts"]["picture"] = f"not written: {e}"
    res["seconds"] = time.monotonic() - t_start
    (OUT / "result.json").write_text(json.dumps(res, indent=1, default=str))
    write_report(res, ns.report)
    say(f"wrote {ns.report}; {'PASS' if ok else 'FAIL'} ({res['seconds']:.0f} s in all)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())