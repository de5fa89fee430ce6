"""Sign-off of a routed ORFS block: the kit's DRC and deep LVS, OpenSTA at tt/ss/ff, and a gate-level
simulation of the routed netlist against the RTL.  Shared by dovetick/block.py and dovetick/flowbench.py.

Each step writes into its own run folder and returns a plain dict (JSON-able) with its verdict.
"""
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from . import verify
from .orfs import CORNERS, KIT_CDL, KIT_LIB, KIT_V, OUR_V, our_libs, run


# ------------------------------------------------------------------ DRC

def lyrdb_items(path):
    """[(category, [(x0,y0,x1,y1), ...])] from a KLayout report database."""
    root = ET.parse(path).getroot()
    out = []
    items = root.find("items")
    if items is None:
        return out
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip().strip("'")
        boxes = []
        values = it.find("values")
        for v in (values.findall("value") if values is not None else []):
            nums = [float(n) for n in re.findall(r"-?\d+(?:\.\d+)?", v.text or "")]
            if len(nums) >= 4:
                xs, ys = nums[0::2], nums[1::2]
                boxes.append((min(xs), min(ys), max(xs), max(ys)))
        out.append((cat, boxes))
    return out


def drc(gds, top, run_dir, cores, loc=None):
    """The kit's run_drc.py --no_density on a routed GDS; each marker named by loc (an orfs.Locator)."""
    run_dir = Path(run_dir)
    total, rules = verify.drc(gds, top, run_dir, mp=cores)
    markers = []
    for db in sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb")):
        for cat, boxes in lyrdb_items(db):
            for b in boxes or [None]:
                markers.append({"rule": cat, "box": b, "where": loc.describe(*b) if (b and loc) else "?"})
    return {"total": total, "rules": rules, "markers": markers, "seconds": verify.drc.last_seconds}


# ------------------------------------------------------------------ LVS

def lvs(odb, gds, top, out_dir, our_cdl=None):
    """write_cdl -include_fillers in openroad on the final database (masters: the kit's CDL and ours),
    then the kit's run_lvs.py --run_mode=deep; the verdict is read from its log."""
    d = Path(out_dir)
    d.mkdir(parents=True, exist_ok=True)
    cdl = d / f"{top}.cdl"
    masters = [KIT_CDL] + ([our_cdl] if our_cdl else [])
    tcl = d / "write_cdl.tcl"
    tcl.write_text(f"read_db {odb}\nwrite_cdl -include_fillers -masters {{{' '.join(map(str, masters))}}} {cdl}\nexit\n")
    run(["openroad", "-no_init", "-exit", "-no_splash", tcl], d / "write_cdl.log")
    # write_cdl writes the top circuit only (-masters gives it the port order of each cell):
    # the schematic for LVS is the cell circuits followed by it
    top_text = cdl.read_text()
    cdl.write_text("".join(Path(m).read_text().rstrip() + "\n\n" for m in masters) + top_text)
    ok, summary = verify.lvs(gds, cdl, top, d, deep=True)
    (d / "summary.txt").write_text(summary)
    return {"ok": ok, "seconds": verify.lvs.last_seconds, "line": summary.splitlines()[0] if summary else ""}


# ------------------------------------------------------------------ STA

STA_TCL = r'''
foreach f {LIBS} { read_liberty $f }
read_verilog {NETLIST}
link_design {DESIGN}
read_sdc {SDC}
{SPEF}
set_propagated_clock [all_clocks]
# the worst path over every path group (without -sort_by_slack the first path is the first
# group's, which hid a -45 ps fall->fall hold path behind the reset group's +0.73 ns)
proc ws {args} {
  set p [find_timing_paths {*}$args -sort_by_slack -group_path_count 1]
  if {[llength $p] == 0} { return "none" }
  set p [lindex $p 0]
  return "[format %.4f [get_property $p slack]] [get_full_name [get_property $p startpoint]] [get_full_name [get_property $p endpoint]]"
}
puts "RESULT setup [ws -path_delay max]"
puts "RESULT hold [ws -path_delay min]"
puts "VALUE tns_setup [format %.4f [total_negative_slack -max]]"
puts "VALUE tns_hold [format %.4f [total_negative_slack -min]]"
{EXTRA}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
exit
'''


