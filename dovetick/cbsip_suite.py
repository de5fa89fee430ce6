"""Everything the CBS_ip issue asks of dvt_cbsip_1 after extraction, in one run:

  function      extracted netlist against the Verilog model, 300 edges, tt / ss / ff (dovetick.function)
  D-to-Q        the paper's four cases and the worst, beside sg13g2_dfrbp_1, tt / ss / ff (dovetick.dtoq)
  pulse window  and VOL of X at -40 / 27 / 125 C and the three corners (dovetick.cbsip)
  clocked       clocked-transistor count of every double-edge flop, from the netlist graph
  faults        three damaged copies, each of which a named check must catch

Writes build/cbsip.json (tests/test_cbsip.py asserts on it) and build/cbsip.md (reports/cbsip.md).
python -m dovetick.cbsip_suite [--function-json build/function.json]
  --function-json: take the function results of CELL from that file (written by
  `python -m dovetick.function --json` in the same `make test`) instead of simulating them again.
"""
import json
import os
import sys
import time

from . import cbsip, dtoq, function, spice
from .damage import compiled_sticks, swap_labels
from .extract import extract
from .netlist import clocked_transistors, load_cell
from .verify import lvs

CELL = "dvt_cbsip_1"
STICKS = f"cells/{CELL}/{CELL}.sticks"
FAULT_DIR = "build/fault"
CORNERS = list(spice.MAIN_CORNERS)
PAPER_CLOCKED = {"SPGFF": 16, "DECPFF": 21}



def _checks_text():
    """dovetick.cbsip's description of its two checks as Markdown: one paragraph per check."""
    paras, cur = [], ""
    for line in cbsip.__doc__.split("\n\n")[1].strip().splitlines():
        if line[:1] != " " and cur:          # a new check name at column 0
            paras.append(cur)
            cur = ""
        head, body = (line[:14].strip(), line[14:].strip()) if line[:1] != " " else ("", line.strip())
        cur += (f"**{head}**: " if head else " ") + body
    return "\n\n".join(paras + [cur])

def function_runs(netlist, label, corners=CORNERS, edges=300):
    """Mismatch counts per corner of one netlist of CELL."""
    opts = {"seed": 1, "edges": edges, "schematic": False, "netlist": {}, "gds": {}}
    out = {}
    for corner in corners:
        r = function.check((CELL, corner, netlist, label, opts))
        out[corner] = {"points": r.get("points", 0), "mismatches": len(r.get("mismatches", [])),
                       "error": r.get("error")}
    return out


# ---- the planted faults: each is a damaged copy of the sticks (and netlist) --------------------

def _edit_sticks(name, edit):
    """A damaged copy of the sticks (edit: text -> text), compiled in FAULT_DIR/name: the GDS path."""
    return compiled_sticks(CELL, edit(open(STICKS).read()), f"{FAULT_DIR}/{name}")


def swap_d_clk(text):
    """D and CLK swapped: their pin labels trade places."""
    return swap_labels(text, "D", "CLK")


def cut_split_path(text):
    """The Metal1 wire from X to P2's gate contact cut where it leaves the X wall (the column of
    the X label), on the row whose Metal1 runs west from the wall to a poly contact."""
    lines = text.splitlines()
    grid0 = lines.index("grid") + 1
    label = next(l.split() for l in lines if l.split()[:2] == ["label", "X"])
    xr, xc = int(label[2]) - 1, int(label[3]) - 1
    # walk down the X wall to the row whose Metal1 runs west from it to a poly contact
    for r in range(grid0, len(lines)):
        row = lines[r]
        if len(row) <= xc or row[xc] not in "-+":
            continue
        c = xc - 1
        while c >= 0 and row[c] in "-+":
            c -= 1
        if c >= 0 and row[c] == "#" and c < xc - 2 and row[xc - 1] == "-":
            lines[r] = row[:xc - 1] + "." + row[xc:]   # cut the wire where it leaves the X wall
            return "\n".join(lines) + "\n"
    return text


def p1_min(extracted, out):
    """P1 at minimum size, 0.15 um / 0.13 um, in a copy of the extracted netlist: the always-on
    pMOS is the sg13_lv_pmos whose gate is VSS.  (Redrawn in the sticks with L = 0.13 the row no
    longer compacts into 3.78 um, so the fault is planted after extraction, parasitics kept.)"""
    lines, hits = [], 0
    for line in open(extracted).read().splitlines():
        f = line.split()
        if len(f) > 5 and f[0][0] in "xX" and f[5] == "sg13_lv_pmos" and f[2] == "VSS":
            line = " ".join(t if not t.startswith("l=") else "l=0.13u" for t in f)
            hits += 1
        lines.append(line)
    if hits != 1:
        raise RuntimeError(f"fault p1_min: found {hits} pMOS with gate VSS in {extracted}, expected 1")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return out