def sta(netlist, sdc, spef, design, out_dir, lib_dir=None, extra_tcl=""):
    """OpenSTA at each corner with the kit's Liberty (and ours from lib_dir, if given): worst setup and
    hold slack with their end points, TNS, every RESULT/VALUE line extra_tcl prints, warnings.
    {corner: {...}}."""
    d = Path(out_dir)
    d.mkdir(parents=True, exist_ok=True)
    res = {}
    for corner in CORNERS:
        libs = [KIT_LIB[corner]]
        if lib_dir is not None:
            ours = our_libs(corner, lib_dir)
            if not ours:
                res[corner] = {"error": f"no {lib_dir}/dovetick_{corner}_*.lib"}
                continue
            libs += ours
        spef_cmd = f"read_spef {spef}" if spef and Path(spef).exists() else ""
        tcl = (STA_TCL.replace("{LIBS}", "{" + " ".join(map(str, libs)) + "}").replace("{NETLIST}", str(netlist))
               .replace("{DESIGN}", design).replace("{SDC}", str(sdc)).replace("{SPEF}", spef_cmd)
               .replace("{EXTRA}", extra_tcl))
        (d / f"{corner}.tcl").write_text(tcl)
        rc, out, _ = run(["sta", "-no_init", "-no_splash", "-exit", d / f"{corner}.tcl"], d / f"{corner}.log", check=False)
        r = {"spef": bool(spef_cmd), "rc": rc}
        for line in out.splitlines():
            m = re.match(r"RESULT (\S+) (.*)", line)
            if m:
                v = m.group(2).split()
                r[m.group(1)] = {"slack": float(v[0]), "from": v[1], "to": v[2]} if v and v[0] != "none" else None
            m = re.match(r"VALUE (\S+) (\S+)", line)
            if m:
                r[m.group(1)] = float(m.group(2))
        r["messages"] = [ln for ln in out.splitlines() if re.match(r"(Error|Warning)", ln)][:20]
        res[corner] = r
    return res


# ------------------------------------------------------------------ gate-level simulation

def sim(rtl, netlist, tb, out_dir, models=(OUR_V, *KIT_V)):
    """Icarus: the testbench tb (top module `tb`, writing its samples to the file TRACE) once with the
    RTL sources and once with the routed netlist, our and the kit's Verilog models with both; the two
    traces must be equal line by line, non-empty and free of x/z."""
    d = Path(out_dir)
    d.mkdir(parents=True, exist_ok=True)
    outs = {}
    for kind, src in (("rtl", list(rtl)), ("gate", [netlist])):
        vvp = d / f"{kind}.vvp"
        trace = d / f"{kind}.txt"
        run(["iverilog", "-g2012", "-gspecify", "-o", vvp, "-s", "tb", f"-DTRACE=\"{trace}\"",
             tb, *src, *models], d / f"{kind}_compile.log")
        run(["vvp", "-n", vvp], d / f"{kind}_run.log")
        outs[kind] = trace.read_text().splitlines()
    rtl_t, gate_t = outs["rtl"], outs["gate"]
    diffs = [(a, b) for a, b in zip(rtl_t, gate_t) if a != b]
    body = [ln for ln in rtl_t if not ln.startswith("#")]
    unknown = sum(1 for ln in body if "x" in ln.split(" ", 1)[-1] or "z" in ln.split(" ", 1)[-1])
    ok = len(rtl_t) == len(gate_t) and not diffs and len(body) > 0 and unknown == 0
    return {"ok": ok, "samples": len(body), "mismatches": len(diffs) + abs(len(rtl_t) - len(gate_t)),
            "first": diffs[:5], "unknown": unknown}