def faults():
    res = {}
    # 1. D and CLK swapped: the function check must fail
    gds = _edit_sticks("swap_d_clk", swap_d_clk)
    ext = extract(CELL, gds=gds, out=f"{FAULT_DIR}/swap_d_clk/extract")
    f = function_runs(ext["spice"], "fault swap_d_clk", corners=["tt"])
    res["swap_d_clk"] = {"check": "function", "caught": f["tt"]["mismatches"] > 0 or bool(f["tt"]["error"]),
                         "detail": f}
    # 2. split path X -> P2 cut: LVS and function must fail
    gds = _edit_sticks("cut_split_path", cut_split_path)
    ok, summary = lvs(gds, f"build/cdl/{CELL}.cdl", CELL, f"{FAULT_DIR}/cut_split_path/lvs")
    ext = extract(CELL, gds=gds, out=f"{FAULT_DIR}/cut_split_path/extract")
    f = function_runs(ext["spice"], "fault cut_split_path", corners=["tt"])
    res["cut_split_path"] = {"check": "LVS and function", "lvs_match": ok,
                             "caught": (not ok) and (f["tt"]["mismatches"] > 0 or bool(f["tt"]["error"])),
                             "detail": f}
    # 3. P1 at minimum size: the VOL check must fail at 125 C
    net = p1_min(f"build/extract/{CELL}/{CELL}.spice", f"{FAULT_DIR}/p1_min/{CELL}.spice")
    pts = cbsip.run_all(CELL, net)
    bad = cbsip.verdicts(pts)
    vol_125 = [b for b in bad if "NM_L" in b and " 125 C" in b]
    res["p1_min"] = {"check": "VOL (NM_L of X)", "caught": bool(vol_125), "failures": bad,
                     "table": cbsip.table(pts)}
    return res


def function_from_json(path):
    """CELL's extracted-netlist function results at every corner from a dovetick.function --json file."""
    with open(path) as f:
        rows = [r for r in json.load(f) if r["cell"] == CELL and r["label"].startswith("extracted")]
    out = {r["corner"]: {"points": r.get("points", 0), "mismatches": len(r.get("mismatches", [])),
                         "error": r.get("error")} for r in rows}
    missing = [c for c in CORNERS if c not in out]
    if missing:
        raise SystemExit(f"{path}: no extracted function result of {CELL} at {', '.join(missing)}")
    return {c: out[c] for c in CORNERS}


def main(argv):
    t0 = time.time()
    out = {}
    ext = f"build/extract/{CELL}/{CELL}.spice"
    if not os.path.exists(ext):
        extract(CELL)
    if argv[:1] == ["--function-json"] and len(argv) == 2:
        print(f"function (extracted): from {argv[1]}", flush=True)
        out["function"] = function_from_json(argv[1])
    elif argv:
        raise SystemExit("usage: python -m dovetick.cbsip_suite [--function-json PATH]")
    else:
        print("function (extracted)...", flush=True)
        out["function"] = function_runs(ext, "extracted")
    print("D-to-Q sweeps...", flush=True)
    res = dtoq.sweep([CELL, dtoq.KIT_FLOP], CORNERS, "extracted")
    out["dtoq"] = [list(r) for r in res]
    out["dtoq_table"] = dtoq.table(res, [CELL, dtoq.KIT_FLOP], CORNERS)
    print("pulse window and VOL...", flush=True)
    pts = cbsip.run_all(CELL, "extracted")
    out["window"] = pts
    out["window_failures"] = cbsip.verdicts(pts)
    out["window_table"] = cbsip.table(pts)
    flops = [c for c in sorted(os.listdir("cells")) if os.path.isfile(f"cells/{c}/netlist.py")
             and "CLK" in load_cell(f"cells/{c}").inputs and "both" in load_cell(f"cells/{c}").function]
    out["clocked"] = {c: len(clocked_transistors(load_cell(f"cells/{c}"))) for c in flops}
    print("planted faults...", flush=True)
    out["faults"] = faults()
    out["seconds"] = round(time.time() - t0, 1)
    os.makedirs("build", exist_ok=True)
    with open("build/cbsip.json", "w") as f:
        json.dump(out, f, indent=1)
    with open("build/cbsip.md", "w") as f:
        f.write(report(out))
    print(report(out))
    return 0


def report(o):
    L = [f"# {CELL} after extraction", "",
         "Written by `make test` (`python -m dovetick.cbsip_suite`); every figure is from the Magic-extracted "
         "netlist (devices and coupling capacitance) with the kit's PSP models in ngspice. Load on Q: four "
         "`sg13g2_inv_1` inputs (kit netlist); CLK and D ramps 50 ps 0-100 %.", "",
         "## Function against the Verilog model", "",
         "300 clock edges, random D changing mid-phase on both phases; Q compared before every edge.", "",
         "| corner | points | mismatches |", "|---|---|---|"]
    for k, v in o["function"].items():
        L.append(f"| {k} | {v['points']} | {v['mismatches']}{' (' + v['error'][:60] + ')' if v['error'] else ''} |")
    L += ["", "## D-to-Q, as the paper measures it", "",
          "Minimum D-to-Q over a sweep of the data edge against the clock edge (40 ps, then 10 ps steps), with its setup "
          "(negative: data after the edge); the kit flop in the same run, same stimulus and load.", "",
          o["dtoq_table"], "",
          "## Pulse window and VOL of X", "", _checks_text(), "",
          o["window_table"], "",
          "Failures: " + ("none" if not o["window_failures"] else "; ".join(o["window_failures"])), "",
          "## Clocked transistors (gate on CLK or a net that toggles with it, from the netlist graph)", "",
          "| flop | clocked transistors |", "|---|---|"]
    for c, n in o["clocked"].items():
        L.append(f"| {c} | {n} |")
    for k, v in PAPER_CLOCKED.items():
        L.append(f"| {k} (paper) | {v} |")
    L += ["", "## Planted faults", "", "| fault | check that must catch it | caught |", "|---|---|---|"]
    for k, v in o["faults"].items():
        L.append(f"| {k} | {v['check']} | {'yes' if v['caught'] else 'NO'} |")
    L += ["", f"Suite wall time: {o['seconds']} s.", ""]
    return "\n".join(L)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
